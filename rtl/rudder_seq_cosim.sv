// Sequencer wrapper for d_cosim

`timescale 1ns / 1ps

// d_cosim maps the first node of each port list onto the most significant
// bit, so the deck lists [enable rst_n clk] and [ready pre boost en_a].
module rudder_seq_cosim #(
    parameter int BOOST_END = 18,
    parameter int RELEASE   = 60,
    parameter int READY     = 94
) (
    input  logic [2:0] din,
    output logic [3:0] dout
);

    rudder_seq #(
        .BOOST_END(BOOST_END),
        .RELEASE  (RELEASE),
        .READY    (READY)
    ) sequencer (
        .clk   (din[0]),
        .rst_n (din[1]),
        .enable(din[2]),
        .en_a  (dout[0]),
        .boost (dout[1]),
        .pre   (dout[2]),
        .ready (dout[3])
    );

endmodule

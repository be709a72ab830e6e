// RUDDER-QUAD wake-up sequencer

`timescale 1ns / 1ps

module rudder_seq #(
    parameter int BOOST_END = 18,
    parameter int RELEASE   = 60,
    parameter int READY     = 94
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    output logic en_a,
    output logic boost,
    output logic pre,
    output logic ready
);

    // The synchroniser takes two edges and the output registers one more, so
    // a step of the table at cycle N is decoded from the count N - 2.
    localparam int LATENCY = 2;
    localparam int LAST    = READY - LATENCY;
    localparam int WIDTH   = $clog2(LAST + 1);

    localparam logic [WIDTH-1:0] BOOST_COUNT   = WIDTH'(BOOST_END - LATENCY);
    localparam logic [WIDTH-1:0] RELEASE_COUNT = WIDTH'(RELEASE - LATENCY);
    localparam logic [WIDTH-1:0] READY_COUNT   = WIDTH'(LAST);

    logic [1:0]       sync;
    logic             awake;
    logic [WIDTH-1:0] count;

    // Synchronise enable
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], enable};
    end

    assign awake = sync[1];

    // Count cycles of the synchronised enable, saturating at ready
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else if (!awake)
            count <= '0;
        else if (count != READY_COUNT)
            count <= count + 1'b1;
    end

    // Register the outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_a  <= 1'b0;
            boost <= 1'b0;
            pre   <= 1'b0;
            ready <= 1'b0;
        end else begin
            en_a  <= awake;
            boost <= awake && count < BOOST_COUNT;
            pre   <= awake && count < RELEASE_COUNT;
            ready <= awake && count == READY_COUNT;
        end
    end

endmodule

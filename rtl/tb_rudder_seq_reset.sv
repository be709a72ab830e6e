// Sequencer reset test

`timescale 1ns / 1ps

module tb_rudder_seq_reset #(
    parameter int BOOST_END = 18,
    parameter int RELEASE   = 60,
    parameter int READY     = 94
);

    localparam realtime PERIOD = 31.25;
    localparam int      HOLD_CYCLES = 4;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       enable;
    logic [3:0] outs;

    bit    sampling = 1'b0;
    int    samples = 0;
    int    events = 0;
    int    wrong = 0;
    string phase;

    rudder_seq #(
        .BOOST_END(BOOST_END),
        .RELEASE  (RELEASE),
        .READY    (READY)
    ) dut (
        .clk   (clk),
        .rst_n (rst_n),
        .enable(enable),
        .en_a  (outs[0]),
        .boost (outs[1]),
        .pre   (outs[2]),
        .ready (outs[3])
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic string name_of(input int index);
        case (index)
            0:       return "en_a";
            1:       return "boost";
            2:       return "pre";
            default: return "ready";
        endcase
    endfunction

    // Sample every output eight times a cycle while a check is open
    initial forever begin
        #(PERIOD / 8);
        if (sampling) begin
            for (int index = 0; index < 4; index++) begin
                samples++;
                if ($isunknown(outs[index])) begin
                    $display("unknown %s %s at %0.3f ns", name_of(index), phase, $realtime);
                end else if (outs[index] !== 1'b0) begin
                    wrong++;
                    $display("FAIL %s high %s at %0.3f ns", name_of(index), phase, $realtime);
                end
            end
        end
    end

    // Hold reset with the clock running, release it, and stop before the synchroniser passes enable
    task automatic apply_reset(input string scene);
        events++;
        rst_n = 1'b0;
        phase = $sformatf("in reset %s", scene);
        $display("reset %s", scene);
        #0.1;
        sampling = 1'b1;
        repeat (HOLD_CYCLES) @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b1;
        phase = $sformatf("after release %s", scene);
        repeat (2) @(posedge clk);
        #(PERIOD / 2);
        sampling = 1'b0;
    endtask

    task automatic reset_with(input logic level);
        enable = level;
        #(PERIOD / 5);
        apply_reset($sformatf("with enable at %b", level));
    endtask

    // Reset in the middle of a cycle once every output has been high
    task automatic reset_awake();
        enable = 1'b1;
        repeat (READY + 4) @(posedge clk);
        if (outs !== 4'b1001)
            $fatal(1, "outputs %b after %0d cycles awake, not 1001", outs, READY + 4);
        #(PERIOD / 3);
        apply_reset("while awake");
    endtask

    initial begin
        rst_n = 1'bx;
        enable = 1'bx;
        #1;
        reset_with(1'bx);
        reset_with(1'b0);
        reset_with(1'b1);
        reset_awake();

        if (samples == 0)
            $fatal(1, "reset test took no samples");
        if (wrong != 0)
            $fatal(1, "reset test saw %0d high output samples", wrong);
        $display("reset test finished: %0d events, %0d samples", events, samples);
        $finish;
    end

endmodule

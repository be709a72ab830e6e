// Sequencer directed testbench

`timescale 1ns / 1ps

module tb_rudder_seq #(
    parameter int BOOST_END = 18,
    parameter int RELEASE   = 60,
    parameter int READY     = 94,
    parameter int GLITCH_AT = 70,
    parameter int DROP_AT   = 22,
    parameter int RESET_AT  = 75,
    parameter int SATURATE  = 300
);

    localparam realtime PERIOD = 31.25;
    localparam int      EDGES  = 8;
    localparam int      EN_A   = 0;
    localparam int      BOOST  = 1;
    localparam int      PRE    = 2;
    localparam int      READY_BIT = 3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       enable = 1'b0;
    logic [3:0] outs;

    realtime rise_time [4][EDGES];
    realtime fall_time [4][EDGES];
    int      rises [4];
    int      falls [4];
    logic [3:0] last;
    bit      watching = 1'b0;
    int      failures = 0;
    string   scene;

    rudder_seq #(
        .BOOST_END(BOOST_END),
        .RELEASE  (RELEASE),
        .READY    (READY)
    ) dut (
        .clk   (clk),
        .rst_n (rst_n),
        .enable(enable),
        .en_a  (outs[EN_A]),
        .boost (outs[BOOST]),
        .pre   (outs[PRE]),
        .ready (outs[READY_BIT])
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic string name_of(input int index);
        case (index)
            EN_A:    return "en_a";
            BOOST:   return "boost";
            PRE:     return "pre";
            default: return "ready";
        endcase
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s: %s", scene, message);
    endtask

    // Log every output edge and flag unknown values
    always @(outs) begin
        if (watching) begin
            for (int index = 0; index < 4; index++) begin
                if ($isunknown(outs[index]))
                    fail($sformatf("%s is unknown at %0.3f ns", name_of(index), $realtime));
                else if (outs[index] !== last[index]) begin
                    if (outs[index]) begin
                        if (rises[index] < EDGES) rise_time[index][rises[index]] = $realtime;
                        rises[index]++;
                    end else begin
                        if (falls[index] < EDGES) fall_time[index][falls[index]] = $realtime;
                        falls[index]++;
                    end
                end
            end
            last = outs;
        end
    end

    // Start a case from reset with enable low and an empty log
    task automatic begin_case(input string title);
        scene = title;
        $display("case: %s", title);
        watching = 1'b0;
        enable = 1'b0;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #(PERIOD / 3) rst_n = 1'b1;
        repeat (4) @(posedge clk);
        if (outs !== 4'b0000)
            fail($sformatf("outputs %b after reset, not 0000", outs));
        last = outs;
        for (int index = 0; index < 4; index++) begin
            rises[index] = 0;
            falls[index] = 0;
        end
        watching = 1'b1;
    endtask

    // Wait for a clock edge, then for an offset into the cycle, and return the time
    task automatic after_edge(input realtime offset, output realtime moment);
        @(posedge clk);
        #(offset);
        moment = $realtime;
    endtask

    // Check that an edge falls in cycle N after origin, as the table counts it
    task automatic expect_edge(input int index, input bit rising, input int which,
                               input realtime origin, input int cycle);
        realtime seen;
        realtime earliest;
        string   kind;
        kind = rising ? "rise" : "fall";
        earliest = origin + cycle * PERIOD;
        if (which >= (rising ? rises[index] : falls[index])) begin
            fail($sformatf("%s %s %0d missing, due in cycle %0d", name_of(index), kind, which, cycle));
            return;
        end
        seen = rising ? rise_time[index][which] : fall_time[index][which];
        if (seen <= earliest || seen > earliest + PERIOD)
            fail($sformatf("%s %s %0d after %0.2f cycles, due in cycle %0d",
                           name_of(index), kind, which, (seen - origin) / PERIOD, cycle));
    endtask

    // Check that an edge came at once, with no clock
    task automatic expect_edge_now(input int index, input int which, input realtime moment);
        if (which >= falls[index] || fall_time[index][which] - moment > 0.001)
            fail($sformatf("%s did not fall at once on reset", name_of(index)));
    endtask

    task automatic expect_count(input int index, input int rise_count, input int fall_count);
        if (rises[index] != rise_count || falls[index] != fall_count)
            fail($sformatf("%s rose %0d and fell %0d times, not %0d and %0d",
                           name_of(index), rises[index], falls[index], rise_count, fall_count));
    endtask

    // Check the steps of the table, counted from origin
    task automatic expect_start(input int which, input realtime origin);
        expect_edge(EN_A, 1'b1, which, origin, 2);
        expect_edge(BOOST, 1'b1, which, origin, 2);
        expect_edge(PRE, 1'b1, which, origin, 2);
    endtask

    task automatic expect_steps(input int which, input realtime origin);
        expect_start(which, origin);
        expect_edge(BOOST, 1'b0, which, origin, BOOST_END);
        expect_edge(PRE, 1'b0, which, origin, RELEASE);
    endtask

    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(posedge clk);
    endtask

    // Run every case with enable moved just after and just before a clock edge
    initial begin
        realtime offset;
        realtime start;
        realtime drop;
        realtime again;
        realtime reset_moment;

        $display("sequencer table: boost ends %0d, release %0d, ready %0d", BOOST_END, RELEASE, READY);

        // Refuse case cycles that miss the step they are meant to hit
        if (!(BOOST_END + 1 < DROP_AT && DROP_AT + 3 < RELEASE && RELEASE + 1 < GLITCH_AT
              && GLITCH_AT + 3 < READY && RELEASE + 1 < RESET_AT && RESET_AT + 1 < READY))
            $fatal(1, "case cycles %0d, %0d and %0d do not fit the table", DROP_AT, GLITCH_AT, RESET_AT);
        if (SATURATE < 2 ** $clog2(READY) + READY)
            $fatal(1, "the wake case is too short to pass the counter's wrap");

        for (int phase = 0; phase < 2; phase++) begin
            offset = phase == 0 ? 1.0 : PERIOD - 1.25;

            // Wake, hold past the counter's wrap, sleep and wake again
            begin_case($sformatf("wake and sleep, enable %0.2f ns after the edge", offset));
            after_edge(offset, start);
            enable = 1'b1;
            wait_cycles(SATURATE);
            if (outs !== 4'b1001)
                fail($sformatf("outputs %b after %0d cycles, not 1001", outs, SATURATE));
            after_edge(offset, drop);
            enable = 1'b0;
            wait_cycles(20);
            after_edge(offset, again);
            enable = 1'b1;
            wait_cycles(READY + 10);
            expect_steps(0, start);
            expect_edge(READY_BIT, 1'b1, 0, start, READY);
            expect_edge(EN_A, 1'b0, 0, drop, 2);
            expect_edge(READY_BIT, 1'b0, 0, drop, 2);
            expect_steps(1, again);
            expect_edge(READY_BIT, 1'b1, 1, again, READY);
            expect_count(EN_A, 2, 1);
            expect_count(BOOST, 2, 2);
            expect_count(PRE, 2, 2);
            expect_count(READY_BIT, 2, 1);

            // One cycle low during the wait for ready
            begin_case($sformatf("one-cycle low at cycle %0d, enable %0.2f ns after the edge", GLITCH_AT, offset));
            after_edge(offset, start);
            enable = 1'b1;
            wait_cycles(GLITCH_AT - 1);
            after_edge(offset, drop);
            enable = 1'b0;
            after_edge(offset, again);
            enable = 1'b1;
            wait_cycles(READY + 10);
            expect_steps(0, start);
            expect_edge(EN_A, 1'b0, 0, drop, 2);
            expect_steps(1, again);
            expect_edge(READY_BIT, 1'b1, 0, again, READY);
            expect_count(EN_A, 2, 1);
            expect_count(BOOST, 2, 2);
            expect_count(PRE, 2, 2);
            expect_count(READY_BIT, 1, 0);

            // Enable low for a cycle and a half while the capacitors are held
            begin_case($sformatf("re-enable during precharge at cycle %0d, enable %0.2f ns after the edge", DROP_AT, offset));
            after_edge(offset, start);
            enable = 1'b1;
            wait_cycles(DROP_AT - 1);
            after_edge(offset, drop);
            enable = 1'b0;
            #(PERIOD * 1.5);
            again = $realtime;
            enable = 1'b1;
            wait_cycles(READY + 10);
            expect_start(0, start);
            expect_edge(BOOST, 1'b0, 0, start, BOOST_END);
            expect_edge(EN_A, 1'b0, 0, drop, 2);
            expect_edge(PRE, 1'b0, 0, drop, 2);
            expect_steps(1, again);
            expect_edge(READY_BIT, 1'b1, 0, again, READY);
            expect_count(EN_A, 2, 1);
            expect_count(BOOST, 2, 2);
            expect_count(PRE, 2, 2);
            expect_count(READY_BIT, 1, 0);

            // Reset in the middle of the wait for ready
            begin_case($sformatf("reset at cycle %0d, released %0.2f ns after the edge", RESET_AT, offset));
            after_edge(offset, start);
            enable = 1'b1;
            wait_cycles(RESET_AT - 1);
            after_edge(PERIOD / 2, reset_moment);
            rst_n = 1'b0;
            #0.01;
            if (outs !== 4'b0000)
                fail($sformatf("outputs %b during reset, not 0000", outs));
            wait_cycles(3);
            after_edge(offset, again);
            rst_n = 1'b1;
            wait_cycles(READY + 10);
            expect_steps(0, start);
            expect_edge_now(EN_A, 0, reset_moment);
            expect_steps(1, again);
            expect_edge(READY_BIT, 1'b1, 0, again, READY);
            expect_count(EN_A, 2, 1);
            expect_count(BOOST, 2, 2);
            expect_count(PRE, 2, 2);
            expect_count(READY_BIT, 1, 0);
        end

        // Take a 20 ns low across one clock edge as a restart
        begin_case("20 ns low across a clock edge");
        after_edge(5.0, start);
        enable = 1'b1;
        wait_cycles(GLITCH_AT);
        after_edge(PERIOD - 10.0, drop);
        enable = 1'b0;
        #20.0;
        again = $realtime;
        enable = 1'b1;
        wait_cycles(READY + 10);
        expect_steps(0, start);
        expect_edge(EN_A, 1'b0, 0, drop, 2);
        expect_steps(1, again);
        expect_edge(READY_BIT, 1'b1, 0, again, READY);
        expect_count(EN_A, 2, 1);
        expect_count(READY_BIT, 1, 0);

        // Miss a 20 ns low between clock edges entirely
        begin_case("20 ns low between clock edges");
        after_edge(5.0, start);
        enable = 1'b1;
        wait_cycles(GLITCH_AT);
        after_edge(5.0, drop);
        enable = 1'b0;
        #20.0;
        enable = 1'b1;
        wait_cycles(READY);
        expect_steps(0, start);
        expect_edge(READY_BIT, 1'b1, 0, start, READY);
        expect_count(EN_A, 1, 0);
        expect_count(BOOST, 1, 1);
        expect_count(PRE, 1, 1);
        expect_count(READY_BIT, 1, 0);

        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "sequencer bench failed");
        $finish;
    end

endmodule

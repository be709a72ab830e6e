// Sequencer bench around the filter model

`timescale 1ns / 1ps

module tb_rudder_seq_model #(
    parameter int  BOOST_END = 18,
    parameter int  RELEASE   = 60,
    parameter int  READY     = 94,
    parameter int  GLITCH_AT = 70,
    parameter int  DROP_AT   = 22,
    parameter int  RESET_AT  = 75,
    parameter int  HOLD      = 300,
    parameter real INPUT_MV  = 20.0,
    parameter int  CODE      = 8
);

    localparam realtime PERIOD          = 31.25;
    localparam real     VCM             = 0.9;
    localparam int      READY_LIMIT     = 96;
    localparam int      FALL_LIMIT      = 3;
    localparam real     BAND_V          = 2.0e-3;
    localparam int      SAMPLES         = 32768;
    localparam int      EVENTS          = 64;
    localparam real     STEP_NS         = 1.0;
    localparam int      SETTLED_SAMPLES = 1000;

    // Samples fall 0.3 ns after each model update, clear of every clock and
    // enable edge, which all lie on multiples of 1/8 ns.
    localparam realtime SAMPLE_AT       = 0.3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       enable = 1'b0;
    logic       en_a;
    logic       boost;
    logic       pre;
    logic       ready;
    real        vin;
    real        vcm;
    real        vbp;
    real        vlp;

    // Samples of the outputs during one case
    realtime sample_time [SAMPLES];
    real     sample_bp   [SAMPLES];
    real     sample_lp   [SAMPLES];
    logic    sample_ready [SAMPLES];
    int      samples;

    // Edges of the wake-up request (enable high and reset released) and of ready
    realtime wake_time  [EVENTS];
    bit      wake_level [EVENTS];
    int      wakes;
    realtime fall_time  [EVENTS];
    int      falls;
    realtime reset_time [EVENTS];
    int      resets;
    realtime ready_time  [EVENTS];
    logic    ready_level [EVENTS];
    int      readies;

    bit      recording = 1'b0;
    int      failures = 0;
    int      checked = 0;
    string   scene;

    rudder_seq #(
        .BOOST_END(BOOST_END),
        .RELEASE  (RELEASE),
        .READY    (READY)
    ) sequencer (
        .clk   (clk),
        .rst_n (rst_n),
        .enable(enable),
        .en_a  (en_a),
        .boost (boost),
        .pre   (pre),
        .ready (ready)
    );

    rudder_quad_rnm #(.STEP_NS(STEP_NS)) filter (
        .vin  (vin),
        .vcm  (vcm),
        .en   (en_a),
        .boost(boost),
        .pre  (pre),
        .trim (4'(CODE)),
        .vbp  (vbp),
        .vlp  (vlp)
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s: %s", scene, message);
    endtask

    function automatic real cycles(input realtime span);
        return span / PERIOD;
    endfunction

    // Log the edges of the wake-up request, of enable and of ready
    always @(enable or rst_n) begin
        if (recording) begin
            if (wakes >= EVENTS)
                $fatal(1, "tb_rudder_seq_model: more than %0d wake-up edges in one case", EVENTS);
            if (wakes == 0 || wake_level[wakes - 1] != (enable === 1'b1 && rst_n === 1'b1)) begin
                wake_time[wakes]  = $realtime;
                wake_level[wakes] = enable === 1'b1 && rst_n === 1'b1;
                wakes++;
            end
        end
    end

    always @(negedge enable) begin
        if (recording) begin
            if (falls >= EVENTS)
                $fatal(1, "tb_rudder_seq_model: more than %0d enable falls in one case", EVENTS);
            fall_time[falls] = $realtime;
            falls++;
        end
    end

    always @(negedge rst_n) begin
        if (recording) begin
            if (resets >= EVENTS)
                $fatal(1, "tb_rudder_seq_model: more than %0d resets in one case", EVENTS);
            reset_time[resets] = $realtime;
            resets++;
        end
    end

    always @(ready) begin
        if (recording) begin
            if (readies >= EVENTS)
                $fatal(1, "tb_rudder_seq_model: more than %0d ready edges in one case", EVENTS);
            ready_time[readies]  = $realtime;
            ready_level[readies] = ready;
            readies++;
        end
    end

    // Sample both outputs once a model step
    initial begin
        #(SAMPLE_AT);
        forever begin
            if (recording) begin
                if (samples >= SAMPLES)
                    $fatal(1, "tb_rudder_seq_model: more than %0d samples in one case", SAMPLES);
                sample_time[samples]  = $realtime;
                sample_bp[samples]    = vbp;
                sample_lp[samples]    = vlp;
                sample_ready[samples] = ready;
                samples++;
            end
            #(STEP_NS);
        end
    end

    function automatic bit outside_by(input real value, input real target, input real band);
        return value - target > band || target - value > band;
    endfunction

    function automatic bit outside(input real value, input real target);
        return outside_by(value, target, BAND_V);
    endfunction

    // Look up the level of ready at a moment, an edge at that moment included
    function automatic logic ready_at(input realtime moment);
        logic level;
        level = 1'b0;
        for (int index = 0; index < readies; index++)
            if (ready_time[index] <= moment)
                level = ready_level[index];
        return level;
    endfunction

    // Tell whether ready may still be high from before the last enable fall
    // A ready that was high when enable fell has FALL_LIMIT cycles to go low,
    // and the model outputs collapse at once, so those samples are not judged
    // against the band. The fall check below holds ready to that limit.
    function automatic bit falling(input realtime moment);
        for (int index = falls - 1; index >= 0; index--)
            if (fall_time[index] <= moment)
                return moment - fall_time[index] <= FALL_LIMIT * PERIOD && ready_at(fall_time[index]) === 1'b1;
        return 1'b0;
    endfunction

    // Start a case from reset with enable low and empty logs
    task automatic begin_case(input string title);
        scene = title;
        $display("case: %s", title);
        recording = 1'b0;
        enable = 1'b0;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #(PERIOD / 3) rst_n = 1'b1;
        repeat (4) @(posedge clk);
        samples = 0;
        wakes = 0;
        falls = 0;
        resets = 0;
        readies = 0;
        wake_time[0]  = $realtime;
        wake_level[0] = 1'b0;
        wakes = 1;
        ready_time[0]  = $realtime;
        ready_level[0] = ready;
        readies = 1;
        recording = 1'b1;
    endtask

    // Check every wake-up of the case against the settled outputs
    task automatic end_case();
        realtime finish;
        real     final_bp;
        real     final_lp;
        int      first_sample;

        recording = 1'b0;
        finish = $realtime;
        if (samples == 0)
            $fatal(1, "tb_rudder_seq_model: no samples in case %s", scene);
        final_bp = sample_bp[samples - 1];
        final_lp = sample_lp[samples - 1];
        $display("  final vbp %.6f V, vlp %.6f V", final_bp, final_lp);

        // Refuse finals that are still moving at the end of the hold
        if (samples < SETTLED_SAMPLES
            || outside_by(sample_bp[samples - SETTLED_SAMPLES], final_bp, BAND_V / 20.0)
            || outside_by(sample_lp[samples - SETTLED_SAMPLES], final_lp, BAND_V / 20.0))
            $fatal(1, "tb_rudder_seq_model: outputs still moving at the end of case %s", scene);

        // Flag ready unknown at any edge
        for (int index = 0; index < readies; index++)
            if ($isunknown(ready_level[index]))
                fail($sformatf("ready is unknown at %0.3f ns", ready_time[index]));

        first_sample = 0;
        for (int index = 0; index < wakes; index++) begin
            realtime start;
            realtime stop;
            realtime rise;
            realtime last_out;
            int      rise_count;
            bit      settled_late;

            if (!wake_level[index])
                continue;
            start = wake_time[index];
            stop  = index + 1 < wakes ? wake_time[index + 1] : finish;
            checked++;

            // Find the rises of ready while awake
            rise_count = 0;
            rise = 0.0;
            for (int item = 0; item < readies; item++)
                if (ready_time[item] > start && ready_time[item] < stop && ready_level[item] === 1'b1) begin
                    if (rise_count == 0)
                        rise = ready_time[item];
                    rise_count++;
                end
            if (rise_count > 1)
                fail($sformatf("ready rose %0d times in the wake-up from %0.3f ns", rise_count, start));

            // Find the last sample outside the band, and any while ready is high
            last_out = start;
            settled_late = 1'b0;
            for (int slot = first_sample; slot < samples && sample_time[slot] < stop; slot++) begin
                if (sample_time[slot] < start)
                    continue;
                first_sample = slot;
                if (outside(sample_bp[slot], final_bp) || outside(sample_lp[slot], final_lp)) begin
                    last_out = sample_time[slot];
                    if (sample_ready[slot] !== 1'b0 && !settled_late && !falling(sample_time[slot])) begin
                        settled_late = 1'b1;
                        fail($sformatf("ready is high at %0.2f cycles with vbp %.3f mV and vlp %.3f mV from final",
                                       cycles(sample_time[slot] - start),
                                       (sample_bp[slot] - final_bp) * 1.0e3, (sample_lp[slot] - final_lp) * 1.0e3));
                    end
                end
            end

            // Check the delay from the wake-up request to ready
            if (rise_count > 0)
                $display("  wake-up at %0.3f ns: outputs settled after %0.2f cycles, ready after %0.2f cycles, margin %0.1f ns",
                         start, cycles(last_out - start), cycles(rise - start), rise - last_out);
            else
                $display("  wake-up at %0.3f ns for %0.2f cycles: no ready, outputs last outside the band at %0.2f cycles",
                         start, cycles(stop - start), cycles(last_out - start));
            if (stop - start > READY_LIMIT * PERIOD) begin
                if (rise_count == 0)
                    fail($sformatf("no ready in the %0.2f cycles from %0.3f ns", cycles(stop - start), start));
                else if (rise - start > READY_LIMIT * PERIOD)
                    fail($sformatf("ready after %0.2f cycles, more than %0d", cycles(rise - start), READY_LIMIT));
            end
        end

        // Check that ready falls soon after enable and at once on reset
        for (int index = 0; index < falls; index++)
            if (ready_at(fall_time[index] + FALL_LIMIT * PERIOD) !== 1'b0)
                fail($sformatf("ready still %b %0d cycles after enable fell at %0.3f ns",
                               ready_at(fall_time[index] + FALL_LIMIT * PERIOD), FALL_LIMIT, fall_time[index]));
        for (int index = 0; index < resets; index++)
            if (ready_at(reset_time[index]) !== 1'b0)
                fail($sformatf("ready not low on reset at %0.3f ns", reset_time[index]));
    endtask

    // Wait for a clock edge, then for an offset into the cycle
    task automatic after_edge(input realtime offset);
        @(posedge clk);
        #(offset);
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // Run every case with enable moved just after and just before a clock edge
    initial begin
        realtime offset;

        // Hold the input off VCM for the whole run
        // At VCM the model outputs never leave VCM, so the settle check would
        // see nothing. INPUT_MV makes vlp move that far once precharge ends.
        vcm = VCM;
        vin = VCM + INPUT_MV * 1.0e-3;
        $display("sequencer table: boost ends %0d, release %0d, ready %0d", BOOST_END, RELEASE, READY);
        $display("input %.1f mV from VCM, trim code %0d, ready within %0d cycles and %.1f mV, down within %0d cycles",
                 INPUT_MV, CODE, READY_LIMIT, BAND_V * 1.0e3, FALL_LIMIT);

        // Refuse a hold too short to settle or cases that end the wake-up early
        if (HOLD < 2 * READY_LIMIT)
            $fatal(1, "tb_rudder_seq_model: a hold of %0d cycles is too short", HOLD);
        if (!(BOOST_END < DROP_AT && DROP_AT < GLITCH_AT && GLITCH_AT < READY_LIMIT && RESET_AT < READY_LIMIT))
            $fatal(1, "tb_rudder_seq_model: case cycles %0d, %0d and %0d do not fit", DROP_AT, GLITCH_AT, RESET_AT);

        for (int phase = 0; phase < 2; phase++) begin
            offset = phase == 0 ? 1.0 : PERIOD - 1.25;

            // Wake, sleep and wake again
            begin_case($sformatf("wake and sleep, enable %0.2f ns after the edge", offset));
            after_edge(offset);
            enable = 1'b1;
            wait_cycles(HOLD);
            after_edge(offset);
            enable = 1'b0;
            wait_cycles(20);
            after_edge(offset);
            enable = 1'b1;
            wait_cycles(HOLD);
            end_case();

            // Drop enable for one cycle while waiting for ready
            begin_case($sformatf("one-cycle low at cycle %0d, enable %0.2f ns after the edge", GLITCH_AT, offset));
            after_edge(offset);
            enable = 1'b1;
            wait_cycles(GLITCH_AT - 1);
            after_edge(offset);
            enable = 1'b0;
            after_edge(offset);
            enable = 1'b1;
            wait_cycles(HOLD);
            end_case();

            // Drop enable for a cycle and a half during precharge
            begin_case($sformatf("re-enable during precharge at cycle %0d, enable %0.2f ns after the edge", DROP_AT, offset));
            after_edge(offset);
            enable = 1'b1;
            wait_cycles(DROP_AT - 1);
            after_edge(offset);
            enable = 1'b0;
            #(PERIOD * 1.5);
            enable = 1'b1;
            wait_cycles(HOLD);
            end_case();

            // Reset while waiting for ready
            begin_case($sformatf("reset at cycle %0d, released %0.2f ns after the edge", RESET_AT, offset));
            after_edge(offset);
            enable = 1'b1;
            wait_cycles(RESET_AT - 1);
            after_edge(PERIOD / 2);
            rst_n = 1'b0;
            wait_cycles(3);
            after_edge(offset);
            rst_n = 1'b1;
            wait_cycles(HOLD);
            end_case();
        end

        if (checked == 0)
            $fatal(1, "tb_rudder_seq_model: no wake-up was checked");
        $display("%0d wake-ups checked", checked);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

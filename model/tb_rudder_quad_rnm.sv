// RUDDER-QUAD model bench

`timescale 1ns / 1ps

module tb_rudder_quad_rnm #(
    parameter real STEP_NS   = 1.0,
    parameter real PERIOD_NS = 31.25
);

    localparam real PI  = 3.14159265358979;
    localparam real VDD = 1.8;

    real        vin;
    real        vcm;
    logic       en;
    logic       boost;
    logic       pre;
    logic [3:0] trim;
    real        vbp;
    real        vlp;

    string stimulus;
    string samples;
    real   freq_hz;
    real   amplitude;
    real   record_us;
    int    code;
    int    fd;
    real   t_start;
    real   t_next;

    rudder_quad_rnm #(.STEP_NS(STEP_NS)) dut (
        .vin(vin), .vcm(vcm), .en(en), .boost(boost), .pre(pre), .trim(trim),
        .vbp(vbp), .vlp(vlp)
    );

    // Set the input deviation from VCM at time t
    function automatic real drive(input real t);
        if (t < t_start)
            return 0.0;
        if (stimulus == "tone")
            return amplitude * $sin(2.0 * PI * freq_hz * (t - t_start) * 1.0e-9);
        return amplitude;
    endfunction

    initial begin
        // Read the run's settings
        if (!$value$plusargs("stimulus=%s", stimulus))
            stimulus = "step";
        if (stimulus != "step" && stimulus != "tone")
            $fatal(1, "tb_rudder_quad_rnm: stimulus must be step or tone, not %s", stimulus);
        if (!$value$plusargs("samples=%s", samples))
            $fatal(1, "tb_rudder_quad_rnm: no samples file (+samples=FILE)");
        if (!$value$plusargs("freq_hz=%f", freq_hz))
            freq_hz = 1.0e6;
        if (!$value$plusargs("amplitude=%f", amplitude))
            amplitude = 0.01;
        if (!$value$plusargs("record_us=%f", record_us))
            record_us = 20.0;
        if (!$value$plusargs("code=%d", code))
            code = 8;
        fd = $fopen(samples, "w");
        if (fd == 0)
            $fatal(1, "tb_rudder_quad_rnm: cannot write %s", samples);

        vcm     = VDD / 2.0;
        vin     = vcm;
        en      = 1'b0;
        boost   = 1'b0;
        pre     = 1'b0;
        trim    = 4'(code);
        t_start = 1.0e30;

        // Apply the stimulus from the first update, through the wake-up
        if ($test$plusargs("from_start")) begin
            t_start = STEP_NS;
            #(STEP_NS / 2.0);
            fork
                wake();
                record();
            join
        end else begin
            wake();

            // Start the stimulus once the model is awake
            // The input changes half a step before each model update, so that the
            // model never reads it in the same time slot as the bench writes it.
            wait (dut.awake === 1'b1);
            #(STEP_NS / 2.0);
            t_start = $realtime + STEP_NS / 2.0;
            $display("tb_rudder_quad_rnm: %s of %.4f V at %.1f ns, code %0d", stimulus, amplitude, t_start, code);
            record();
        end
        $finish;
    end

    // Drive the sequencer's steps on the 32 MHz clock
    task automatic wake();
        #(100.0);
        en    = 1'b1;
        boost = 1'b1;
        pre   = 1'b1;
        #(18 * PERIOD_NS);
        boost = 1'b0;
        #(42 * PERIOD_NS);
        pre = 1'b0;
    endtask

    // Record one line a step, then set the input for the next update
    task automatic record();
        t_next = t_start;
        vin    = vcm + drive(t_next);
        while (t_next - t_start < record_us * 1.0e3) begin
            #(STEP_NS);
            $fdisplay(fd, "%.3f %.9e %.9e %.9e", t_next - t_start, vin - vcm, vbp - vcm, vlp - vcm);
            t_next = t_next + STEP_NS;
            vin    = vcm + drive(t_next);
        end
        $fclose(fd);
        $display("tb_rudder_quad_rnm: %0d us recorded in %s", $rtoi(record_us), samples);
    endtask

endmodule

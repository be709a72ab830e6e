// RUDDER-QUAD real-number model

`timescale 1ns / 1ps

module rudder_quad_rnm #(
    parameter string PARAM_FILE = "",
    parameter real   STEP_NS    = 1.0
) (
    input  real        vin,
    input  real        vcm,
    input  logic       en,
    input  logic       boost,
    input  logic       pre,
    input  logic [3:0] trim,
    output real        vbp,
    output real        vlp
);

    localparam real PI        = 3.14159265358979;
    localparam int  CODES     = 16;
    localparam int  HISTORY   = 256;
    localparam int  SLOT_BITS = $clog2(HISTORY);

    // Parameters from the model bench
    real r_code [CODES];
    real c_bp;
    real c_lp;
    real av;
    real ai;
    real rx;
    real x_delay_ns;
    real t_wake_ns;

    // Figures at the present code, without the X-stage delay
    real f0_hz;
    real q;
    real gain_bp;
    real gain_lp;
    real g_x;

    // Node BP and node LP from VCM, and their past
    real bp;
    real lp;
    real u_past  [HISTORY];
    real bp_past [HISTORY];
    real lp_past [HISTORY];
    int  newest;

    real    t_enable;
    logic   awake;
    string  param_file;

    localparam int PARAMS = CODES + 7;

    string param_names  [PARAMS];
    real   param_values [PARAMS];
    bit    param_seen   [PARAMS];

    // Name the parameters
    function automatic void name_params();
        for (int code = 0; code < CODES; code++)
            param_names[code] = $sformatf("r_code_%0d", code);
        param_names[CODES]     = "c_bp_f";
        param_names[CODES + 1] = "c_lp_f";
        param_names[CODES + 2] = "av";
        param_names[CODES + 3] = "ai";
        param_names[CODES + 4] = "rx_ohm";
        param_names[CODES + 5] = "x_delay_ns";
        param_names[CODES + 6] = "t_wake_us";
    endfunction

    // Find a parameter by name
    function automatic int param_index(input string name);
        for (int index = 0; index < PARAMS; index++)
            if (param_names[index] == name)
                return index;
        return -1;
    endfunction

    // Read the parameter file
    task automatic read_params();
        int    fd;
        int    count;
        int    index;
        int    line_number;
        string line;
        string name;
        string equals;
        string rest;
        real   value;

        param_file = PARAM_FILE;
        void'($value$plusargs("rudder_quad_params=%s", param_file));
        if (param_file == "")
            $fatal(1, "rudder_quad_rnm: no parameter file (+rudder_quad_params=FILE)");
        fd = $fopen(param_file, "r");
        if (fd == 0)
            $fatal(1, "rudder_quad_rnm: cannot open parameter file %s", param_file);

        name_params();
        foreach (param_seen[slot])
            param_seen[slot] = 1'b0;

        line_number = 0;
        while ($fgets(line, fd) > 0) begin
            line_number++;
            count = $sscanf(line, "%s %s %f %s", name, equals, value, rest);
            if (count <= 0 || name.substr(0, 0) == "#")
                continue;
            if (count == 4)
                $fatal(1, "%s line %0d: text after the number: %s", param_file, line_number, rest);
            if (count != 3 || equals != "=")
                $fatal(1, "%s line %0d: not a 'name = number' line: %s", param_file, line_number, line);
            if (value != value || value > 1.0e30 || value < -1.0e30)
                $fatal(1, "%s line %0d: %s is not a finite number", param_file, line_number, name);
            index = param_index(name);
            if (index < 0)
                $fatal(1, "%s line %0d: unknown parameter %s", param_file, line_number, name);
            if (param_seen[index])
                $fatal(1, "%s line %0d: %s given twice", param_file, line_number, name);
            param_values[index] = value;
            param_seen[index]   = 1'b1;
        end
        $fclose(fd);

        foreach (param_seen[slot])
            if (!param_seen[slot])
                $fatal(1, "%s: parameter %s is missing", param_file, param_names[slot]);

        for (int code = 0; code < CODES; code++)
            r_code[code] = param_values[code];
        c_bp       = param_values[CODES];
        c_lp       = param_values[CODES + 1];
        av         = param_values[CODES + 2];
        ai         = param_values[CODES + 3];
        rx         = param_values[CODES + 4];
        x_delay_ns = param_values[CODES + 5];
        t_wake_ns  = param_values[CODES + 6] * 1.0e3;

        // Check the values
        foreach (r_code[code])
            if (!(r_code[code] > 0.0))
                $fatal(1, "%s: r_code_%0d must be positive", param_file, code);
        if (!(c_bp > 0.0 && c_lp > 0.0 && av > 0.0 && ai > 0.0))
            $fatal(1, "%s: c_bp_f, c_lp_f, av and ai must be positive", param_file);
        if (!(rx >= 0.0 && x_delay_ns >= 0.0 && t_wake_ns >= 0.0))
            $fatal(1, "%s: rx_ohm, x_delay_ns and t_wake_us must not be negative", param_file);
        if (2.0 * x_delay_ns / STEP_NS + 2.0 > HISTORY)
            $fatal(1, "%s: x_delay_ns of %g is too long for a step of %g ns", param_file, x_delay_ns, STEP_NS);
    endtask

    // Set the figures of one trim code
    function automatic void set_code(input logic [3:0] code);
        g_x     = ai / (r_code[code] + rx);
        f0_hz   = av * g_x / (2.0 * PI * $sqrt(c_bp * c_lp));
        q       = $sqrt(c_bp / c_lp) / av;
        gain_bp = av;
        gain_lp = av * av;
    endfunction

    // Look a signal up a delay back
    // Sample 0 is the point itself, which the corrector step takes from its
    // prediction, and sample k lies k steps before it.
    function automatic real past(input int signal, input real delay_ns, input real now, input bit predicted);
        real position;
        int  k;
        real early;
        real late;
        position = delay_ns / STEP_NS;
        k        = $rtoi(position);
        late     = sample(signal, k, now, predicted);
        early    = sample(signal, k + 1, now, predicted);
        return late + (position - k) * (early - late);
    endfunction

    // Pick one stored sample
    function automatic real sample(input int signal, input int k, input real now, input bit predicted);
        int                   back;
        logic [SLOT_BITS-1:0] index;
        if (predicted && k == 0)
            return now;
        back = predicted ? k - 1 : k;
        if (back < 0 || back >= HISTORY)
            $fatal(1, "rudder_quad_rnm: sample %0d of the past is out of range", back);
        index = SLOT_BITS'((newest - back + HISTORY) % HISTORY);
        case (signal)
            0:       return u_past[index];
            1:       return bp_past[index];
            default: return lp_past[index];
        endcase
    endfunction

    // Take each node's current over its capacitance
    // Cell A gives NOTCH = av (vin - bp), cell B drives HP = av (NOTCH - lp)
    // into R and copies its current into node BP, and cell C drives av bp
    // into R and copies its current into node LP. Every X stage follows its
    // inputs by x_delay_ns.
    task automatic slope(input real u, input real b, input real l, input bit predicted,
                         output real db, output real dl);
        real notch;
        real hp;
        notch = av * (past(0, 2.0 * x_delay_ns, u, predicted) - past(1, 2.0 * x_delay_ns, b, predicted));
        hp    = av * notch - av * past(2, x_delay_ns, l, predicted);
        db    = g_x * hp / c_bp * 1.0e-9;
        dl    = g_x * av * past(1, x_delay_ns, b, predicted) / c_lp * 1.0e-9;
    endtask

    // Advance both nodes one step (Heun)
    task automatic advance(input real u);
        real db0;
        real dl0;
        real db1;
        real dl1;
        slope(u_past[newest], bp, lp, 1'b0, db0, dl0);
        slope(u, bp + STEP_NS * db0, lp + STEP_NS * dl0, 1'b1, db1, dl1);
        bp = bp + 0.5 * STEP_NS * (db0 + db1);
        lp = lp + 0.5 * STEP_NS * (dl0 + dl1);
        remember(u);
    endtask

    // Push the present values into the past
    task automatic remember(input real u);
        newest          = (newest + 1) % HISTORY;
        u_past[newest]  = u;
        bp_past[newest] = bp;
        lp_past[newest] = lp;
    endtask

    // Time the wake-up from the enable edge
    always @(posedge en)
        t_enable <= $realtime;

    initial begin
        read_params();
        bp    = 0.0;
        lp    = 0.0;
        awake = 1'b0;
        remember(0.0);
        set_code(4'd8);
        vbp = vcm;
        vlp = vcm;
        $display("rudder_quad_rnm: %s read, at code 8 f0 %.2f kHz, Q %.4f, BP gain %.4f, LP gain %.4f",
                 param_file, f0_hz * 1.0e-3, q, gain_bp, gain_lp);
        $display("rudder_quad_rnm: X-stage delay %.3f ns, wake-up %.3f us", x_delay_ns, t_wake_ns * 1.0e-3);

        forever begin
            #(STEP_NS);

            // Wait out the bias start-up after enable
            if (en !== 1'b1)
                awake = 1'b0;
            else if (!awake && $realtime - t_enable >= t_wake_ns)
                awake = 1'b1;

            // Take the trim code once awake
            if (awake) begin
                if ($isunknown(trim))
                    $fatal(1, "rudder_quad_rnm: trim code unknown at %.1f ns", $realtime);
                set_code(trim);
            end

            // Hold both nodes at VCM in precharge and boost
            if (!awake || pre === 1'b1 || boost === 1'b1) begin
                bp = 0.0;
                lp = 0.0;
                remember(vin - vcm);
            end else begin
                advance(vin - vcm);
            end

            // Drive the outputs through the X- stages of A and C
            vbp = vcm + av * past(1, x_delay_ns, bp, 1'b0);
            vlp = vcm + av * past(2, x_delay_ns, lp, 1'b0);
        end
    end

endmodule

// Real-number model of the DIGHOP clock: the relaxation oscillator around rtl/sequencer.sv.
// Each period is one ramp and one discharge of the code on the bank, so its length is
// T = C_on dV (1 + 1/N) / I_ch + t_H + t_u, and CLK is a stream of real-timed edges. The
// parameters come from block simulations (see dighop/model.py), read from +model_params=FILE,
// and the plan's typical values stand in when no file is given.

`timescale 1ns / 1fs

module dighop_model (
    input  logic       en,
    input  logic       fixed,
    output logic       clk,
    output logic       dis,
    output logic       run,
    output logic [6:0] t
);

    localparam int CODES = 8;

    // block figures
    real c_on_pf [CODES];  // base and units on, each code
    real delta_v;          // VH - VL at the ladder
    real i_ch_ua;          // charge current at the trim code, mean over the ramp
    real n_discharge;      // net discharge current over I_ch, mean over the discharge
    real d_hi_ns;          // SAW crossing VH to DIS rising (comp_hi and the latch)
    real d_lo_ns;          // SAW crossing VL to DIS falling (comp_lo and the latch)

    logic from_stop;
    int   code;

    sequencer sequencer (
        .clk  (dis),
        .en   (run),
        .fixed(fixed),
        .t    (t)
    );

    // parameters
    initial begin : load
        string path;
        logic [8*16-1:0] name;  // Icarus reads %s into a vector, not a string
        real value;
        int file, count, seen;
        for (int k = 0; k < CODES; k++)
            c_on_pf[k] = 5.15 - 0.224 * k;
        delta_v = 0.70;
        i_ch_ua = 10.0;
        n_discharge = 4.0;
        d_hi_ns = 8.0;
        d_lo_ns = 6.0;

        if ($value$plusargs("model_params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0)
                $fatal(1, "model: cannot open %s", path);
            seen = 0;
            while (!$feof(file)) begin
                count = $fscanf(file, "%s %f\n", name, value);
                if (count != 2)
                    $fatal(1, "model: %s: unreadable line", path);
                if (name == "c_on_pf0") c_on_pf[0] = value;
                else if (name == "c_on_pf1") c_on_pf[1] = value;
                else if (name == "c_on_pf2") c_on_pf[2] = value;
                else if (name == "c_on_pf3") c_on_pf[3] = value;
                else if (name == "c_on_pf4") c_on_pf[4] = value;
                else if (name == "c_on_pf5") c_on_pf[5] = value;
                else if (name == "c_on_pf6") c_on_pf[6] = value;
                else if (name == "c_on_pf7") c_on_pf[7] = value;
                else if (name == "delta_v") delta_v = value;
                else if (name == "i_ch_ua") i_ch_ua = value;
                else if (name == "n_discharge") n_discharge = value;
                else if (name == "d_hi_ns") d_hi_ns = value;
                else if (name == "d_lo_ns") d_lo_ns = value;
                else $fatal(1, "model: %s: unknown parameter %0s", path, name);
                seen++;
            end
            $fclose(file);
            if (seen != CODES + 5)
                $fatal(1, "model: %s sets %0d parameters, %0d expected", path, seen, CODES + 5);
        end
    end

    // Period terms. While DIS is high every unit is on, so code 0's capacitance is the
    // discharge's. comp_lo's delay leaves the ramp an undershoot u below VL, and the ramp
    // that starts from a stop starts at VL itself.
    function automatic real ramp_ns(int c);
        return c_on_pf[c] * delta_v / i_ch_ua * 1e3;
    endfunction

    function automatic real t_h_ns();
        return d_hi_ns * (1.0 + 1.0 / n_discharge);
    endfunction

    function automatic real undershoot_v();
        return d_lo_ns * 1e-3 * n_discharge * i_ch_ua / c_on_pf[0];
    endfunction

    function automatic real t_u_ns(int c);
        return d_lo_ns + undershoot_v() * c_on_pf[c] / i_ch_ua * 1e3;
    endfunction

    function automatic real period_ns(int c);
        return ramp_ns(c) * (1.0 + 1.0 / n_discharge) + t_h_ns() + t_u_ns(c);
    endfunction

    // run register
    // EN is taken on the rising edge of DIS, and a start needs no DIS edge.
    always @(posedge dis)
        run <= en;
    always @(en or dis)
        if (en && !dis)
            run <= 1'b1;

    function automatic int code_of(logic [6:0] units);
        return 7 - $countones(units);
    endfunction

    // oscillator
    initial begin
        clk = 1'b0;
        dis = 1'b0;
        run = 1'b0;
        from_stop = 1'b1;
        forever begin
            wait (run === 1'b1);
            code = code_of(t);
            clk = 1'b1;
            if (from_stop)
                #(ramp_ns(code) + d_hi_ns);
            else
                #(ramp_ns(code) + d_hi_ns + undershoot_v() * c_on_pf[code] / i_ch_ua * 1e3);
            dis = 1'b1;
            clk = 1'b0;
            #(ramp_ns(code) / n_discharge + d_hi_ns / n_discharge + d_lo_ns);
            dis = 1'b0;
            from_stop = !run;
        end
    end

endmodule

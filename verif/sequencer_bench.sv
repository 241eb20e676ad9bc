// Sequencer inside the clock model, checked cycle by cycle against a reference of our own.

`timescale 1ns / 1fs

module sequencer_bench;

    localparam int CYCLES_NEEDED = 2000;
    localparam int FIRST_CODES = 128;
    localparam int FIXED_CYCLES = 150;
    localparam int RANDOM_CYCLES = 1700;
    localparam int FORCED_CYCLES = 100;
    localparam int PRINT_LIMIT = 25;
    localparam real TIME_LIMIT_NS = 20e6;
    localparam logic [6:0] CODE3_UNITS = 7'b000_1111;

    logic       en = 1'b0;
    logic       fixed = 1'b0;
    logic       clk, dis, run;
    logic [6:0] t;

    dighop_model model (.en, .fixed, .clk, .dis, .run, .t);

    int failures = 0;
    int checked_cycles = 0;

    // reference, with stage k in bit k - 1
    logic [19:0] seed;
    int          code_stages [3];
    logic [19:0] expected_state;
    logic [6:0]  expected_t = CODE3_UNITS;
    logic        expected_run = 1'b0;
    logic        stopped = 1'b1;
    logic        starting = 1'b0;

    logic [31:0] stimulus = 32'h2545_F491;

    function automatic logic [19:0] advance(logic [19:0] register);
        logic incoming;
        incoming = register[19] ^ register[16];
        if (register[18:0] == '0)
            incoming = !incoming;
        return {register[18:0], incoming};
    endfunction

    function automatic int code_of(logic [19:0] register);
        int value;
        value = 0;
        for (int k = 0; k < 3; k++)
            value = 2 * value + (register[code_stages[k] - 1] ? 1 : 0);
        return value;
    endfunction

    function automatic logic [6:0] units_of(int code);
        logic [6:0] units;
        for (int k = 0; k < 7; k++)
            units[k] = k < 7 - code;
        return units;
    endfunction

    function automatic int code_seen(logic [6:0] units);
        return 7 - $countones(units);
    endfunction

    // 32-bit LFSR (taps 32, 22, 2, 1), stepped a whole word per draw
    function automatic int unsigned draw(int unsigned range);
        repeat (32)
            stimulus = {stimulus[30:0], stimulus[31] ^ stimulus[21] ^ stimulus[1] ^ stimulus[0]};
        return stimulus % range;
    endfunction

    // failures
    task automatic fail(string message);
        failures++;
        if (failures <= PRINT_LIMIT)
            $display("FAIL at %0.3f us: %s", $realtime / 1e3, message);
        else if (failures == PRINT_LIMIT + 1)
            $display("FAIL (further failures not printed)");
    endtask

    task automatic check_registers(string where);
        logic [19:0] state;
        state = model.sequencer.state;
        if (state !== expected_state)
            fail($sformatf("%s: state %h, reference %h", where, state, expected_state));
        if (t !== expected_t)
            fail($sformatf("%s: t %b, reference %b", where, t, expected_t));
        if (run !== expected_run)
            fail($sformatf("%s: run %b, reference %b", where, run, expected_run));
    endtask

    task automatic check_stopped(string where);
        logic [19:0] state;
        state = model.sequencer.state;
        if (clk !== 1'b0 || dis !== 1'b0)
            fail($sformatf("%s: clk %b and dis %b while stopped", where, clk, dis));
        if (run !== 1'b0)
            fail($sformatf("%s: run %b while stopped", where, run));
        if (state !== seed)
            fail($sformatf("%s: state %h while stopped, seed %h", where, state, seed));
        if (t !== CODE3_UNITS)
            fail($sformatf("%s: t %b while stopped, code 3 expected", where, t));
    endtask

    // sequencer clock
    // The sampled EN and FIXED are taken before the model's run register moves, and the
    // registers are compared 1 ns later, once the edge has settled.
    always @(posedge dis) begin : sequencer_clock
        logic en_sampled, fixed_sampled;
        en_sampled = en;
        fixed_sampled = fixed;
        if (expected_run) begin
            expected_state = advance(expected_state);
            expected_t = fixed_sampled ? CODE3_UNITS : units_of(code_of(expected_state));
        end
        expected_run = en_sampled;
        if (!expected_run) begin
            expected_state = seed;
            expected_t = CODE3_UNITS;
        end
        #1;
        check_registers("DIS rising");
        checked_cycles++;
    end

    // starts and stops
    always @(en or dis) begin
        if (dis === 1'b0 && !expected_run) begin
            if (en === 1'b1) begin
                check_stopped("start");
                expected_run = 1'b1;
                stopped = 1'b0;
                starting = 1'b1;
            end else if (!stopped) begin
                check_stopped("stop");
                stopped = 1'b1;
            end
        end
    end

    // code on the bank at each ramp
    always @(posedge clk) begin
        if (stopped)
            fail("CLK rose while the clock was stopped");
        if (t !== expected_t)
            fail($sformatf("ramp: t %b, reference %b", t, expected_t));
        if (model.code != code_seen(expected_t))
            fail($sformatf("ramp: model runs code %0d, reference %0d", model.code, code_seen(expected_t)));
        if (starting && t !== CODE3_UNITS)
            fail($sformatf("first period after a start: t %b, code 3 expected", t));
        starting = 1'b0;
    end

    // Offsets assume the model's typical figures, whose shortest ramp is about 260 ns and
    // shortest discharge about 70 ns, so no input moves at a DIS edge.
    task automatic into_ramp();
        @(posedge clk);
        #(20 + draw(180));
    endtask

    task automatic into_discharge();
        @(posedge dis);
        #(5 + draw(50));
    endtask

    task automatic wait_for_stop();
        for (int k = 0; k < 100 && !stopped; k++)
            #100;
        if (!stopped)
            fail("clock still running 10 us after EN fell");
    endtask

    task automatic restart();
        #(200 + draw(2800));
        en = 1'b1;
    endtask

    task automatic first_codes();
        int tally [8];
        for (int code = 0; code < 8; code++)
            tally[code] = 0;
        repeat (FIRST_CODES) begin
            @(posedge dis);
            #2 tally[code_seen(t)]++;
        end
        for (int code = 0; code < 8; code++)
            if (tally[code] == 0)
                fail($sformatf("code %0d missing from the first %0d codes", code, FIRST_CODES));
    endtask

    task automatic random_cycle();
        case (draw(24))
            0, 1, 2: begin
                into_ramp();
                fixed = !fixed;
            end
            3: begin
                into_discharge();
                fixed = !fixed;
            end

            // stop in a ramp, sometimes with FIXED moved while stopped
            4: begin
                into_ramp();
                en = 1'b0;
                wait_for_stop();
                if (draw(2) == 1) begin
                    #(50 + draw(500));
                    fixed = !fixed;
                end
                restart();
            end

            // stop in a discharge, which lets one more period run
            5: begin
                into_discharge();
                en = 1'b0;
                wait_for_stop();
                restart();
            end

            // short drop between DIS edges, never sampled
            6: begin
                into_ramp();
                en = 1'b0;
                #(10 + draw(30));
                en = 1'b1;
            end

            // EN back during the stopping discharge, so the clock starts again as it ends
            7: begin
                into_ramp();
                en = 1'b0;
                into_discharge();
                en = 1'b1;
            end

            default:
                @(posedge dis);
        endcase
    endtask

    // register put at a start state while the clock runs
    task automatic forced_start(logic [19:0] state, string name);
        into_ramp();
        model.sequencer.state = state;
        expected_state = state;
        @(posedge dis);
        #2;
        if (model.sequencer.state === state)
            fail($sformatf("register stayed at %s", name));
        repeat (FORCED_CYCLES - 1)
            @(posedge dis);
    endtask

    task automatic report();
        if (checked_cycles < CYCLES_NEEDED)
            fail($sformatf("%0d cycles checked, %0d needed", checked_cycles, CYCLES_NEEDED));
        $display("failures = %0d", failures);
        $display("checked_cycles = %0d", checked_cycles);
        $finish(0);
    endtask

    initial begin : stimulus_run
        int target;
        seed = model.sequencer.SEED;
        code_stages[0] = model.sequencer.BIT2_STAGE;
        code_stages[1] = model.sequencer.BIT1_STAGE;
        code_stages[2] = model.sequencer.BIT0_STAGE;
        expected_state = seed;

        // first codes from the reset seed
        #500 en = 1'b1;
        first_codes();

        // fixed mode
        into_ramp();
        fixed = 1'b1;
        repeat (FIXED_CYCLES)
            @(posedge dis);
        into_ramp();
        fixed = 1'b0;

        // EN and FIXED at random cycles
        target = checked_cycles + RANDOM_CYCLES;
        while (checked_cycles < target)
            random_cycle();

        // all zeros and all ones
        into_ramp();
        fixed = 1'b0;
        forced_start('0, "all zeros");
        forced_start('1, "all ones");

        // last stop
        into_ramp();
        en = 1'b0;
        wait_for_stop();
        #1000;
        report();
    end

    initial begin : time_bound
        #(TIME_LIMIT_NS);
        fail($sformatf("no end within %0.1f ms of simulated time", TIME_LIMIT_NS / 1e6));
        report();
    end

endmodule

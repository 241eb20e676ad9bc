// Sequencer reset from unknown states. dighop/benches/reset.py compiles this bench twice, once
// with rtl/sequencer.sv and once with the synthesised netlist and the kit's cell models.

`timescale 1ns / 1ps

module sequencer_reset;

    logic       clk, en, fixed;
    wire  [6:0] t;

    int unknown_outputs = 0;

    // CLK and FIXED while EN is held low, left to right
    localparam logic [0:7] CLK_LEVELS = 8'b01x10x01;
    localparam logic [0:7] FIXED_LEVELS = 8'b1x0x10x1;

    sequencer dut (.clk, .en, .fixed, .t);

    task automatic check(string when);
        int unknown;
        unknown = 0;
        for (int k = 0; k < 7; k++)
            if (t[k] !== 1'b0 && t[k] !== 1'b1)
                unknown++;
        if (unknown > 0)
            $display("UNKNOWN at %0.0f ns: t = %b, %s", $realtime, t, when);
        unknown_outputs += unknown;
    endtask

    task automatic clock_and_check(string when);
        #10 clk = 1'b1;
        #10 check({when, ", after CLK rose"});
        clk = 1'b0;
        #10 check({when, ", after CLK fell"});
    endtask

    initial begin
        // everything unknown, then EN low
        clk = 1'bx;
        fixed = 1'bx;
        en = 1'bx;
        #10 en = 1'b0;
        #10 check("EN low, CLK and FIXED unknown");

        // EN held low while CLK and FIXED move, through X
        for (int k = 0; k < 8; k++) begin
            clk = CLK_LEVELS[k];
            #5 fixed = FIXED_LEVELS[k];
            #10 check($sformatf("EN low, CLK %b, FIXED %b", clk, fixed));
        end

        // release with FIXED low, then with FIXED high
        clk = 1'b0;
        fixed = 1'b0;
        #10 en = 1'b1;
        #10 check("EN released, FIXED low");
        repeat (6)
            clock_and_check("hopping");

        en = 1'b0;
        fixed = 1'b1;
        #10 check("EN low again");
        en = 1'b1;
        #10 check("EN released, FIXED high");
        repeat (3)
            clock_and_check("fixed");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule

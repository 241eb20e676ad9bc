// Free-running model: CLK's rising edges and the code of each period, for the spectrum.

`timescale 1ns / 1fs

module model_tb;

    logic       en = 1'b0;
    logic       fixed = 1'b0;
    logic       clk, dis, run;
    logic [6:0] t;

    dighop_model model (.en, .fixed, .clk, .dis, .run, .t);

    int    periods, edges_file, codes_file, count;
    string edges_path, codes_path;
    bit    fixed_mode;

    initial begin
        if (!$value$plusargs("periods=%d", periods) || periods < 1)
            $fatal(1, "model_tb: +periods=N is required");
        if (!$value$plusargs("edges=%s", edges_path))
            $fatal(1, "model_tb: +edges=FILE is required");
        if (!$value$plusargs("codes=%s", codes_path))
            $fatal(1, "model_tb: +codes=FILE is required");
        fixed_mode = $test$plusargs("fixed");
        edges_file = $fopen(edges_path, "w");
        codes_file = $fopen(codes_path, "w");
        if (edges_file == 0 || codes_file == 0)
            $fatal(1, "model_tb: cannot write %s or %s", edges_path, codes_path);
        $fdisplay(edges_file, "# CLK rising edges, ns");
        $fdisplay(codes_file, "# code of each period");
        fixed = fixed_mode;
        count = 0;
        #100 en = 1'b1;
    end

    // Each rising edge starts one period, whose code is the one on the bank.
    always @(posedge clk) begin
        $fdisplay(edges_file, "%.6f", $realtime);
        if (count == periods) begin
            $fclose(edges_file);
            $fclose(codes_file);
            $finish;
        end
        $fdisplay(codes_file, "%0d", 7 - $countones(t));
        count++;
    end

endmodule

* DIGHOP held-code deck: the clock at one hop code and trim code, started from a stop
* Run by the clock, codes, hop, trim, trim_supply, jitter and model benches (dighop/benches/held.py).
* The biases are settled at the operating point with EN low, so every period from the first is judged.

.include $ROOT/spice/dighop_core.spice
.param code=3
.param trim_code=16
.csparam stop_time=2.5e-6

* supplies and reference
Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 10k

* pins through their drivers
Ven en_src 0 pwl(0 0 50n 0 50.5n {vdd})
Ren en_src en 1k
Vtrim4 trim4_src 0 {vdd*(floor(trim_code/16) - 2*floor(trim_code/32))}
Vtrim3 trim3_src 0 {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
Vtrim2 trim2_src 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
Vtrim1 trim1_src 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
Vtrim0 trim0_src 0 {vdd*(trim_code - 2*floor(trim_code/2))}
Rtrim4 trim4_src trim4 1k
Rtrim3 trim3_src trim3 1k
Rtrim2 trim2_src trim2 1k
Rtrim1 trim1_src trim1 1k
Rtrim0 trim0_src trim0 1k

* unit lines of the code, held
Vt6 t6_src 0 {vdd*(7 - code > 6 ? 1 : 0)}
Vt5 t5_src 0 {vdd*(7 - code > 5 ? 1 : 0)}
Vt4 t4_src 0 {vdd*(7 - code > 4 ? 1 : 0)}
Vt3 t3_src 0 {vdd*(7 - code > 3 ? 1 : 0)}
Vt2 t2_src 0 {vdd*(7 - code > 2 ? 1 : 0)}
Vt1 t1_src 0 {vdd*(7 - code > 1 ? 1 : 0)}
Vt0 t0_src 0 {vdd*(7 - code > 0 ? 1 : 0)}
Rt6 t6_src t6 2k
Rt5 t5_src t5 2k
Rt4 t4_src t4 2k
Rt3 t3_src t3 2k
Rt2 t2_src t2 2k
Rt1 t1_src t1 2k
Rt0 t0_src t0 2k

Xcore vdd 0 vref en trim4 trim3 trim2 trim1 trim0 t6 t5 t4 t3 t2 t1 t0 dis run clk dighop_core
Cclk clk 0 0.5p

* edge counter of the bench, which ends the run 5 ns after the rising edge of CLK that it waits for
Aclk [clk] [clk_d] clk_in
.model clk_in adc_bridge(in_low=0.6 in_high=1.0 rise_delay=1e-12 fall_delay=1e-12)
Aone one high
.model high d_pullup
Acount1 one clk_d nul nul edge1 nedge1 stage
Acount2 edge1 clk_d nul nul edge2 nedge2 stage
Acount3 edge2 clk_d nul nul edge3 nedge3 stage
Acount4 edge3 clk_d nul nul edge4 nedge4 stage
Acount5 edge4 clk_d nul nul edge5 nedge5 stage
Acount6 edge5 clk_d nul nul edge6 nedge6 stage
Acount7 edge6 clk_d nul nul edge7 nedge7 stage
Acount8 edge7 clk_d nul nul edge8 nedge8 stage
Acount9 edge8 clk_d nul nul edge9 nedge9 stage
.model stage d_dff(clk_delay=5e-9 set_delay=1e-12 reset_delay=1e-12 ic=0)
Aseen [edge5] [seen] seen_out
.model seen_out dac_bridge(out_low=0 out_high=1 t_rise=1e-12 t_fall=1e-12)

.control
save v(seen) v(clk) v(xcore.saw) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* The step is capped at 0.5 ns: at 1 ns one period in a few hundred came out 0.25% short
* (code 6 at ff_hot), which the settling check then refuses.
stop when v(seen) > 0.5
tran 0.5n $&stop_time
set wr_singlescale
set wr_vecnames
wrdata held.txt v(clk) v(xcore.saw) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end

* DIGHOP startup bench: supply ramp of 10 us with EN high, hopping, then a restart from EN
* EN is low from 32 us to 37 us, a long stop after which the clock must start settled.

.include $ROOT/spice/dighop_core.spice

* supply ramp, EN following it, FIXED low
Vdd vdd 0 pwl(0 0 10u {vdd})
Vref vref_src 0 {vref}
Rref vref_src vref 10k
Ven_gate en_gate 0 pwl(0 1 32u 1 32.0005u 0 37u 0 37.0005u 1)
Ben en_drv 0 V = v(vdd) * v(en_gate)
Ren en_drv en 1k
Vlow low 0 0
Vhigh high 0 {vdd}
Rfixed low fixed 1k
Rtrim4 vdd trim4 1k
Rtrim3 low trim3 1k
Rtrim2 low trim2 1k
Rtrim1 low trim1 1k
Rtrim0 low trim0 1k

Xcore vdd 0 vref en trim4 trim3 trim2 trim1 trim0 t6 t5 t4 t3 t2 t1 t0 dis run clk dighop_core
Cclk clk 0 0.5p

* sequencer, co-simulated
.include $ROOT/benches/sequencer.inc
.model seq_cosim d_cosim simulation="$ROOT/build/cosim/sequencer_cosim.so" delay=400p

.control
save v(clk) v(en) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) i(Vdd)
tran 1n 43u uic
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(clk) v(en) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) i(Vdd)
.endc
.end

* DIGHOP hop bench: 128 hops from the reset seed (run by dighop/benches/hop.py)
* Timed for the slowest corner, about 500 ns a hop period at trim code 16. The operating
* point holds the clock stopped with its biases settled, and EN rises at 0.1 us.

.include $ROOT/spice/dighop_core.spice
.csparam stop_time=68e-6

* supplies and reference
Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 10k

* pins through their drivers
Ven en_src 0 pwl(0 0 0.1u 0 0.1005u {vdd})
Ren en_src en 1k
Vlow low 0 0
Vhigh high 0 {vdd}
Rfixed low fixed 1k
Rtrim4 high trim4 1k
Rtrim3 low trim3 1k
Rtrim2 low trim2 1k
Rtrim1 low trim1 1k
Rtrim0 low trim0 1k

* hopping clock
Xhop vdd 0 vref en trim4 trim3 trim2 trim1 trim0 t6 t5 t4 t3 t2 t1 t0 dis run clk dighop_core
Cclk clk 0 0.5p

* sequencer, co-simulated
.include $ROOT/benches/sequencer.inc
.model seq_cosim d_cosim simulation="$ROOT/build/cosim/sequencer_cosim.so" delay=400p

.control
save v(clk) v(dis) v(fixed) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
tran 1n $&stop_time
set wr_singlescale
set wr_vecnames
wrdata hop.txt v(clk) v(dis) v(fixed) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.endc
.end

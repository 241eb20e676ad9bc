* DIGHOP codes bench: period at each of the eight codes, held in turn
* One clock steps through codes 0 to 7, each held for at least four whole periods at the
* slowest corner. A unit leaves the ramp mid-charge at each step, so the period that holds a
* step is dropped (dighop/benches/codes.py). One clock and not eight side by side, because
* eight free-running oscillators in one matrix cost about eight times the time steps.

.include $ROOT/spice/dighop_core.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 10k

* pins through their drivers, TRIM at code 16
Ven en_src 0 pwl(0 0 0.5u 0 0.5005u {vdd})
Ren en_src en 1k
Vlow low 0 0
Vhigh high 0 {vdd}
Rtrim4 high trim4 1k
Rtrim3 low trim3 1k
Rtrim2 low trim2 1k
Rtrim1 low trim1 1k
Rtrim0 low trim0 1k

* unit lines, code 0 from the start, code k from 9 + 3.2 (k - 1) us
Vt6 t6_src 0 pwl(0 {vdd} 9.0u {vdd} 9.001u 0)
Rt6 t6_src t6 1k
Vt5 t5_src 0 pwl(0 {vdd} 12.2u {vdd} 12.201u 0)
Rt5 t5_src t5 1k
Vt4 t4_src 0 pwl(0 {vdd} 15.4u {vdd} 15.401u 0)
Rt4 t4_src t4 1k
Vt3 t3_src 0 pwl(0 {vdd} 18.6u {vdd} 18.601u 0)
Rt3 t3_src t3 1k
Vt2 t2_src 0 pwl(0 {vdd} 21.8u {vdd} 21.801u 0)
Rt2 t2_src t2 1k
Vt1 t1_src 0 pwl(0 {vdd} 25.0u {vdd} 25.001u 0)
Rt1 t1_src t1 1k
Vt0 t0_src 0 pwl(0 {vdd} 28.2u {vdd} 28.201u 0)
Rt0 t0_src t0 1k

Xcore vdd 0 vref en trim4 trim3 trim2 trim1 trim0 t6 t5 t4 t3 t2 t1 t0 dis clk dighop_core
Cclk clk 0 0.5p

.control
save v(clk) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
tran 1n 31.4u
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(clk) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.endc
.end

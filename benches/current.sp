* DIGHOP current bench: whole clock hopping, sequencer as sky130_fd_sc_hd transistors

.include $ROOT/spice/dighop_core.spice
.include $ROOT/build/sequencer/sequencer_hd.spice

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

* clock and its sequencer on one supply
Xcore vdd 0 vref en trim4 trim3 trim2 trim1 trim0 t6 t5 t4 t3 t2 t1 t0 dis run clk dighop_core
Xsequencer vdd 0 dis run fixed t6 t5 t4 t3 t2 t1 t0 sequencer_hd
Cclk clk 0 0.5p

.control
save v(clk) i(vdd)
tran 1n 6u
set wr_singlescale
set wr_vecnames
wrdata current.txt v(clk) i(vdd)
.endc
.end

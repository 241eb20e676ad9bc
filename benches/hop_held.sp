* DIGHOP hop bench: the clock held at code 7, every unit off (run by dighop/benches/hop.py)

.include $ROOT/spice/dighop_core.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 10k

* pins through their drivers
Ven en_src 0 pwl(0 0 0.5u 0 0.5005u {vdd})
Ren en_src en 1k
Vlow low 0 0
Vhigh high 0 {vdd}
Rtrim4 high trim4 1k
Rtrim3 low trim3 1k
Rtrim2 low trim2 1k
Rtrim1 low trim1 1k
Rtrim0 low trim0 1k

Xheld vdd 0 vref en trim4 trim3 trim2 trim1 trim0 low low low low low low low dis clk dighop_core
Cclk clk 0 0.5p

.control
save v(clk)
tran 1n 9u
set wr_singlescale
set wr_vecnames
wrdata held.txt v(clk)
.endc
.end

* DIGHOP V-to-I loop gain, Middlebrook's double injection at PG

* supplies and reference
Vdd vdd 0 {vdd}
Vref ref_source 0 {vref}
Rref ref_source vref 10k
Ven en 0 {vdd}

* Open-loop copy of vtoi with PG split into the op-amp's side (pgo) and the gates' side (pgi).
* signoff supplies only the cells, so the copy is read from the cell's own file.
.include $ROOT/spice/vtoi.spice
Xvtoi vdd 0 vref en nb pb pgo pgi vtoi_open
Vinject pgi pgo dc 0 ac 1
Iinject 0 pgi dc 0 ac 0

* a whole vtoi beside it loads VREF with the ladder, as in the clock
Xladder vdd 0 vref en nb_spare pb_spare vh_spare vl_spare vlh_spare vtoi

* NB and PB loads as in the clock: DAC at code 16, both comparators at mid-ramp
Vsaw saw 0 0.65
Vhigh vh 0 1.0
Vlow vl 0 0.3
Xdac vdd 0 nb en 0 0 vdd 0 0 0 0 saw dac
Xhigh vdd 0 saw vh nb set comp_hi
Xlow vdd 0 saw vl pb rst comp_lo

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* voltage injection
ac dec 40 10 10g
let voltage_ratio = -v(pgo) / v(pgi)

* current injection
alter Vinject acmag = 0
alter Iinject acmag = 1
ac dec 40 10 10g
let current_ratio = i(Vinject) / (1 - i(Vinject))

let loop = (ac1.voltage_ratio * current_ratio - 1) / (ac1.voltage_ratio + current_ratio + 2)
let loop_real = real(loop)
let loop_imag = imag(loop)
wrdata vtoi_loop.txt loop_real loop_imag
.endc
.end

* DIGHOP trim DAC: charge current and discharge twin over the 32 codes and over the supply

* supplies and reference
Vdd vdd 0 {vdd}
Vref ref_source 0 {vref}
Rref ref_source vref 10k

* EN follows the supply, which the supply sweep moves
Ben en 0 V = v(vdd)

* bias, the DAC, and the comparators' share of NB and PB
Xvtoi vdd 0 vref en nb pb vh vl vlh vtoi
Xdac vdd 0 nb en dis 0 trim4 trim3 trim2 trim1 trim0 saw dac
Xhigh vdd 0 saw vh nb set comp_hi
Xlow vdd 0 saw vl pb rst comp_lo

* SAW held at mid-ramp
Vsaw saw 0 0.65

* trim code and DIS from one swept source, each bit through 1 kOhm
Vcode code 0 0
Vdischarge dsel 0 0
Bt4 t4 0 V = v(vdd) * (floor(v(code) / 16 + 1e-3) - 2 * floor(v(code) / 32 + 1e-3))
Bt3 t3 0 V = v(vdd) * (floor(v(code) / 8 + 1e-3) - 2 * floor(v(code) / 16 + 1e-3))
Bt2 t2 0 V = v(vdd) * (floor(v(code) / 4 + 1e-3) - 2 * floor(v(code) / 8 + 1e-3))
Bt1 t1 0 V = v(vdd) * (floor(v(code) / 2 + 1e-3) - 2 * floor(v(code) / 4 + 1e-3))
Bt0 t0 0 V = v(vdd) * (floor(v(code) + 1e-3) - 2 * floor(v(code) / 2 + 1e-3))
Bdis dis_source 0 V = v(vdd) * v(dsel)
Rt4 t4 trim4 1k
Rt3 t3 trim3 1k
Rt2 t2 trim2 1k
Rt1 t1 trim1 1k
Rt0 t0 trim0 1k
Rdis dis_source dis 1k

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

dc Vcode 0 31 1
let charge = i(Vsaw)
let offset = v(xvtoi.vr) - v(vh)
wrdata dac_charge.txt charge offset

alter Vdischarge dc = 1
dc Vcode 0 31 1
let net = i(Vsaw)
wrdata dac_discharge.txt net

* code 16 over the supply range, charge and then discharge
alter Vcode dc = 16
alter Vdischarge dc = 0
dc Vdd 1.62 1.98 0.045
let charge = i(Vsaw)
wrdata dac_supply_charge.txt charge

alter Vdischarge dc = 1
dc Vdd 1.62 1.98 0.045
let net = i(Vsaw)
wrdata dac_supply_discharge.txt net
.endc
.end

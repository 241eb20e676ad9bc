* DIGHOP phase-noise deck: charge and sink currents, VH - VL and both comparators, 10 Hz to 100 kHz (run by dighop/benches/phase_noise.py)

.param trim_code=16
.option sparse

* supplies and reference
* The reference's own noise is outside the clock and cancels to first order, because the charge
* current and the thresholds both scale with VREF, so its source resistance is made silent.
Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 10k noisy=0

* pins through their drivers, TRIM from the code's bits
Ven en_src 0 {vdd}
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

* DIS and HOLD of the DAC, low for the charge current; both go high for the sink, which sends
* the charge current into the dump and leaves the sink alone on SAW
Vdis dis_src 0 0
Rdis dis_src dis 1k
Vhold hold_src 0 0
Rhold hold_src hold 1k

* core, with SAW held by Vsaw and its current sensed as v(isaw) in volts per ampere; the bank
* has every unit on, which moves nothing here with SAW held
Xvtoi vdd 0 vref en nb pb vh vl vlh vtoi
Xdac vdd 0 nb en dis hold trim4 trim3 trim2 trim1 trim0 saw dac
Xhi vdd 0 saw vh nb set comp_hi
Xlo vdd 0 saw vl pb rst comp_lo
Xbank vdd 0 saw vlh 0 vdd vdd vdd vdd vdd vdd vdd bank
Vsaw saw 0 dc 0.65 ac 1
Hsaw isaw 0 Vsaw 1

* DC pull on NB for the sign check of the shared chain, off during the noise runs
Inb nb 0 dc 0

* latch loads, as in the jitter deck: each holds the state before its comparator's trip
Xload_high vdd 0 en pb set vdd idle idle dis_high hold_high run_high clk_high control
Xload_low vdd 0 en pb vdd rst idle idle dis_low hold_low run_low clk_low control
Vidle idle 0 0
Cdis_high dis_high 0 100f
Cclk_high clk_high 0 0.5p
Cdis_low dis_low 0 100f
Cclk_low clk_low 0 0.5p

.control
set wr_singlescale
set wr_vecnames
option sparse

* charge current at mid-ramp, with the supply current of the same operating point
op
let middle = (v(vh) + v(vl)) / 2
let vdd_level = v(vdd)
let high_start = v(vh) - 40m
let high_stop = v(vh) + 40m
let low_start = v(vl) - 20m
let low_stop = v(vl) + 100m
set middle = $&middle
set vdd_level = $&vdd_level
set high_start = $&high_start
set high_stop = $&high_stop
set low_start = $&low_start
set low_stop = $&low_stop
alter Vsaw dc = $middle
op
wrdata charge_op.txt v(saw) v(vh) v(vl) i(vsaw) i(vdd)
noise v(isaw) Vsaw dec 20 10 100k 1
setplot previous
wrdata charge_noise.txt all

* VH - VL straight from the ladder
noise v(vh,vl) Vsaw dec 20 10 100k 1
setplot previous
wrdata ladder_noise.txt all

* comp_hi trip, where SET meets the latch's own threshold, narrowed in four sweeps of about 20
* points each: a DC point costs about as much as an operating point here, so the jitter deck's
* two long sweeps would take most of the run
dc Vsaw $high_start $high_stop 4m
meas dc high_first when v(set)=v(xload_high.set_n)
let high_start = high_first - 4m
let high_stop = high_first + 4m
set high_start = $&high_start
set high_stop = $&high_stop
dc Vsaw $high_start $high_stop 500u
meas dc high_second when v(set)=v(xload_high.set_n)
let high_start = high_second - 500u
let high_stop = high_second + 500u
set high_start = $&high_start
set high_stop = $&high_stop
dc Vsaw $high_start $high_stop 50u
meas dc high_third when v(set)=v(xload_high.set_n)
let high_start = high_third - 50u
let high_stop = high_third + 50u
set high_start = $&high_start
set high_stop = $&high_stop
dc Vsaw $high_start $high_stop 5u
meas dc high_trip when v(set)=v(xload_high.set_n)

* output noise at comp_hi's trip point, set from the measured vector, whose text form would
* lose digits that matter at these gains
alter Vsaw dc = high_trip
op
wrdata trip_high.txt v(saw) v(set) v(xload_high.set_n)
noise v(set) Vsaw dec 20 10 100k 1
setplot previous
wrdata high_noise.txt all

* comp_lo trip, one sweep more because its gain is about ten times higher
dc Vsaw $low_start $low_stop 4m
meas dc low_first when v(rst)=v(xload_low.latch_q)
let low_start = low_first - 4m
let low_stop = low_first + 4m
set low_start = $&low_start
set low_stop = $&low_stop
dc Vsaw $low_start $low_stop 500u
meas dc low_second when v(rst)=v(xload_low.latch_q)
let low_start = low_second - 500u
let low_stop = low_second + 500u
set low_start = $&low_start
set low_stop = $&low_stop
dc Vsaw $low_start $low_stop 50u
meas dc low_third when v(rst)=v(xload_low.latch_q)
let low_start = low_third - 50u
let low_stop = low_third + 50u
set low_start = $&low_start
set low_stop = $&low_stop
dc Vsaw $low_start $low_stop 5u
meas dc low_fourth when v(rst)=v(xload_low.latch_q)
let low_start = low_fourth - 5u
let low_stop = low_fourth + 5u
set low_start = $&low_start
set low_stop = $&low_stop
dc Vsaw $low_start $low_stop 500n
meas dc low_trip when v(rst)=v(xload_low.latch_q)

* output noise at comp_lo's trip point
alter Vsaw dc = low_trip
op
wrdata trip_low.txt v(saw) v(rst) v(xload_low.latch_q)
noise v(rst) Vsaw dec 20 10 100k 1
setplot previous
wrdata low_noise.txt all

* sink current at mid-ramp with DIS and HOLD high
alter Vsaw dc = $middle
alter Vdis dc = $vdd_level
alter Vhold dc = $vdd_level
op
wrdata sink_op.txt v(saw) v(dis) v(hold) i(vsaw)
noise v(isaw) Vsaw dec 20 10 100k 1
setplot previous
wrdata sink_noise.txt all

* the shared chain must move both currents the same way: pull NB down a little and take the
* sink and then the charge current again
alter Inb dc = 10n
op
wrdata sink_pulled.txt v(saw) v(nb) i(vsaw)
alter Vdis dc = 0
alter Vhold dc = 0
op
wrdata charge_pulled.txt v(saw) v(nb) i(vsaw)
.endc
.end

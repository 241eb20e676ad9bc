* DIGHOP jitter deck: comparator noise at the trip points and the code-0 slope (run by dighop/benches/jitter.py)

.param trim_code=16
.option sparse

* supplies and reference
Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 10k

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

* core, charging at code 0, with SAW held by Vsaw
Xvtoi vdd 0 vref en nb pb vh vl vlh vtoi
Xdac vdd 0 nb en 0 0 trim4 trim3 trim2 trim1 trim0 saw dac
Xhi vdd 0 saw vh nb set comp_hi
Xlo vdd 0 saw vl pb rst comp_lo
Xbank vdd 0 saw vlh 0 vdd vdd vdd vdd vdd vdd vdd bank
Vsaw saw 0 dc 0.65 ac 1

* latch loads
* Each comparator drives a latch whose other input holds the state before its trip (RST high
* keeps latch_q low, SET high keeps set_n low). The latch then acts as a plain gate at its
* threshold and cannot regenerate in the small-signal analyses. Each load's SAW hold sits on
* its own grounded node, because its run register may settle either way at a trip point.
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

op
wrdata bias.txt v(vh) v(vl) v(nb) v(pb)
let high_start = v(vh) - 40m
let high_stop = v(vh) + 40m
let low_start = v(vl) - 20m
let low_stop = v(vl) + 100m
set high_start = $&high_start
set high_stop = $&high_stop
set low_start = $&low_start
set low_stop = $&low_stop

* comp_hi trip, where SET meets the latch's own threshold (its NOR output equals its input)
dc Vsaw $high_start $high_stop 1m
meas dc high_coarse when v(set)=v(xload_high.set_n)
let high_start = high_coarse - 1m
let high_stop = high_coarse + 1m
set high_start = $&high_start
set high_stop = $&high_stop
dc Vsaw $high_start $high_stop 25u
meas dc high_trip when v(set)=v(xload_high.set_n)

* output noise at comp_hi's trip point, from 10 Hz for the gain
* noise leaves the integrated plot current, with every generator's share (the last argument),
* and the spectra in the plot before it.
* The trip is set from the measured vector itself: its text form keeps six digits, which
* at comp_lo's gain of about 10^4 moves the output off the latch's threshold.
alter Vsaw dc = high_trip
op
wrdata trip_high.txt v(saw) v(set) v(xload_high.set_n)
noise v(set) Vsaw dec 20 10 10G 1
print all > generators_high.txt
setplot previous
wrdata noise_high.txt onoise_spectrum inoise_spectrum

* comp_lo trip, in three sweeps because its gain is about ten times higher
dc Vsaw $low_start $low_stop 2m
meas dc low_coarse when v(rst)=v(xload_low.latch_q)
let low_start = low_coarse - 2m
let low_stop = low_coarse + 2m
set low_start = $&low_start
set low_stop = $&low_stop
dc Vsaw $low_start $low_stop 100u
meas dc low_middle when v(rst)=v(xload_low.latch_q)
let low_start = low_middle - 100u
let low_stop = low_middle + 100u
set low_start = $&low_start
set low_stop = $&low_stop
dc Vsaw $low_start $low_stop 2u
meas dc low_trip when v(rst)=v(xload_low.latch_q)

* output noise at comp_lo's trip point
alter Vsaw dc = low_trip
op
wrdata trip_low.txt v(saw) v(rst) v(xload_low.latch_q)
noise v(rst) Vsaw dec 20 10 10G 1
print all > generators_low.txt
setplot previous
wrdata noise_low.txt onoise_spectrum inoise_spectrum

* charge current over the ramp, and the SAW node's capacitance halfway up
dc Vsaw 0.25 1.05 50m
wrdata charge.txt i(vsaw)
alter Vsaw dc = 0.65
ac lin 3 0.5meg 1.5meg
let saw_admittance = -imag(i(vsaw))
wrdata saw.txt saw_admittance
.endc
.end

* DIGHOP jitter: noise of both comparators at their trip points, .noise estimate
.option sparse

* supplies and reference
Vdd vdd 0 {vdd}
Vref ref_source 0 {vref}
Rref ref_source vref 10k
Ven en 0 {vdd}

* bias and thresholds
Xvtoi vdd 0 vref en nb pb vh vl vlh vtoi

* comparators, each with its own SAW source, loaded by the latch
Vhigh saw_high 0 dc 1.0 ac 1
Xhigh vdd 0 saw_high vh nb set comp_hi
Vlow saw_low 0 dc 0.3 ac 1
Xlow vdd 0 saw_low vl pb rst comp_lo
Vidle idle 0 0.65
Xcontrol vdd 0 en set rst idle dis clk control
Cdis dis 0 100f
Cclk clk 0 0.5p

* latch thresholds, measured on a second latch with its inputs driven
Vset_test set_test 0 0
Vreset_test reset_test 0 {vdd}
Xthreshold vdd 0 en set_test reset_test idle dis_test clk_test control
Cdis_test dis_test 0 100f
Cclk_test clk_test 0 0.5p

* charge current at trim code 16 into a held SAW
Xdac vdd 0 nb en 0 vdd 0 0 0 0 saw_dac dac
Vsaw_dac saw_dac 0 0.65

* bank at code 0, every unit on
Xbank vdd 0 saw_bank vlh 0 vdd vdd vdd vdd vdd vdd vdd bank
Vsaw_bank saw_bank 0 dc 0.65 ac 1

.control
set wr_singlescale
set wr_vecnames
option sparse

op
let supply = v(vdd)
set supply = $&supply
echo "VH and VL from the ladder:"
print v(vh) v(vl) v(nb) v(pb)

* latch thresholds, where each NOR's output equals its driven input
* Every DC point of the vtoi cell goes through gmin stepping under signoff's settings, so the
* sweeps are kept short: 10 mV over the middle of the supply for the latch, and for each
* comparator a 2 mV sweep to find its trip and a 10 uV sweep of 2 mV around it.
dc Vset_test 0.5 1.3 10m
wrdata latch_set.txt v(xthreshold.set_n)
meas dc set_threshold when v(xthreshold.set_n)=v(set_test)
set set_level = $&set_threshold
alter Vset_test dc = $supply
dc Vreset_test 0.5 1.3 10m
wrdata latch_reset.txt v(xthreshold.hold)
meas dc reset_threshold when v(xthreshold.hold)=v(reset_test)
set reset_level = $&reset_threshold

* trip points
dc Vhigh 0.9 1.1 2m
meas dc high_coarse when v(set)=$set_level
let sweep_start = high_coarse - 1m
let sweep_stop = high_coarse + 1m
dc Vhigh $&sweep_start $&sweep_stop 10u
wrdata sweep_high.txt v(set)
meas dc high_trip when v(set)=$set_level
set high_point = $&high_trip
dc Vlow 0.2 0.4 2m
meas dc low_coarse when v(rst)=$reset_level
let sweep_start = low_coarse - 1m
let sweep_stop = low_coarse + 1m
dc Vlow $&sweep_start $&sweep_stop 10u
wrdata sweep_low.txt v(rst)
meas dc low_trip when v(rst)=$reset_level
set low_point = $&low_trip

* output noise at the trip points
* The spectra sit in the plot before the integrated one that noise leaves current.
alter Vhigh dc = $high_point
noise v(set) Vhigh dec 20 100k 10G
setplot previous
wrdata noise_high.txt onoise_spectrum
alter Vlow dc = $low_point
noise v(rst) Vlow dec 20 100k 10G
setplot previous
wrdata noise_low.txt onoise_spectrum

* charge current and bank capacitance for the slope
dc Vsaw_dac 0.6 0.7 0.05
wrdata charge.txt i(vsaw_dac)
ac lin 3 0.5meg 1.5meg
let bank_admittance = imag(i(vsaw_bank))
wrdata bank.txt bank_admittance
.endc
.end

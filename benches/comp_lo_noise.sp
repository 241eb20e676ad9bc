* DIGHOP comp_lo noise deck: trip point and output noise there (post: dighop/benches/comp_noise.py)

.option sparse

Vdd vdd 0 {vdd}

* VL through the ladder tap's resistance and bypass
Vvl vl_src 0 0.3
Rvl vl_src vl 250k
Cvl vl 0 0.5p

* PB from a 1 uA diode like vtoi's, so the tail carries 5 uA and the gain-stage load 4 uA
Ipb pb 0 1u
XMP pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

Xdut vdd 0 saw vl pb out comp_lo
Vsaw saw 0 dc 0.3 ac 1

* next stage, one NOR2 input of the latch with the other input low
XLN1 load out 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLN2 load 0 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLP1 load_p out vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLP2 load 0 load_p vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.control
set wr_singlescale
set wr_vecnames
option sparse

* trip point, where out meets the NOR's own threshold (its output equals its input)
* Three sweeps, because with a gain near 10^4 out crosses the whole supply within 0.2 mV of SAW.
dc Vsaw 0.25 0.45 2m
wrdata sweep.txt v(out) v(load)
meas dc coarse when v(out)=v(load)
let start = coarse - 2m
let stop = coarse + 2m
set start = $&start
set stop = $&stop
dc Vsaw $start $stop 100u
meas dc middle when v(out)=v(load)
let start = middle - 100u
let stop = middle + 100u
set start = $&start
set stop = $&stop
dc Vsaw $start $stop 2u
meas dc fine when v(out)=v(load)
set point = $&fine

* output noise at the trip point, from 10 Hz for the gain
alter Vsaw dc = $point
op
wrdata trip.txt v(saw) v(out) v(load)
noise v(out) Vsaw dec 20 10 10G 1
print all > generators.txt
setplot previous
wrdata noise.txt onoise_spectrum inoise_spectrum
.endc
.end

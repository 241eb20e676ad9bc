* DIGHOP comp_hi noise deck: trip point and output noise there (post: dighop/benches/comp_noise.py)

.option sparse

Vdd vdd 0 {vdd}

* VH through the ladder tap's resistance and bypass
Vvh vh_src 0 1.0
Rvh vh_src vh 250k
Cvh vh 0 0.5p

* NB from a 1 uA diode, so the tail and the gain-stage sink carry 5 uA each
Inb vdd nb 1u
XMN nb nb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xdut vdd 0 saw vh nb out comp_hi
Vsaw saw 0 dc 1.0 ac 1

* next stage, one NOR2 input with the other input low
XLN1 load out 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLN2 load 0 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLP1 load_p out vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP2 load 0 load_p vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set wr_singlescale
set wr_vecnames
option sparse

* trip point, where out meets the NOR's own threshold (its output equals its input)
dc Vsaw 0.9 1.1 1m
wrdata sweep.txt v(out) v(load)
meas dc coarse when v(out)=v(load)
let start = coarse - 1m
let stop = coarse + 1m
set start = $&start
set stop = $&stop
dc Vsaw $start $stop 10u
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

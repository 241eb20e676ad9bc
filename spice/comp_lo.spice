* comp_lo: RST is high while SAW is below VL
.subckt comp_lo VDD VSS SAW VL PB RST

* tail
XM1 tail PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; five PB units, 5 uA

* input pair
* The SAW side is 2.75 times wider, which puts the trip about 50 mV above VL at tt. The comparator then
* fires ahead of the crossing by about its own delay, to keep the undershoot below VL small.
XM2 mirror VL tail VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt for headroom at 0.3 V and ss_cold
XM3 first SAW tail VDD sky130_fd_pr__pfet_01v8_lvt W=11 L=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; 2.75 times XM2, delay compensation

* mirror load
XM4 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small for a fast first node
XM5 first mirror VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as XM4

* gain stage
XM6 second first VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice XM5
XM7 second PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; four PB units, 4 uA

* output inverter
XM8 RST second VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic level into the latch
XM9 RST second VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the NMOS, the rising edge is the fast one

* wire loads
Cw_PB PB VSS 2f
Cw_RST RST VSS 2f
Cw_SAW SAW VSS 1.5f
Cw_VL VL VSS 1.5f
Cw_first first VSS 2.5f
Cw_mirror mirror VSS 3f
Cw_second second VSS 3f
Cw_tail tail VSS 2.5f
.ends comp_lo

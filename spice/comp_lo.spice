* comp_lo: RST is high while SAW is below VL
.subckt comp_lo VDD VSS SAW VL PB RST

* tail
XM1 tail PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=3.0 as=4.45 pd=21.2 ps=31.78 ; five PB units, 5 uA

* input pair
* Both are drawn as W=0.5 fingers (8 and 22) in common centroid, which netgen adds back to one device each.
* The narrow fingers' model bin raises the extracted trip to about 68 mV above VL at tt.
* The SAW side is 2.75 times wider, which puts the trip about 50 mV above VL at tt. The comparator then
* fires ahead of the crossing by about its own delay, to keep the undershoot below VL small.
XM2 mirror VL tail VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=0.6 as=0.6 pd=6.4 ps=6.4 ; lvt for headroom at 0.3 V and ss_cold
XM3 first SAW tail VDD sky130_fd_pr__pfet_01v8_lvt W=11 L=0.5 ad=1.65 as=1.65 pd=17.6 ps=17.6 ; 2.75 times XM2, delay compensation

* mirror load
* Drawn as two W=1 fingers each, ABBA.
* At 1.62 V and ff_hot the mirror's gate voltage left the pair about 0.10 V of V_SD at W=1, which
* halved the trip gain. The wider mirror needs less gate voltage.
XM4 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; wider for the pair's headroom at 1.62 V
XM5 first mirror VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; same as XM4

* gain stage
* Drawn as four W=1 fingers.
XM6 second first VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=0.6 as=0.745 pd=5.2 ps=6.49 ; twice XM5
XM7 second PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=2.4 as=3.56 pd=17.2 ps=25.78 ; four PB units, 4 uA

* output inverter
XM8 RST second VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.295 as=0.15 pd=2.59 ps=1.3 ; logic level into the latch
XM9 RST second VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.59 as=0.59 pd=4.59 ps=4.59 ; twice the NMOS, the rising edge is the fast one
.ends comp_lo

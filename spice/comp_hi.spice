* comp_hi: SET is high while SAW is above VH
.subckt comp_hi VDD VSS SAW VH NB SET

* tail
XM1 tail NB VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 ad=1.8 as=2.7 pd=10.72 ps=16.08 ; five NB units, 5 uA

* input pair
* Drawn as four fingers each, AABBBBAA, with dummies at both ends. The junction values are the
* drawn stripes, shared stripes split between their fingers.
XM2 mirror VH tail VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=0.72 as=0.72 pd=5.44 ps=5.44 ; gm/ID 18.5, L=1 for offset and 1/f noise
XM3 first SAW tail VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=0.72 as=0.72 pd=5.44 ps=5.44 ; same as XM2

* mirror load
* XM4 and XM5 are drawn AABBBBAA in fingers of W=0.5, and XM6 as eight more in the same row.
XM4 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 ad=0.36 as=0.36 pd=3.44 ps=3.44 ; lvt keeps the pair saturated at 1.62 V
XM5 first mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 ad=0.36 as=0.36 pd=3.44 ps=3.44 ; same as XM4

* gain stage
XM6 SET first VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=0.72 as=0.72 pd=6.88 ps=6.88 ; twice XM5, balanced against XM7 at the trip
XM7 SET NB VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 ad=1.8 as=2.7 pd=10.72 ps=16.08 ; five NB units, 5 uA
.ends comp_hi

* comp_hi: SET is high while SAW is above VH
.subckt comp_hi VDD VSS SAW VH NB SET

* tail
XM1 tail NB VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; five NB units, 5 uA

* input pair
XM2 mirror VH tail VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm/ID 18.5, L=1 for offset and 1/f noise
XM3 first SAW tail VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same as XM2

* mirror load
XM4 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt keeps the pair saturated at 1.62 V
XM5 first mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as XM4

* gain stage
XM6 SET first VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice XM5, balanced against XM7 at the trip
XM7 SET NB VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; five NB units, 5 uA

* wire loads
Cw_NB NB VSS 2f
Cw_SAW SAW VSS 1.5f
Cw_SET SET VSS 2f
Cw_VH VH VSS 1.5f
Cw_first first VSS 2.5f
Cw_mirror mirror VSS 3f
Cw_tail tail VSS 2.5f
.ends comp_hi

* control: SR latch, enable gating and clock buffer
.subckt control VDD VSS EN SET RST SAW DIS CLK

* enable inverse
XM1 disable EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum logic
XM2 disable EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twice the NMOS for mobility

* set side, set_n = SET nor hold
XM3 set_n SET VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum logic
XM4 set_n hold VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum logic
XM5 set_p SET VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two in series
XM6 set_n hold set_p VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two in series

* reset side, hold = RST nor disable nor set_n
XM7 hold RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum logic
XM8 hold disable VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum logic
XM9 hold set_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum logic
XM10 hold_p RST VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; three in series
XM11 hold_q disable hold_p VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; three in series
XM12 hold set_n hold_q VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; three in series

* DIS = set_n nor disable, 100 fF of load
XM13 DIS set_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 0.5 ns into 100 fF
XM14 DIS disable VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds DIS low while disabled
XM15 dis_p disable VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two in series
XM16 DIS set_n dis_p VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two in series

* clock buffer, 0.5 pF
XM17 CLK DIS VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; edges near 1.2 ns into 0.5 pF
XM18 CLK DIS VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; twice the NMOS for mobility

* SAW clamp while disabled
XM19 SAW disable VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sinks 13 uA with a few mV, long L for leakage

* wire loads
Cw_CLK CLK VSS 2f
Cw_DIS DIS VSS 3.5f
Cw_EN EN VSS 2f
Cw_RST RST VSS 2f
Cw_SAW SAW VSS 1.5f
Cw_SET SET VSS 2f
Cw_dis_p dis_p VSS 2f
Cw_disable disable VSS 4.5f
Cw_hold hold VSS 4f
Cw_hold_p hold_p VSS 2f
Cw_hold_q hold_q VSS 2f
Cw_set_n set_n VSS 4.5f
Cw_set_p set_p VSS 2f
.ends control

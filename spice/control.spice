* control: SR latch, run register, SAW hold while stopped, CLK gate and buffer
.subckt control VDD VSS EN PB SET RST SAW VLH DIS HOLD RUN CLK

* power-up timer
* The bias blocks stay on through a stop, so only a power-up waits for them. PB carries no
* current until the V-to-I has started, so the timer starts with the bias and READY rises
* about 12 us later, after the DAC's gate bus has settled.
XT1 tmr_a PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; a tenth of the PB diode's W/L
XT2 tmr PB tmr_a VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; two in series, about 50 nA
XCT tmr VSS sky130_fd_pr__cap_mim_m3_1 W=18.6 L=18.6 ; 0.7 pF, 12 us to half of VDD
XT3 tmr_n tmr VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long L limits the crowbar on the slow ramp
XT4 tmr_n tmr VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long L limits the crowbar on the slow ramp
XT5 ready tmr_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XT6 ready tmr_n VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS for mobility

* SR latch, set_n = SET nor latch_q, latch_q = RST nor set_n
XM3 set_n SET VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum logic
XM4 set_n latch_q VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum logic
XM5 set_p SET VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two in series
XM6 set_n latch_q set_p VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two in series
XM7 latch_q RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum logic
XM8 latch_q set_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum logic
XM9 latch_p RST VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two in series
XM10 latch_q set_n latch_p VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two in series

* DIS driver, 100 fF of load
XM13 DIS set_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 0.5 ns into 100 fF
XM14 DIS set_n VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the NMOS for mobility

* DIS inverse
XM15 dis_n DIS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum logic
XM16 dis_n DIS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twice the NMOS for mobility

* run register
* EN is taken in on the rising edge of DIS, so a stop lets the discharge in progress finish.
* set_b raises run at once while EN and READY are high between discharges (a start needs no
* DIS edge), and READY low holds run low through power-up.
XS1 set_b EN set_m1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; three in series
XS2 set_m1 ready set_m2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; three in series
XS3 set_m2 dis_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; three in series
XS4 set_b EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum logic
XS5 set_b ready VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum logic
XS6 set_b dis_n VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum logic
Xrun DIS EN ready set_b VSS VSS VDD VDD RUN run_n sky130_fd_sc_hd__dfbbp_1 ; kit flip-flop with set and reset, its smallest drive is ample for run

* HOLD = run nor DIS: SAW at VLH and the charge current diverted while stopped
XH1 HOLD RUN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum logic
XH2 HOLD DIS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum logic
XH3 hold_p RUN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two in series, drives the DAC's steering gates
XH4 HOLD DIS hold_p VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two in series
XH5 SAW HOLD VLH VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; carries no DC current, the DAC is diverted

* CLK = dis_n and run
XG1 clk_g dis_n clk_m VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two in series
XG2 clk_m RUN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two in series
XG3 clk_g dis_n VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum logic
XG4 clk_g RUN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum logic

* clock buffer, 0.5 pF
XM17 CLK clk_g VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; edges near 1.2 ns into 0.5 pF
XM18 CLK clk_g VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; twice the NMOS for mobility

* wire loads
Cw_CLK CLK VSS 2f
Cw_DIS DIS VSS 4.5f
Cw_EN EN VSS 2.5f
Cw_HOLD HOLD VSS 3f
Cw_PB PB VSS 2f
Cw_RST RST VSS 2f
Cw_RUN RUN VSS 3.5f
Cw_SAW SAW VSS 1.5f
Cw_SET SET VSS 2f
Cw_VLH VLH VSS 1.5f
Cw_clk_g clk_g VSS 3.5f
Cw_clk_m clk_m VSS 2f
Cw_dis_n dis_n VSS 4f
Cw_hold_p hold_p VSS 2f
Cw_latch_p latch_p VSS 2f
Cw_latch_q latch_q VSS 3.5f
Cw_ready ready VSS 3.5f
Cw_run_n run_n VSS 1.5f
Cw_set_b set_b VSS 3.5f
Cw_set_m1 set_m1 VSS 2f
Cw_set_m2 set_m2 VSS 2f
Cw_set_n set_n VSS 4.5f
Cw_set_p set_p VSS 2f
Cw_tmr tmr VSS 3f
Cw_tmr_a tmr_a VSS 2f
Cw_tmr_n tmr_n VSS 3f
.ends control

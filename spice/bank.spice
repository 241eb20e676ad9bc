* DIGHOP capacitor bank: base MIM and seven thermometer units on SAW
.subckt bank VDD VSS SAW VLH DIS T6 T5 T4 T3 T2 T1 T0

* base
XCB1 SAW VSS sky130_fd_pr__cap_mim_m3_1 W=19.14 L=19.14 ; quarter of the base, less what the extracted core adds on SAW
XCB2 SAW VSS sky130_fd_pr__cap_mim_m3_1 W=19.14 L=19.14 ; quarter of the base, less what the extracted core adds on SAW
XCB3 SAW VSS sky130_fd_pr__cap_mim_m3_1 W=19.14 L=19.14 ; quarter of the base, less what the extracted core adds on SAW
XCB4 SAW VSS sky130_fd_pr__cap_mim_m3_1 W=19.14 L=19.14 ; quarter of the base, less what the extracted core adds on SAW

* unit 0
XMPT0 nor0 T0 VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.45 as=0.402 pd=1.9 ps=1.9 ; NOR2 pull-up, minimum
XMPD0 off0 DIS nor0 VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.9 as=0.45 pd=3.8 ps=1.9 ; NOR2 pull-up
XMNT0 off0 T0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.189 as=0.189 pd=1.32 ps=1.32 ; NOR2 pull-down, minimum
XMND0 off0 DIS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.189 as=0.378 pd=1.32 ps=2.64 ; NOR2 pull-down
XMPI0 on0 off0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.756 as=0.402 pd=3.48 ps=1.9 ; inverter, minimum
XMNI0 on0 off0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.378 as=0.189 pd=2.64 ps=1.32 ; inverter
XMSN0 SAW on0 unit0 VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15 ad=0.7 as=0.7 pd=3.4 ps=3.4 ; narrow, so a unit leaving at the bottom injects 0.5 fC
XMSP0 SAW off0 unit0 VDD sky130_fd_pr__pfet_01v8_lvt W=8.0 L=0.35 ad=2.4 as=3.6 pd=10.4 ps=15.6 ; low Vt, carries the top of the ramp
XMH0 unit0 off0 VLH VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.7 as=0.7 pd=3.4 ps=3.4 ; holds an off unit at VLH
XCU0A unit0 VSS sky130_fd_pr__cap_mim_m3_1 W=5.89 L=5.89 ; half of unit 0
XCU0B unit0 VSS sky130_fd_pr__cap_mim_m3_1 W=5.89 L=5.89 ; half of unit 0

* unit 1
XMPT1 nor1 T1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.45 as=0.402 pd=1.9 ps=1.9 ; NOR2 pull-up, minimum
XMPD1 off1 DIS nor1 VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.9 as=0.45 pd=3.8 ps=1.9 ; NOR2 pull-up
XMNT1 off1 T1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.189 as=0.189 pd=1.32 ps=1.32 ; NOR2 pull-down, minimum
XMND1 off1 DIS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.189 as=0.378 pd=1.32 ps=2.64 ; NOR2 pull-down
XMPI1 on1 off1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.756 as=0.402 pd=3.48 ps=1.9 ; inverter, minimum
XMNI1 on1 off1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.378 as=0.189 pd=2.64 ps=1.32 ; inverter
XMSN1 SAW on1 unit1 VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15 ad=0.7 as=0.7 pd=3.4 ps=3.4 ; narrow, so a unit leaving at the bottom injects 0.5 fC
XMSP1 SAW off1 unit1 VDD sky130_fd_pr__pfet_01v8_lvt W=8.0 L=0.35 ad=2.4 as=3.6 pd=10.4 ps=15.6 ; low Vt, carries the top of the ramp
XMH1 unit1 off1 VLH VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.7 as=0.7 pd=3.4 ps=3.4 ; holds an off unit at VLH
XCU1A unit1 VSS sky130_fd_pr__cap_mim_m3_1 W=6.2 L=6.2 ; half of unit 1
XCU1B unit1 VSS sky130_fd_pr__cap_mim_m3_1 W=6.2 L=6.2 ; half of unit 1

* unit 2
XMPT2 nor2 T2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.45 as=0.402 pd=1.9 ps=1.9 ; NOR2 pull-up, minimum
XMPD2 off2 DIS nor2 VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.9 as=0.45 pd=3.8 ps=1.9 ; NOR2 pull-up
XMNT2 off2 T2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.189 as=0.189 pd=1.32 ps=1.32 ; NOR2 pull-down, minimum
XMND2 off2 DIS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.189 as=0.378 pd=1.32 ps=2.64 ; NOR2 pull-down
XMPI2 on2 off2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.756 as=0.402 pd=3.48 ps=1.9 ; inverter, minimum
XMNI2 on2 off2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.378 as=0.189 pd=2.64 ps=1.32 ; inverter
XMSN2 SAW on2 unit2 VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15 ad=0.7 as=0.7 pd=3.4 ps=3.4 ; narrow, so a unit leaving at the bottom injects 0.5 fC
XMSP2 SAW off2 unit2 VDD sky130_fd_pr__pfet_01v8_lvt W=8.0 L=0.35 ad=2.4 as=3.6 pd=10.4 ps=15.6 ; low Vt, carries the top of the ramp
XMH2 unit2 off2 VLH VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.7 as=0.7 pd=3.4 ps=3.4 ; holds an off unit at VLH
XCU2A unit2 VSS sky130_fd_pr__cap_mim_m3_1 W=6.53 L=6.53 ; half of unit 2
XCU2B unit2 VSS sky130_fd_pr__cap_mim_m3_1 W=6.53 L=6.53 ; half of unit 2

* unit 3
XMPT3 nor3 T3 VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.45 as=0.402 pd=1.9 ps=1.9 ; NOR2 pull-up, minimum
XMPD3 off3 DIS nor3 VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.9 as=0.45 pd=3.8 ps=1.9 ; NOR2 pull-up
XMNT3 off3 T3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.189 as=0.189 pd=1.32 ps=1.32 ; NOR2 pull-down, minimum
XMND3 off3 DIS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.189 as=0.378 pd=1.32 ps=2.64 ; NOR2 pull-down
XMPI3 on3 off3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.756 as=0.402 pd=3.48 ps=1.9 ; inverter, minimum
XMNI3 on3 off3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.378 as=0.189 pd=2.64 ps=1.32 ; inverter
XMSN3 SAW on3 unit3 VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15 ad=0.7 as=0.7 pd=3.4 ps=3.4 ; narrow, so a unit leaving at the bottom injects 0.5 fC
XMSP3 SAW off3 unit3 VDD sky130_fd_pr__pfet_01v8_lvt W=8.0 L=0.35 ad=2.4 as=3.6 pd=10.4 ps=15.6 ; low Vt, carries the top of the ramp
XMH3 unit3 off3 VLH VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.7 as=0.7 pd=3.4 ps=3.4 ; holds an off unit at VLH
XCU3A unit3 VSS sky130_fd_pr__cap_mim_m3_1 W=6.89 L=6.89 ; half of unit 3
XCU3B unit3 VSS sky130_fd_pr__cap_mim_m3_1 W=6.89 L=6.89 ; half of unit 3

* unit 4
XMPT4 nor4 T4 VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.45 as=0.402 pd=1.9 ps=1.9 ; NOR2 pull-up, minimum
XMPD4 off4 DIS nor4 VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.9 as=0.45 pd=3.8 ps=1.9 ; NOR2 pull-up
XMNT4 off4 T4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.189 as=0.189 pd=1.32 ps=1.32 ; NOR2 pull-down, minimum
XMND4 off4 DIS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.189 as=0.378 pd=1.32 ps=2.64 ; NOR2 pull-down
XMPI4 on4 off4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.756 as=0.402 pd=3.48 ps=1.9 ; inverter, minimum
XMNI4 on4 off4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.378 as=0.189 pd=2.64 ps=1.32 ; inverter
XMSN4 SAW on4 unit4 VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15 ad=0.7 as=0.7 pd=3.4 ps=3.4 ; narrow, so a unit leaving at the bottom injects 0.5 fC
XMSP4 SAW off4 unit4 VDD sky130_fd_pr__pfet_01v8_lvt W=8.0 L=0.35 ad=2.4 as=3.6 pd=10.4 ps=15.6 ; low Vt, carries the top of the ramp
XMH4 unit4 off4 VLH VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.7 as=0.7 pd=3.4 ps=3.4 ; holds an off unit at VLH
XCU4A unit4 VSS sky130_fd_pr__cap_mim_m3_1 W=7.28 L=7.28 ; half of unit 4
XCU4B unit4 VSS sky130_fd_pr__cap_mim_m3_1 W=7.28 L=7.28 ; half of unit 4

* unit 5
XMPT5 nor5 T5 VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.45 as=0.402 pd=1.9 ps=1.9 ; NOR2 pull-up, minimum
XMPD5 off5 DIS nor5 VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.9 as=0.45 pd=3.8 ps=1.9 ; NOR2 pull-up
XMNT5 off5 T5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.189 as=0.189 pd=1.32 ps=1.32 ; NOR2 pull-down, minimum
XMND5 off5 DIS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.189 as=0.378 pd=1.32 ps=2.64 ; NOR2 pull-down
XMPI5 on5 off5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.756 as=0.402 pd=3.48 ps=1.9 ; inverter, minimum
XMNI5 on5 off5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.378 as=0.189 pd=2.64 ps=1.32 ; inverter
XMSN5 SAW on5 unit5 VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15 ad=0.7 as=0.7 pd=3.4 ps=3.4 ; narrow, so a unit leaving at the bottom injects 0.5 fC
XMSP5 SAW off5 unit5 VDD sky130_fd_pr__pfet_01v8_lvt W=8.0 L=0.35 ad=2.4 as=3.6 pd=10.4 ps=15.6 ; low Vt, carries the top of the ramp
XMH5 unit5 off5 VLH VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.7 as=0.7 pd=3.4 ps=3.4 ; holds an off unit at VLH
XCU5A unit5 VSS sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 ; half of unit 5
XCU5B unit5 VSS sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 ; half of unit 5

* unit 6
XMPT6 nor6 T6 VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.45 as=0.402 pd=1.9 ps=1.9 ; NOR2 pull-up, minimum
XMPD6 off6 DIS nor6 VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.9 as=0.45 pd=3.8 ps=1.9 ; NOR2 pull-up
XMNT6 off6 T6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.189 as=0.189 pd=1.32 ps=1.32 ; NOR2 pull-down, minimum
XMND6 off6 DIS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.189 as=0.378 pd=1.32 ps=2.64 ; NOR2 pull-down
XMPI6 on6 off6 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.756 as=0.402 pd=3.48 ps=1.9 ; inverter, minimum
XMNI6 on6 off6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.378 as=0.189 pd=2.64 ps=1.32 ; inverter
XMSN6 SAW on6 unit6 VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15 ad=0.7 as=0.7 pd=3.4 ps=3.4 ; narrow, so a unit leaving at the bottom injects 0.5 fC
XMSP6 SAW off6 unit6 VDD sky130_fd_pr__pfet_01v8_lvt W=8.0 L=0.35 ad=2.4 as=3.6 pd=10.4 ps=15.6 ; low Vt, carries the top of the ramp
XMH6 unit6 off6 VLH VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.7 as=0.7 pd=3.4 ps=3.4 ; holds an off unit at VLH
XCU6A unit6 VSS sky130_fd_pr__cap_mim_m3_1 W=8.2 L=8.2 ; half of unit 6
XCU6B unit6 VSS sky130_fd_pr__cap_mim_m3_1 W=8.2 L=8.2 ; half of unit 6
.ends bank

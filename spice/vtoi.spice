* DIGHOP V-to-I converter, bias outputs and threshold ladder

.subckt vtoi VDD VSS VREF EN NB PB VH VL VLH
* EN inverter
XMEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter, static
XMEP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter, static

* op-amp, first stage
* The pair forces VH, not VREF, across R_vi: the degeneration of XMR and XMC takes 0.25 V
* that VREF would leave XMR at ss and -20 C.
XM1 D1 VR TAIL VSS sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; pair, 64 um^2 a side, as a larger gate on VR costs phase margin
XM2 PG VH TAIL VSS sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; pair, 64 um^2 a side, gm/ID 17 at 1 uA
XM3 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; load at gm/ID 5, so its mismatch counts a quarter, V_SG near XMR's plus 0.25 V
XM4 PG D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; load, mirror of XM3
XM5 TAIL NBF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; tail, 2 uA from NB

* tail bias filter
* The tail and the copy form a positive loop of gain near one through NB. Filtering the
* tail's gate keeps that loop out of the V-to-I loop's crossover and gain margin.
XRF NB NBF VSS sky130_fd_pr__res_high_po w=0.69 l=2119 ; 1 MOhm
XCF NBF VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 ; 1 pF

* filter bypass while the loop slews: with the tail on NBF the loop starts at the filter's pace
* (5 us). XDP copies the first stage's load, so it carries 0.5 uA once VR has reached VH and
* nothing while D1 sits at VDD; against XDN's 0.25 uA it flips DET, and FAST shorts XRF until then.
XDP DET D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half of XM3, 0.5 uA once settled
XDN DET NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 0.25 uA from NB, trips at half the load current
XDE DET ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DET low while EN is low, no floating inverter
XFP FAST DET VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; inverter, minimum
XFN FAST DET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; inverter, minimum
XFS NB FAST NBF VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; shorts XRF while the loop slews

* reference PMOS, its copy and R_vi
* Each carries 2 uA over 125 kOhm of degeneration, which divides their threshold mismatch
* by about 3.5 on its way into the current. Both sources move with VDD alike, so the copy
* follows the supply as little as the reference does.
XMR VR PG SR VDD sky130_fd_pr__pfet_01v8_lvt W=48 L=15 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; reference, 720 um^2, gm/ID 10, the chain's first fold
XRDR VDD SR VSS sky130_fd_pr__res_high_po w=2.85 l=1094.5 ; 125 kOhm, 3100 um^2 against its own mismatch
XRVI VR VSS VSS sky130_fd_pr__res_high_po w=1.41 l=2183.8 ; 504 kOhm, VH/R_vi sets I(16)
XMC NB PG SC VDD sky130_fd_pr__pfet_01v8_lvt W=48 L=15 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; copy, the same device and degeneration as XMR
XRDC VDD SC VSS sky130_fd_pr__res_high_po w=2.85 l=1094.5 ; 125 kOhm, copy of XRDR

* compensation
* The dominant pole sits on PG: the gates of XMR and XMC and this inverted lvt capacitor.
XCP VDD PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=10 m=10 ; 29 pF on PG, channel held on by V_SG near 1 V

* bias outputs
* NB is a cascoded diode of two units of nfet_01v8 W=11.5 L=20 at 1 uA each, whose V_GS sits
* a few mV above the former W=2 L=2 diode's, so the comparators' tails keep their current.
* The DAC's feed repeats the unit and its cascode, so both run at one V_DS whatever VDD does.
XMK NB NB NK VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; cascode, weak inversion at 0.05 uA/um, NK near 0.2 V
XMN NK NB VSS VSS sky130_fd_pr__nfet_01v8 W=11.5 L=20 ad=3.335 as=3.335 pd=23.58 ps=23.58 mult=2 m=2 ; NB diode, two units
XMPN PB NB VSS VSS sky130_fd_pr__nfet_01v8 W=11.5 L=20 ad=3.335 as=3.335 pd=23.58 ps=23.58 ; one NB unit, 1 uA into the PB diode
XMP PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PB diode, 1 uA

* start-up
* XMSU pulls PG low while no current flows into R_vi. XMS2 senses VR rather than NB, because
* NB's gates take several us to charge and a kick held that long drove VR 45% high.
* The weak pull-up is a stack of four L=7.9 devices: the kit's W=0.42, L=8..20 bin stops
* ngspice at ss with a negative Pclm.
XMS1 START ENB SU1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=7.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, 0.3 uA
XMS4 SU1 ENB SU2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=7.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pull-up stack
XMS5 SU2 ENB SU3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=7.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pull-up stack
XMS6 SU3 ENB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=7.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pull-up stack
XMS2 START VR VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; releases the kick once VR passes about 0.6 V
XMS3 START ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds START low while EN is low
XMSU PG START VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; start-up kick, off (V_GS ~10 mV) once running

* power-down
XMPG PG EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; power-down, minimum size
XMPB PB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; power-down, minimum size
XMNB NB ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; power-down, minimum size

* threshold ladder, 1 uA from VREF
XRT1 VREF LT VSS sky130_fd_pr__res_high_po w=0.69 l=373.0 ; 176.5 kOhm
XRT2 LT VH VSS sky130_fd_pr__res_generic_nd w=1 l=198.5 ; 23.5 kOhm n-diffusion
XRM VH VL VSS sky130_fd_pr__res_high_po w=0.69 l=1482.9 ; 700 kOhm
XRB1 VL LB1 VSS sky130_fd_pr__res_high_po w=0.69 l=560.1 ; 264.7 kOhm
XRB2 LB1 LB VSS sky130_fd_pr__res_generic_nd w=1 l=297.7 ; 35.3 kOhm n-diffusion, no more than the trim margin absorbs at opposite limits
XMLS LB EN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cuts the ladder while EN is low, ~0.5 kOhm on

* hold divider, the same string without the VH tap
XRH1 VREF HT VSS sky130_fd_pr__res_high_po w=0.69 l=373.0 ; copy of XRT1
XRH2 HT HM VSS sky130_fd_pr__res_generic_nd w=1 l=198.5 ; copy of XRT2
XRH3 HM VLH VSS sky130_fd_pr__res_high_po w=0.69 l=1482.9 ; copy of XRM
XRH4 VLH HB1 VSS sky130_fd_pr__res_high_po w=0.69 l=560.1 ; copy of XRB1
XRH5 HB1 HB VSS sky130_fd_pr__res_generic_nd w=1 l=297.7 ; copy of XRB2
XMHS HB EN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of XMLS

* tap bypass
XCH VH VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF, settles in 0.1 us after EN
XCL VL VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF, settles in 0.1 us after EN
XCLH VLH VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 ; 1 pF, takes the charge of returning units

* wire loads
Cw_D1 D1 VSS 3.5f
Cw_DET DET VSS 3.5f
Cw_EN EN VSS 4f
Cw_ENB ENB VSS 5.5f
Cw_FAST FAST VSS 2.5f
Cw_HB HB VSS 2f
Cw_HB1 HB1 VSS 2f
Cw_HM HM VSS 2f
Cw_HT HT VSS 2f
Cw_LB LB VSS 2f
Cw_LB1 LB1 VSS 2f
Cw_LT LT VSS 2f
Cw_NB NB VSS 5.5f
Cw_NBF NBF VSS 3f
Cw_NK NK VSS 2f
Cw_PB PB VSS 3f
Cw_PG PG VSS 4.5f
Cw_SC SC VSS 2f
Cw_SR SR VSS 2f
Cw_START START VSS 3f
Cw_SU1 SU1 VSS 2f
Cw_SU2 SU2 VSS 2f
Cw_SU3 SU3 VSS 2f
Cw_TAIL TAIL VSS 2.5f
Cw_VH VH VSS 3f
Cw_VL VL VSS 2.5f
Cw_VLH VLH VSS 2.5f
Cw_VR VR VSS 3f
Cw_VREF VREF VSS 2f
.ends vtoi

* Copy of vtoi for the loop-gain testbench, with PG split into the drains of the op-amp's
* output (PGO) and everything that PG drives (PGI). Every loop in the block passes there:
* the V-to-I loop and the tail's loop through NB, so the open circuit holds no loop of its
* own. It keeps the ladder, whose VH the pair compares, and must match vtoi line for line
* apart from the hold divider, which tests/test_vtoi_loop.py checks.
.subckt vtoi_open VDD VSS VREF EN NB PB PGO PGI
* EN inverter
XMEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter, static
XMEP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter, static

* op-amp, first stage
* The pair forces VH, not VREF, across R_vi: the degeneration of XMR and XMC takes 0.25 V
* that VREF would leave XMR at ss and -20 C.
XM1 D1 VR TAIL VSS sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; pair, 64 um^2 a side, as a larger gate on VR costs phase margin
XM2 PGO VH TAIL VSS sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; pair, 64 um^2 a side, gm/ID 17 at 1 uA
XM3 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; load at gm/ID 5, so its mismatch counts a quarter, V_SG near XMR's plus 0.25 V
XM4 PGO D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; load, mirror of XM3
XM5 TAIL NBF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; tail, 2 uA from NB

* tail bias filter
* The tail and the copy form a positive loop of gain near one through NB. Filtering the
* tail's gate keeps that loop out of the V-to-I loop's crossover and gain margin.
XRF NB NBF VSS sky130_fd_pr__res_high_po w=0.69 l=2119 ; 1 MOhm
XCF NBF VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 ; 1 pF

* filter bypass while the loop slews: with the tail on NBF the loop starts at the filter's pace
* (5 us). XDP copies the first stage's load, so it carries 0.5 uA once VR has reached VH and
* nothing while D1 sits at VDD; against XDN's 0.25 uA it flips DET, and FAST shorts XRF until then.
XDP DET D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half of XM3, 0.5 uA once settled
XDN DET NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 0.25 uA from NB, trips at half the load current
XDE DET ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DET low while EN is low, no floating inverter
XFP FAST DET VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; inverter, minimum
XFN FAST DET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; inverter, minimum
XFS NB FAST NBF VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; shorts XRF while the loop slews

* reference PMOS, its copy and R_vi
* Each carries 2 uA over 125 kOhm of degeneration, which divides their threshold mismatch
* by about 3.5 on its way into the current. Both sources move with VDD alike, so the copy
* follows the supply as little as the reference does.
XMR VR PGI SR VDD sky130_fd_pr__pfet_01v8_lvt W=48 L=15 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; reference, 720 um^2, gm/ID 10, the chain's first fold
XRDR VDD SR VSS sky130_fd_pr__res_high_po w=2.85 l=1094.5 ; 125 kOhm, 3100 um^2 against its own mismatch
XRVI VR VSS VSS sky130_fd_pr__res_high_po w=1.41 l=2183.8 ; 504 kOhm, VH/R_vi sets I(16)
XMC NB PGI SC VDD sky130_fd_pr__pfet_01v8_lvt W=48 L=15 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; copy, the same device and degeneration as XMR
XRDC VDD SC VSS sky130_fd_pr__res_high_po w=2.85 l=1094.5 ; 125 kOhm, copy of XRDR

* compensation
* The dominant pole sits on PG: the gates of XMR and XMC and this inverted lvt capacitor.
XCP VDD PGI VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=10 m=10 ; 29 pF on PG, channel held on by V_SG near 1 V

* bias outputs
* NB is a cascoded diode of two units of nfet_01v8 W=11.5 L=20 at 1 uA each, whose V_GS sits
* a few mV above the former W=2 L=2 diode's, so the comparators' tails keep their current.
* The DAC's feed repeats the unit and its cascode, so both run at one V_DS whatever VDD does.
XMK NB NB NK VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; cascode, weak inversion at 0.05 uA/um, NK near 0.2 V
XMN NK NB VSS VSS sky130_fd_pr__nfet_01v8 W=11.5 L=20 ad=3.335 as=3.335 pd=23.58 ps=23.58 mult=2 m=2 ; NB diode, two units
XMPN PB NB VSS VSS sky130_fd_pr__nfet_01v8 W=11.5 L=20 ad=3.335 as=3.335 pd=23.58 ps=23.58 ; one NB unit, 1 uA into the PB diode
XMP PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PB diode, 1 uA

* start-up
* XMSU pulls PG low while no current flows into R_vi. XMS2 senses VR rather than NB, because
* NB's gates take several us to charge and a kick held that long drove VR 45% high.
* The weak pull-up is a stack of four L=7.9 devices: the kit's W=0.42, L=8..20 bin stops
* ngspice at ss with a negative Pclm.
XMS1 START ENB SU1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=7.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, 0.3 uA
XMS4 SU1 ENB SU2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=7.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pull-up stack
XMS5 SU2 ENB SU3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=7.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pull-up stack
XMS6 SU3 ENB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=7.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pull-up stack
XMS2 START VR VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; releases the kick once VR passes about 0.6 V
XMS3 START ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds START low while EN is low
XMSU PGO START VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; start-up kick, off (V_GS ~10 mV) once running

* power-down
XMPG PGO EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; power-down, minimum size
XMPB PB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; power-down, minimum size
XMNB NB ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; power-down, minimum size

* threshold ladder, 1 uA from VREF
XRT1 VREF LT VSS sky130_fd_pr__res_high_po w=0.69 l=373.0 ; 176.5 kOhm
XRT2 LT VH VSS sky130_fd_pr__res_generic_nd w=1 l=198.5 ; 23.5 kOhm n-diffusion
XRM VH VL VSS sky130_fd_pr__res_high_po w=0.69 l=1482.9 ; 700 kOhm
XRB1 VL LB1 VSS sky130_fd_pr__res_high_po w=0.69 l=560.1 ; 264.7 kOhm
XRB2 LB1 LB VSS sky130_fd_pr__res_generic_nd w=1 l=297.7 ; 35.3 kOhm n-diffusion, no more than the trim margin absorbs at opposite limits
XMLS LB EN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cuts the ladder while EN is low, ~0.5 kOhm on

* tap bypass
XCH VH VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF, settles in 0.1 us after EN
XCL VL VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF, settles in 0.1 us after EN

* wire loads
Cw_D1 D1 VSS 3.5f
Cw_DET DET VSS 3.5f
Cw_EN EN VSS 3.5f
Cw_ENB ENB VSS 5.5f
Cw_FAST FAST VSS 2.5f
Cw_LB LB VSS 2f
Cw_LB1 LB1 VSS 2f
Cw_LT LT VSS 2f
Cw_NB NB VSS 5.5f
Cw_NBF NBF VSS 3f
Cw_NK NK VSS 2f
Cw_PB PB VSS 3f
Cw_PGI PGI VSS 2.5f
Cw_PGO PGO VSS 3f
Cw_SC SC VSS 2f
Cw_SR SR VSS 2f
Cw_START START VSS 3f
Cw_SU1 SU1 VSS 2f
Cw_SU2 SU2 VSS 2f
Cw_SU3 SU3 VSS 2f
Cw_TAIL TAIL VSS 2.5f
Cw_VH VH VSS 3f
Cw_VL VL VSS 2.5f
Cw_VR VR VSS 3f
Cw_VREF VREF VSS 1.5f
.ends vtoi_open

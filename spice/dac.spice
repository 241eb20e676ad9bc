* DIGHOP trim DAC and its discharge twin

.subckt dac VDD VSS NB EN DIS HOLD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SAW
* EN inverter
XMEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter, static
XMEP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter, static

* unit devices
* A unit is three pfet_01v8 of W=2.45 L=16 in series (118 um^2, sigma(I)/I 0.32%),
* because the kit's bins stop at L = 20 um. The n units of a group are one stack with
* m = n and mult = n. The kit divides a device's mismatch by sqrt(mult), so the group
* draws the spread of n separate units, and the DAC simulates about four times faster.

* gate bus: cascoded diode of 27 units fed from NB
XUD_A MD_A GB VDD VDD sky130_fd_pr__pfet_01v8 W=2.45 L=16 ad=0.7105 as=0.7105 pd=5.48 ps=5.48 mult=27 m=27 ; diode units, the diode's size and R_vi set I(16)
XUD_B MD_B GB MD_A VDD sky130_fd_pr__pfet_01v8 W=2.45 L=16 ad=0.7105 as=0.7105 pd=5.48 ps=5.48 mult=27 m=27 ; same stack
XUD_C DD GB MD_B VDD sky130_fd_pr__pfet_01v8 W=2.45 L=16 ad=0.7105 as=0.7105 pd=5.48 ps=5.48 mult=27 m=27 ; same stack
XCD GB VCAS DD VDD sky130_fd_pr__pfet_01v8_lvt W=68.58 L=1 ad=19.8882 as=19.8882 pd=137.74 ps=137.74 ; cascode at the cascodes' density, so diode and units see one V_DS
XED GB EN FD VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; opens the feed while EN is low
* The feed is five NB units with the cascode of vtoi's NB diode at the same density. GB follows
* VDD, and the cascode holds the feed's V_DS where the diode's is, so I(16) does not.
XFC FD NB FK VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=1 ad=29 as=29 pd=200.58 ps=200.58 ; cascode, 0.05 uA/um as in vtoi
XFD FK NB VSS VSS sky130_fd_pr__nfet_01v8 W=11.5 L=20 ad=3.335 as=3.335 pd=23.58 ps=23.58 mult=5 m=5 ; feed, five NB units
XEG GB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; gate bus to VDD while EN is low

* gate-bus slew boost: the bus holds about 90 pF, which the diode alone brings up in several us.
* While the detector carries less than XBT, BD is low and XBS pulls about 50 uA from the bus.
* XBR is one short device, so it follows GB at once, where the long units lag by about 1 us.
* At 76% of its current the boost lets go and the diode settles the rest. XBS takes its current
* from its own gate at VDD, not from NB, which overshoots as the bias starts.
XBR BD GB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=3.9 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; detector, W/L of 5 units on one short device
XBT BD NB VSS VSS sky130_fd_pr__nfet_01v8 W=1.75 L=2 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 ; threshold from NB, 76% of the detector's current
XBL BD ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; BD low while EN is low, no floating inverter
XBIP BST BD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; inverter, minimum
XBIN BST BD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; inverter, minimum
XBE GB EN BE VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; no boost while EN is low
XBS BE BST VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; about 50 uA at V_GS = 1.8 V

* cascode bias: the units keep I_b R_c = 0.35 V
XRC VDD VX VSS sky130_fd_pr__res_high_po w=0.69 l=740.9 ; 350 kOhm
XMVC VCAS VCAS VX VDD sky130_fd_pr__pfet_01v8_lvt W=14.29 L=1 ad=4.1441 as=4.1441 pd=29.16 ps=29.16 ; 1 uA, density of the cascodes
XEB VCAS EN FB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; opens the feed while EN is low
XFB FB NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA from NB

* cascode gates of the TRIM bits: VCAS when the bit is high, VDD when low
XP4 CG4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static, minimum size
XN4 VCAS TRIM4 CG4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static, minimum size
XP3 CG3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static, minimum size
XN3 VCAS TRIM3 CG3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static, minimum size
XP2 CG2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static, minimum size
XN2 VCAS TRIM2 CG2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static, minimum size
XP1 CG1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static, minimum size
XN1 VCAS TRIM1 CG1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static, minimum size
XP0 CG0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static, minimum size
XN0 VCAS TRIM0 CG0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static, minimum size

* base, 36.63 units
XUB_A MB_A GB VDD VDD sky130_fd_pr__pfet_01v8 W=2.45 L=16 ad=0.7105 as=0.7105 pd=5.48 ps=5.48 mult=36 m=36 ; base units
XUB_B MB_B GB MB_A VDD sky130_fd_pr__pfet_01v8 W=2.45 L=16 ad=0.7105 as=0.7105 pd=5.48 ps=5.48 mult=36 m=36 ; same stack
XUB_C DB GB MB_B VDD sky130_fd_pr__pfet_01v8 W=2.45 L=16 ad=0.7105 as=0.7105 pd=5.48 ps=5.48 mult=36 m=36 ; same stack
XUB_FA MB_FA GB VDD VDD sky130_fd_pr__pfet_01v8 W=1.55 L=16 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 ; 0.63 of a unit
XUB_FB MB_FB GB MB_FA VDD sky130_fd_pr__pfet_01v8 W=1.55 L=16 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 ; 0.63 of a unit
XUB_FC DB GB MB_FB VDD sky130_fd_pr__pfet_01v8 W=1.55 L=16 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 ; 0.63 of a unit

* bit 4, 16 units
XU4_A M4_A GB VDD VDD sky130_fd_pr__pfet_01v8 W=2.45 L=16 ad=0.7105 as=0.7105 pd=5.48 ps=5.48 mult=16 m=16 ; bit 4 units
XU4_B M4_B GB M4_A VDD sky130_fd_pr__pfet_01v8 W=2.45 L=16 ad=0.7105 as=0.7105 pd=5.48 ps=5.48 mult=16 m=16 ; same stack
XU4_C D4 GB M4_B VDD sky130_fd_pr__pfet_01v8 W=2.45 L=16 ad=0.7105 as=0.7105 pd=5.48 ps=5.48 mult=16 m=16 ; same stack

* bit 3, 8 units
XU3_A M3_A GB VDD VDD sky130_fd_pr__pfet_01v8 W=2.45 L=16 ad=0.7105 as=0.7105 pd=5.48 ps=5.48 mult=8 m=8 ; bit 3 units
XU3_B M3_B GB M3_A VDD sky130_fd_pr__pfet_01v8 W=2.45 L=16 ad=0.7105 as=0.7105 pd=5.48 ps=5.48 mult=8 m=8 ; same stack
XU3_C D3 GB M3_B VDD sky130_fd_pr__pfet_01v8 W=2.45 L=16 ad=0.7105 as=0.7105 pd=5.48 ps=5.48 mult=8 m=8 ; same stack

* bit 2, 4 units
XU2_A M2_A GB VDD VDD sky130_fd_pr__pfet_01v8 W=2.45 L=16 ad=0.7105 as=0.7105 pd=5.48 ps=5.48 mult=4 m=4 ; bit 2 units
XU2_B M2_B GB M2_A VDD sky130_fd_pr__pfet_01v8 W=2.45 L=16 ad=0.7105 as=0.7105 pd=5.48 ps=5.48 mult=4 m=4 ; same stack
XU2_C D2 GB M2_B VDD sky130_fd_pr__pfet_01v8 W=2.45 L=16 ad=0.7105 as=0.7105 pd=5.48 ps=5.48 mult=4 m=4 ; same stack

* bit 1, 2 units
XU1_A M1_A GB VDD VDD sky130_fd_pr__pfet_01v8 W=2.45 L=16 ad=0.7105 as=0.7105 pd=5.48 ps=5.48 mult=2 m=2 ; bit 1 units
XU1_B M1_B GB M1_A VDD sky130_fd_pr__pfet_01v8 W=2.45 L=16 ad=0.7105 as=0.7105 pd=5.48 ps=5.48 mult=2 m=2 ; same stack
XU1_C D1 GB M1_B VDD sky130_fd_pr__pfet_01v8 W=2.45 L=16 ad=0.7105 as=0.7105 pd=5.48 ps=5.48 mult=2 m=2 ; same stack

* bit 0, 1 unit
XU0_A M0_A GB VDD VDD sky130_fd_pr__pfet_01v8 W=2.45 L=16 ad=0.7105 as=0.7105 pd=5.48 ps=5.48 mult=1 m=1 ; bit 0 unit
XU0_B M0_B GB M0_A VDD sky130_fd_pr__pfet_01v8 W=2.45 L=16 ad=0.7105 as=0.7105 pd=5.48 ps=5.48 mult=1 m=1 ; same stack
XU0_C D0 GB M0_B VDD sky130_fd_pr__pfet_01v8 W=2.45 L=16 ad=0.7105 as=0.7105 pd=5.48 ps=5.48 mult=1 m=1 ; same stack

* cascodes
XCB DO VCAS DB VDD sky130_fd_pr__pfet_01v8_lvt W=93.06 L=1 ad=26.9874 as=26.9874 pd=186.7 ps=186.7 ; base, weak inversion for 0.15 V
XC4 DO CG4 D4 VDD sky130_fd_pr__pfet_01v8_lvt W=40.65 L=1 ad=11.7885 as=11.7885 pd=81.88 ps=81.88 ; 16 units, weak inversion for 0.15 V
XC3 DO CG3 D3 VDD sky130_fd_pr__pfet_01v8_lvt W=20.32 L=1 ad=5.8928 as=5.8928 pd=41.22 ps=41.22 ; 8 units, weak inversion for 0.15 V
XC2 DO CG2 D2 VDD sky130_fd_pr__pfet_01v8_lvt W=10.16 L=1 ad=2.9464 as=2.9464 pd=20.9 ps=20.9 ; 4 units, weak inversion for 0.15 V
XC1 DO CG1 D1 VDD sky130_fd_pr__pfet_01v8_lvt W=5.08 L=1 ad=1.4732 as=1.4732 pd=10.74 ps=10.74 ; 2 units, weak inversion for 0.15 V
XC0 DO CG0 D0 VDD sky130_fd_pr__pfet_01v8_lvt W=2.54 L=1 ad=0.7366 as=0.7366 pd=5.66 ps=5.66 ; 1 unit, weak inversion for 0.15 V

* charge steering: onto SAW while running, into the dump while stopped
* The units and cascodes carry I_ch throughout, so the gate bus sees no step at a stop or a
* restart. The dump diode holds DO near the bottom of the ramp, so little charge moves onto
* SAW when the current returns to it.
XHN HOLD_N HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XHP HOLD_N HOLD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter
XTN DO HOLD_N SAW VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; carries the bottom of the ramp
XTP DO HOLD SAW VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; carries the top, about 25 mV at 13 uA and ss_cold
XTD DO HOLD DUMP VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; dump switch, DO stays low
XMD DUMP DUMP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; dump diode in weak inversion, near VL at I_ch

* copy into the twin's diode
XUK_A MK_A GB VDD VDD sky130_fd_pr__pfet_01v8 W=2.45 L=16 ad=0.7105 as=0.7105 pd=5.48 ps=5.48 mult=37 m=37 ; copy units, 37 against the diode's 8 units of W/L set N + 1 = 5, as the stacks run about 8% weak
XUK_B MK_B GB MK_A VDD sky130_fd_pr__pfet_01v8 W=2.45 L=16 ad=0.7105 as=0.7105 pd=5.48 ps=5.48 mult=37 m=37 ; same stack
XUK_C KD GB MK_B VDD sky130_fd_pr__pfet_01v8 W=2.45 L=16 ad=0.7105 as=0.7105 pd=5.48 ps=5.48 mult=37 m=37 ; same stack
XCK NSB VCAS KD VDD sky130_fd_pr__pfet_01v8_lvt W=93.98 L=1 ad=27.2542 as=27.2542 pd=188.54 ps=188.54 ; cascode of the copy, at the cascodes' density
XND_A NSB NSB NN_A VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32 ; twin diode, 128 twin units as 32 stacks of four: eight units' W/L on 16 times their area
XND_B NN_A NSB NN_B VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32 ; same stacks
XND_C NN_B NSB NN_C VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32 ; same stacks
XND_D NN_C NSB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32 ; same stacks
* The twin's units go from triode to saturation when DIS rises, and the channel charge they
* give back kicks NSB up. The bypass holds that kick to a few mV against the units' gates.
XCN NSB VSS sky130_fd_pr__cap_mim_m3_1 W=44.7 L=44.7 ; 4 pF NSB bypass
XCNM VSS NSB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=6 m=6 ; 20 pF more NSB bypass, lvt so that NSB near 0.85 V keeps its channel on
XES NSB ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; twin bus to VSS while EN is low

* NMOS twin, five times the unit current
XSB SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=36 m=36 ; twin base units, L=6 so 2.5 um^2 a unit against mismatch
XSB_F SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=9.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.63 of a twin unit, by its length

XS4 S4 NSB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16 ; twin bit 4 units

XS3 S3 NSB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 ; twin bit 3 units

XS2 S2 NSB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 ; twin bit 2 units

XS1 S1 NSB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 ; twin bit 1 units

XS0 S0 NSB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 ; twin bit 0 unit

* twin code switches and the DIS switch
XWB SB EN SC VSS sky130_fd_pr__nfet_01v8 W=4.58 L=0.15 ad=1.3282 as=1.3282 pd=9.74 ps=9.74 ; W in proportion to its units
XW4 S4 TRIM4 SC VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; W in proportion to its units
XW3 S3 TRIM3 SC VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; W in proportion to its units
XW2 S2 TRIM2 SC VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; W in proportion to its units
XW1 S1 TRIM1 SC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; W in proportion to its units
XW0 S0 TRIM0 SC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; W in proportion to its units
XWD SAW DIS SC VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; sink onto SAW only while DIS is high

* wire loads
Cw_BD BD VSS 3.5f
Cw_BE BE VSS 2f
Cw_BST BST VSS 2.5f
Cw_CG0 CG0 VSS 2.5f
Cw_CG1 CG1 VSS 2.5f
Cw_CG2 CG2 VSS 2.5f
Cw_CG3 CG3 VSS 2.5f
Cw_CG4 CG4 VSS 2.5f
Cw_D0 D0 VSS 2f
Cw_D1 D1 VSS 2f
Cw_D2 D2 VSS 2f
Cw_D3 D3 VSS 2f
Cw_D4 D4 VSS 2f
Cw_DB DB VSS 2.5f
Cw_DD DD VSS 2f
Cw_DIS DIS VSS 1.5f
Cw_DO DO VSS 5.5f
Cw_DUMP DUMP VSS 2.5f
Cw_EN EN VSS 4.5f
Cw_ENB ENB VSS 3f
Cw_FB FB VSS 2f
Cw_FD FD VSS 2f
Cw_FK FK VSS 2f
Cw_GB GB VSS 17f
Cw_HOLD HOLD VSS 3f
Cw_HOLD_N HOLD_N VSS 2.5f
Cw_KD KD VSS 2f
Cw_M0_A M0_A VSS 2f
Cw_M0_B M0_B VSS 2f
Cw_M1_A M1_A VSS 2f
Cw_M1_B M1_B VSS 2f
Cw_M2_A M2_A VSS 2f
Cw_M2_B M2_B VSS 2f
Cw_M3_A M3_A VSS 2f
Cw_M3_B M3_B VSS 2f
Cw_M4_A M4_A VSS 2f
Cw_M4_B M4_B VSS 2f
Cw_MB_A MB_A VSS 2f
Cw_MB_B MB_B VSS 2f
Cw_MB_FA MB_FA VSS 2f
Cw_MB_FB MB_FB VSS 2f
Cw_MD_A MD_A VSS 2f
Cw_MD_B MD_B VSS 2f
Cw_MK_A MK_A VSS 2f
Cw_MK_B MK_B VSS 2f
Cw_NB NB VSS 3f
Cw_NN_A NN_A VSS 2f
Cw_NN_B NN_B VSS 2f
Cw_NN_C NN_C VSS 2f
Cw_NSB NSB VSS 9f
Cw_S0 S0 VSS 2f
Cw_S1 S1 VSS 2f
Cw_S2 S2 VSS 2f
Cw_S3 S3 VSS 2f
Cw_S4 S4 VSS 2f
Cw_SAW SAW VSS 2.5f
Cw_SB SB VSS 2.5f
Cw_SC SC VSS 4.5f
Cw_TRIM0 TRIM0 VSS 2.5f
Cw_TRIM1 TRIM1 VSS 2.5f
Cw_TRIM2 TRIM2 VSS 2.5f
Cw_TRIM3 TRIM3 VSS 2.5f
Cw_TRIM4 TRIM4 VSS 2.5f
Cw_VCAS VCAS VSS 6.5f
Cw_VX VX VSS 2f
.ends dac

* DIGHOP trim DAC and its discharge twin

.subckt dac VDD VSS NB EN DIS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SAW
* EN inverter
XMEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter, static
XMEP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter, static

* gate bus: cascoded diode fed from NB, 4 uA
XMDA DM GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=47 L=15 ad=13.63 as=13.63 pd=94.58 ps=94.58 ; 4 uA, stacked like a unit, widened 8.8% for I(16) = 10 uA; 4 uA sets the bus's settling
XMDB DD GB DM VDD sky130_fd_pr__pfet_01v8_lvt W=47 L=15 ad=13.63 as=13.63 pd=94.58 ps=94.58 ; second half of the diode stack
XCD GB VCAS DD VDD sky130_fd_pr__pfet_01v8_lvt W=57.2 L=1 ad=16.59 as=16.59 pd=115 ps=115 ; cascode at the cascodes' density
XED GB EN FD VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; opens the feed while EN is low
XFD FD NB VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 4 uA from NB
XEG GB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; gate bus to VDD while EN is low

* gate-bus slew boost: the bus holds about 55 pF, which the 4 uA diode alone slews in 10 us.
* A 1/16 copy of the diode stack (0.25 uA when settled) works against a 0.15 uA sink from NB.
* While the copy carries less, GB is high, BD is low and XBS pulls about 13 uA from the bus
* (0.25 V/us); past 60% of its current the boost lets go and the diode settles the rest. XBS
* takes its current from its own gate at VDD, not from NB, which overshoots as the bias starts.
XBRA BM GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2.94 L=15 ad=0.8526 as=0.8526 pd=6.46 ps=6.46 ; 1/16 of the diode stack
XBRB BD GB BM VDD sky130_fd_pr__pfet_01v8_lvt W=2.94 L=15 ad=0.8526 as=0.8526 pd=6.46 ps=6.46 ; second half of the copy
XBT BD NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.15 uA (0.36 uA/um at L=4), trips at 60% of the copy
XBIP BST BD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; inverter, minimum
XBIN BST BD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; inverter, minimum
XBE GB EN BE VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; no boost while EN is low
XBS BE BST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 13 uA at V_GS = 1.8 V (30.7 uA/um at L=4)

* cascode bias: the units keep I_b R_c = 0.35 V
XRC VDD VX VSS sky130_fd_pr__res_high_po w=0.69 l=740.9 ; 350 kOhm
XMVC VCAS VCAS VX VDD sky130_fd_pr__pfet_01v8_lvt W=14.3 L=1 ad=4.147 as=4.147 pd=29.18 ps=29.18 ; 1 uA, density of the cascodes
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

* unit current sources, two 2/15 devices in series each
XUB_0A MB_0 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_0B DB GB MB_0 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_1A MB_1 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_1B DB GB MB_1 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_2A MB_2 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_2B DB GB MB_2 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_3A MB_3 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_3B DB GB MB_3 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_4A MB_4 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_4B DB GB MB_4 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_5A MB_5 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_5B DB GB MB_5 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_6A MB_6 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_6B DB GB MB_6 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_7A MB_7 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_7B DB GB MB_7 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_8A MB_8 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_8B DB GB MB_8 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_9A MB_9 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_9B DB GB MB_9 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_10A MB_10 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_10B DB GB MB_10 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_11A MB_11 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_11B DB GB MB_11 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_12A MB_12 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_12B DB GB MB_12 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_13A MB_13 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_13B DB GB MB_13 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_14A MB_14 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_14B DB GB MB_14 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_15A MB_15 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_15B DB GB MB_15 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_16A MB_16 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_16B DB GB MB_16 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_17A MB_17 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_17B DB GB MB_17 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_18A MB_18 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_18B DB GB MB_18 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_19A MB_19 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_19B DB GB MB_19 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_20A MB_20 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_20B DB GB MB_20 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_21A MB_21 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_21B DB GB MB_21 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_22A MB_22 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_22B DB GB MB_22 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_23A MB_23 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_23B DB GB MB_23 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_24A MB_24 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_24B DB GB MB_24 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_25A MB_25 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_25B DB GB MB_25 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_26A MB_26 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_26B DB GB MB_26 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_27A MB_27 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_27B DB GB MB_27 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_28A MB_28 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_28B DB GB MB_28 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_29A MB_29 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_29B DB GB MB_29 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_30A MB_30 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_30B DB GB MB_30 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_31A MB_31 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_31B DB GB MB_31 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_32A MB_32 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_32B DB GB MB_32 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_33A MB_33 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_33B DB GB MB_33 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_34A MB_34 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_34B DB GB MB_34 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_35A MB_35 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_35B DB GB MB_35 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_36A MB_36 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_36B DB GB MB_36 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_37A MB_37 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XUB_37B DB GB MB_37 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%

XU4_0A M4_0 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU4_0B D4 GB M4_0 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU4_1A M4_1 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU4_1B D4 GB M4_1 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU4_2A M4_2 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU4_2B D4 GB M4_2 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU4_3A M4_3 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU4_3B D4 GB M4_3 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU4_4A M4_4 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU4_4B D4 GB M4_4 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU4_5A M4_5 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU4_5B D4 GB M4_5 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU4_6A M4_6 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU4_6B D4 GB M4_6 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU4_7A M4_7 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU4_7B D4 GB M4_7 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU4_8A M4_8 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU4_8B D4 GB M4_8 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU4_9A M4_9 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU4_9B D4 GB M4_9 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU4_10A M4_10 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU4_10B D4 GB M4_10 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU4_11A M4_11 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU4_11B D4 GB M4_11 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU4_12A M4_12 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU4_12B D4 GB M4_12 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU4_13A M4_13 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU4_13B D4 GB M4_13 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU4_14A M4_14 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU4_14B D4 GB M4_14 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU4_15A M4_15 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU4_15B D4 GB M4_15 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%

XU3_0A M3_0 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU3_0B D3 GB M3_0 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU3_1A M3_1 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU3_1B D3 GB M3_1 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU3_2A M3_2 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU3_2B D3 GB M3_2 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU3_3A M3_3 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU3_3B D3 GB M3_3 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU3_4A M3_4 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU3_4B D3 GB M3_4 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU3_5A M3_5 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU3_5B D3 GB M3_5 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU3_6A M3_6 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU3_6B D3 GB M3_6 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU3_7A M3_7 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU3_7B D3 GB M3_7 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%

XU2_0A M2_0 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU2_0B D2 GB M2_0 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU2_1A M2_1 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU2_1B D2 GB M2_1 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU2_2A M2_2 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU2_2B D2 GB M2_2 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU2_3A M2_3 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU2_3B D2 GB M2_3 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%

XU1_0A M1_0 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU1_0B D1 GB M1_0 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU1_1A M1_1 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU1_1B D1 GB M1_1 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%

XU0_0A M0_0 GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%
XU0_0B D0 GB M0_0 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 60 um^2 for 0.46%

* cascodes
XCB SAW VCAS DB VDD sky130_fd_pr__pfet_01v8_lvt W=101 L=1 ad=29.29 as=29.29 pd=202.6 ps=202.6 ; 38 units, weak inversion for 0.15 V
XC4 SAW CG4 D4 VDD sky130_fd_pr__pfet_01v8_lvt W=42.3 L=1 ad=12.27 as=12.27 pd=85.18 ps=85.18 ; 16 units, weak inversion for 0.15 V
XC3 SAW CG3 D3 VDD sky130_fd_pr__pfet_01v8_lvt W=21.2 L=1 ad=6.148 as=6.148 pd=42.98 ps=42.98 ; 8 units, weak inversion for 0.15 V
XC2 SAW CG2 D2 VDD sky130_fd_pr__pfet_01v8_lvt W=10.6 L=1 ad=3.074 as=3.074 pd=21.78 ps=21.78 ; 4 units, weak inversion for 0.15 V
XC1 SAW CG1 D1 VDD sky130_fd_pr__pfet_01v8_lvt W=5.29 L=1 ad=1.534 as=1.534 pd=11.16 ps=11.16 ; 2 units, weak inversion for 0.15 V
XC0 SAW CG0 D0 VDD sky130_fd_pr__pfet_01v8_lvt W=2.65 L=1 ad=0.7685 as=0.7685 pd=5.88 ps=5.88 ; 1 units, weak inversion for 0.15 V

* copy into the twin's diode
XMKA KM GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10.66 L=15 ad=3.091 as=3.091 pd=21.9 ps=21.9 ; 5.33 units, sets N + 1 = 5
XMKB KD GB KM VDD sky130_fd_pr__pfet_01v8_lvt W=10.66 L=15 ad=3.091 as=3.091 pd=21.9 ps=21.9 ; second half of the copy stack
XCK NSB VCAS KD VDD sky130_fd_pr__pfet_01v8_lvt W=13.2 L=1 ad=3.828 as=3.828 pd=26.98 ps=26.98 ; cascode of the copy
XND NSB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; one twin unit
XES NSB ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; twin bus to VSS while EN is low

* NMOS twin, five times the unit current
XSB_0 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XSB_1 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XSB_2 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XSB_3 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XSB_4 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XSB_5 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XSB_6 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XSB_7 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XSB_8 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XSB_9 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XSB_10 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XSB_11 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XSB_12 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XSB_13 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XSB_14 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XSB_15 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XSB_16 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XSB_17 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XSB_18 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XSB_19 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XSB_20 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XSB_21 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XSB_22 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XSB_23 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XSB_24 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XSB_25 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XSB_26 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XSB_27 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XSB_28 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XSB_29 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XSB_30 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XSB_31 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XSB_32 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XSB_33 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XSB_34 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XSB_35 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XSB_36 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XSB_37 SB NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL

XS4_0 S4 NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XS4_1 S4 NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XS4_2 S4 NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XS4_3 S4 NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XS4_4 S4 NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XS4_5 S4 NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XS4_6 S4 NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XS4_7 S4 NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XS4_8 S4 NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XS4_9 S4 NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XS4_10 S4 NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XS4_11 S4 NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XS4_12 S4 NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XS4_13 S4 NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XS4_14 S4 NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XS4_15 S4 NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL

XS3_0 S3 NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XS3_1 S3 NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XS3_2 S3 NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XS3_3 S3 NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XS3_4 S3 NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XS3_5 S3 NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XS3_6 S3 NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XS3_7 S3 NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL

XS2_0 S2 NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XS2_1 S2 NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XS2_2 S2 NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XS2_3 S2 NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL

XS1_0 S1 NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL
XS1_1 S1 NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL

XS0_0 S0 NSB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; twin unit, gm/ID 12, saturated at VL

* twin code switches and the DIS switch
XWB SB EN SC VSS sky130_fd_pr__nfet_01v8 W=4.75 L=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08 ; W in proportion to its units
XW4 S4 TRIM4 SC VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; W in proportion to its units
XW3 S3 TRIM3 SC VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; W in proportion to its units
XW2 S2 TRIM2 SC VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; W in proportion to its units
XW1 S1 TRIM1 SC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; W in proportion to its units
XW0 S0 TRIM0 SC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; W in proportion to its units
XWD SAW DIS SC VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; sink onto SAW only while DIS is high

* wire loads
Cw_BD BD VSS 3f
Cw_BE BE VSS 2f
Cw_BM BM VSS 2f
Cw_BST BST VSS 2.5f
Cw_CG0 CG0 VSS 2.5f
Cw_CG1 CG1 VSS 2.5f
Cw_CG2 CG2 VSS 2.5f
Cw_CG3 CG3 VSS 2.5f
Cw_CG4 CG4 VSS 2.5f
Cw_D0 D0 VSS 2f
Cw_D1 D1 VSS 2.5f
Cw_D2 D2 VSS 3.5f
Cw_D3 D3 VSS 5.5f
Cw_D4 D4 VSS 9.5f
Cw_DB DB VSS 20.5f
Cw_DD DD VSS 2f
Cw_DIS DIS VSS 1.5f
Cw_DM DM VSS 2f
Cw_EN EN VSS 4.5f
Cw_ENB ENB VSS 2.5f
Cw_FB FB VSS 2f
Cw_FD FD VSS 2f
Cw_GB GB VSS 75f
Cw_KD KD VSS 2f
Cw_KM KM VSS 2f
Cw_M0_0 M0_0 VSS 2f
Cw_M1_0 M1_0 VSS 2f
Cw_M1_1 M1_1 VSS 2f
Cw_M2_0 M2_0 VSS 2f
Cw_M2_1 M2_1 VSS 2f
Cw_M2_2 M2_2 VSS 2f
Cw_M2_3 M2_3 VSS 2f
Cw_M3_0 M3_0 VSS 2f
Cw_M3_1 M3_1 VSS 2f
Cw_M3_2 M3_2 VSS 2f
Cw_M3_3 M3_3 VSS 2f
Cw_M3_4 M3_4 VSS 2f
Cw_M3_5 M3_5 VSS 2f
Cw_M3_6 M3_6 VSS 2f
Cw_M3_7 M3_7 VSS 2f
Cw_M4_0 M4_0 VSS 2f
Cw_M4_1 M4_1 VSS 2f
Cw_M4_10 M4_10 VSS 2f
Cw_M4_11 M4_11 VSS 2f
Cw_M4_12 M4_12 VSS 2f
Cw_M4_13 M4_13 VSS 2f
Cw_M4_14 M4_14 VSS 2f
Cw_M4_15 M4_15 VSS 2f
Cw_M4_2 M4_2 VSS 2f
Cw_M4_3 M4_3 VSS 2f
Cw_M4_4 M4_4 VSS 2f
Cw_M4_5 M4_5 VSS 2f
Cw_M4_6 M4_6 VSS 2f
Cw_M4_7 M4_7 VSS 2f
Cw_M4_8 M4_8 VSS 2f
Cw_M4_9 M4_9 VSS 2f
Cw_MB_0 MB_0 VSS 2f
Cw_MB_1 MB_1 VSS 2f
Cw_MB_10 MB_10 VSS 2f
Cw_MB_11 MB_11 VSS 2f
Cw_MB_12 MB_12 VSS 2f
Cw_MB_13 MB_13 VSS 2f
Cw_MB_14 MB_14 VSS 2f
Cw_MB_15 MB_15 VSS 2f
Cw_MB_16 MB_16 VSS 2f
Cw_MB_17 MB_17 VSS 2f
Cw_MB_18 MB_18 VSS 2f
Cw_MB_19 MB_19 VSS 2f
Cw_MB_2 MB_2 VSS 2f
Cw_MB_20 MB_20 VSS 2f
Cw_MB_21 MB_21 VSS 2f
Cw_MB_22 MB_22 VSS 2f
Cw_MB_23 MB_23 VSS 2f
Cw_MB_24 MB_24 VSS 2f
Cw_MB_25 MB_25 VSS 2f
Cw_MB_26 MB_26 VSS 2f
Cw_MB_27 MB_27 VSS 2f
Cw_MB_28 MB_28 VSS 2f
Cw_MB_29 MB_29 VSS 2f
Cw_MB_3 MB_3 VSS 2f
Cw_MB_30 MB_30 VSS 2f
Cw_MB_31 MB_31 VSS 2f
Cw_MB_32 MB_32 VSS 2f
Cw_MB_33 MB_33 VSS 2f
Cw_MB_34 MB_34 VSS 2f
Cw_MB_35 MB_35 VSS 2f
Cw_MB_36 MB_36 VSS 2f
Cw_MB_37 MB_37 VSS 2f
Cw_MB_4 MB_4 VSS 2f
Cw_MB_5 MB_5 VSS 2f
Cw_MB_6 MB_6 VSS 2f
Cw_MB_7 MB_7 VSS 2f
Cw_MB_8 MB_8 VSS 2f
Cw_MB_9 MB_9 VSS 2f
Cw_NB NB VSS 2.5f
Cw_NSB NSB VSS 37.5f
Cw_S0 S0 VSS 2f
Cw_S1 S1 VSS 2.5f
Cw_S2 S2 VSS 3.5f
Cw_S3 S3 VSS 5.5f
Cw_S4 S4 VSS 9.5f
Cw_SAW SAW VSS 4.5f
Cw_SB SB VSS 20.5f
Cw_SC SC VSS 4.5f
Cw_TRIM0 TRIM0 VSS 2.5f
Cw_TRIM1 TRIM1 VSS 2.5f
Cw_TRIM2 TRIM2 VSS 2.5f
Cw_TRIM3 TRIM3 VSS 2.5f
Cw_TRIM4 TRIM4 VSS 2.5f
Cw_VCAS VCAS VSS 6.5f
Cw_VX VX VSS 2f
.ends dac

* DIGHOP core: the analog blocks of the clock
.subckt dighop_core VDD VSS VREF EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 T6 T5 T4 T3 T2 T1 T0 DIS RUN CLK

* bias, V-to-I, ladder
* The bias blocks stay powered through a stop (their power-down inputs are tied high), so a
* restart begins on settled biases. EN acts only through the run register in control.
Xvtoi VDD VSS VREF VDD NB PB VH VL VLH vtoi

* trimmed charge current and its discharge twin
Xdac VDD VSS NB VDD DIS HOLD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SAW dac

* thresholds
Xhi VDD VSS SAW VH NB SET comp_hi
Xlo VDD VSS SAW VL PB RST comp_lo

* latch, run register and clock out
Xcontrol VDD VSS EN PB SET RST SAW VLH DIS HOLD RUN CLK control

* timing capacitor
Xbank VDD VSS SAW VLH DIS T6 T5 T4 T3 T2 T1 T0 bank
.ends dighop_core

Real-number model
=================

The model (model/dighop_model.sv) is the clock written as its period equation around the
sequencer's own RTL. Each period is one ramp and one discharge of the code on the bank,

   T = C_on ΔV (1 + 1/N) / I_ch + t_H + t_u

and the model turns that into a stream of CLK and DIS edges in real time. The sequencer
(rtl/sequencer.sv, unchanged) is clocked by the model's DIS and reset by its run signal, which
takes EN on the rising edge of DIS as control does. The model runs in Icarus
(``iverilog -g2012``), and model/model_tb.sv writes the time of every rising edge of CLK and the
code of every period.

Parameters
----------

The model bench (``signoff sim signoff/dighop.toml model``) measures every parameter at the
corner from block runs, trims the part at 27 C by the product's procedure, and then runs the
model for 40,000 periods in fixed mode and 40,000 in hopping mode. Nothing is fitted and
nothing is read from a file made elsewhere.

=====================  =======================================================================
Parameter              Block run
=====================  =======================================================================
C_on of each code      The extracted bank at each code, swept by a source from 0.25 to 0.95 V
                       with DIS low. The charge over 0.32 to 0.92 V gives the capacitance.
                       To it we add what the other blocks hang on SAW (c_load_pf, which the bench
                       prints), from the run below.
I_ch, SAW's load       vtoi, dac, both comparators, control and the bank wired as in the core
                       but with SAW driven by a source (the loop opened at SAW), every unit on.
                       Two ramps at 2 and 1 mV/ns that stay below VH give the node's
                       capacitance and the DAC's mean current, because the source delivers
                       C span − I span / slope.
ΔV                     VH − VL of vtoi's ladder in the same run.
t_H, t_u               The same open loop driven through both thresholds at the slopes of
                       codes 7 and 0, after two cycles that settle the twin's gate bus. d_hi
                       is the time from SAW passing VH to DIS rising, d_lo from SAW passing VL
                       to DIS falling. Then t_H = d_hi (1 + 1/N), because the overshoot that
                       d_hi leaves is discharged at N I_ch, and t_u = d_lo + u C_on / I_ch, with
                       the undershoot u = d_lo N I_ch / C_on(code 0).
N                      The same cycles. While DIS is high the source delivers C dV plus the
                       twin's current less the DAC's, so its charge over each discharge gives
                       the net discharge current as it is, kick of the twin's gate bus
                       included.
=====================  =======================================================================

d_lo can come out negative (ff_hot): comp_lo's offset makes it trip a little above VL, and
the model's undershoot is then negative as well.

The discharge is measured with every unit on, so that no charge is shared when DIS rises. A
bank whose units do not follow their T lines breaks that assumption. With the planted fault
that drives every unit's gate from DIS (tests/faults/bank_unit_gate_on_dis.patch), the model at
tt read 411 ns at every code against 398 ns from the transistors (3.2%), beside a spur
reduction of 0 dB (signoff sim of the model bench at tt on a patched copy).

A ramp that starts from a stop starts at VL itself (control holds SAW there), so the first
period after a start is shorter by u C_on / I_ch than the settled ones.

Agreement and spectrum
----------------------

The same bench runs the whole clock held at each of the eight codes at the trimmed code, and
prints the worst per-code mean period of the model against those runs (period_error_pct).
The spectrum (dighop/spectrum.py) builds the converter's switch node from the model's CLK
edges, 3.6 V for one third of each period from its rising edge, filters it by 2.2 µH and
10 µF, and takes the peak between 0.6 and 1.4 times the fixed-mode frequency of the average
power in the 9 kHz RBW over the record, as an RMS detector reads it; a peak detector with max
hold reads a smaller reduction. The spur reduction is the fixed-mode peak less the hopping
peak.

The LFSR stages that give the code were chosen with this model (see LFSR stages and code mapping).

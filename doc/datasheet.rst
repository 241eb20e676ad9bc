DIGHOP datasheet
================

DIGHOP is the switching clock of a buck converter for a wearable BLE power-management chip, on
SKY130. It is a relaxation oscillator: a trimmed DAC current charges a bank of MIM capacitors
from VL to VH, a comparator at VH sets a latch, and the DAC's NMOS twin then discharges the
bank at four times the charge current until a comparator at VL resets it. CLK rises at the
start of every ramp. After one trim at 27 C the clock runs at 2.5 MHz in fixed mode. In
hopping mode a 20-stage LFSR picks one of eight codes for every period, 2.125 to 3.000 MHz in
125 kHz steps, which lowers the converter's spur near the fundamental (the model's spur
reduction rows below). The reduction is the average power in the 9 kHz RBW over the model's
record, as an RMS detector reads it; a peak detector with max hold reads a smaller reduction.
A code reaches the bank only at the bottom of a discharge, where every unit sits at the ramp's
voltage, so each period is a whole period of one code and a hop moves no charge.

The bank and both comparators are drawn, and the clock's benches simulate their extracted
netlists, with vtoi, the DAC and control from their schematics.

Pins
----

=========  ===========  ===========================================================================
Pin        Direction    Description
=========  ===========  ===========================================================================
VDD, VSS   supply       1.62 to 1.98 V
VREF       analog in    1.20 V from the chip's reference, through up to 10 kOhm, no bypass needed
EN         digital in   High runs the clock, low stops it at the end of the period in progress
                        and, through RUN once the clock has stopped, resets the LFSR
FIXED      digital in   High holds code 3 (2.5 MHz), low hops
TRIM[4:0]  digital in   Trim code, static while EN is high, 16 is the untrimmed default
CLK        digital out  Rises at the start of every period, idles low while stopped, drives 0.5 pF
=========  ===========  ===========================================================================

Operation
---------

Fixed mode. With FIXED high the sequencer holds code 3, whose four units with the base give
the capacitance of a 2.5 MHz period at the trimmed current. CLK is high while the bank charges
and low while it discharges, so its duty cycle is about 80%.

Hopping mode. With FIXED low the sequencer's LFSR (x^20 + x^17 + 1) steps on every rising
edge of DIS, the falling edge of CLK, and stages 2, 1 and 3 give the next code (most
significant bit first). Code c sets 7 − c units on, for f = 2.125 + 0.125 c MHz. The stages
were chosen with the model (see LFSR stages). The first 128 codes from the reset seed visit
all eight, and the register has no lock-up state, so it hops after any power-up.

Stop and restart. EN is taken in on the rising edge of DIS, so EN falling lets the discharge
in progress finish and the clock stops one whole period later, with CLK low, SAW held at VL and
the charge current steered into a dump. The biases stay on. When EN rises again the clock
starts at once, with no DIS edge needed, and its first period is a whole period of code 3
from the reset seed. After power-up a timer of about 12 us holds the clock stopped until the
biases have settled. The sequencer's reset input is RUN of dighop_core, never the EN pin.

Trim procedure
--------------

The part is trimmed once, at 27 C and 1.8 V, in fixed mode, with two measurements. First
measure the CLK frequency f at TRIM = 16 and compute

   code = round(52.63 (T − t_d) / (T_aim − t_d) − 36.63)

where T = 1/f, T_aim = 1/f_aim, t_d = 20 ns is the part of the period that does not scale
with the current, and 36.63 is the DAC's base in units. The aim f_aim is 2.5 MHz / (1 − 0.0045),
which centres the drift from −20 to 85 C on 2.5 MHz. The code is clipped to 0..31, and each
code moves the current by 1.9% of its value at code 16.

Then set that code and measure again. From this second frequency the same formula predicts
the two neighbouring codes, and the part keeps whichever of the three lands closest to f_aim.
The formula alone can miss by a code where the DAC's steps or the delays differ from their
nominal values: in the trim bench at ff_hot on 758dab7 it picked code 2 (2.555 MHz at 27 C),
where code 1 gives about 2.489 MHz. Near the second code the prediction spans one step, so
its error is a small part of a step. A code is never set outside 0..31, and a part whose aim
lies beyond the range is reported as clipped. dighop/trim.py is the procedure that every
trimmed bench runs.

Characteristics
---------------

The tables below are generated from a sign-off run, whose name they give. The jitter row is
an estimate: ngspice has no periodic noise analysis and its devices are silent in a
transient, so the jitter bench takes each comparator's output noise at its trip point from
.noise, integrated from 100 kHz to 10 GHz, refers it to the input through the comparator's
gain and divides by the slope of the trimmed ramp at code 0. Noise below 100 kHz is the
phase-noise bench's, also an estimate from .noise: the charge and sink currents with SAW held
at mid-ramp, VH − VL and both comparators at their trip points, from 10 Hz to 100 kHz at the
trimmed code, combined into the fractional frequency noise and L(f) (doc/phase_noise.rst).

EN low stops the clock but leaves the biases, the comparators and the DAC on (the DAC's
current goes to a dump), so the supply current while stopped is close to the running one.
That figure is the analog blocks' own, because the startup bench co-simulates the sequencer,
which then draws nothing. The supply current row is the current bench's whole clock while
hopping, with the sequencer as kit cells.

.. include:: datasheet_figures.rst

Curves
------

Period against code at each corner, untrimmed (codes bench):

.. image:: img/datasheet_period_code.png

Fixed-mode frequency after the trim at 27 C, at −20, 27 and 85 C (trim bench):

.. image:: img/datasheet_trimmed_frequency.png

The DAC's charge current against the trim code (dac bench, SAW held at 0.65 V):

.. image:: img/datasheet_dac_current.png

The converter's output in a 9 kHz resolution bandwidth, fixed and hopping, from the model's
40,000 periods of each mode at tt (model bench):

.. image:: img/datasheet_spectrum.png

Phase noise L(f) of the trimmed clock at each corner, .noise estimate from 10 Hz to 100 kHz
(phase_noise bench):

.. image:: img/phase_noise.png

Layout
------

The bank (94 x 60 um), with the base quarters at the centre, the unit halves in common
centroid about it and a ring of dummies:

.. image:: img/layout_bank.png

comp_hi (18 x 16 um) and comp_lo (27 x 15 um), the input pairs interdigitated with dummies at
their ends:

.. image:: img/layout_comp_hi.png

.. image:: img/layout_comp_lo.png

LFSR stages
-----------

.. include:: lfsr_stages.rst
   :start-line: 5

Model
-----

The spur and the model's agreement come from the real-number model, whose parameters the model
bench measures on the blocks at each corner (see the Real-number model document).

Phase noise below 100 kHz
=========================

Noise that is slower than a period does not move single edges so much as the frequency. We
estimate it as the clock's fractional frequency error y, whose spectrum S_y(f) gives the phase
noise L(f) = 10 log10(f0² S_y(f) / (2 f²)) dBc/Hz, with f0 the trimmed fixed-mode frequency.
The jitter figure covers 100 kHz to 10 GHz, and this budget covers 10 Hz to 100 kHz below it.
Like the jitter figure, it is an estimate from .noise, because ngspice has no periodic noise
analysis and its devices are silent in a transient.

The estimate
------------

A period is a ramp at the charge current and a discharge at the sink's current less the charge
current, T = C ΔV [1/I_ch + 1/(I_s − I_ch)], with I_s = (N + 1) I_ch and ΔV = VH − VL. For noise
slower than a period this gives

   y = (N − 1)/N · δI_ch/I_ch + 1/N · δI_s/I_s − δΔV/ΔV − (δv_H − δv_L)/ΔV

where δv_H and δv_L are the comparators' input-referred noise at their trip points, which below
100 kHz acts as a slow offset. A DAC unit that adds 1% to I_ch makes the ramp 1% shorter but
the discharge longer, so it moves f by 0.75% at N = 4, and a twin unit that adds 1% to I_s moves
f by 0.25%. The bench takes N from the two currents it measures (the table below gives it at
each corner).

The phase_noise bench (dighop/benches/phase_noise.py) trims the part at 27 C by the product's
procedure, as the jitter bench does, and then runs benches/phase_noise.sp at the trimmed code,
at the corner's temperature and supply. Five .noise runs from 10 Hz to 100 kHz, 20 points a
decade, give the four quantities:

=====================  ======================================================================
Run                    What is held and what is measured
=====================  ======================================================================
charge                 SAW held at mid-ramp, (VH + VL)/2, by a source. The current into SAW
                       holds the DAC's units and cascodes, the gate bus and its feed, and the
                       bias chain back to R_vi and the op-amp (whose input noise v_n gives
                       δI/I = v_n/VREF).
sink                   The same with DIS and HOLD high. HOLD sends the charge current into the
                       dump, so SAW sees the sink alone: the twin's copy, diode and units, and
                       the shared chain.
ladder                 VH − VL straight from the ladder, where the string's common noise
                       cancels.
comp_hi, comp_lo       Each comparator at its trip point, found by DC sweeps as in the jitter
                       deck, with the latch it drives as its load. Each generator's output is
                       divided by the comparator's gain at each frequency.
=====================  ======================================================================

The currents are sensed by a current-controlled source in the testbench, so that .noise sees
them as a voltage. ngspice writes every generator's own output spectrum beside the total (the
last argument of the noise command), and the bench reads each run generator by generator. The
generators must add up to the run's output spectrum within 0.1%, or the bench fails.

The charge current and the sink share everything from the DAC's gate bus back to R_vi and the
op-amp, and that part must count once with weight one. We do it generator by generator: each
generator's fractional noise on I_ch and on I_s is added in amplitude with the weights
(N − 1)/N and 1/N. A DAC unit shows on I_ch alone and takes (N − 1)/N, a twin device shows on
I_s alone and takes 1/N, and a device of the shared chain moves both by the same fraction and
so takes (N − 1)/N + 1/N = 1. Adding in amplitude is exact where a generator moves both
currents the same way, and an upper bound otherwise. The bench prints two checks of this:

- shared_sink_over_charge, the shared generators' fractional noise on I_s over that on I_ch at
  10 kHz.
- shared_sign_check, the fractional change of I_s over that of I_ch when 10 nA is pulled from
  NB. It must be positive, or the bench fails.

The table below gives both at each corner.

A generator is put in the shared group when its fractional noise on the two currents agrees
within a factor of 100 in power, and otherwise in the DAC's or the twin's own. The groups only
label the table, since the sum does not depend on them.

The threshold and comparator terms are added in power. A comparator's term holds only the
generators of the comparator and of the latch it drives. The ladder's resistors also reach each
comparator through VH or VL, but they are counted once, in the ladder's term, where the noise
that moves VH and VL together cancels as it does in the clock.

Left out of the estimate:

- The reference's own noise. The testbench's 10 kOhm source resistance on VREF is made
  silent (noisy=0), because the charge current and the thresholds both scale with VREF, so its
  noise cancels to first order.
- The bias chain's path through the comparators' tails. The bench prints a bound on what it
  could add at 10 kHz, with its cross term against the same generator's current term taken at
  full size (bias_via_comparators_bound_10khz, in the table below).
- The fixed delays t_H + t_u, about 5% of the period, which would scale every weight by about
  0.95. The estimate reads about 0.4 dB high for it.
- Noise folded down from around the clock's harmonics, which needs a periodic analysis.
- The sequencer, the CLK driver and the bank's switches.

The bench also prints the rms fractional frequency error from 100 Hz to 100 kHz, the integral
of S_y, which needs no small-angle condition, and the oscillator figure of merit at 1 kHz,
FOM = L(1 kHz) − 20 log10(f0/1 kHz) + 10 log10(P/1 mW). P is VDD times the supply current at
the charge run's operating point: vtoi, the DAC with its charge current into SAW, both
comparators, the bank's switch drivers and the two latch copies. The sequencer, CLK's load and
the 2 µA that the ladder and the hold divider draw from VREF are not in it.

L(f) rests on a small phase deviation and holds only while it stays well below 0 dBc/Hz. At tt
L(1 kHz) is about −36 dBc/Hz, so L(f) means little below about 300 Hz, while the rms
fractional frequency error is read from S_y and holds over the whole band.

The figures quoted in the text come from ``signoff sim signoff/dighop.toml phase_noise`` at
tt, ss_cold and ff_hot on the circuits of commit 423edd6.

Resistor noise in the kit's models
----------------------------------

Behavioural resistors are silent in .noise, so before the resistors' shares are read as small
the bench checks the kit's own. benches/phase_noise_resistors.sp puts 2 µA through a
res_high_po of R_vi's size (w = 0.69, l = 1270.9, about 600 kOhm) and 1 µA through a
res_generic_nd of the ladder's size (w = 1, l = 198.5, about 23 kOhm), and reads each node's
noise from 10 Hz to 100 kHz.

Both make thermal noise of exactly 4kTR at the corner's temperature (the ratio prints as
1.0000 at tt, ss_cold and ff_hot), and neither makes any 1/f noise: the power at 10 Hz is the
power at 1 kHz to within 1e-7. The kit's res_high_po and res_generic_nd are plain ngspice
resistors with no flicker coefficients, so the 1/f noise of real poly resistors is missing from
the budget. Their thermal noise is in it, and it is small: the whole ladder term is under 1% of
S_y at every corner and frequency, and R_vi is below the table's five largest devices. The
bench also checks, as the jitter bench does, that every kit resistor in the deck makes noise in
at least one run.

Budget
------

.. image:: img/phase_noise.png

The plot and the tables below come from the sign-off run that they name, which runs the bench
at every corner. The bank and both comparators are their extracted layouts, and vtoi, dac and
control their schematics.

.. include:: phase_noise_table.rst

comp_lo and the latch input that it drives give the largest share of S_y at 1 and 10 kHz at
every corner, most of all at 1 kHz, and four of its extracted fingers are among the five
largest devices at 10 kHz. comp_hi comes next at 1 kHz. The shared bias chain grows with the
offset: it is second at 10 kHz at every corner and largest at 100 kHz at ss_cold. The NB diode
in vtoi (XMN, two units of W = 11.5, L = 20 at 1 µA) is the chain's largest single device. The
DAC's own units, the twin's own devices and the ladder each give 5% or less. L(f) falls by
about 27 dB a decade, so the noise is mostly flicker noise.

The table and the plot are generated from a sign-off run with

::

   python3 tools/phase_noise_plot.py build/signoff/dighop --run "the run's name"

which reads the bench's run folders (its log, noise/phase_noise.csv and noise/contributors.csv
at each corner), rewrites doc/phase_noise_table.rst and draws doc/img/phase_noise.png. It
also takes the output folders of three `signoff sim` runs, one a corner.

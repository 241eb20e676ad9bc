Design failures
===============

Each failure met while building the clock, with its cause and the fix. The run that showed it
is named where one did.

Reference copy 26% high
   At L = 2 the reference PMOS and its copy sat at very different drain voltages, and DIBL made
   the copy's current 26% higher than its ratio. Both are now L = 4.

Start-up pull-up stops ngspice at ss
   The weak pull-up of the start-up sense node was one W = 0.42 device of L = 8 to 20. That bin
   of pfet_01v8 has a negative Pclm at ss and ngspice stopped. The pull-up is now a stack of
   four L = 7.9 devices.

Tail loop through NB
   The op-amp's tail is biased from NB, which the copy PMOS sets from the loop's own output.
   That local loop has a gain near one and set the V-to-I loop's gain margin. The tail's gate
   is now filtered (1 MOhm, 1 pF), with a bypass that shorts the filter while the loop slews
   at start-up so that the clock still starts quickly.

Comparator noise leaking through a balanced latch
   The first jitter deck biased both comparators at their trip points into one latch, which
   then sat at its own balance point and carried comp_lo's noise (about 44 uV) into comp_hi's
   output. Each comparator now drives its own latch, whose other input is held in the state
   before the trip.

SAW capacitance read with the comparators at their trip points
   The slope was first taken from the admittance of SAW with both comparators at their trip
   points, where their input currents move with frequency, and read 2.6 to 5.1 pF. The
   capacitance is now taken with every block at mid-ramp and agrees within 2% from 0.5 to
   1.5 MHz (5.10 pF at tt).

Command bench given one cell
   A command bench named only comp_hi in its cell list, so signoff's netlist held comp_hi
   alone and the trim run inside it failed at once. Command benches now list all six blocks.

Eight oscillators in one matrix
   The first codes bench ran eight whole clocks side by side, and the hop bench ran the hopping
   clock beside a copy held at code 7. Free-running oscillators never share their edges, so
   the time steps of every one land on all of them: codes took more than 16 minutes at tt and
   hop did not finish in 30. The codes bench now steps one clock through the eight codes, and
   the hop bench runs its two clocks as two decks side by side.

n-diffusion temperature reference lost
   The ladder's sizing took the n-diffusion model's TC about 30 C, as the model file says.
   ngspice ignores that model's tref and refers it to 27 C instead. The sizing now uses 27 C,
   which moves the ladder's drift by less than 0.02%.

Full 5% of n-diffusion in the ladder
   With the FET corners' width terms included, poly low and diffusion high (narrowed at the
   fast corner) moved the ladder ratio by -1.61%, past the 1.6% left at each end of the trim
   range. sizing/vtoi.py now takes the largest share that fits, 4.9%, and the ladder was
   resized to it.

Start-up slowed by the larger DAC gate bus
   The pfet_01v8 units of about 110 um^2 load the DAC's gate bus far more than the old units
   did, and the startup figure at tt rose from 12.6 to 20.1 us (limit 50 us). The tail of
   the settling belongs to the gate bus, not to the V-to-I loop.

Trim bench given one cell
   The trim bench named only the DAC in its cell list, so its netlist held the DAC alone and
   ngspice stopped on the other blocks as unknown subcircuits. It now lists all six blocks.

Wide feed of the gate bus in another model bin
   A single W = 16 feed from NB ran 19% above its ratio to the W = 2 NB diode, and that ratio
   moved -1.9% at 85 C and +2.0% at -20 C. The untrimmed drift was -4.6% and +3.8%, and the
   trimmed frequency at 85 C sat 0.5% from its limit (2.387 MHz). The feed is now ten copies
   of the NB diode, and the drift is -1.5% and +0.6%.

Stacked boost detector lagged the gate bus
   Built from unit stacks, the detector of the gate-bus slew boost followed the bus about 1 us
   late. The boost overshot the bus by 64 mV, I_ch peaked 17% high and took 6.8 us to settle
   within 1%. The detector is now one short device.

Boost threshold
   Released at about 50% of the detector's current, the boost let go with the bus 100 mV high
   and settling took 7.9 us. At 87% the detector's ratio at ff_hot was 90%, close enough that
   a mismatch draw could leave the boost on for good. It now releases at 76%.

Twin copy fraction in another bin
   The copy of 5.33 units into the NMOS twin, built with a W = 0.81 fraction, gave a sink ratio
   of 5.40. The copy is now exactly 5 whole units and the ratio is 4.97.

Trim runs cut short of settling
   At 8.5 us the last periods of the trim deck still held about 0.9% of gate-bus settling,
   which hid a 1% error in I(16). The trim deck now runs 12 us, and the gate-bus diode went
   from 55 to 55.65 units.

Unit length beyond the model bins
   A single unit of L = 46 um is outside the models that the benches load, so each unit is a
   stack of three W = 2.45, L = 16 devices.

Discharge twice as fast as designed
   The clock bench's CI run of the first landed clock showed DIS high for 42.3 ns against
   344.4 ns of ramp at code 3 (tt, TRIM 16), a ratio of 8.1 where N = 4 gives about 4. When
   DIS rose, the twin's common node SC jumped from 0 to 0.8 V, the twin's units left triode
   and gave back a third of their channel charge onto their gate bus NSB, which rose from
   0.700 to 0.776 V. NSB is fed by 0.9 uA and was still 47 mV high when DIS fell, so the sink
   ran about 90% strong. The kick is the channel charge over NSB's capacitance, which does not
   depend on the overdrive, so the units shrank from W = 1.25, L = 4 to W = 0.42, L = 1.34 at
   the same current density and NSB got a 4 pF MIM bypass. The kick is now under 5 mV at tt. The
   smaller units mismatch more, so the twin's diode became four units fed by 20 copy units.
   doc/img/discharge_before_after.png shows one discharge before and after
   (tools/plot_discharge.py, probe runs at tt of e906188's netlist and of the twin as first
   mended, with 22 copy units).

Discharge ratio read through the charge sharing
   The clock bench first took the discharge slope between 0.85 and 0.45 V on the main run. The
   units that join the ramp when DIS rises pull SAW from 1.0 V to about 0.8 V at once, so the
   upper crossing fell on that step and the ratio read 3.6 to 4.5 with the code. Copy units
   were added to 22 on that reading, which gave 4.44 to 4.48 once measured properly (clock bench
   at tt, signoff sim). The ratio
   is now the discharge slope between 0.7 and 0.4 V of each held run over the ramp slope at
   code 0, where the ramp and the discharge see the same capacitance, and the copy is back at
   20 units.

Sequencer library not found from an included file
   Moving the co-simulated sequencer into benches/sequencer.inc left its library path as the
   text $ROOT/build/..., because the path is filled in only in the deck itself. ngspice
   reported the missing library and went on with the sequencer's outputs at zero, so every
   period ran at code 7 and only the clock bench's code check showed it. The model line stays
   in each deck, and the benches' runner now fails a run whose log reports a library that did
   not load.

Held references through bypass or a 5 ns step
   Two ways to shorten the runs were tried on a held run at code 3 (tt) and dropped. With
   ngspice's device bypass the periods drifted by 0.2% over five periods. With the time step
   capped at 5 ns in place of 1 ns, the second period read 381.9 ns against 397.6 ns. The DAC's
   unit groups became single instances with m and mult instead, which cut the run from 46 s
   to 13 s with the same mismatch spread (dac bench at tt, 20 samples).

Jitter deck after the control rewrite
   The jitter deck loads each comparator with a copy of control. After control gained its run
   register, the deck still probed the latch node under its old name, so comp_lo's trip search
   swept with no bounds and ran for over 13 CPU-minutes a corner. At comp_hi's trip the load's
   run register settled either way and its SAW hold pulled the real VLH down, so the trip
   point read from the sweep missed the operating point by 60 mV at tt. The deck now probes
   latch_q and gives each load's SAW hold its own grounded node.

Trip point rounded to six digits
   The jitter deck carried each comparator's trip point from its sweep to the noise analysis
   as text, which keeps six digits. At ss_cold on the extracted core that moved SAW by 0.5 uV,
   and at comp_lo's gain of about 10^5 to the latch input RST sat 0.23 V off the latch's
   threshold, so the bench failed (the CI run of the drawn core). The deck now sets SAW from
   the measured vector itself, right after each comparator's sweep.

One short period in a held run
   The clean-clone CI run of 111f608 failed the codes and clock benches at ff_hot: the held
   run at code 6 gave periods of 253.78 ns but one of 253.14 ns, so its last three spread by
   0.25% against the 0.2% that a reference must agree within. The same deck with the time step
   capped at 0.5 ns in place of 1 ns gave every period within 0.005%, so the held runs now use
   0.5 ns.

Model bench's parameter file in Icarus
   The model first read its parameter file into a string and picked each value with a case
   statement on it. Icarus 13 compiled that and then stopped at run time with a width
   mismatch on the string compare. The name is now read into a 128-bit vector and compared
   with an if chain.

CI over its CPU budget
   The clean-clone CI run of 72fc24f (model bench, its fault and the flow added) passed, but
   took 199.4 CPU-minutes against the budget of 180. signoff runs several command benches at
   once and each started all of its decks at once, up to nine, so the eight cores ran many
   more ngspice runs than they had. The command benches now take a slot, one a core, for each
   run, and the hop bench sizes its run from its held code-7 period in place of 68 us at
   every corner.

Phase-noise trip search too slow
   Run as in the jitter deck, the phase-noise deck's trip search took 365 DC points, 4.4 of
   its 4.6 minutes at tt, because a DC point costs about an operating point. The deck now
   narrows each trip point in sweeps of about 20 points, which halved its time.

Sweep limits lost after a noise run
   The first phase-noise deck set its sweep limits with let after a .noise run, when the
   operating point's vectors were gone, so the sweeps ran empty and each meas kept no value.
   The limits are now taken from the first operating point and kept as string variables.

Noise run aborted with exit code 0
   The resistor deck's .noise stopped with "Noise input source has no AC value" and ngspice
   still exited 0. The bench caught it only through the missing output file. The sources now
   carry ac 1, and a missing or short noise file fails the bench.

Noise output of 47 MB a corner
   Writing every generator of five noise runs came to 47 MB a corner. The bench now keeps
   per-device totals after reading them, about 8 MB a corner.

Two threads in every ngspice run
   The CI run of 35f504a took 392.7 CPU-minutes against a budget of 180. ngspice is built with
   OpenMP and starts a second thread for the device loads, which spins beside the first, so
   every run took about twice its CPU time while the slots counted it as one core. The held run of code 3
   at tt, run by hand from the clock bench's folder, took 19.5 CPU-seconds in 10.8 s. Every configuration now sets num_threads=1 (11.5
   CPU-seconds, the same periods to 1e-8) and KLU (10.0), and the command benches refuse a
   deck without it. The clean-clone CI run of 29e7e6a took 131.7 CPU-minutes.

The same deck simulated up to seven times
   The eight held codes at trim code 16 were run by the clock, codes and hop benches, and the
   two-step trim at 27 C by the trim bench at each of its three temperatures and by the
   trim_supply, jitter, model and phase_noise benches, at every corner and sample. The
   command benches now share one run cache for each sign-off run, keyed on the deck without
   its comments and with the contents of every file it names. `signoff sim` of the trim bench
   at tt with its 20 samples went from 18.7 to 10.4 CPU-minutes, with the same figures.

DAC feed following VDD
   The gate bus GB follows VDD, and the feed from NB into it had no cascode, so the charge
   current at code 16 rose by 3.8% from 1.62 to 1.98 V and the trimmed clock by 4.2% (finding
   37). A longer feed alone did not help. The feed now sits under an lvt cascode at the NB
   diode's density, and the current moves by 0.15% at tt and 0.32% at ss_cold over the range
   (dac bench, signoff sim).

Phase margin of 29 degrees in the degenerated V-to-I loop
   A W = 16, L = 8 pair on VR with the W = 48 reference PMOS put the second pole near 250 kHz.
   The pair is now W = 8, L = 8 with an lvt MOS capacitor of 29 pF on PG in place of the
   Miller capacitor, which gives 62 degrees at tt (vtoi_loop bench).

Start-up kick held by the NB stack
   With the large capacitor on PG the start-up kick was released by NB, whose stacked long
   gates (about 60 pF) took microseconds to charge. The kick lasted about 3 us, VR overshot by
   45%, the charge current peaked at 18 uA and settling took about 30 us (startup bench at tt).
   The kick is now released by VR, and NB is built from single W = 11.5, L = 20 units.

Stacked twin diodes run weak
   Diodes built as stacks of two, three and four long units set the sink ratio 3.7%, 6% and
   about 8% high, because a stack's effective length is not the sum of its units'. The copy
   went from 40 to 37 units, and the four-stack diode brings the ratio's sigma from 0.43% to
   0.34% (dac bench, 20 samples at tt).

Low-Vt mark short of the bank's transmission gates
   The LVTN rectangles over the bank's low-Vt switch PMOS and NMOS ended 0.13 um past the
   gates' ends, where the kit's rule lvtn.4b asks 0.18 um: 70 edges in the kit's KLayout deck
   with its front-end rules (tools/kit_drc.py on the bank of 90f0703), which the sign-off DRC
   does not run. Both marks now reach 0.18 um
   past the gates, and the PMOS mark ends 0.25 um short of the next slice's PMOS diffusion
   (lvtn.3b asks 0.235 um). tools/kit_drc.py runs that deck on every drawn cell in the tests.

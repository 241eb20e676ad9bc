Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and
worked from the requirements and the plan alone. Each fault below was shown with a failing
case worked by hand from the kit's model files. The plan was fixed for every one of them and
no requirement was eased. A second reading of the plan found cases 10 and 11, and a reading of the fixed budgets found cases 12 to 15. The review of the first landed clock (netlists read, trial decks run at each corner, waveforms measured again with separate code) found cases 16 to 22, and a reading of the plan's changes for them found cases 23 to 26. The review of the drawn core, the model and the datasheet found cases 27 to 31, a reading of the plan's changes for them cases 32 to 36, and a supply sweep after trim case 37. Cases 28 and 31 to 33 belong to the sleep mode, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 40 16 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The sink came from the untrimmed reference and the DAC kept charging during discharge,
       so only the ramp followed the trim. At ss and -20 C code 31 gave 471 ns (2.12 MHz),
       and at ff and 85 C code 0 gave 2.65 MHz.
     - Fails trimmed frequency at both extreme corners
     - The sink is the DAC's NMOS twin on the same TRIM bits and carries 5 I_ch, so the net
       discharge is 4 I_ch at every code and corner.
     - dac bench (sink ratio over all 32 codes), trim at ss_cold and ff_hot
   * - 2
     - CLK rose with DIS, so a CLK period held the previous code's discharge and the new code's
       ramp. Code 7 after code 0 read 360.7 ns against 333.3 ns.
     - Fails model agreement and the clock bench's code check
     - CLK is the complement of DIS and rises at the start of the ramp. The code register
       stays on the rising edge of DIS.
     - clock and hop benches (each period's code and length)
   * - 3
     - Two op-amp stages plus the reference PMOS made a three-stage loop with the DAC's 11 to
       43 pF gate bus inside it. 45 degrees needed 85 to 255 pF of Miller capacitance and a
       start-up of 50 to 100 us.
     - Fails phase margin and start-up
     - The op-amp's second stage is the reference PMOS. The DAC's gate bus is a diode-connected
       PMOS fed from NB, outside the loop.
     - vtoi_loop and startup benches at every corner
   * - 4
     - pfet_01v8 reaches a threshold of about 1.14 V at ss and -20 C, which leaves the op-amp's
       loads and comp_lo's tail without headroom at 1.62 V.
     - Blocks the V-to-I and comp_lo at ss_cold
     - pfet_01v8_lvt for the op-amp loads, comp_lo's pair and the DAC.
     - vtoi_loop, jitter and clock at ss_cold
   * - 5
     - Reset only while EN is low. A power-up with EN high kept the power-up state, and the
       all-zero state of x^20 + x^17 + 1 maps to itself, so the clock never hopped.
     - Hopping fails after a power-up with EN high
     - The NOR of stages 1 to 19 is XORed into the feedback, so no state locks up.
     - startup bench (codes must change); the sequencer's Python reference test runs the RTL
       from all zeros. The logic bench and the reset test are not built yet.
   * - 6
     - Jitter from input-referred noise integrated to 10 GHz is white at every frequency and
       gave 2.3 ns for 2 uA a side.
     - Fails the jitter row as a method
     - Integrate the comparator's output noise and divide by its trip-point gain, so its own
       bandwidth limits the noise.
     - jitter bench and its known-answer tests
   * - 7
     - With R and C at their corners, R C spans 0.758 to 1.269, and an LSB of 1.8% left no
       trim range at the fast end.
     - Fails trimmed frequency at an extreme corner
     - Replaced by the fixes of cases 12 and 14 (LSB of 1.9% of I(16), typical aimed at
       0.965 I(16)).
     - dac bench and its mismatch rows, trim at ss_cold and ff_hot
   * - 8
     - A uniform random code gives about 15.7 dB of spur reduction, and a 4,000-period record
       reads 14.0 to 14.9 dB across seeds.
     - No margin on the spur row
     - Records of at least 40,000 periods, LFSR stages chosen with the model.
     - the model bench, not built yet
   * - 9
     - res_xhigh_po has a negative TC, which ngspice loses.
     - Wording
     - res_xhigh_po is not used.
     - none needed
   * - 10
     - Diffusion and well resistors spread apart from poly, while the sign-off corners move
       every resistor together. With poly +13.8%, MIM +11.5% and an outer ladder of
       diffusion at -10%, dV/VREF rose by 9.5% and code 31 left the clock at 2.36 MHz, while
       every row at the sign-off corners passed.
     - Fails trimmed frequency on silicon, unseen by the corners
     - The ladder is res_high_po with at most 5% of its resistance in n-diffusion, outside
       the VH and VL taps. sizing/vtoi.py prints the ratio's move with the two types at
       opposite limits.
     - sizing/vtoi.py, and the trim and trimmed-frequency runs with the resistor types at
       opposite limits in make crossings (doc/crossings.rst), met with 0.66 of a code left
       at the top of the range
   * - 11
     - The jitter budget added the two effects of VH noise (a longer ramp and a longer
       discharge) as if independent. With v_H = 0.50 mV, v_L = 0.10 mV, s = 1.94 mV/ns and
       N = 4, the old formula gave 273 ps and the correct sum 329 ps.
     - Passes a jitter that fails the row
     - sigma_T = (1 + 1/N) sqrt(v_H^2 + v_L^2) / s, in the budget and in the bench.
     - jitter bench, and tests/test_jitter.py with unequal v_H and v_L in both orders
   * - 12
     - With 8% n-diffusion in the ladder, poly at -14.8% and diffusion at +10% moved the
       ladder ratio by -2.7%, and the ff_hot trim saturated at code 0.
     - Fails trim at the resistor-type crossing
     - At most 5% n-diffusion. The trimmed-frequency budget is 2.5% drift, 1.35%
       quantization and 0.75% delay drift, with 0.4% left.
     - trim bench at every corner, and the trim runs with the resistor types at opposite
       limits in make crossings (doc/crossings.rst)
   * - 13
     - An allowance of 0.33 mV a comparator gave 313 ps at ff_hot after trim, and the
       untrimmed code at ss_cold gave 370 ps.
     - Fails jitter at ff_hot
     - N is 4, the figure is taken at the code that the trim procedure picks, and each
       comparator is allowed about 0.30 mV at 85 C.
     - jitter bench at every corner (it trims first)
   * - 14
     - The trim range ignored the MIM's edge term and the longer delays of the slow corner.
       The top end needed 1.295 I(16) against I(31) = 1.2775.
     - Fails trim at ss_cold
     - LSB of 1.9% of I(16) (span 1.846), typical aimed at about 0.965 I(16), which leaves
       about 1.6% at each end.
     - dac bench, trim at ss_cold and ff_hot
   * - 15
     - The DAC's units were sized with pfet_01v8's mismatch constant while drawn as
       pfet_01v8_lvt, whose constant is nearly twice as large. The 15-to-16 step failed its
       allowance in about 5% of samples.
     - Fails trim_step_mismatch
     - Units are pfet_01v8 of about 110 um^2 at gm/ID 6, with pfet_01v8_lvt cascodes.
     - dac bench with 20 mismatch samples
   * - 16
     - EN dropped for 110 ns mid-ramp or mid-discharge collapsed the biases, and the first
       periods after re-enable were 303.8 ns against 387.6 ns held at tt (-21.6%), +17% at
       ss_cold, taking 3 to 5 us to come within 2%.
     - Cut periods in a mode change
     - The biases stay powered through a stop. EN acts only through the run register, so the
       first period after a restart runs on settled biases.
     - clock bench with EN dropped for 100 ns and 1 us, mid-ramp and mid-discharge, at every
       corner; startup bench's restart from EN
   * - 17
     - EN acted at once. Falling mid-discharge it cut CLK's low pulse to 20.7 ns and the
       period by 5.7%, CLK idled high, and the grounded twin bus made the first period after
       a restart 1.26 to 1.87 us.
     - A cut and a swallowed period
     - Run takes EN on the rising edge of DIS and gates CLK, so a stop ends a whole period
       with CLK low. NSB stays biased.
     - the same clock bench cases, which pair every CLK edge with a DIS edge
   * - 18
     - The clock bench judged each period against the mean of its own code in the run, never
       counted a missing period and never judged the first 6 us.
     - The function rows could miss a cut or swallowed period
     - Every period is judged against a held run of its code at the same corner, CLK and DIS
       edges are paired, and the run starts settled, so every period is judged.
     - tests/test_clock.py plants a period cut 10% short, a doubled period and every period of
       a code that comes once 5% short
   * - 19
     - DIS was high 42.3 ns against 344.4 ns of ramp at code 3, a ratio of 8.1 where N = 4
       gives about 4, because each rise of DIS kicked the twin's gate bus by 76 mV.
     - The design did not do what its equations say
     - Smaller twin units at the same density and a 4 pF bypass on NSB. The kick is under
       5 mV at tt (probe run of doc/img/discharge_before_after.png), and the net discharge
       3.81 to 4.04 I_ch across the corners (clean-clone CI run named in the README).
     - clock bench's discharge_ratio_min and discharge_ratio_max, held to 3.6 to 4.4 by rows
       of the project's configuration
   * - 20
     - At 85 C the last trimmed periods still shrank, and the hop bench's code-7 reference
       was 0.2% long with 10 start-up periods among its 128 hops.
     - Figures taken before settling
     - Every held run must give periods that agree within 0.2%, else its bench fails, and
       the hops are counted after the first period of a run that starts settled.
     - trim, codes, hop and clock benches (dighop/benches/held.py)
   * - 21
     - CI took about 45 minutes on 8 cores and a loaded run 254 CPU-minutes, and the clock
       bench at ff_hot passed its 20-minute time-out.
     - Nothing more could land on a small or busy machine
     - Runs start from a settled operating point, the held runs stop after a few periods, and
       the DAC's unit groups are single instances with m and mult.
     - the README's table of bench times from a clean-clone run
   * - 22
     - The jitter estimate integrates from 100 kHz. From 10 Hz the tt figure is 20% higher.
     - Wording, the figure's band must be stated
     - The README states the band. The noise below 100 kHz goes into the phase-noise budget.
     - README; the phase-noise budget is listed in signoff/pending
   * - 23
     - Holding SAW at VSS while stopped made the first ramp after a restart start from 0 V,
       so the first period was 32.5% long.
     - Breaks function in a mode change
     - While stopped, SAW is held at VLH and the charge current is steered into a dump, and
       both are released together when run rises.
     - clock bench's restart periods, startup bench's restart
   * - 24
     - With CLK = not DIS the clock could not idle low, a run register clocked by DIS never
       rises after a power-up with EN high, and gating CLK on the falling edge races it.
     - Extra edge or no start
     - Run takes EN on the rising edge of DIS, about one discharge before CLK could rise, is
       set without a DIS edge once EN is high and a power-up timer has run, and resets the
       sequencer.
     - clock bench, startup bench with EN high from power-up
   * - 25
     - A comparator row of 300 ps allows 0.558 mV per comparator, so a comp_hi slip from
       0.30 to 0.55 mV passes its cell row while the clock reads 426 ps.
     - A cell row that points at nothing
     - The locked row stays, and each comparator's configuration adds its allocation of
       0.30 mV as a row.
     - comp_hi_allocation, comp_lo_allocation, and the planted fault of comp_lo's tail
   * - 26
     - The bank row's nominal step was f(3)/f(c) of the code-3 capacitance, so a bank drawn
       exactly to plan read 5.3% off.
     - Wording
     - The nominal step is C_on in proportion to 1/f(c) less t_H + t_u = 20 ns.
     - bank_steps bench and tests/test_bank_steps.py
   * - 27
     - At ss_cold, 10 mismatch samples trimmed at 27 C spread untrimmed from 1.810 to
       2.105 MHz, 6 clipped at code 31 and 5 read under 2.375 MHz. At tt the code-3 period
       spread by 4.9% sigma.
     - Half of the slow corner's parts cannot be trimmed
     - The budget gives sigma(f)/f of 0.55%, split between the bias folds, the op-amp, R_vi,
       the comparators, the twin and the ladder. Not met yet: the first attempt at the bias
       chain and twin did not land, and the comparators are not resized.
     - trim_yield rows at ss_cold (85 C) and ff_hot (-20 C), 10 samples each, and the
       period_spread_mismatch row, all listed in signoff/pending
   * - 29
     - At ff_hot the one-shot formula chose code 2 (2.555 MHz at 27 C) where code 1 gives
       about 2.489 MHz.
     - Budget overrun
     - The trim measures again at the computed code and keeps whichever of it and its two
       predicted neighbours lands closest to the aim.
     - tests/test_trim.py (DACs that bend either way, the range's ends), trim, jitter and
       model benches
   * - 30
     - Noise below 100 kHz had no figure.
     - Part of the specification not built
     - .noise of the charge and sink currents, VH - VL and both comparators from 10 Hz to
       100 kHz, combined into S_y(f) and L(f).
     - phase_noise bench at every corner, tests/test_phase_noise.py, doc/phase_noise.rst
   * - 34
     - The op-amp's offset (about 4 mV sigma, 0.33% of the period) and R_vi were left out of
       the trim-yield budget.
     - Budget overrun
     - Op-amp 0.11% and R_vi 0.07% in the budget. Not met yet, with case 27.
     - trim_yield rows, listed in signoff/pending
   * - 35
     - The twin's diode gives a sink ratio off by about 2.8% sigma, 0.7% of the period, and
       the phase-noise formula weighted the charge current by one and left the twin out.
     - Trim yield out of reach as planned, a phase-noise contributor missing
     - The phase-noise bench adds the sink's current with DIS high and weights each
       generator by (N - 1)/N, 1/N or one. The twin's matching is not met yet, with case 27.
     - phase_noise (its shared-part checks), trim_yield rows in signoff/pending
   * - 36
     - The rows added for cases 27 to 35 would take CI to about 198 CPU-minutes.
     - The CI promise fails
     - Held runs stop at the CLK edge that ends their last period, trim runs judge four
       periods, and a trim sample skips the untrimmed run at its temperature.
     - the README's CI time from a clean-clone run
   * - 37
     - Trimmed at 1.8 V, the clock moved by +4.2% from 1.62 to 1.98 V at tt, mostly because the
       charge current rose by 3.8%.
     - The window holds, with no margin at the slow corner
     - A row holds the window at 1.62 and 1.98 V, -20 and 85 C after a trim at 1.8 V and
       27 C. The supply term itself is not met yet.
     - trim_supply rows at every corner; supply_deviation in signoff/pending
   * - 38
     - The sequencer's reset drawn from EN. An EN fall mid-ramp then sets code 3 at once and
       shortens that period's CLK pulse.
     - Cut pulse at the top level
     - The README and the datasheet name RUN of dighop_core as its reset.
     - every bench, which resets it with RUN

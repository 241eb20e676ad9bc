Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and
worked from the requirements and the plan alone. Each fault below was shown with a failing
case worked by hand from the kit's model files. The plan was fixed for every one of them and
no requirement was eased. A second reading of the plan found cases 10 and 11, and a reading of the fixed budgets found cases 12 to 15.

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
     - sizing/vtoi.py; the trim and trimmed-frequency runs with the resistor types at
       opposite limits are not built yet and stand in signoff/pending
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
     - trim bench at every corner; the resistor-type crossings are not built yet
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

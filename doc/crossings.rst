Crossings
=========

The sign-off corners move the transistors, the supply, the temperature and the kit's passives
together. Slow transistors come with cold, low supply and high passives, and fast transistors
with hot, high supply and low passives. The specification's ranges also allow the crossings of
these, so each block's shortest bench is run once at each crossing, outside CI, by
``make crossings``. The configuration is ``crossings/dighop_crossings.toml``. It is of kind
models and reuses the cells, the drawn layouts (bank, comp_hi and comp_lo are simulated from
their extracted netlists), the benches and the post scripts of ``signoff/dighop*.toml`` as they
are. Its rows carry the figures and limits of the locked rows, and the comparators' allocation
rows of their own configurations. It sits outside ``signoff/`` because CI runs every
configuration there.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - VDD (V)
     - Temperature (C)
     - Passives
   * - ss_cold_low
     - ss
     - 1.62
     - -20
     - res and cap low
   * - ff_hot_low_vdd
     - ff
     - 1.62
     - 85
     - res and cap high
   * - poly_high_nd_low
     - tt
     - 1.8
     - 27
     - res_high_po high, n-diffusion low, MIM typical
   * - poly_low_nd_high
     - tt
     - 1.8
     - 27
     - res_high_po low, n-diffusion high, MIM typical
   * - ss_cold_poly_high_nd_low
     - ss
     - 1.62
     - -20
     - as ss_cold (res and cap high), with n-diffusion low
   * - ff_hot_poly_low_nd_high
     - ff
     - 1.98
     - 85
     - as ff_hot (res and cap low), with n-diffusion high

Every corner has VREF at 1.2 V. The trim bench trims at 27 C and measures at -20, 27 and 85 C
at every corner, as its row asks.

Resistor types at opposite limits
---------------------------------

The ladder in the V-to-I is res_high_po with 4.9% of its resistance in n-diffusion
(sky130_fd_pr__res_generic_nd), in the legs outside VH and VL. The two are separate layers
whose sheets spread independently, while the kit's res corners move every resistor together.
The kit sets the sheets with these parameters, from ``parameters_res_nom.spice``,
``parameters_res_high.spice`` and ``parameters_res_low.spice`` under
``libs.tech/combined/continuous``:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Sets
     - Nominal
     - res high
     - res low
   * - sw_sky130_fd_pr__res_high_po_rs
     - res_high_po body sheet (Ohm/sq)
     - 325
     - 370 (+13.8%)
     - 277 (-14.8%)
   * - sw_poly_head_res
     - res_high_po head, factor on 345.8 Ohm/sq
     - 1
     - 1.125
     - 0.875
   * - sw_rdn
     - n-diffusion sheet, model rndiff (Ohm/sq)
     - 120
     - 132 (+10%)
     - 108 (-10%)

A split corner sets these through its own ``params``, which signoff writes as ``.param`` lines
after the models. The kit's values carry a GAUSS term for Monte Carlo, and ngspice evaluates
parameters that call GAUSS after the plain ones, so a plain override is lost without a message.
Each override therefore carries a zero GAUSS term of its own, for example
``sw_rdn = "{108.0+0*GAUSS(0,1,1)}"``. The benches sheets_poly_high and sheets_poly_low
(``crossings/sheets.sp``) print the sheets that the models end up with, and their rows fail if
an override does not take effect. Both read 1.1385 and 0.9000 of nominal (poly high, diffusion
low) or 0.8523 and 1.1000 (poly low, diffusion high) at every split corner.

The transistors' width terms (sw_polycd, sw_activecd) are zero at tt, so the tt splits move the
sheets alone. The splits at ss_cold and ff_hot keep those corners' transistors, supply,
temperature, MIM and width terms and turn the n-diffusion to the other limit. They are the ends
of the trim range, where the ladder's move has the least room.

Results
-------

Every run is ``signoff sim crossings/dighop_crossings.toml BENCH --corner CORNER --samples 0
-j 1 --out build/crossings/BENCH.CORNER``, one at a time. The split corners run the trim
bench and their sheets bench in one command, ``signoff sim crossings/dighop_crossings.toml trim
sheets_poly_high --corner poly_high_nd_low ...``, into ``build/crossings/trim.CORNER``. The
netlist column says what was simulated: "extracted" is the drawn cell's extraction, and
"schematic" is the schematics of vtoi, dac and control with the drawn cells extracted.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Corner
     - Row
     - Figure
     - Limit
     - Verdict
     - Netlist
   * - V-to-I
     - vtoi_loop
     - ss_cold_low
     - vtoi_phase_margin
     - 90.8 deg
     - at least 45
     - met
     - schematic
   * - V-to-I
     - vtoi_loop
     - ss_cold_low
     - vtoi_gain_margin
     - 13.3 dB
     - at least 10
     - met
     - schematic
   * - V-to-I
     - vtoi_loop
     - ff_hot_low_vdd
     - vtoi_phase_margin
     - 83.8 deg
     - at least 45
     - met
     - schematic
   * - V-to-I
     - vtoi_loop
     - ff_hot_low_vdd
     - vtoi_gain_margin
     - 15.2 dB
     - at least 10
     - met
     - schematic
   * - Trim DAC
     - dac
     - ss_cold_low
     - trim_range_low
     - -30.36%
     - at most -25
     - met
     - schematic
   * - Trim DAC
     - dac
     - ss_cold_low
     - trim_range_high
     - 28.47%
     - at least 25
     - met
     - schematic
   * - Trim DAC
     - dac
     - ss_cold_low
     - trim_step
     - 1.900%
     - at most 2
     - met
     - schematic
   * - Trim DAC
     - dac
     - ss_cold_low
     - trim_monotonic
     - 1.891%
     - at least 0
     - met
     - schematic
   * - Trim DAC
     - dac
     - ff_hot_low_vdd
     - trim_range_low
     - -29.80%
     - at most -25
     - met
     - schematic
   * - Trim DAC
     - dac
     - ff_hot_low_vdd
     - trim_range_high
     - 27.89%
     - at least 25
     - met
     - schematic
   * - Trim DAC
     - dac
     - ff_hot_low_vdd
     - trim_step
     - 1.904%
     - at most 2
     - met
     - schematic
   * - Trim DAC
     - dac
     - ff_hot_low_vdd
     - trim_monotonic
     - 1.834%
     - at least 0
     - met
     - schematic
   * - comp_hi
     - comp_hi_noise
     - ss_cold_low
     - comp_hi_jitter
     - 85.2 ps
     - at most 300
     - met
     - extracted
   * - comp_hi
     - comp_hi_noise
     - ss_cold_low
     - comp_hi_allocation
     - 0.158 mV
     - at most 0.30
     - met
     - extracted
   * - comp_hi
     - comp_hi_noise
     - ff_hot_low_vdd
     - comp_hi_jitter
     - 126.5 ps
     - at most 300
     - met
     - extracted
   * - comp_hi
     - comp_hi_noise
     - ff_hot_low_vdd
     - comp_hi_allocation
     - 0.235 mV
     - at most 0.30
     - met
     - extracted
   * - comp_lo
     - comp_lo_noise
     - ss_cold_low
     - comp_lo_jitter
     - 123.5 ps
     - at most 300
     - met
     - extracted
   * - comp_lo
     - comp_lo_noise
     - ss_cold_low
     - comp_lo_allocation
     - 0.230 mV
     - at most 0.30
     - met
     - extracted
   * - comp_lo
     - comp_lo_noise
     - ff_hot_low_vdd
     - comp_lo_jitter
     - 171.8 ps, 134.7 ps after the mend
     - at most 300
     - met
     - extracted
   * - comp_lo
     - comp_lo_noise
     - ff_hot_low_vdd
     - comp_lo_allocation
     - 0.319 mV, 0.251 mV after the mend
     - at most 0.30
     - **missed**, then met
     - extracted
   * - Bank
     - bank_steps
     - ss_cold_low
     - bank_step
     - 17.47%
     - at most 40
     - met
     - extracted
   * - Bank
     - bank_steps
     - ff_hot_low_vdd
     - bank_step
     - 27.31%
     - at most 40
     - met
     - extracted
   * - Control
     - startup
     - ss_cold_low
     - startup
     - 23.8 us
     - at most 50
     - met
     - schematic
   * - Control
     - startup
     - ff_hot_low_vdd
     - startup
     - 15.4 us
     - at most 50
     - met
     - schematic
   * - Whole clock
     - jitter
     - ff_hot_low_vdd
     - jitter
     - 277.0 ps
     - at most 300
     - met
     - schematic

The comparator benches hold no kit resistor or capacitor, so the passives do not reach them.
For the comparators, ss_cold_low is then the sign-off's ss_cold (also at 1.62 V), and
ff_hot_low_vdd differs from ff_hot in supply alone.

Trim
~~~~

The trim bench (whole clock with its control, trimmed at 27 C by the product's procedure)
gives the trimmed frequency against the limit of 2.375 to 2.625 MHz at each temperature. The
untrimmed frequency is taken at code 16 and 27 C. The exact code is what the procedure
computes before rounding, and codes run from 0 to 31. The rows marked as sign-off corners ran
from the project's own configuration, ``signoff sim signoff/dighop.toml trim --corner CORNER
--samples 0 -j 1 --out build/crossings/trim.CORNER``, for comparison.

.. list-table::
   :header-rows: 1

   * - Corner
     - Untrimmed (MHz)
     - Exact code
     - Code
     - -20 C (MHz)
     - 27 C (MHz)
     - 85 C (MHz)
     - Verdict
   * - ss_cold_low
     - 3.2336
     - 3.62
     - 4
     - 2.5637
     - 2.5605
     - 2.5280
     - met
   * - ff_hot_low_vdd
     - 2.0362
     - 28.93
     - 29
     - 2.4965
     - 2.4916
     - 2.4681
     - met
   * - poly_high_nd_low
     - 2.2657
     - 22.01
     - 22
     - 2.5196
     - 2.5008
     - 2.4565
     - met
   * - poly_low_nd_high
     - 3.0522
     - 6.18
     - 6
     - 2.5340
     - 2.5194
     - 2.4832
     - met
   * - ss_cold_poly_high_nd_low
     - 1.9950
     - 30.34
     - 30
     - 2.4799
     - 2.4732
     - 2.4386
     - met
   * - ff_hot_poly_low_nd_high
     - 3.4555
     - 0.86
     - 1
     - 2.5660
     - 2.5461
     - 2.5241
     - met
   * - tt (sign-off corner)
     - 2.5880
     - 14.36
     - 14
     - 2.5154
     - 2.4984
     - 2.4581
     - met
   * - ss_cold (sign-off corner)
     - 2.0114
     - 29.77
     - 30
     - 2.4990
     - 2.4934
     - 2.4590
     - met
   * - ff_hot (sign-off corner)
     - 3.4173
     - 1.31
     - 1
     - 2.5380
     - 2.5169
     - 2.4940
     - met

The split moves the untrimmed frequency against the same transistors by -0.82% at ss_cold and
+1.12% at ff_hot. At tt the poly moves R_vi by its whole +13.8% or -14.8%, and the frequencies
of 0.876 and 1.179 times tt agree with R_vi and a ladder ratio that moves by about +1.0% and
-1.5% (with the 20 ns of delay taken as fixed). The trim stays inside its range at every
split. The tightest cases are ss_cold_poly_high_nd_low, which asks for code 30.34 of 31, and
ff_hot_poly_low_nd_high, which asks for 0.86 of 0.

Misses and mends
----------------

comp_lo_allocation at ff_hot_low_vdd
   The input-referred noise of comp_lo at its trip point is 0.319 mV against the allocation of
   0.30 mV. The allocation is the project's own row (0.30 mV for each comparator), and the
   locked comp_lo_jitter row is met at 171.8 ps. The same cell reads 0.276 mV at ff_hot
   (1.98 V, ``signoff sim signoff/dighop_comp_lo.toml comp_lo_noise --corner ff_hot --samples 0
   -j 1 --out build/crossings/comp_lo_noise.ff_hot``) and 0.230 mV at ss_cold_low. The
   trip-point gain falls from 3248 at ff_hot to 1661.
   The likely cause is the pair's headroom at low supply. The pair's n-well is tied to VDD, so
   at 1.62 V its body effect is smaller, its threshold is lower (0.34 V against 0.40 V) and the
   tail node sits 38 mV lower. The first-stage node is held at the NMOS mirror's gate voltage,
   about 0.65 V at both supplies, so the pair's V_SD falls from 0.13 to 0.10 V, close to the
   edge of saturation in weak inversion at 85 C. The pair's gm falls by about 9% and its
   output conductance nearly doubles, and the mirror load, which makes almost 90% of the
   output noise, then weighs more at the input. These operating-point figures come from the
   ff_hot_low_vdd deck of comp_lo_noise, run for an operating point at its trip point in place
   of the noise analysis, at 1.62 V and again with VDD at 1.98 V.
   The mend gives the pair its headroom back: the NMOS mirror XM4 and XM5 went from W = 1 to
   W = 2 (L = 0.5), which lowers its gate voltage, and the gain stage XM6 from W = 2 to W = 4
   to stay twice XM5. The same command then reads 0.251 mV and 134.7 ps at ff_hot_low_vdd, and
   comp_lo's own configuration 0.229 mV at ff_hot. The case is kept as the row
   comp_lo_allocation_low_supply of signoff/dighop_comp_lo.toml (the allocation at 1.62 V at
   every corner), met at 0.251 mV at ff_hot. The whole clock's jitter row at this corner, run
   before the mend, is below.

Whole clock's jitter at ff_hot_low_vdd
   The clock's jitter row is the judge of a comparator's noise, so the jitter bench (trim at
   27 C, then .noise of both comparators at the corner) was run at this corner too, with
   ``signoff sim crossings/dighop_crossings.toml jitter --corner ff_hot_low_vdd --samples 0 -j 1
   --out build/crossings/jitter.ff_hot_low_vdd``. It reads 277.0 ps against the limit of
   300 ps, met, from v_H = 0.227 mV, v_L = 0.319 mV and a code-0 slope of 1.765 mV/ns at
   85 C. The slope is below the 1.84 mV/ns that the budget takes for the slowest trimmed
   slope, and the margin left is 7.7%. The stretch row of 150 ps is missed, and gates nothing.

Not run
-------

The mismatch rows of the DAC (20 samples) are in the configuration but were left out with
``--samples 0``, and mismatch stays at the typical corner in sign-off. The clock, codes, hop and
current benches were not run at the crossings, since they are not the shortest bench of any
block, and the jitter bench ran at ff_hot_low_vdd alone. The tt splits keep the MIM at
typical. Resistors of p-diffusion, n-well and metal are not in the design, and their sheets
were not moved.

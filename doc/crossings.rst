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
-j 1 --out build/crossings/BENCH.CORNER``, one at a time, as ``make crossings`` makes them.
The split corners run the trim bench and their sheets bench in one command, ``signoff sim
crossings/dighop_crossings.toml trim sheets_poly_high --corner poly_high_nd_low ...``, into
``build/crossings/trim.CORNER``, and the sign-off corners' trim runs and comp_lo at ff_hot run
from the project's own configurations for comparison. The netlist column says what was
simulated: "extracted" is the drawn cell's extraction, and "schematic" is the schematics of
vtoi, dac and control with the drawn cells extracted. The tables are made from the runs by
``tools/crossings_table.py``.

.. include:: crossings_results.rst

The comparator benches hold no kit resistor or capacitor, so the passives do not reach them.
For the comparators, ss_cold_low is then the sign-off's ss_cold (also at 1.62 V), and
ff_hot_low_vdd differs from ff_hot in supply alone.

The trim table gives the untrimmed frequency at code 16 and 27 C, the exact code that the
procedure computes before rounding (codes run from 0 to 31), and the trimmed frequency over
-20, 27 and 85 C against the limit of 2.375 to 2.625 MHz. Every case is met. The ends of the
range are tight: ss_cold_poly_high_nd_low asks for 31.29, a third of a code past the top, and
still trims to 2.433 to 2.477 MHz, while ff_hot_poly_low_nd_high asks for 1.29. The sheets
benches read 1.1385 and 0.9000 of nominal (poly high, diffusion low) or 0.8523 and 1.1000 (poly
low, diffusion high) at every split corner, so every override took effect.

The whole clock's jitter at ff_hot_low_vdd, the corner where comp_lo was weakest, is 237.8 ps
against the limit of 300 ps. The stretch row of 150 ps is missed there, as at every sign-off
corner, and gates nothing.

Misses and mends
----------------

comp_lo_allocation at ff_hot_low_vdd
   The first run of the crossings, before the mend below, found the input-referred noise of
   comp_lo at its trip point at 0.319 mV against the allocation of 0.30 mV, with the locked
   comp_lo_jitter row met at 171.8 ps. The same cell read 0.276 mV at ff_hot (1.98 V) and
   0.230 mV at ss_cold_low, and the trip-point gain fell from 3248 at ff_hot to 1661. The
   cause was the pair's headroom at low supply. The pair's n-well is tied to VDD, so at 1.62 V
   its body effect is smaller, its threshold is lower (0.34 V against 0.40 V) and the tail
   node sits 38 mV lower. The first-stage node is held at the NMOS mirror's gate voltage,
   about 0.65 V at both supplies, so the pair's V_SD fell from 0.13 to 0.10 V, close to the
   edge of saturation in weak inversion at 85 C, and the mirror load, which makes almost 90%
   of the output noise, weighed more at the input. These operating-point figures came from
   the ff_hot_low_vdd deck of comp_lo_noise, run for an operating point at its trip point.
   The mend gave the pair its headroom back: the NMOS mirror XM4 and XM5 went from W = 1 to
   W = 2 (L = 0.5), which lowers its gate voltage, and the gain stage XM6 from W = 2 to W = 4
   to stay twice XM5. The case is kept as the row comp_lo_allocation_low_supply of
   signoff/dighop_comp_lo.toml (the allocation at 1.62 V at every corner). The run above
   reads 0.2505 mV at ff_hot_low_vdd. The first run also gave the whole clock 277.0 ps of
   jitter at that corner, before the mend.

Not run
-------

The mismatch rows of the DAC (20 samples) are in the configuration but were left out with
``--samples 0``, and mismatch stays at the typical corner in sign-off. The clock, codes, hop,
current and model benches were not run at the crossings, since they are not the shortest bench
of any block, and the jitter bench ran at ff_hot_low_vdd alone. The tt splits keep the MIM at
typical. Resistors of p-diffusion, n-well and metal are not in the design, and their sheets
were not moved.

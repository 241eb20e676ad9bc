Trim yield
==========

One trim at 27 C must bring every part into 2.375 to 2.625 MHz at any supply and temperature.
The corners alone use most of the DAC's 32 codes, so local mismatch has to fit in what is
left: the spare codes hold about three sigma when the period spreads by at most 0.55% sigma.
The table puts each contributor's measured spread beside its allocation. The measured figures
come from `signoff sim signoff/dighop.toml BENCH --corner tt` on commit d1019eb (the matched
bias chain), with each row's own mismatch samples. The comparator offsets come from
`signoff sim signoff/dighop_comp_X.toml comp_X_offset --corner tt --samples 20` on the
extracted landed comparators, with the offset decks of branch wt_comp, which has not landed.

+----------------------------------+------------+-----------------------------+-----------------------+
| Contributor                      | Allocation | Measured                    | Bench                 |
+==================================+============+=============================+=======================+
| Bias chain, op-amp and R_vi,     | 0.37%      | 0.259% of the charge        | dac, 20 samples       |
| together                         |            | current at code 16          |                       |
+----------------------------------+------------+-----------------------------+-----------------------+
| Op-amp offset                    | 1.3 mV     | 0.785 mV                    | dac, 20 samples       |
+----------------------------------+------------+-----------------------------+-----------------------+
| Twin's sink ratio, through eps/N | 0.4% (0.1% | 0.342% (0.086% of the       | dac, 20 samples       |
|                                  | of period) | period)                     |                       |
+----------------------------------+------------+-----------------------------+-----------------------+
| comp_hi offset over VH - VL      | 1.75 mV    | 9.06 mV                     | comp_hi_offset        |
+----------------------------------+------------+-----------------------------+-----------------------+
| comp_lo offset over VH - VL      | 1.75 mV    | 11.5 mV                     | comp_lo_offset        |
+----------------------------------+------------+-----------------------------+-----------------------+
| Code-3 period, all together      | 0.55%      | 1.57% (4.88% before)        | codes, 10 samples     |
+----------------------------------+------------+-----------------------------+-----------------------+

The bias chain now meets its share. Before, the copy of the reference PMOS, the NB diode of
4 um2 at about 1 uA and its mirror into the DAC's feed ran near weak inversion on small areas,
and the charge current spread by 5.6% (dac bench, 20 samples at tt, on the circuits of
473a561). Each fold is now a long device at moderate inversion,
the reference and its copy are degenerated, and the op-amp's pair and loads are sized for
about 1.3 mV. The op-amp forces VH rather than VREF across R_vi, because forcing VREF left no
headroom for the degeneration at ss_cold.

What remains is the comparators. Over VH - VL (0.70 V), comp_hi's 9.06 mV and comp_lo's
11.5 mV would each move the period by 1.3 to 1.6% on their own. That is more than the 1.57%
measured in the clock, whose comparators are biased from vtoi rather than the offset decks'
diode, so the two figures are not directly comparable. Either way the comparators are nearly
all of what is left. comp_hi's offset comes mostly from its lvt loads, comp_lo's from its
pair. A comp_lo sized for 1.60 mV recovered too slowly from the top of the ramp and cut the first period after a start by 8.8%.
A comp_hi sized for 0.96 mV doubled its delay and was slower at ss_cold, which moved that
corner's trim code to 31, so 9 of 10 samples at 85 C missed the window (clean-clone CI of
c030ca5). Both stay open in signoff/pending, and the slow corner's delays have to shrink
before the comparators can grow.

The typical part trims to code 15, ss_cold to 30 and ff_hot to 2, so the two ends keep about
equal headroom. Over the supply the charge current now moves by 0.10 to 0.32%, and the
trimmed clock by 0.22 to 0.56% (trim_supply), against 2.06 to 2.38% before.

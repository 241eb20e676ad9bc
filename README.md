# DIGHOP

DIGHOP is the switching clock of the buck converter in a wearable BLE power-management chip,
on SKY130. It is a relaxation oscillator whose timing capacitor is a bank of MIM units. After
one trim at 27 C it runs at 2.5 MHz in fixed mode. In hopping mode a 20-stage LFSR picks one of
eight capacitor codes for every period, which moves the clock among 2.125 to 3.000 MHz in
125 kHz steps and spreads the converter's spur. A new code is applied only at the bottom of the
discharge, so every clock period is one whole period of one code.

```
 VREF --+--> vtoi: op-amp, reference PMOS, R_vi ----------- NB, PB
        +--> threshold ladder (VH, VL), hold divider (VLH)
                                   TRIM[4:0] --> dac: PMOS DAC, I_ch ------+
                                                 NMOS twin, 5 I_ch on DIS -+-- SAW
                   bank: base + 7 units <-- T[6:0], DIS -------------------+
                   off units held at VLH                                   |
   comp_hi (SAW > VH) -- SET --+                                           |
   comp_lo (SAW < VL) -- RST --+--> control: SR latch --> DIS -------------+
                                                      +--> CLK = not DIS --> converter
   sequencer (LFSR, decoder) <-- DIS, FIXED, EN ------> T[6:0]
```

The DAC current charges the bank from VL to VH. At VH the latch sets DIS, and the DAC's NMOS
twin discharges the bank at four times the charge current until VL resets it. CLK is the
complement of DIS while the clock runs, so it rises at the start of each ramp. The sequencer
registers its next code on the rising edge of DIS, and the units of that code join or leave
the ramp at the bottom, where they sit at the same voltage as SAW.

EN acts only at period boundaries, through a run register in control that takes EN on the
rising edge of DIS. A stop lets the discharge in progress finish and leaves CLK low, with
SAW held at VL and the charge current steered into a dump. A start needs no DIS edge: run
rises as soon as EN is high, which releases SAW and the current together and raises CLK, so
the first period after a start is a whole one of the reset code. The biases stay powered
through a stop, and after power-up a timer of about 12 us holds run low until they have
settled. The sequencer is held in reset while run is low.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | analog in | 1.20 V from the chip's reference, through up to 10 kOhm |
| EN | digital in | High runs the clock. Low stops it at the end of the period in progress, with CLK low and SAW at VL, and resets the LFSR. May change at any time |
| FIXED | digital in | High holds code 3 (2.5 MHz), low hops |
| TRIM[4:0] | digital in | Trim code, static while EN is high. 16 is the untrimmed default |
| CLK | digital out | Rises at the start of every period and idles low while stopped, drives 0.5 pF |

## Results

The bank and both comparators are simulated from their extracted layouts in every bench, and
vtoi, dac and control from their schematics (transistor netlists with estimated wire loads).
Every figure below comes from one run, the CI run of commit 3ec5eca in a fresh clone beside
this one (`.ci/run` with an empty HOME, which runs `signoff run` on every configuration) at the
tt, ss_cold and ff_hot corners. Each gives the worst corner, and the mismatch rows the worst
of their samples at tt. doc/datasheet.rst gives every row at every corner from the same run.

| Row | Limit | Worst figure | Where | Netlist |
|---|---|---|---|---|
| Whole clock, wrong or missing periods, EN dropped four times | 0 | 0 | every corner | extracted core |
| Net discharge over charge current (project row) | 3.6 to 4.4 | 3.814 to 4.044 | ss_cold, ff_hot | extracted core |
| Fixed-mode frequency after trim at 27 C, -20 to 85 C | 2.375 to 2.625 MHz | 2.453 to 2.575 MHz | ss_cold 85 C, ff_hot -20 C | extracted core |
| Untrimmed frequency at code 16 (reported) | none | 1.958 to 3.414 MHz | ss_cold, ff_hot | extracted core |
| Charge current at code 0 against code 16 | at most -25% | -29.9% | ff_hot | schematic |
| Charge current at code 31 against code 16 | at least +25% | +28.0% | ff_hot | schematic |
| Largest trim step | at most 2% | 1.899% | tt | schematic |
| Largest trim step, 20 mismatch samples | at most 2% | 1.967% | tt | schematic |
| Smallest trim step, 20 mismatch samples | at least 0% | 1.834% | tt | schematic |
| Period step against nominal | 0.6 to 1.4 | 1.103 to 1.240 | tt, ff_hot | extracted core |
| Period step, 10 mismatch samples | 0.6 to 1.4 | 1.098 to 1.213 | tt | extracted core |
| Shortest of 128 hops against the code-7 period | at least 0.98 | 0.9999 | ff_hot | extracted core |
| Codes visited in 128 hops | 8 | 8 | every corner | extracted core |
| RMS period jitter, .noise estimate, 100 kHz to 10 GHz | at most 300 ps | 237.9 ps | ff_hot | extracted core |
| Supply current, 1.8 V, 27 C | at most 60 uA | 47.4 uA | tt | extracted core |
| Spur reduction, 9 kHz RBW at the converter's output | at least 14 dB (stretch 17 dB) | 18.21 dB | ss_cold | model |
| Model's per-code mean period against the transistors | at most 2% | 1.35% | ss_cold | model against extracted core |
| Sequencer bench failures, cycles checked | 0, at least 2,000 | 0, 2,181 | | RTL in the model |
| Sequencer outputs unknown after reset | 0 | 0 | | RTL and gate netlist |
| Sequencer setup and hold slack, 5% derate | at least 0 ns | 23.72 ns, 0.225 ns | ss_n40C_1v60, ff_n40C_1v95 | routed layout |
| Sequencer detailed-route violations | 0 | 0 | | routed layout |
| V-to-I phase margin | at least 45 deg | 75.0 deg | ff_hot | schematic |
| V-to-I gain margin | at least 10 dB | 13.4 dB | ss_cold | schematic |
| Start-up from a supply ramp, and from EN after a 5 us stop | at most 50 us | 24.5 us | ss_cold | extracted core |
| Bank: worst capacitance step against its nominal share | at most 40% | 28.3% | ff_hot | extracted bank |
| comp_hi: trip-point noise over the code-0 slope | at most 300 ps | 126.1 ps | ff_hot | extracted comp_hi |
| comp_lo: trip-point noise over the code-0 slope | at most 300 ps | 123.0 ps | ff_hot | extracted comp_lo |
| comp_hi, allocation (project row) | at most 0.30 mV | 0.234 mV | ff_hot | extracted comp_hi |
| comp_lo, allocation (project row) | at most 0.30 mV | 0.229 mV | ff_hot | extracted comp_lo |
| comp_lo, allocation at 1.62 V (project row) | at most 0.30 mV | 0.251 mV | ff_hot | extracted comp_lo |

The trim codes on the extracted core are 2 at ff_hot, 15 at tt and 31 at ss_cold (unclipped),
so the slow corner sits at the top of the DAC's range. The first period after a start or
restart is within 1.2% of its code's held period. The jitter stretch goal of 150 ps is missed
at every corner (154.3 to 237.9 ps), and the spur's stretch goal of 17 dB is met at every
corner (18.21 to 18.50 dB).

The jitter figure is an estimate. ngspice has no periodic noise analysis and its devices are
silent in a transient, so the bench trims the part at 27 C, takes each comparator's output
noise at its trip point from .noise, integrated from 100 kHz to 10 GHz, refers it to the input
through the comparator's gain, and divides by the ramp's slope at code 0. Noise below
100 kHz is left to the phase-noise budget, which is not built yet.

Two blocks draw more than the plan's budget table gave them: the DAC about 21 uA at code 16
(its gate-bus feed alone is 9.8 uA) and comp_hi about 10 uA. The whole clock, sequencer
included, stays at 47.4 uA. EN low stops the clock but not the biases, so the clock draws
46.1 uA while stopped at tt (startup bench, the analog blocks alone).

The crossings of the specification's ranges (slow and cold with low passives, fast and hot at
1.62 V with high passives, and the ladder's poly and n-diffusion at opposite limits) are run by
`make crossings`, outside CI, and recorded in doc/crossings.rst.

## Trim procedure, trim yield, supply and phase noise

The trim is now two measurements at 27 C (doc/datasheet.rst, Trim procedure): at code 16, then
at the computed code, keeping whichever of it and its two predicted neighbours lands closest to
the aim. In the clean-clone CI run of 9be96ca it trims tt to code 15, ss_cold to 31 (clipped)
and ff_hot to 1, and the trimmed frequency reads 2.453 to 2.529 MHz over -20 to 85 C at every
corner (the table above still gives the one-shot trim of 3ec5eca). The same run gave:

| Row | Limit | Figure | Netlist |
|---|---|---|---|
| Trimmed at 85 C, 10 mismatch samples at ss_cold | 2.375 to 2.625 MHz | 2.271 to 2.461 MHz, 5 outside, 8 clipped at code 31 (pending) | extracted core |
| Trimmed at -20 C, 10 mismatch samples at ff_hot | 2.375 to 2.625 MHz | all 10 inside, 2 clipped at code 0 (pending) | extracted core |
| Code-3 period, sigma/mean of 10 samples at tt (stretch) | 0.55% | 4.88% | extracted core |
| Trimmed at 1.8 V and 27 C, then at 1.62 and 1.98 V, -20 and 85 C | 2.375 to 2.625 MHz | 2.421 to 2.591 MHz | extracted core |
| Supply deviation at 27 C, 1.62 or 1.98 V against 1.8 V (stretch) | 0.5% | 2.06 to 2.38% | extracted core |
| Phase noise at 1, 10 and 100 kHz, .noise estimate (printed) | none | -35.7 to -37.4, -63.9 to -65.5, -93.1 to -94.6 dBc/Hz | extracted core |
| RMS fractional frequency error, 100 Hz to 100 kHz (printed) | none | 734 to 881 ppm | extracted core |

The tables above are from the circuits of 3ec5eca. doc/phase_noise.rst gives their
phase-noise budget, in which the NB diode of vtoi takes about three quarters of S_y.

## Matched bias chain

The bias chain of vtoi and the DAC has since been matched to the trim-yield budget (commit
d1019eb, merged as 8da11e0). The op-amp forces VH across R_vi (504 kOhm), with the reference
PMOS and its copy degenerated by 125 kOhm each. The NB diode and the DAC's feed are long units
(W = 11.5, L = 20) under lvt cascodes, so the feed no longer follows VDD. The twin's units are
W = 0.42, L = 6, with a diode of 32 stacks of four and a 24 pF bypass on NSB. The comparators
are not resized yet. Figures from `signoff sim signoff/dighop.toml BENCH --corner C` on that
commit, with each row's own samples:

| Figure | Budget or limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Trim code | 0 to 31 | 15 | 30 | 2 |
| Charge current at code 16, sigma/mean, 20 samples | 0.37% | 0.259% | | |
| Op-amp offset, sigma, 20 samples | 1.3 mV | 0.785 mV | | |
| Twin's sink ratio, sigma/mean, 20 samples | 0.4% | 0.342% | | |
| Charge current over 1.62 to 1.98 V | 0.5% | +0.15% | +0.32% | +0.10% |
| Trimmed clock over 1.62 to 1.98 V, 27 C (stretch) | 0.5% | 0.44% | 0.56% | 0.22% |
| Code-3 period, sigma/mean, 10 samples | 0.55% | 1.57% | | |
| Trim samples in the window (85 C at ss_cold, -20 C at ff_hot) | 10 of 10 | | 10, one clipped | 10, none clipped |
| Supply current | 60 uA | 46.02 uA | | |

The slow corner's trim code sits one code below the top and the fast corner's two above the
bottom, so the two keep about equal headroom. What is left of the period's spread is mostly
the comparators' offsets (signoff/pending).

## CI time

The clean-clone CI run of 3979b33 took 19.1 minutes on this 8-core machine and 131.9
CPU-minutes in all (129.7 user and 2.2 sys, as `time` printed them), within the budget of 30
minutes and 180 CPU-minutes; the ngspice runs of the command benches took 95.5 of them. Every
ngspice run is held to one thread (`num_threads=1` in each configuration's options), and the
command benches run at most one ngspice run a core between them (dighop/benches/decks.py). A
deck repeated within one sign-off run, such as the eight held codes of the clock, codes and hop
benches or the trim at 27 C of every bench that trims, is simulated once and its outputs are
copied to the other runs' folders with a note naming the first run, so such runs show 0.0 CPU
minutes. The table gives each bench's wall minutes (benches sharing the cores) and the CPU
minutes of the ngspice runs that the command benches start, from that run
(`tools/bench_times.py`, which CI prints). A dash marks a deck that signoff runs itself, which records no CPU time.

| Bench | Corner: wall minutes / ngspice CPU minutes |
|---|---|
| clock | ff_hot 4.7 / 5.8, ss_cold 3.5 / 5.4, tt 4.0 / 5.3 |
| codes | ff_hot 2.9 / 0.0, ss_cold 2.7 / 0.0, tt 3.1 / 0.0, tt samples 16.8 / 17.4 |
| current | tt 2.7 / - |
| dac | ff_hot 0.3 / -, ss_cold 0.3 / -, tt 0.4 / -, tt samples 7.4 / - |
| flow | tt 1.4 / - |
| hop | ff_hot 8.5 / 4.4, ss_cold 9.6 / 5.4, tt 9.7 / 5.2 |
| jitter | ff_hot 9.8 / 3.8, ss_cold 9.4 / 2.2, tt 12.0 / 5.4 |
| logic | tt 0.0 / - |
| model | ff_hot 6.5 / 2.3, ss_cold 7.2 / 2.1, tt 7.4 / 2.3 |
| phase_noise | ff_hot 13.9 / 1.8, ss_cold 14.7 / 1.2, tt 16.0 / 2.7 |
| reset | tt 0.0 / - |
| startup | ff_hot 3.3 / -, ss_cold 2.2 / -, tt 2.9 / - |
| trim | ff_hot_temp_-20 1.3 / 1.0, ff_hot_temp_-20 samples 7.8 / 7.2, ff_hot_temp_27 0.7 / 0.0, ff_hot_temp_85 0.8 / 0.3, ss_cold_temp_-20 0.8 / 0.6, ss_cold_temp_27 1.4 / 0.2, ss_cold_temp_85 1.1 / 0.5, ss_cold_temp_85 samples 7.4 / 7.3, tt_temp_-20 1.5 / 0.9, tt_temp_27 0.4 / 0.0, tt_temp_85 1.2 / 0.5 |
| trim_supply | ff_hot 12.7 / 1.2, ss_cold 14.0 / 1.9, tt 13.5 / 1.4 |
| vtoi_loop | ff_hot 0.0 / -, ss_cold 0.0 / -, tt 0.0 / - |
| bank_steps | ff_hot 0.0 / -, ss_cold 0.0 / -, tt 0.0 / - |
| comp_hi_noise | ff_hot 0.0 / -, ss_cold 0.0 / -, tt 0.0 / - |
| comp_lo_noise | ff_hot 0.0 / -, ff_hot_vdd_1.62 0.0 / -, ss_cold 0.0 / -, ss_cold_vdd_1.62 0.0 / -, tt 0.0 / -, tt_vdd_1.62 0.0 / - |

## Drawn core

The bank with its switches and both comparators are drawn by gdstk scripts under layout/,
with the kit's layer numbers from its KLayout layer map. Each is DRC and LVS clean in its own
configuration (signoff/dighop_bank.toml, dighop_comp_hi.toml, dighop_comp_lo.toml), which
also holds the cell's own row on its extracted netlist, and every bench of the clock in
signoff/dighop.toml simulates these extracted netlists in place of the schematics.

| Cell | Size | Drawing | Own row |
|---|---|---|---|
| bank | 94 x 60 um | base quarters at the centre, unit halves point-symmetric about it, dummy ring, bottom plates at VSS | worst capacitance step against its nominal share |
| comp_hi | 18 x 16 um | pair AABBBBAA in W = 1 fingers, dummies at both ends | trip-point noise over the code-0 slope, and the 0.30 mV allocation |
| comp_lo | 27 x 15 um | pair in 30 fingers of W = 0.5 (8 on VL, 22 on SAW) in common centroid, dummies at both ends | the same |

The wiring on SAW in the drawn bank, about 276 fF at code 3 (bank_steps at tt on the extracted
and on the schematic bank, `signoff sim signoff/dighop_bank.toml bank_steps`), would have moved the typical trim
code from between 14 and 15 to about 19, so the base quarters shrank from 20.39 um to
19.14 um (sizing/bank.py gives the allowance). The typical part now trims to code 15.

## Model and sequencer

The real-number model (model/dighop_model.sv, run in Icarus) is the clock's period equation,
T = C_on ΔV (1 + 1/N) / I_ch + t_H + t_u, around the sequencer's own RTL, and gives CLK as a
stream of real-timed edges. Its bench measures every parameter at the corner from block runs
(the extracted bank at each code, and the blocks around SAW with SAW driven by a source for
the charge current, the node's load, the trip delays and the net discharge), trims at 27 C by
the product's procedure, and then runs the model for 40,000 periods in fixed and in hopping
mode. The spur at the converter's output comes from dighop/spectrum.py, and the model is
compared with the whole clock held at each code. doc/model.rst describes the model, and
doc/lfsr_stages.rst the comparison that chose the LFSR stages (adjacent stages 2, 1 and 3,
about 1.7 dB better than spread ones).

The sequencer has a self-checking testbench around the model (verif/sequencer_bench.sv,
2,181 cycles against the bench's own reference, with FIXED and EN toggled at random cycles,
starts from all zeros and all ones and the first 128 codes), a reset test in Icarus on the RTL
and on the gate netlist (verif/sequencer_reset.sv), and the stock OpenROAD flow on sky130hd
(flow/, `make flow`) at the kit's ss_n40C_1v60 and ff_n40C_1v95 Liberty with a 5% derate,
a 180 ns clock and t due 26 ns after the rising edge of DIS.

## Use

The whole clock at the typical corner, untrimmed at TRIM = 16, with every period, its code
and its frequency, a plot of the periods against time in build/clock_periods.png, and a last
line with each code's frequency (about 4 minutes on 8 cores):

    make clock

The tests of the measurement code and the logic (about 20 s, after Yosys has made the
sequencer's gate netlist for the reset test):

    make test

The real-number model's LFSR comparison, outside CI, from a sign-off run's model parameters
(doc/lfsr_stages.rst), the datasheet's tables and plots from the last sign-off run
(doc/datasheet.rst), and the sequencer's OpenROAD flow into build/flow:

    make lfsr-stages LFSR_RUN="the run's name"
    make datasheet DATASHEET_RUN="the run's name"
    make flow

The drawn cells, as GDS in build/gds (`make layout-plots` redraws the PNGs in doc/img):

    make layout

Sign-off needs these on the PATH or under `PDK_ROOT`:

| Tool | For |
|---|---|
| `signoff` | every check and bench (`signoff help`); only a last line of SIGNOFF PASS is signed off |
| ngspice with XSPICE, d_cosim and `ngspice vlnggen` | the benches and the co-simulated sequencer |
| Verilator | the sequencer's co-simulation library, built by vlnggen |
| Icarus Verilog | the real-number model, the sequencer's bench and its reset test |
| OpenROAD and OpenROAD-flow-scripts under `FLOW_HOME` (default /opt/orfs/flow) | the sequencer's flow on sky130hd (`make flow`) |
| Yosys with read_slang built in | the sequencer in sky130_fd_sc_hd cells |
| Python 3 with numpy, matplotlib, pytest and gdstk | measurements, plots, tests and the layout script |
| sky130A under `PDK_ROOT` (default /opt/pdk) | models, cells and rule decks |

`signoff run signoff/dighop.toml` runs every bench at the typical, slow and fast corners and
holds each figure to its limit, and `signoff run signoff/dighop_CELL.toml` checks a drawn cell
(DRC, LVS and its own row on the extracted layout). SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`. CI (`.ci/run`) builds from source, runs the tests and
every configuration, and prints that list.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | One block a file (vtoi, dac, comp_hi, comp_lo, control, bank) and dighop_core |
| sizing/ | Sizing scripts, one per block, reading the gm/ID tables |
| rtl/ | The sequencer and its d_cosim wrapper |
| model/ | The real-number model of the clock around the sequencer, and its free-running testbench |
| verif/ | The sequencer's self-checking bench and its reset test |
| flow/ | The sequencer's OpenROAD flow configuration and constraints |
| benches/ | ngspice testbenches |
| dighop/ | Measurement code and the benches' post-processing |
| layout/ | The gdstk scripts of the drawn cells (bank, comp_hi, comp_lo) and the kit's layers |
| tools/ | gm/ID tables, wire loads, the sequencer's cell netlist, the discharge plot, the LFSR stage comparison |
| tests/ | Tests of the measurement code, and the planted faults in tests/faults |
| doc/ | Design review, design failures, wire-load rule, the model, the LFSR stages, plots |

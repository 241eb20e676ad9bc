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
complement of DIS, so it rises at the start of each ramp. The sequencer registers its next
code on the rising edge of DIS, and the units of that code join or leave the ramp at the
bottom, where they sit at the same voltage as SAW.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | analog in | 1.20 V from the chip's reference, through up to 10 kOhm |
| EN | digital in | High runs the clock. Low stops it, holds SAW at VSS and resets the LFSR |
| FIXED | digital in | High holds code 3 (2.5 MHz), low hops |
| TRIM[4:0] | digital in | Trim code, static while EN is high. 16 is the untrimmed default |
| CLK | digital out | Rises at the start of every period, drives 0.5 pF |

## Results

Every figure below comes from the schematic (transistor netlists with estimated wire loads),
not from an extracted layout. All of them come from one run, the sign-off of commit 66ee634
(`signoff run signoff/dighop.toml`) at the tt, ss_cold and ff_hot corners. Each gives the
worst corner, and the mismatch rows the worst of their samples at tt. Rows not yet built
stand in `signoff/pending`.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| Whole clock, wrong or missing periods | 0 | 0 | every corner |
| Fixed-mode frequency after trim at 27 C, -20 to 85 C | 2.375 to 2.625 MHz | 2.458 MHz | tt, 85 C |
| Untrimmed frequency at code 16 (reported) | none | 1.986 to 3.461 MHz | ss_cold, ff_hot |
| Charge current at code 0 against code 16 | at most -25% | -29.9% | ff_hot |
| Charge current at code 31 against code 16 | at least +25% | +28.0% | ff_hot |
| Largest trim step | at most 2% | 1.899% | tt |
| Largest trim step, 20 mismatch samples | at most 2% | 1.959% | tt |
| Smallest trim step, 20 mismatch samples | at least 0% | 1.832% | tt |
| Period step against nominal | 0.6 to 1.4 | 1.025 to 1.074 | ss_cold, ff_hot |
| Period step, 10 mismatch samples | 0.6 to 1.4 | 1.029 to 1.109 | tt |
| Shortest of 128 hops against the code-7 period | at least 0.98 | 0.9977 | ff_hot |
| Codes visited in 128 hops | 8 | 8 | every corner |
| RMS period jitter, .noise estimate | at most 300 ps | 265.5 ps | ff_hot |
| Supply current, 1.8 V, 27 C | at most 60 uA | 44.1 uA | tt |
| V-to-I phase margin | at least 45 deg | 75.0 deg | ff_hot |
| V-to-I gain margin | at least 10 dB | 13.4 dB | ss_cold |
| Start-up from a supply ramp | at most 50 us | 20.1 us | tt |

The jitter stretch goal of 150 ps is missed at every corner (190.6 to 265.5 ps). The spur
reduction, the model's agreement with the transistors and the sequencer's logic bench, reset
test and flow are not built yet.

The jitter figure is an estimate. ngspice has no periodic noise analysis and its devices are
silent in a transient, so the bench trims the part at 27 C, takes each comparator's output
noise at its trip point from .noise (100 kHz to 10 GHz), refers it to the input through the
comparator's gain, and divides by the ramp's slope at code 0.

Two blocks draw more than the plan's budget table gave them: the DAC about 21 uA at code 16
(its gate-bus feed alone is 9.8 uA) and comp_hi about 10 uA. The whole clock, sequencer
included, stays at 44 uA.

## Use

The whole clock at the typical corner, with every period and its code:

    make clock

The tests of the measurement code, and the build they need:

    make test

Sign-off needs the `signoff` command on the PATH (see `signoff help`), with ngspice, Verilator,
Icarus Verilog, Yosys and the sky130A PDK under `PDK_ROOT`. `signoff run signoff/dighop.toml`
runs every bench at the typical, slow and fast corners and holds each figure to its limit.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`. CI (`.ci/run`) builds from source, runs the tests and
the sign-off, and prints that list.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | One block a file (vtoi, dac, comp_hi, comp_lo, control, bank) and dighop_core |
| sizing/ | Sizing scripts, one per block, reading the gm/ID tables |
| rtl/ | The sequencer and its d_cosim wrapper |
| benches/ | ngspice testbenches |
| dighop/ | Measurement code and the benches' post-processing |
| tools/ | gm/ID tables, wire loads, the sequencer's cell netlist |
| doc/ | Design review, design failures, wire-load rule |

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
not from an extracted layout, and names the run that made it. Runs are `signoff sim
signoff/dighop.toml BENCH --corner CORNER`. The full table of rows and corners is printed by
`signoff run signoff/dighop.toml`, and the rows not met yet stand in `signoff/pending`.

| Row | Limit | Figure | Run |
|---|---|---|---|
| Whole clock, wrong or missing periods | 0 | 0 | clock, tt |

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

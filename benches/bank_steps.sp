* DIGHOP bank_steps bench: capacitance on SAW at each of the eight codes
* Eight banks side by side, one per code, each SAW held at mid-ramp by its own source.
* The switches' resistance is a few kOhm against units of a few hundred fF, so at 1 MHz
* it moves Im(Y) by well under 0.1%.

* supplies and bench sources, each through its source impedance
Vdd vdd 0 {vdd}
Vlow low_source 0 0
Rlow low_source low 1k
Vhigh high_source 0 {vdd}
Rhigh high_source high 1k
Vlh vlh_source 0 0.3
Rlh vlh_source vlh 1k

* code c turns on the units k < 7 - c, with DIS low
Vsaw0 saw0 0 dc 0.65 ac 1
Xbank0 vdd 0 saw0 vlh low high high high high high high high bank
Vsaw1 saw1 0 dc 0.65 ac 1
Xbank1 vdd 0 saw1 vlh low low high high high high high high bank
Vsaw2 saw2 0 dc 0.65 ac 1
Xbank2 vdd 0 saw2 vlh low low low high high high high high bank
Vsaw3 saw3 0 dc 0.65 ac 1
Xbank3 vdd 0 saw3 vlh low low low low high high high high bank
Vsaw4 saw4 0 dc 0.65 ac 1
Xbank4 vdd 0 saw4 vlh low low low low low high high high bank
Vsaw5 saw5 0 dc 0.65 ac 1
Xbank5 vdd 0 saw5 vlh low low low low low low high high bank
Vsaw6 saw6 0 dc 0.65 ac 1
Xbank6 vdd 0 saw6 vlh low low low low low low low high bank
Vsaw7 saw7 0 dc 0.65 ac 1
Xbank7 vdd 0 saw7 vlh low low low low low low low low bank

.control
ac lin 3 0.5meg 1.5meg
let admittance_code0 = -imag(i(vsaw0))
let admittance_code1 = -imag(i(vsaw1))
let admittance_code2 = -imag(i(vsaw2))
let admittance_code3 = -imag(i(vsaw3))
let admittance_code4 = -imag(i(vsaw4))
let admittance_code5 = -imag(i(vsaw5))
let admittance_code6 = -imag(i(vsaw6))
let admittance_code7 = -imag(i(vsaw7))
set wr_singlescale
set wr_vecnames
wrdata bank_steps.txt admittance_code0 admittance_code1 admittance_code2 admittance_code3 admittance_code4 admittance_code5 admittance_code6 admittance_code7
.endc
.end

* DIGHOP model bench: capacitance of the bank at each code, each copy swept by a source
* Run by dighop/benches/model.py. The bench holds DIS low and sweeps SAW over the ramp, and the
* charge that each source delivers over the measured window is C_on times the window's span.

.param v_start=0.25
.param v_stop=0.95
.param ramp=350n

Vdd vdd 0 {vdd}
Vvlh vlh_src 0 0.3
Rvlh vlh_src vlh 1k
Vdis dis_src 0 0
Rdis dis_src dis 1k
Von on_src 0 {vdd}
Ron on_src on 2k
Voff off_src 0 0
Roff off_src off 2k

* copies at codes 0 to 7: units k < 7 - code are on
Xbank0 vdd 0 saw0 vlh dis on on on on on on on bank
Xbank1 vdd 0 saw1 vlh dis off on on on on on on bank
Xbank2 vdd 0 saw2 vlh dis off off on on on on on bank
Xbank3 vdd 0 saw3 vlh dis off off off on on on on bank
Xbank4 vdd 0 saw4 vlh dis off off off off on on on bank
Xbank5 vdd 0 saw5 vlh dis off off off off off on on bank
Xbank6 vdd 0 saw6 vlh dis off off off off off off on bank
Xbank7 vdd 0 saw7 vlh dis off off off off off off off bank

Vsaw0 saw0 0 pwl(0 {v_start} 50n {v_start} {50n + ramp} {v_stop})
Vsaw1 saw1 0 pwl(0 {v_start} 50n {v_start} {50n + ramp} {v_stop})
Vsaw2 saw2 0 pwl(0 {v_start} 50n {v_start} {50n + ramp} {v_stop})
Vsaw3 saw3 0 pwl(0 {v_start} 50n {v_start} {50n + ramp} {v_stop})
Vsaw4 saw4 0 pwl(0 {v_start} 50n {v_start} {50n + ramp} {v_stop})
Vsaw5 saw5 0 pwl(0 {v_start} 50n {v_start} {50n + ramp} {v_stop})
Vsaw6 saw6 0 pwl(0 {v_start} 50n {v_start} {50n + ramp} {v_stop})
Vsaw7 saw7 0 pwl(0 {v_start} 50n {v_start} {50n + ramp} {v_stop})

.control
save v(saw0) i(Vsaw0) i(Vsaw1) i(Vsaw2) i(Vsaw3) i(Vsaw4) i(Vsaw5) i(Vsaw6) i(Vsaw7)
tran 0.5n 410n
set wr_singlescale
set wr_vecnames
wrdata bank.txt v(saw0) i(Vsaw0) i(Vsaw1) i(Vsaw2) i(Vsaw3) i(Vsaw4) i(Vsaw5) i(Vsaw6) i(Vsaw7)
.endc
.end

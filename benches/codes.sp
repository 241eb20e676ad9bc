* DIGHOP codes bench: period at each of the eight codes held

.include $ROOT/spice/dighop_core.spice

* supplies
Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}

* pins through their drivers
Ven en_src 0 pwl(0 0 0.5u 0 0.5005u {vdd})
Vlow low 0 0
Vhigh high 0 {vdd}
Rtrim4 high trim4 1k
Rtrim3 low trim3 1k
Rtrim2 low trim2 1k
Rtrim1 low trim1 1k
Rtrim0 low trim0 1k
Runit_on high unit_on 1k
Runit_off low unit_off 1k

* code 0
Rref0 vref_src vref0 10k
Ren0 en_src en0 1k
Xcode0 vdd 0 vref0 en0 trim4 trim3 trim2 trim1 trim0 unit_on unit_on unit_on unit_on unit_on unit_on unit_on dis0 clk0 dighop_core
Cclk0 clk0 0 0.5p

* code 1
Rref1 vref_src vref1 10k
Ren1 en_src en1 1k
Xcode1 vdd 0 vref1 en1 trim4 trim3 trim2 trim1 trim0 unit_off unit_on unit_on unit_on unit_on unit_on unit_on dis1 clk1 dighop_core
Cclk1 clk1 0 0.5p

* code 2
Rref2 vref_src vref2 10k
Ren2 en_src en2 1k
Xcode2 vdd 0 vref2 en2 trim4 trim3 trim2 trim1 trim0 unit_off unit_off unit_on unit_on unit_on unit_on unit_on dis2 clk2 dighop_core
Cclk2 clk2 0 0.5p

* code 3
Rref3 vref_src vref3 10k
Ren3 en_src en3 1k
Xcode3 vdd 0 vref3 en3 trim4 trim3 trim2 trim1 trim0 unit_off unit_off unit_off unit_on unit_on unit_on unit_on dis3 clk3 dighop_core
Cclk3 clk3 0 0.5p

* code 4
Rref4 vref_src vref4 10k
Ren4 en_src en4 1k
Xcode4 vdd 0 vref4 en4 trim4 trim3 trim2 trim1 trim0 unit_off unit_off unit_off unit_off unit_on unit_on unit_on dis4 clk4 dighop_core
Cclk4 clk4 0 0.5p

* code 5
Rref5 vref_src vref5 10k
Ren5 en_src en5 1k
Xcode5 vdd 0 vref5 en5 trim4 trim3 trim2 trim1 trim0 unit_off unit_off unit_off unit_off unit_off unit_on unit_on dis5 clk5 dighop_core
Cclk5 clk5 0 0.5p

* code 6
Rref6 vref_src vref6 10k
Ren6 en_src en6 1k
Xcode6 vdd 0 vref6 en6 trim4 trim3 trim2 trim1 trim0 unit_off unit_off unit_off unit_off unit_off unit_off unit_on dis6 clk6 dighop_core
Cclk6 clk6 0 0.5p

* code 7
Rref7 vref_src vref7 10k
Ren7 en_src en7 1k
Xcode7 vdd 0 vref7 en7 trim4 trim3 trim2 trim1 trim0 unit_off unit_off unit_off unit_off unit_off unit_off unit_off dis7 clk7 dighop_core
Cclk7 clk7 0 0.5p

.control
save v(clk0) v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6) v(clk7)
tran 1n 6.5u
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(clk0) v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6) v(clk7)
.endc
.end

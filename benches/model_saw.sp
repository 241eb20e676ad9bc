* DIGHOP model bench: the blocks around SAW at the trim code, with SAW driven by a source
* Run by dighop/benches/model.py, which writes the source's waveform and the stop time. Every
* unit is on (code 0), so no charge is shared when DIS rises, and the source's current is the
* DAC's and the twin's current less what the SAW node's capacitance takes.

.param trim_code=16
.csparam stop_time=1.3e-6

* supplies and reference
Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 10k

* pins through their drivers
Ven en_src 0 {vdd}
Ren en_src en 1k
Vtrim4 trim4_src 0 {vdd*(floor(trim_code/16) - 2*floor(trim_code/32))}
Vtrim3 trim3_src 0 {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
Vtrim2 trim2_src 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
Vtrim1 trim1_src 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
Vtrim0 trim0_src 0 {vdd*(trim_code - 2*floor(trim_code/2))}
Rtrim4 trim4_src trim4 1k
Rtrim3 trim3_src trim3 1k
Rtrim2 trim2_src trim2 1k
Rtrim1 trim1_src trim1 1k
Rtrim0 trim0_src trim0 1k
Von on_src 0 {vdd}
Ron on_src on 2k

* the core's blocks, wired as in dighop_core, with SAW brought out
Xvtoi vdd 0 vref vdd nb pb vh vl vlh vtoi
Xdac vdd 0 nb vdd dis hold trim4 trim3 trim2 trim1 trim0 saw dac
Xhi vdd 0 saw vh nb set comp_hi
Xlo vdd 0 saw vl pb rst comp_lo
Xcontrol vdd 0 en pb set rst saw vlh dis hold run clk control
Xbank vdd 0 saw vlh dis on on on on on on on bank
Cclk clk 0 0.5p

* SAW, written by the bench
Vsaw saw 0 pwl(0 0.25)

.control
save v(saw) i(Vsaw) v(dis) v(vh) v(vl) v(vlh)
tran 0.5n $&stop_time
set wr_singlescale
set wr_vecnames
wrdata saw.txt v(saw) i(Vsaw) v(dis) v(vh) v(vl) v(vlh)
.endc
.end

* DIGHOP trim deck: fixed mode at one trim code (run by dighop/benches/trim.py)

.include $ROOT/spice/dighop_core.spice
.param trim_code=16

* supplies and reference
Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 10k

* pins through their drivers, TRIM from the code's bits
Ven en_src 0 pwl(0 0 0.5u 0 0.5005u {vdd})
Ren en_src en 1k
Vfixed fixed_src 0 {vdd}
Rfixed fixed_src fixed 1k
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

Xcore vdd 0 vref en trim4 trim3 trim2 trim1 trim0 t6 t5 t4 t3 t2 t1 t0 dis clk dighop_core
Cclk clk 0 0.5p

* sequencer, co-simulated
Aseq_in [dis en fixed] [seq_clk seq_en seq_fixed] seq_adc
.model seq_adc adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=50p fall_delay=50p
Aseq [seq_fixed seq_en seq_clk] [seq_t6 seq_t5 seq_t4 seq_t3 seq_t2 seq_t1 seq_t0] seq_cosim
.model seq_cosim d_cosim simulation="$ROOT/build/cosim/sequencer_cosim.so" delay=400p
Aseq_out [seq_t6 seq_t5 seq_t4 seq_t3 seq_t2 seq_t1 seq_t0] [t6_drv t5_drv t4_drv t3_drv t2_drv t1_drv t0_drv] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
Rt6 t6_drv t6 2k
Rt5 t5_drv t5 2k
Rt4 t4_drv t4 2k
Rt3 t3_drv t3 2k
Rt2 t2_drv t2 2k
Rt1 t1_drv t1 2k
Rt0 t0_drv t0 2k

.control
save v(clk) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* The DAC's gate bus settles with a time constant of about 1.1 us after EN, so the run is
* long enough for the last eight periods to sit within 0.1% of their final length.
tran 1n 12u
set wr_singlescale
set wr_vecnames
wrdata trim.txt v(clk) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end

* DIGHOP clock bench: whole clock in fixed, hopping and fixed segments, with EN dropped
* Run by dighop/benches/clock.py beside eight held-code runs that give each code's period.
* The operating point holds the clock stopped with EN low and the biases settled, and EN
* rises at 0.1 us. Timed for the slowest corner (about 510 ns a period at trim code 16):
* FIXED falls at 8.4 us and rises at 29.5 us. EN is dropped four times, each case armed by
* a window and fired by the clock's own next edge: 100 ns mid-ramp (2.5 us) and
* mid-discharge (5 us), then 1 us mid-ramp (31.5 us) and mid-discharge (34.5 us).

.include $ROOT/spice/dighop_core.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 10k

* pins through their drivers
Vfixed fixed_src 0 pwl(0 {vdd} 8.4u {vdd} 8.4005u 0 29.5u 0 29.5005u {vdd})
Rfixed fixed_src fixed 1k
Cfixed fixed 0 5f
Vtrim_high trim_high 0 {vdd}
Vtrim_low trim_low 0 0
Rtrim4 trim_high trim4 1k
Rtrim3 trim_low trim3 1k
Rtrim2 trim_low trim2 1k
Rtrim1 trim_low trim1 1k
Rtrim0 trim_low trim0 1k

* EN: on at 0.1 us, dropped in four cases
Vwindows windows 0 pwl(0 0 0.1u 0 0.1005u 1 2.5u 1 2.5005u 2 5u 2 5.0005u 3 31.5u 3 31.5005u 4 34.5u 4 34.5005u 5)
Bstart arm_start 0 V = v(windows) > 0.5 ? 1 : 0
Bramp_short arm_ramp_short 0 V = v(windows) > 1.5 ? 1 : 0
Bdis_short arm_dis_short 0 V = v(windows) > 2.5 ? 1 : 0
Bramp_long arm_ramp_long 0 V = v(windows) > 3.5 ? 1 : 0
Bdis_long arm_dis_long 0 V = v(windows) > 4.5 ? 1 : 0
Aarm [arm_start arm_ramp_short arm_dis_short arm_ramp_long arm_dis_long] [start ramp_short dis_short ramp_long dis_long] arm_adc
.model arm_adc adc_bridge in_low=0.4 in_high=0.6 rise_delay=1p fall_delay=1p
Adis_in [dis] [dis_d] dis_adc
.model dis_adc adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p
Adis_n dis_d dis_n_d inverter
.model inverter d_inverter rise_delay=1p fall_delay=1p

* each case fires on the first clock edge after its window opens: the ramp cases on DIS
* falling, the discharge cases on DIS rising
Aff_ramp_short ramp_short dis_n_d null null fired_ramp_short null edge_ff
Aff_dis_short dis_short dis_d null null fired_dis_short null edge_ff
Aff_ramp_long ramp_long dis_n_d null null fired_ramp_long null edge_ff
Aff_dis_long dis_long dis_d null null fired_dis_long null edge_ff
.model edge_ff d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p

* EN low from 60 ns into the ramp or 25 ns into the discharge, for 100 ns or 1 us
Adrop_rs1 fired_ramp_short low_rs1 delay_ramp
Adrop_rs2 fired_ramp_short low_rs2 delay_ramp_short
Adrop_ds1 fired_dis_short low_ds1 delay_dis
Adrop_ds2 fired_dis_short low_ds2 delay_dis_short
Adrop_rl1 fired_ramp_long low_rl1 delay_ramp
Adrop_rl2 fired_ramp_long low_rl2 delay_ramp_long
Adrop_dl1 fired_dis_long low_dl1 delay_dis
Adrop_dl2 fired_dis_long low_dl2 delay_dis_long
.model delay_ramp d_buffer rise_delay=60n fall_delay=60n
.model delay_ramp_short d_buffer rise_delay=160n fall_delay=160n
.model delay_ramp_long d_buffer rise_delay=1060n fall_delay=1060n
.model delay_dis d_buffer rise_delay=25n fall_delay=25n
.model delay_dis_short d_buffer rise_delay=125n fall_delay=125n
.model delay_dis_long d_buffer rise_delay=1025n fall_delay=1025n
Akeep_rs [~low_rs1 low_rs2] keep_rs keep
Akeep_ds [~low_ds1 low_ds2] keep_ds keep
Akeep_rl [~low_rl1 low_rl2] keep_rl keep
Akeep_dl [~low_dl1 low_dl2] keep_dl keep
.model keep d_or rise_delay=1p fall_delay=1p
Aen [start keep_rs keep_ds keep_rl keep_dl] en_d en_logic
.model en_logic d_and rise_delay=1p fall_delay=1p
Aen_out [en_d] [en_drv] en_dac
.model en_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.5n t_fall=0.5n
Ren en_drv en 1k
Cen en 0 5f

* clock under test, CLK into the converter's controller
Xcore vdd 0 vref en trim4 trim3 trim2 trim1 trim0 t6 t5 t4 t3 t2 t1 t0 dis run clk dighop_core
Cclk clk 0 0.5p

* sequencer, co-simulated
.include $ROOT/benches/sequencer.inc
.model seq_cosim d_cosim simulation="$ROOT/build/cosim/sequencer_cosim.so" delay=400p

.control
save v(clk) v(dis) v(en) v(fixed) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
tran 1n 40.5u
set wr_singlescale
set wr_vecnames
wrdata clock.txt v(clk) v(dis) v(en) v(fixed) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.endc
.end

* DIGHOP sequencer, co-simulated: clocked by DIS, held in reset while RUN is low
* The including deck gives the model seq_cosim, whose library path holds $ROOT, which is
* filled in only in the deck itself.
Aseq_in [dis run fixed] [seq_clk seq_en seq_fixed] seq_adc
.model seq_adc adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=50p fall_delay=50p
Aseq [seq_fixed seq_en seq_clk] [seq_t6 seq_t5 seq_t4 seq_t3 seq_t2 seq_t1 seq_t0] seq_cosim
Aseq_out [seq_t6 seq_t5 seq_t4 seq_t3 seq_t2 seq_t1 seq_t0] [t6_drv t5_drv t4_drv t3_drv t2_drv t1_drv t0_drv] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
Rt6 t6_drv t6 2k
Rt5 t5_drv t5 2k
Rt4 t4_drv t4 2k
Rt3 t3_drv t3 2k
Rt2 t2_drv t2 2k
Rt1 t1_drv t1 2k
Rt0 t0_drv t0 2k

bh_seq alone in d_cosim, converting code 0 after reset
Vclk clk 0 pulse(0 1.8 10n 200p 200p 49.8n 100n)
Vrst rst 0 pwl(0 0 60n 0 61n 1.8)
abridge_in [clk rst 0 0 0 0 0 0 0 0 0 0 0]
+ [d_clk d_rst d_mode1 d_mode0 d_start d_row3 d_row2 d_row1 d_row0
+ d_code3 d_code2 d_code1 d_code0] bridge_in
.model bridge_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=50p fall_delay=50p
aseq [d_clk d_rst d_mode1 d_mode0 d_start d_row3 d_row2 d_row1 d_row0
+ d_code3 d_code2 d_code1 d_code0]
+ [d_trk d_c3 d_c2 d_c1 d_c0 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_ovr d_busy d_done d_fail
+ d_err10 d_err9 d_err8 d_err7 d_err6 d_err5 d_err4 d_err3 d_err2 d_err1 d_err0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["SEQUENCER_FILE"] delay=300p
abridge_out [d_trk] [trk] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1.8 t_rise=200p t_fall=200p
Rload trk 0 1k
.control
tran 1n 1u
meas tran trk_high max v(trk)
echo "sequencer: trk_high = $&trk_high"
.endc
.end

* controller, cosimulated behind bridges at its own pins
.subckt talwake_ctrl ref_clk rst_n lo_div4 decision target7 target6 target5 target4 target3 target2 target1 target0
+ code_d3 code_d2 code_d1 code_d0 comp_clk ready_d mark_d
acontroller_in [target7 target6 target5 target4 target3 target2 target1 target0 decision lo_div4 rst_n ref_clk]
+ [d_target7 d_target6 d_target5 d_target4 d_target3 d_target2 d_target1 d_target0 d_decision d_lo_div4 d_rst_n d_ref_clk] controller_adc
acontroller [d_target7 d_target6 d_target5 d_target4 d_target3 d_target2 d_target1 d_target0 d_decision d_lo_div4 d_rst_n d_ref_clk]
+ [d_mark d_ready d_comp_clk d_code3 d_code2 d_code1 d_code0] controller_logic
acontroller_out [d_mark d_ready d_comp_clk d_code3 d_code2 d_code1 d_code0]
+ [mark_d ready_d comp_clk code_d3 code_d2 code_d1 code_d0] controller_dac
.model controller_adc adc_bridge (in_low=0.5 in_high=0.6 rise_delay=20p fall_delay=20p)
.model controller_logic d_cosim (simulation="$ROOT/build/cosim/talwake_ctrl.so" delay=50p)
.model controller_dac dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.ends talwake_ctrl

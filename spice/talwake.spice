* talwake top level
.include talwake_ctrl.spice
.include lochain.spice
.subckt talwake vdd vss rf_in ref_clk enable target7 target6 target5 target4 target3 target2 target1 target0
+ threshold3 threshold2 threshold1 threshold0 ready mark code3 code2 code1 code0

* power, reset and output clamps
xpower vdd vss enable vdd_lna vdd_mix vdd_vco vdd_div vdd_if vdd_det vdd_bias vdd_dig rst_n
+ ready_d mark_d code_d3 code_d2 code_d1 code_d0 ready mark code3 code2 code1 code0 power
xbias vdd_bias vss vbn bias

* receive chain
xlna vdd_lna vss rf_in vbn lna_out lna
xmixer vdd_mix vss lna_out lo_p lo_n vbn if_p if_n mixer
xifamp vdd_if vss if_p if_n vbn det_p det_n ifamp
xdetector vdd_det vss det_p det_n vbn threshold3 threshold2 threshold1 threshold0 comp_clk rst_n decision detector

* local oscillator
xlochain vdd_vco vdd_div vss code3 code2 code1 code0 vbn lo_p lo_n lo_div4 lochain

* wire loads between blocks
xwire_lna lna_out vss cparasitic c=20f
xwire_if_p if_p vss cparasitic c=10f
xwire_if_n if_n vss cparasitic c=10f
xwire_comp comp_clk vss cparasitic c=20f
xwire_decision decision vss cparasitic c=10f

* controller supply, about 80 uA while listening
xcontroller_load vdd_dig vss vss rppd w=0.5e-6 l=29e-6 m=1 b=0

* controller
xcontroller ref_clk rst_n lo_div4 decision target7 target6 target5 target4 target3 target2 target1 target0
+ code_d3 code_d2 code_d1 code_d0 comp_clk ready_d mark_d talwake_ctrl
.ends talwake

talwake rewake: a 100 ns enable-low pulse while listening forces a new calibration
.include ../spice/talwake_ctrl.spice

* supply, reference and enable with a 100 ns low pulse after ready
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vref_source ref_source 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
xref_buffer ref_clk ref_source vdd 0 sg13g2_inv_1
venable enable_source 0 pwl(0 0 0.2u 0 0.201u {vdd} 6.5u {vdd} 6.501u 0 6.6u 0 6.601u {vdd})
renable enable_source enable 1k

* the divider's output is a bench clock here, because only the reset path is measured
vlo lo_div4 0 pulse(0 {vdd} 0 100p 100p 2.24n 4.68n)

xpower vdd 0 enable vdd_lna vdd_mix vdd_vco vdd_div vdd_if vdd_det vdd_bias vdd_dig rst_n
+ ready_d mark_d code_d3 code_d2 code_d1 code_d0 ready mark code3 code2 code1 code0 power
xcontroller ref_clk rst_n lo_div4 0 vdd vdd 0 vdd 0 vdd vdd 0
+ code_d3 code_d2 code_d1 code_d0 comp_clk ready_d mark_d talwake_ctrl

* rails loaded at their listening currents
xload_lna vdd_lna 0 0 rppd w=2e-6 l=5.7e-6 m=1 b=0
xload_mix vdd_mix 0 0 rppd w=1e-6 l=9.2e-6 m=1 b=0
xload_vco vdd_vco 0 0 rppd w=2e-6 l=6.1e-6 m=1 b=0
xload_div vdd_div 0 0 rppd w=2e-6 l=7.7e-6 m=1 b=0
xload_if vdd_if 0 0 rppd w=1e-6 l=5.7e-6 m=1 b=0
xload_det vdd_det 0 0 rppd w=0.5e-6 l=11.5e-6 m=1 b=0
xload_bias vdd_bias 0 0 rppd w=0.5e-6 l=11.5e-6 m=1 b=0
xload_dig vdd_dig 0 0 rppd w=0.5e-6 l=29e-6 m=1 b=0
cready ready 0 50f

.option method=gear reltol=1e-4 xtrtol=7

.control
save v(enable) v(ready) v(rst_n) v(vdd_dig) v(supply)
tran 1n 13u 0 1n
let half = v(supply)[0] / 2
meas tran t_drop_start when v(enable)=$&half fall=1
meas tran t_drop when v(ready)=$&half fall=1
meas tran t_return when v(enable)=$&half rise=2
meas tran t_ready_again when v(ready)=$&half rise=2
meas tran rst_pulse_min min v(rst_n) from=6.55u to=6.6u
meas tran dig_pulse_min min v(vdd_dig) from=6.5u to=6.6u
let ready_drop_ns = (t_drop - t_drop_start) * 1e9
let recal_us = (t_ready_again - t_return) * 1e6
let rst_low_v = rst_pulse_min
let vdd_dig_min_v = dig_pulse_min
echo "ready_drop_ns = $&ready_drop_ns"
echo "recal_us = $&recal_us"
echo "rst_low_v = $&rst_low_v"
echo "vdd_dig_min_v = $&vdd_dig_min_v"
rusage all
.endc
.end

talwake lochain: the lo chain calibrated by the controller, without the receive chain
.include ../spice/lochain.spice
.include ../spice/talwake_ctrl.spice

vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vref_source ref_source 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
xref_buffer ref_clk ref_source vdd 0 sg13g2_inv_1
venable enable_source 0 pwl(0 0 0.2u 0 0.201u {vdd})
renable enable_source enable 1k

xpower vdd 0 enable vdd_lna vdd_mix vdd_vco vdd_div vdd_if vdd_det vdd_bias vdd_dig rst_n
+ ready_d mark_d code_d3 code_d2 code_d1 code_d0 ready mark code3 code2 code1 code0 power
xbias vdd_bias 0 vbn bias
xlochain vdd_vco vdd_div 0 code3 code2 code1 code0 vbn lo_p lo_n lo_div4 lochain
xmixer vdd_mix 0 0 lo_p lo_n vbn if_p if_n mixer
xcontroller_load vdd_dig 0 0 rppd w=0.5e-6 l=29e-6 m=1 b=0
xcontroller ref_clk rst_n lo_div4 0 vdd vdd 0 vdd 0 vdd vdd 0
+ code_d3 code_d2 code_d1 code_d0 comp_clk ready_d mark_d talwake_ctrl
cready ready 0 50f

.option method=trap reltol=1e-4
* the bridges would cut trtol to 1, which halved the mean step of the lo chain run
.option xtrtol=7

.control
save v(enable) v(ready) v(code3) v(code2) v(code1) v(code0) v(lo_p) v(lo_n) v(lo_div4) v(supply)
tran 100p 6.6u 0 25p
rusage all
let half = v(supply)[0] / 2
let lo = v(lo_p) - v(lo_n)
meas tran t_enable when v(enable)=$&half rise=1
meas tran t_ready_at when v(ready)=$&half rise=1
meas tran lo_first when lo=0 rise=1 from=6.3u
meas tran lo_last when lo=0 rise=201 from=6.3u
meas tran bit3 find v(code3) at=6.5u
meas tran bit2 find v(code2) at=6.5u
meas tran bit1 find v(code1) at=6.5u
meas tran bit0 find v(code0) at=6.5u
let t_ready_us = (t_ready_at - t_enable) * 1e6
let lo_mhz = 200 / (lo_last - lo_first) / 1e6
let code = (bit3 * 8 + bit2 * 4 + bit1 * 2 + bit0) / v(supply)[0]
echo "t_ready_us = $&t_ready_us"
echo "lo_mhz = $&lo_mhz"
echo "code = $&code"
.endc
.end

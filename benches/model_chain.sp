model lo chain run: the lo chain calibrated by the controller, for the model's agreement
.include ../spice/lochain.spice
.include ../spice/talwake_ctrl.spice

* rails on at 0 with a 50 ns ramp, as in the array bench, and the rail-good release at 0.2 us
vvco supply_vco 0 pwl(0 0 50n {vdd})
vdiv supply_div 0 pwl(0 0 50n {vdd})
vmix supply_mix 0 pwl(0 0 50n {vdd})
vbias supply_bias 0 pwl(0 0 50n {vdd})
vdig supply_dig 0 pwl(0 0 50n {vdd})
rvco supply_vco vdd_vco 0.5
rdiv supply_div vdd_div 0.5
rmix supply_mix vdd_mix 0.5
rbias supply_bias vdd_bias 0.5
rdig supply_dig vdd_dig 0.5
vreset reset_source 0 pwl(0 0 0.2u 0 0.201u {vdd})
rreset reset_source rst_n 1k

vref_source ref_source 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
xref_buffer ref_clk ref_source vdd_dig 0 sg13g2_inv_1

xbias vdd_bias 0 vbn bias
xlochain vdd_vco vdd_div 0 code3 code2 code1 code0 vbn lo_p lo_n lo_div4 lochain
xmixer vdd_mix 0 0 lo_p lo_n vbn if_p if_n mixer
xcontroller_load vdd_dig 0 0 rppd w=0.5e-6 l=29e-6 m=1 b=0
xcontroller ref_clk rst_n lo_div4 0 vdd_dig vdd_dig 0 vdd_dig 0 vdd_dig vdd_dig 0
+ code3 code2 code1 code0 comp_clk ready mark talwake_ctrl
cready ready 0 50f

* reltol 1e-3 moves the lo by under 0.1 MHz (note 'Tolerance of the lo chain runs')
.option method=trap reltol=1e-3
* the bridges would cut trtol to 1, which halved the mean step of the lo chain run
.option xtrtol=7

* the final code lands at about 5.64 us and ready at about 6.14 us
.control
set num_threads=1
save v(ready) v(code3) v(code2) v(code1) v(code0) v(lo_p) v(lo_n) v(vdd_dig)
tran 100p 6.2u 0 25p
rusage all
let half = v(vdd_dig)[length(v(vdd_dig)) - 1] / 2
let lo = v(lo_p) - v(lo_n)
let t_ready = -1
let lo_first = -1
let lo_last = -1
meas tran t_ready when v(ready)=$&half rise=1
meas tran lo_first when lo=0 rise=1 from=5.8u
meas tran lo_last when lo=0 rise=151 from=5.8u
meas tran bit3 find v(code3) at=6.15u
meas tran bit2 find v(code2) at=6.15u
meas tran bit1 find v(code1) at=6.15u
meas tran bit0 find v(code0) at=6.15u
let rail = 2 * half
let code = (bit3 * 8 + bit2 * 4 + bit1 * 2 + bit0) / rail
let lo_mhz = 150 / (lo_last - lo_first) / 1e6
let ready_us = t_ready * 1e6
echo "ready_us = $&ready_us"
echo "lo_mhz = $&lo_mhz"
echo "code = $&code"
.endc
.end

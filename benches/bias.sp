talwake bias: unit current, start-up from the header and from the zero state

* supply and enable
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
venable enable_source 0 pwl(0 0 0.5u 0 0.501u {vdd})
renable enable_source enable 100
xpower vdd 0 enable vdd_lna vdd_mix vdd_vco vdd_div vdd_if vdd_det vdd_bias_rail vdd_dig rst_n
+ 0 0 0 0 0 0 ready mark code3 code2 code1 code0 power
vmeter vdd_bias_rail vdd_bias 0
xbias vdd_bias 0 vbn bias

* unit load and the gates of the other blocks' mirrors
vunit unit_drain 0 0.6
xunit unit_drain vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xmirrors vdd vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=300

* second cell, rail already up, started in the zero-current state
rzero supply vdd_zero 0.5
xzero vdd_zero 0 vbn_zero bias
xzero_mirrors vdd vbn_zero 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=300
.ic v(vbn_zero)=0 v(xzero.pmos_gate)={vdd} v(xzero.degeneration)=0

.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(vbn) v(vdd_bias) i(vunit) i(vmeter) v(vbn_zero)
tran 0.2n 2u 0 1n
let t_enable = 0.5005e-6

meas tran vbn_v avg v(vbn) from=1.8u to=2u
meas tran unit_a avg i(vunit) from=1.8u to=2u
meas tran total_a avg i(vmeter) from=1.8u to=2u
meas tran rail_v avg v(vdd_bias) from=1.8u to=2u
let i_unit_ua = -unit_a*1e6
let i_total_ua = total_a*1e6
echo "vbn_v = $&vbn_v"
echo "i_unit_ua = $&i_unit_ua"
echo "i_total_ua = $&i_total_ua"

* settle, last time outside 10% of final
let outside = time * (abs(v(vbn) - vbn_v) gt 0.1*vbn_v)
let t_settle_us = (vecmax(outside) - t_enable)*1e6
echo "t_settle_us = $&t_settle_us"

* zero state must not hold
meas tran zero_v avg v(vbn_zero) from=1.8u to=2u
let zero_outside = time * (abs(v(vbn_zero) - zero_v) gt 0.1*zero_v)
let t_zero_us = vecmax(zero_outside)*1e6
let zero_escape = (zero_v gt 0.9*vbn_v) * (zero_v lt 1.1*vbn_v) * (t_zero_us lt 1)
echo "t_zero_us = $&t_zero_us"
echo "zero_escape = $&zero_escape"
.endc
.end

talwake startup: rails, bias and vco amplitude after enable
.include ../spice/lochain.spice

vsupply supply 0 {vdd}
rsupply supply vdd 0.5
venable enable_source 0 pwl(0 0 0.1u 0 0.101u {vdd})
renable enable_source enable 1k

* lo chain with its loads, at mid code
xpower vdd 0 enable vdd_lna vdd_mix vdd_vco vdd_div vdd_if vdd_det vdd_bias vdd_dig rst_n
+ 0 0 vdd 0 0 0 ready mark code3 code2 code1 code0 power
xbias vdd_bias 0 vbn bias
xlochain vdd_vco vdd_div 0 code3 code2 code1 code0 vbn lo_p lo_n lo_div4 lochain
xmixer vdd_mix 0 0 lo_p lo_n vbn if_p if_n mixer

.option method=trap reltol=1e-4
* the rails start switched off, and the shunt lets the operating point converge with them floating
.option rshunt=1e12

.control
save v(enable) v(vbn) v(vdd_vco) v(lo_p) v(lo_n)
tran 100p 1.1u 0 25p
let lo = v(lo_p) - v(lo_n)
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(enable) v(vbn) v(vdd_vco) lo
rusage all
.endc
.end

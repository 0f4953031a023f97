talwake sleep: supply current with enable low, from a settled transient
.include ../spice/talwake.spice

vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* the reference keeps running in sleep, from a buffer on its own supply
vref_supply ref_vdd 0 {vdd}
vref_source ref_source 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
xref_buffer ref_clk ref_source ref_vdd 0 sg13g2_inv_1
renable 0 enable 1k
rrf 0 rf_coupled 50
crf rf_coupled rf_in 100p

xdut vdd 0 rf_in ref_clk enable vdd vdd 0 vdd 0 vdd vdd 0
+ 0 0 0 vdd ready mark code3 code2 code1 code0 talwake
cready ready 0 50f
cmark mark 0 50f

.option method=gear reltol=1e-4

.control
save v(supply) i(vsupply)
tran 1n 3u 0 10n
meas tran current_avg avg i(vsupply) from=2u to=3u
let sleep_current_ua = -current_avg * 1e6
echo "sleep_current_ua = $&sleep_current_ua"
.endc
.end

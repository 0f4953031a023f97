talwake wake: enable, calibrate and receive two 101 patterns at -50 dBm, compared 0.75 and 0.5 bit into their bits
.include ../spice/talwake.spice

.param t_enable = 0.2u
.param t_pattern = 6.67u
.param t_midbit = 10.92u
.param rf_emf = 2m

* supply and reference
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vref_source ref_source 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
xref_buffer ref_clk ref_source vdd 0 sg13g2_inv_1
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable + 1n} {vdd})
renable enable_source enable 1k

* ook input from 50 ohm through the board's coupling capacitor, bits of 1 us: mark, space, mark from
* t_pattern, compared 0.75 bit into each bit, and again from t_midbit, compared at mid-bit
venvelope envelope 0 pwl(0 0 {t_pattern} 0 {t_pattern + 5n} {rf_emf} {t_pattern + 1u} {rf_emf}
+ {t_pattern + 1u + 5n} 0 {t_pattern + 2u} 0 {t_pattern + 2u + 5n} {rf_emf} {t_pattern + 3u} {rf_emf} {t_pattern + 3u + 5n} 0
+ {t_midbit} 0 {t_midbit + 5n} {rf_emf} {t_midbit + 1u} {rf_emf}
+ {t_midbit + 1u + 5n} 0 {t_midbit + 2u} 0 {t_midbit + 2u + 5n} {rf_emf} {t_midbit + 3u} {rf_emf} {t_midbit + 3u + 5n} 0)
brf rf_source 0 v = v(envelope) * sin(6.283185307 * 868.3e6 * time)
rrf rf_source rf_coupled 50
crf rf_coupled rf_in 100p

* receiver, target 214 and the strapped threshold code 0001
* the latch node is forced high at the start, the state that a missing reset would pass on as a mark
xdut vdd 0 rf_in ref_clk enable vdd vdd 0 vdd 0 vdd vdd 0
+ 0 0 0 vdd ready mark code3 code2 code1 code0 talwake
cready ready 0 50f
cmark mark 0 50f

* reltol 1e-3 moves the lo by under 0.1 MHz (note 'Tolerance of the lo chain runs')
.option method=trap reltol=1e-3
* the bridges would cut trtol to 1, which halved the mean step of the lo chain run
.option xtrtol=7
.ic v(xdut.decision)={vdd} v(xdut.xdetector.hold_n)=0

.control
save v(envelope) v(enable) v(ready) v(mark) v(xdut.comp_clk) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.lo_p) v(xdut.lo_n) v(supply) i(vsupply)
tran 100p 14.1u 0 25p
rusage all
let lo = v(xdut.lo_p) - v(xdut.lo_n)
let power = -v(supply) * i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(envelope) v(enable) v(ready) v(mark) v(xdut.comp_clk) v(code3) v(code2) v(code1) v(code0) lo power
.endc
.end

talwake front end conversion gain and input match
.include ../spice/lochain.spice
* reltol 1e-3 halves the run; the lo then reads about 2 MHz low, which the measured if absorbs
.option method=trap reltol=1e-3
.param frf=868.3meg a70=0.2m a50=2m
.csparam frf={frf}

vsup sup 0 {vdd}
rlna sup vdd_lna 0.5
rmix sup vdd_mix 0.5
rif sup vdd_if 0.5
rdet sup vdd_det 0.5
rbias sup vdd_bias 0.5
vvco supply_vco 0 pwl(0 0 50n {vdd})
rvco supply_vco vdd_vco 0.5
rdiv sup vdd_div 0.5
xbias vdd_bias 0 vbn bias

* lo from the lo chain at code 0111
xlochain vdd_vco vdd_div 0 code3 code2 code1 code0 vbn lo_p lo_n lo_div4 lochain
vcode3 code3 0 0
vcode2 code2 0 {vdd}
vcode1 code1 0 {vdd}
vcode0 code0 0 {vdd}

* rf from 50 ohm: -70 dBm to 1 us, then -50 dBm
brf emf 0 v = (time < 1u ? {a70} : {a50}) * sin(2*pi*{frf}*time)
vac emf2 emf dc 0 ac 1
rsrc emf2 rfb 50
* rf_in sits at about 0.25 V, so the board blocks dc
cblock rfb rf_in 100p

xlna vdd_lna 0 rf_in vbn lna_out lna
xmix vdd_mix 0 lna_out lo_p lo_n vbn if_p if_n mixer
xif vdd_if 0 if_p if_n vbn out_p out_n ifamp

* detector with threshold 0001, clock and reset held low
xdet vdd_det 0 out_p out_n vbn threshold3 threshold2 threshold1 threshold0 comp_clk rst_n decision detector
vthreshold3 threshold3 0 0
vthreshold2 threshold2 0 0
vthreshold1 threshold1 0 0
vthreshold0 threshold0 0 {vdd}
rclock comp_clk 0 100
rreset rst_n 0 1k

* switch hold for the s11 run, open during the transient
vholdp holdp xmix.bias_sw dc 0.25
vholdn holdn xmix.bias_sw dc -0.25
rholdp holdp xmix.gate_p 1g
rholdn holdn xmix.gate_n 1g

.control
set num_threads=1
save v(rf_in) v(lna_out) v(if_p) v(if_n) v(out_p) v(out_n) v(lo_p) v(lo_n) v(vvco#branch) v(emf2) v(rfb)
save v(sup) v(vdd_lna) v(vdd_mix) v(vdd_if) v(vdd_det) v(vdd_bias)
tran 50p 1.6u 0 50p

* lo and if frequency
let lo = v(lo_p) - v(lo_n)
meas tran lo_first when lo=0 rise=1 td=0.6u
meas tran lo_last when lo=0 rise=301 td=0.6u
meas tran lo_max max lo from=0.6u to=1u
let f_lo = 300 / (lo_last - lo_first)
let f_if = frf - f_lo
let lo_mhz = f_lo / 1e6
let if_mhz = f_if / 1e6
echo "lo_mhz = $&lo_mhz"
echo "if_mhz = $&if_mhz"
echo "lo_amp_v = $&lo_max"

* amplitudes by a hann-windowed dft over 0.4 us at each level
let vout = v(out_p) - v(out_n)
let vmix = v(if_p) - v(if_n)
let vin = v(rf_in)
let w70 = (time ge 0.6u) * (time le 1u) * (1 - cos(2*pi*(time - 0.6u)/0.4u))
let w50 = (time ge 1.2u) * (time le 1.6u) * (1 - cos(2*pi*(time - 1.2u)/0.4u))
let cif = cos(2*pi*f_if*time)
let sif = sin(2*pi*f_if*time)
let crf = cos(2*pi*frf*time)
let srf = sin(2*pi*frf*time)
let p1 = vout*w70*cif
let p2 = vout*w70*sif
let p3 = vmix*w70*cif
let p4 = vmix*w70*sif
let p5 = vin*w70*crf
let p6 = vin*w70*srf
let p7 = vout*w50*cif
let p8 = vout*w50*sif
let p9 = vmix*w50*cif
let p10 = vmix*w50*sif
let p11 = vin*w50*crf
let p12 = vin*w50*srf
meas tran q1 integ p1 from=0.6u to=1u
meas tran q2 integ p2 from=0.6u to=1u
meas tran q3 integ p3 from=0.6u to=1u
meas tran q4 integ p4 from=0.6u to=1u
meas tran q5 integ p5 from=0.6u to=1u
meas tran q6 integ p6 from=0.6u to=1u
meas tran q7 integ p7 from=1.2u to=1.6u
meas tran q8 integ p8 from=1.2u to=1.6u
meas tran q9 integ p9 from=1.2u to=1.6u
meas tran q10 integ p10 from=1.2u to=1.6u
meas tran q11 integ p11 from=1.2u to=1.6u
meas tran q12 integ p12 from=1.2u to=1.6u
meas tran out_max_70 max vout from=0.6u to=1u
meas tran out_max_50 max vout from=1.2u to=1.6u
meas tran i_vco avg vvco#branch from=0.6u to=1u
let out70 = 5e6 * sqrt(q1^2 + q2^2)
let mix70 = 5e6 * sqrt(q3^2 + q4^2)
let in70 = 5e6 * sqrt(q5^2 + q6^2)
let out50 = 5e6 * sqrt(q7^2 + q8^2)
let mix50 = 5e6 * sqrt(q9^2 + q10^2)
let in50 = 5e6 * sqrt(q11^2 + q12^2)
let gain_mix_70_db = db(mix70 / in70)
let gain_out_70_db = db(out70 / in70)
let gain_mix_50_db = db(mix50 / in50)
let gain_out_50_db = db(out50 / in50)
let i_vco_ma = -1000 * i_vco
echo "gain_rf_to_mixer_db = $&gain_mix_70_db"
echo "gain_rf_to_ifamp_db = $&gain_out_70_db"
echo "gain_rf_to_mixer_50_db = $&gain_mix_50_db"
echo "gain_rf_to_ifamp_50_db = $&gain_out_50_db"
echo "out_if_70_v = $&out70"
echo "out_peak_70_v = $&out_max_70"
echo "out_if_50_v = $&out50"
echo "out_peak_50_v = $&out_max_50"
echo "i_vco_ma = $&i_vco_ma"

* input match with the switches held
alter rholdp 10
alter rholdn 10
op
let i_lna_ma = 2000 * (v(sup) - v(vdd_lna))
let i_mix_ma = 2000 * (v(sup) - v(vdd_mix))
let i_if_ma = 2000 * (v(sup) - v(vdd_if))
let i_det_ma = 2000 * (v(sup) - v(vdd_det))
let i_bias_ma = 2000 * (v(sup) - v(vdd_bias))
echo "i_lna_ma = $&i_lna_ma"
echo "i_mix_ma = $&i_mix_ma"
echo "i_if_ma = $&i_if_ma"
echo "i_det_ma = $&i_det_ma"
echo "i_bias_ma = $&i_bias_ma"
ac lin 1 868.3meg 868.3meg
let i_in = (v(emf2) - v(rfb)) / 50
let z_in = v(rf_in) / i_in
let s11_db = db((z_in - 50) / (z_in + 50))
let z_in_re = real(z_in)
let z_in_im = imag(z_in)
echo "s11_db = $&s11_db"
echo "z_in_re_ohm = $&z_in_re"
echo "z_in_im_ohm = $&z_in_im"
.endc
.end

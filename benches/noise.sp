talwake receiver noise figure estimate, conversion gain and input match
* The receiver is a clocked circuit and ngspice has no periodic noise analysis,
* so nf_db is an estimate: the noise ahead of the transconductor's gate from .noise
* at the signal and the image, and the noise at the IF of the switches, the
* transconductor, the mixer loads and the ifamp from .noise with the switches held
* at one phase, referred to the input by conversion gains taken from a transient.
.include ../spice/lochain.spice
.option method=trap reltol=1e-4
.param frf=868.3meg fimg=841.3meg arf=63.2u
* gain window and the image tone's IF: over 0.5 us the IF tones at 14 and 8 MHz are
* 3 bins apart, where the hann window of one leaks under 1% of it into the other even
* when the lo drifts by 150 kHz after it is measured, and both make whole cycles
.param window=0.5u image_if=8meg
.csparam window={window} image_if={image_if} arf={arf}

vsup sup 0 {vdd}
rlna sup vdd_lna 0.5
rmix sup vdd_mix 0.5
rif sup vdd_if 0.5
rvco sup vdd_vco 0.5
rdiv sup vdd_div 0.5
rbias sup vdd_bias 0.5
xbias vdd_bias 0 vbn bias

* rf from 50 ohm, two tones at -80 dBm: signal and one near the image,
* moved to the measured lo in the control section
vrf emf1 0 dc 0 ac 1 sin(0 {arf} {frf})
vimg emf2 emf1 dc 0 sin(0 {arf} {fimg})
rsrc emf2 rfb 50 noisy=0
* rf_in sits at about 0.25 V, so the board blocks dc
cblock rfb rf_in 100p

xlna vdd_lna 0 rf_in vbn lna_out lna
xmix vdd_mix 0 lna_out lo_p lo_n vbn if_p if_n mixer
xif vdd_if 0 if_p if_n vbn out_p out_n ifamp

* detector with threshold 0001, clock and reset held low
rdet sup vdd_det 0.5
xdet vdd_det 0 out_p out_n vbn threshold3 threshold2 threshold1 threshold0 comp_clk rst_n decision detector
vthreshold3 threshold3 0 0
vthreshold2 threshold2 0 0
vthreshold1 threshold1 0 0
vthreshold0 threshold0 0 {vdd}
rclock comp_clk 0 100
rreset rst_n 0 1k
* with the decision low the bypass switch is open (release_n high), the one solution;
* without this guess newton and gmin stepping missed it at slow_cold and the slow
* transient operating point ran past the bench's time limit
.nodeset v(xdet.release)=0 v(xdet.release_n)={vdd}

* lo from the lo chain at code 0111
xlochain vdd_vco vdd_div 0 code3 code2 code1 code0 vbn lo_p lo_n lo_div4 lochain
vcode3 code3 0 0
vcode2 code2 0 {vdd}
vcode1 code1 0 {vdd}
vcode0 code0 0 {vdd}

* switch hold for .noise: the lo is ac coupled, so the gates are pulled
* through 1 Gohm during the transient and through 10 ohm for .noise
vholdp holdp xmix.bias_sw dc 0.25
vholdn holdn xmix.bias_sw dc -0.25
rholdp holdp xmix.gate_p 1g noisy=0
rholdn holdn xmix.gate_n 1g noisy=0

.control
set num_threads=1

* one transient: it stops after the lo has started, the tones move to the
* measured lo (signal at lo + 14 MHz, image tone at lo - image_if), and it resumes
let stop = 0.3u + window
set stop_value = $&stop
save v(out_p) v(out_n) v(if_p) v(if_n) v(xmix.gate_rf) v(rf_in) v(lo_p) v(lo_n) v(emf1)
stop when time = 0.25u
tran 25p $stop_value 0 25p
let lo = v(lo_p) - v(lo_n)
let lo_first = -1
let lo_last = -1
meas tran lo_first when lo=0 rise=1 td=0.18u
meas tran lo_last when lo=0 rise=51 td=0.18u
if lo_first < 0 or lo_last < 0
  echo "lo_mhz = 0"
  echo "the lo did not start, so there is no noise figure"
  quit
end
let f_lo = 50 / (lo_last - lo_first)
let f_sig = f_lo + 14e6
let f_img = f_lo - image_if
let lo_rises = floor(window * 700e6) + 1
set rises_value = $&lo_rises
let before_stop = stop - 0.05u
set before_stop_value = $&before_stop
set f_lo_value = $&f_lo
set f_sig_value = $&f_sig
set f_img_value = $&f_img
alter @vrf[sin] = [ 0 $&arf $f_sig_value ]
alter @vimg[sin] = [ 0 $&arf $f_img_value ]
resume

* lo again over the window, for the IF
let lo = v(lo_p) - v(lo_n)
let window_first = -1
let window_last = -1
meas tran window_first when lo=0 rise=1 td=0.3u
meas tran window_last when lo=0 rise=$rises_value td=0.3u
let flo = $f_lo_value
if window_first > 0 and window_last > 0
  let flo = ($rises_value - 1) / (window_last - window_first)
end
let lo_mhz = flo / 1e6
echo "lo_mhz = $&lo_mhz"
let lo_amp_start = -1
let lo_amp_end = -1
meas tran lo_amp_start max lo from=0.3u to=0.35u
meas tran lo_amp_end max lo from=$before_stop_value to=$stop_value
echo "lo_amp_v = $&lo_amp_end"
echo "lo_amp_start_v = $&lo_amp_start"

* dft over the window, hann window at rf and at the IF, so that a slow drift of the
* IF output leaks little into the tones
let frf = $f_sig_value
let fimg = $f_img_value
let f_if_sig = frf - flo
let f_if_img = flo - fimg
let hann = 1 - cos(2*pi*(time - 0.3u)/window)
let vout = (v(out_p) - v(out_n)) * hann
let vmix = (v(if_p) - v(if_n)) * hann
let vgate = v(xmix.gate_rf) * hann
let vin = v(rf_in) * hann
let vemf = v(emf1) * hann
let oc = vout * cos(2*pi*f_if_sig*time)
let os = vout * sin(2*pi*f_if_sig*time)
let ic = vout * cos(2*pi*f_if_img*time)
let is = vout * sin(2*pi*f_if_img*time)
let mc = vmix * cos(2*pi*f_if_sig*time)
let ms = vmix * sin(2*pi*f_if_sig*time)
let gc = vgate * cos(2*pi*frf*time)
let gs = vgate * sin(2*pi*frf*time)
let hc = vgate * cos(2*pi*fimg*time)
let hs = vgate * sin(2*pi*fimg*time)
let rc = vin * cos(2*pi*frf*time)
let rs = vin * sin(2*pi*frf*time)
let ec = vemf * cos(2*pi*frf*time)
let es = vemf * sin(2*pi*frf*time)
meas tran oc_i integ oc from=0.3u to=$stop_value
meas tran os_i integ os from=0.3u to=$stop_value
meas tran ic_i integ ic from=0.3u to=$stop_value
meas tran is_i integ is from=0.3u to=$stop_value
meas tran mc_i integ mc from=0.3u to=$stop_value
meas tran ms_i integ ms from=0.3u to=$stop_value
meas tran gc_i integ gc from=0.3u to=$stop_value
meas tran gs_i integ gs from=0.3u to=$stop_value
meas tran hc_i integ hc from=0.3u to=$stop_value
meas tran hs_i integ hs from=0.3u to=$stop_value
meas tran rc_i integ rc from=0.3u to=$stop_value
meas tran rs_i integ rs from=0.3u to=$stop_value
meas tran ec_i integ ec from=0.3u to=$stop_value
meas tran es_i integ es from=0.3u to=$stop_value
let out_sig = sqrt(oc_i^2 + os_i^2)
let out_img = sqrt(ic_i^2 + is_i^2)
let mix_sig = sqrt(mc_i^2 + ms_i^2)
let gate_sig = sqrt(gc_i^2 + gs_i^2)
let gate_img = sqrt(hc_i^2 + hs_i^2)
let in_sig = sqrt(rc_i^2 + rs_i^2)
let emf_sig = sqrt(ec_i^2 + es_i^2)
let g_sig = out_sig / gate_sig
let g_img = out_img / gate_img
let gain_conv_db = db(out_sig / in_sig)
let gain_mixer_db = db(mix_sig / gate_sig)
let gain_gate_db = db(g_sig)
let image_gain_db = db(g_img / g_sig)
echo "gain_conv_db = $&gain_conv_db"
* from the available power of the 50 ohm source, so the input match counts
let gain_available_db = db(out_sig / (emf_sig / 2))
echo "gain_available_db = $&gain_available_db"
echo "gain_mixer_db = $&gain_mixer_db"
echo "gain_gate_to_out_db = $&gain_gate_db"
echo "image_to_signal_db = $&image_gain_db"
set g_sig_value = $&g_sig
set g_img_value = $&g_img
let f_noise_sig = flo + 14e6
let f_noise_img = flo - 14e6
set f_noise_sig_value = $&f_noise_sig
set f_noise_img_value = $&f_noise_img

* switches held from here on; the save list is dropped because it would empty the .noise runs
delete all
alter rholdp 10
alter rholdn 10
* the vco rail is cut for the held-switch operating point: with the oscillator in it the
* bias loops of the lna and mixer sent ngspice to its slow transient operating point at slow_cold
alter rvco 1g
op
echo "gate_p_held_v = $&v(xmix.gate_p)"
echo "gate_n_held_v = $&v(xmix.gate_n)"
let i_lna_ma = 2000 * (v(sup) - v(vdd_lna))
let i_mix_ma = 2000 * (v(sup) - v(vdd_mix))
let i_if_ma = 2000 * (v(sup) - v(vdd_if))
let i_det_ma = 2000 * (v(sup) - v(vdd_det))
echo "i_lna_ma = $&i_lna_ma"
echo "i_mix_ma = $&i_mix_ma"
echo "i_if_ma = $&i_if_ma"
echo "i_det_ma = $&i_det_ma"

* input match
ac lin 1 868.3meg 868.3meg
let i_in = (v(emf2) - v(rfb)) / 50
let z_in = v(rf_in) / i_in
let s11_db = db((z_in - 50) / (z_in + 50))
let z_in_re = real(z_in)
let z_in_im = imag(z_in)
echo "s11_db = $&s11_db"
echo "z_in_re_ohm = $&z_in_re"
echo "z_in_im_ohm = $&z_in_im"

* source to gate transfer at the signal and the image
ac lin 1 $f_noise_sig_value $f_noise_sig_value
let h_sig = mag(v(xmix.gate_rf))
set h_sig_value = $&h_sig
ac lin 1 $f_noise_img_value $f_noise_img_value
let h_img = mag(v(xmix.gate_rf))
set h_img_value = $&h_img

* noise of everything ahead of the transconductor gate, at rf
noise v(xmix.gate_rf) vrf lin 1 $f_noise_sig_value $f_noise_sig_value 1
let n_gate_sig = onoise_spectrum^2
set n_gate_sig_value = $&n_gate_sig
noise v(xmix.gate_rf) vrf lin 1 $f_noise_img_value $f_noise_img_value 1
let n_gate_img = onoise_spectrum^2
set n_gate_img_value = $&n_gate_img

* held-switch noise of the mixer core, its loads and the ifamp, at the IF
* the tail, the gate bias network, the bias cell and the lna are left out here:
* the real mixer commutates their noise at the IF away, and ahead of the gate
* they are counted at rf above
noise v(out_p,out_n) vrf lin 1 14meg 14meg 1
let n_back = onoise_n.xmix.xm1.nsg13_lv_nmos^2 + onoise_n.xmix.xm2.nsg13_lv_nmos^2
let n_back = n_back + onoise_n.xmix.xm3.nsg13_lv_nmos^2
let n_back = n_back + onoise_n.xmix.xr7.nr1^2 + onoise_n.xmix.xr8.nr1^2
let n_back = n_back + onoise_n.xif.xm1.nsg13_lv_nmos^2 + onoise_n.xif.xm2.nsg13_lv_nmos^2
let n_back = n_back + onoise_n.xif.xm3.nsg13_lv_nmos^2 + onoise_n.xif.xm4.nsg13_lv_nmos^2
let n_back = n_back + onoise_n.xif.xm5.nsg13_lv_nmos^2 + onoise_n.xif.xm6.nsg13_lv_nmos^2
let n_back = n_back + onoise_n.xif.xm7.nsg13_lv_nmos^2 + onoise_n.xif.xm8.nsg13_lv_nmos^2
let n_back = n_back + onoise_n.xif.xm9.nsg13_lv_nmos^2 + onoise_n.xif.xm10.nsg13_lv_nmos^2
let n_back = n_back + onoise_n.xif.xm11.nsg13_lv_nmos^2 + onoise_n.xif.xm12.nsg13_lv_nmos^2
let n_back = n_back + onoise_n.xif.xr1.nr1^2 + onoise_n.xif.xr2.nr1^2 + onoise_n.xif.xr3.nr1^2
let n_back = n_back + onoise_n.xif.xr4.nr1^2 + onoise_n.xif.xr5.nr1^2 + onoise_n.xif.xr6.nr1^2
let n_back = n_back + onoise_n.xif.xr7.nr1^2 + onoise_n.xif.xr8.nr1^2 + onoise_n.xif.xr9.nr1^2
let n_back = n_back + onoise_n.xif.xr10.nr1^2 + onoise_n.xif.xr11.nr1^2 + onoise_n.xif.xr12.nr1^2
let n_back = n_back + onoise_n.xif.xr13.nr1^2 + onoise_n.xif.xr14.nr1^2
let n_held = onoise_spectrum^2
let load_noise_nv = onoise_n.xmix.xr7.nr1 * 1e9
echo "mixer_load_noise_nv_rthz = $&load_noise_nv"

* source noise at 290 K, in the signal and the image band
let s_source = 4 * 1.380649e-23 * 290 * 50
let g2_sig = $g_sig_value^2
let g2_img = $g_img_value^2
let n_src_sig = g2_sig * s_source * $h_sig_value^2
let n_src_img = g2_img * s_source * $h_img_value^2
let n_front = g2_sig * $n_gate_sig_value + g2_img * $n_gate_img_value
let n_total = n_src_sig + n_src_img + n_front + n_back
let nf_db = 10 * log10(n_total / n_src_sig)
let noise_rf_share = (n_src_sig + n_src_img + n_front) / n_total
let noise_image_share = (n_src_img + g2_img * $n_gate_img_value) / n_total
let noise_back_share = n_back / n_total
let held_back_fraction = n_back / n_held
echo "nf_db = $&nf_db"
echo "noise_rf_share = $&noise_rf_share"
echo "noise_image_share = $&noise_image_share"
echo "noise_back_share = $&noise_back_share"
echo "held_back_fraction = $&held_back_fraction"
let out_noise_nv = sqrt(n_total) * 1e9
echo "out_noise_nv_rthz = $&out_noise_nv"
.endc
.end

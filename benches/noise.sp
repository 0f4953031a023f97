talwake receiver noise figure estimate
* The receiver is a clocked circuit and ngspice has no periodic noise analysis,
* so nf_db is an estimate: .noise with the mixer switches held at one phase,
* referred to the input by conversion gains taken from a transient.
.option method=gear reltol=1e-4
.param flo=854.3meg frf=868.3meg fimg=841.3meg arf=63.2u
.csparam flo={flo} frf={frf} fimg={fimg}

vsup sup 0 {vdd}
rlna sup vdd_lna 0.5
rmix sup vdd_mix 0.5
rif sup vdd_if 0.5
rbias sup vdd_bias 0.5
xbias vdd_bias 0 vbn bias

* rf from 50 ohm, two tones at -80 dBm: signal and one near the image
* (the image tone sits 1 MHz above 840.3 MHz so that its IF can be told apart)
vrf emf1 0 dc 0 ac 1 sin(0 {arf} {frf})
vimg emf2 emf1 dc 0 sin(0 {arf} {fimg})
rsrc emf2 rfb 50 noisy=0
* rf_in sits at about 0.25 V, so the board blocks dc
cblock rfb rf_in 100p

xlna vdd_lna 0 rf_in vbn lna_out lna
xmix vdd_mix 0 lna_out lo_p lo_n vbn if_p if_n mixer
xif vdd_if 0 if_p if_n vbn out_p out_n ifamp

* detector with threshold 0010, clock and reset held low
rdet sup vdd_det 0.5
xdet vdd_det 0 out_p out_n vbn threshold3 threshold2 threshold1 threshold0 comp_clk rst_n decision detector
vthreshold3 threshold3 0 0
vthreshold2 threshold2 0 0
vthreshold1 threshold1 0 {vdd}
vthreshold0 threshold0 0 0
rclock comp_clk 0 100
rreset rst_n 0 1k

* bench lo in place of the tank: 0.3 V peak per side through half the tank's 537 ohm
vlop lop 0 dc 0.6 sin(0.6 0.3 {flo})
vlon lon 0 dc 0.6 sin(0.6 0.3 {flo} 0 0 180)
rlop lop lo_p 270
rlon lon lo_n 270
xlop lo_p 0 cparasitic c=30f
xlon lo_n 0 cparasitic c=30f

* switch hold for .noise: the lo is ac coupled, so the gates are pulled
* through 1 Gohm during the transient and through 10 ohm for .noise
vholdp holdp xmix.bias_sw dc 0.25
vholdn holdn xmix.bias_sw dc -0.25
rholdp holdp xmix.gate_p 1g noisy=0
rholdn holdn xmix.gate_n 1g noisy=0

.control
set num_threads=1

* conversion gains from a transient, hann window over the last 1 us
save v(out_p) v(out_n) v(if_p) v(if_n) v(xmix.gate_rf) v(rf_in)
tran 25p 1.2u 0 25p
let hann = 1 - cos(2*pi*(time - 0.2u)/1u)
let vout = (v(out_p) - v(out_n)) * hann
let vmix = (v(if_p) - v(if_n)) * hann
let vgate = v(xmix.gate_rf) * hann
let vin = v(rf_in) * hann
let oc = vout * cos(2*pi*(frf-flo)*time)
let os = vout * sin(2*pi*(frf-flo)*time)
let ic = vout * cos(2*pi*(flo-fimg)*time)
let is = vout * sin(2*pi*(flo-fimg)*time)
let mc = vmix * cos(2*pi*(frf-flo)*time)
let ms = vmix * sin(2*pi*(frf-flo)*time)
let gc = vgate * cos(2*pi*frf*time)
let gs = vgate * sin(2*pi*frf*time)
let hc = vgate * cos(2*pi*fimg*time)
let hs = vgate * sin(2*pi*fimg*time)
let rc = vin * cos(2*pi*frf*time)
let rs = vin * sin(2*pi*frf*time)
meas tran oc_i integ oc from=0.2u to=1.2u
meas tran os_i integ os from=0.2u to=1.2u
meas tran ic_i integ ic from=0.2u to=1.2u
meas tran is_i integ is from=0.2u to=1.2u
meas tran mc_i integ mc from=0.2u to=1.2u
meas tran ms_i integ ms from=0.2u to=1.2u
meas tran gc_i integ gc from=0.2u to=1.2u
meas tran gs_i integ gs from=0.2u to=1.2u
meas tran hc_i integ hc from=0.2u to=1.2u
meas tran hs_i integ hs from=0.2u to=1.2u
meas tran rc_i integ rc from=0.2u to=1.2u
meas tran rs_i integ rs from=0.2u to=1.2u
let out_sig = sqrt(oc_i^2 + os_i^2)
let out_img = sqrt(ic_i^2 + is_i^2)
let mix_sig = sqrt(mc_i^2 + ms_i^2)
let gate_sig = sqrt(gc_i^2 + gs_i^2)
let gate_img = sqrt(hc_i^2 + hs_i^2)
let in_sig = sqrt(rc_i^2 + rs_i^2)
let g_sig = out_sig / gate_sig
let g_img = out_img / gate_img
let gain_conv_db = db(out_sig / in_sig)
let gain_mixer_db = db(mix_sig / gate_sig)
let gain_gate_db = db(g_sig)
let image_gain_db = db(g_img / g_sig)
echo "gain_conv_db = $&gain_conv_db"
echo "gain_mixer_db = $&gain_mixer_db"
echo "gain_gate_to_out_db = $&gain_gate_db"
echo "image_to_signal_db = $&image_gain_db"
set g_sig_value = $&g_sig
set g_img_value = $&g_img

* switches held from here on; the save list is dropped because it would empty the .noise runs
delete all
alter rholdp 10
alter rholdn 10
op
echo "gate_p_held_v = $&v(xmix.gate_p)"
echo "gate_n_held_v = $&v(xmix.gate_n)"

* source to gate transfer at the signal and the image
ac lin 1 868.3meg 868.3meg
let h_sig = mag(v(xmix.gate_rf))
set h_sig_value = $&h_sig
ac lin 1 840.3meg 840.3meg
let h_img = mag(v(xmix.gate_rf))
set h_img_value = $&h_img

* noise of everything ahead of the transconductor gate, at rf
noise v(xmix.gate_rf) vrf lin 1 868.3meg 868.3meg 1
let n_gate_sig = onoise_spectrum^2
set n_gate_sig_value = $&n_gate_sig
noise v(xmix.gate_rf) vrf lin 1 840.3meg 840.3meg 1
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

talwake ifamp passband and offset loop margin
.option method=gear reltol=1e-4

vsup sup 0 {vdd}
rsup sup vdd_if 0.5
rbias sup vdd_bias 0.5
xbias vdd_bias 0 vbn bias

* source with the mixer's output impedance: its load resistors and ripple capacitor
rmix sup vdd_mix 0.5
vinp srcp vdd_mix dc 0 ac 0.5
vinn srcn vdd_mix dc 0 ac 0.5 180
xsrcp srcp in_p 0 rppd w=1e-6 l=5.6e-6 m=1 b=0
xsrcn srcn in_n 0 rppd w=1e-6 l=5.6e-6 m=1 b=0
xcmix in_p in_n cap_cmim w=19u l=19u m=1

xif vdd_if 0 in_p in_n vbn out_p out_n ifamp

* detector with threshold 0001, clock and reset held low
rdet sup vdd_det 0.5
xdet vdd_det 0 out_p out_n vbn threshold3 threshold2 threshold1 threshold0 comp_clk rst_n decision detector
vthreshold3 threshold3 0 0
vthreshold2 threshold2 0 0
vthreshold1 threshold1 0 0
vthreshold0 threshold0 0 {vdd}
rclock comp_clk 0 100
rreset rst_n 0 1k

* return-ratio probes: differential currents into the third stage output
* (offset loop) and into the output (local loop over stages 3 and 4)
iprobe xif.s3n xif.s3p dc 0 ac 0
ilocal out_n out_p dc 0 ac 0

.control
set num_threads=1
op
let vcm_out = (v(out_p) + v(out_n))/2
let i_if = 2000 * (v(sup) - v(vdd_if))
echo "out_cm_v = $&vcm_out"

ac dec 50 100k 1g
let gdb = db(v(out_p) - v(out_n))
wrdata ifamp_response.txt gdb
meas ac gain_db max gdb
let gdb3 = gdb - gain_db + 3
meas ac f_low when gdb3=0 rise=1
meas ac f_high when gdb3=0 fall=1
let f_low_mhz = f_low / 1e6
let f_high_mhz = f_high / 1e6
echo "gain_db = $&gain_db"
echo "f_low_mhz = $&f_low_mhz"
echo "f_high_mhz = $&f_high_mhz"
let forward = (v(xif.s3p) - v(xif.s3n)) / (v(xif.g1p) - v(xif.g1n))
let forward_local = (v(out_p) - v(out_n)) / (v(xif.s2p) - v(xif.s2n))

alter @vinp[acmag]=0
alter @vinn[acmag]=0
alter @iprobe[acmag]=1e-6
ac dec 50 100k 1g
let beta = -(v(xif.g1p) - v(xif.g1n)) / (v(xif.s3p) - v(xif.s3n))
let loop = ac1.forward * beta
let loop_db = db(loop)
let loop_ph = 180/pi * cph(loop)
meas ac f_unity when loop_db=0 fall=1
meas ac ph_unity find loop_ph at=f_unity
let loop_dc = mag(loop[0])
let loop_pm_deg = 180 + ph_unity
let f_unity_mhz = f_unity / 1e6
echo "loop_pm_deg = $&loop_pm_deg"
echo "loop_unity_mhz = $&f_unity_mhz"
echo "loop_dc_gain = $&loop_dc"

alter @iprobe[acmag]=0
alter @ilocal[acmag]=1e-6
ac dec 50 100k 1g
let beta_local = -(v(xif.s2p) - v(xif.s2n)) / (v(out_p) - v(out_n))
let local = ac1.forward_local * beta_local
let local_max = vecmax(mag(local))
echo "local_loop_max = $&local_max"
if local_max > 1
  let local_db = db(local)
  let local_ph = 180/pi * cph(local)
  meas ac f_local when local_db=0 fall=1
  meas ac ph_local find local_ph at=f_local
  let local_pm_deg = 180 + ph_local
  echo "local_pm_deg = $&local_pm_deg"
end

alter @vinp[acmag]=0.5
alter @vinn[acmag]=0.5
alter @ilocal[acmag]=0
ac lin 4000 10k 200meg
let power = mag(v(out_p) - v(out_n))^2
let nbw_mhz = mean(power) / vecmax(power) * 200
echo "nbw_mhz = $&nbw_mhz"
echo "i_if_ma = $&op1.i_if"
.endc
.end

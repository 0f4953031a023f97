array: vco codes with coil, divider, mixer lo port and bias
.include ../spice/lochain.spice

* rails switched on at 0 with a 50 ns ramp
vvco supply_vco 0 pwl(0 0 50n {vdd})
vdiv supply_div 0 pwl(0 0 50n {vdd})
vmix supply_mix 0 pwl(0 0 50n {vdd})
vbias supply_bias 0 pwl(0 0 50n {vdd})
rvco supply_vco vdd_vco 0.5
rdiv supply_div vdd_div 0.5
rmix supply_mix vdd_mix 0.5
rbias supply_bias vdd_bias 0.5

xbias vdd_bias 0 vbn bias

* the varactor well is held at vss, because above about 60 C the kit's well
* diode gives a nan capacitance once the well is 0.2 v above the substrate

xlochain vdd_vco vdd_div 0 code3 code2 code1 code0 vbn lo_p lo_n lo_div4 lochain

* mixer lo port, rf held by a copy of the lna load
xmixer vdd_mix 0 rf lo_p lo_n vbn if_p if_n mixer
xrf vdd_mix rf 0 rppd w=4u l=5.8u m=1 b=0
xrfwire rf 0 cparasitic c=20f

* codes 0 to 15, one every 80 ns from 250 ns
vcode0 code0 0 pwl(0 0 330n 0 330.1n {vdd} 410n {vdd} 410.1n 0 490n 0 490.1n {vdd} 570n {vdd} 570.1n 0 650n 0 650.1n {vdd} 730n {vdd} 730.1n 0 810n 0 810.1n {vdd} 890n {vdd} 890.1n 0 970n 0 970.1n {vdd} 1050n {vdd} 1050.1n 0 1130n 0 1130.1n {vdd} 1210n {vdd} 1210.1n 0 1290n 0 1290.1n {vdd} 1370n {vdd} 1370.1n 0 1450n 0 1450.1n {vdd})
vcode1 code1 0 pwl(0 0 410n 0 410.1n {vdd} 570n {vdd} 570.1n 0 730n 0 730.1n {vdd} 890n {vdd} 890.1n 0 1050n 0 1050.1n {vdd} 1210n {vdd} 1210.1n 0 1370n 0 1370.1n {vdd})
vcode2 code2 0 pwl(0 0 570n 0 570.1n {vdd} 890n {vdd} 890.1n 0 1210n 0 1210.1n {vdd})
vcode3 code3 0 pwl(0 0 890n 0 890.1n {vdd})

* a longer step makes the simulated lo several mhz low
* reltol 1e-3 moves the lo by under 0.1 MHz (note 'Tolerance of the lo chain runs')
.option method=trap reltol=1e-3

.control
set num_threads=1
save lo_p lo_n lo_div4 vdd_div vvco#branch vdiv#branch vmix#branch vbias#branch
tran 25p 1530n 0 25p
let lo = v(lo_p) - v(lo_n)
let failures = 0

* per code, 35 ns to settle and 22 lo periods
let f = vector(16)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let start = 250e-9 + $k * 80e-9 + 35e-9
  let first = -1
  let last = -1
  meas tran first when lo=0 rise=1 td=$&start
  meas tran last when lo=0 rise=23 td=$&start
  if first < 0 or last < 0 or last > start + 45e-9
    let failures = failures + 1
  else
    let f[$k] = 22 / (last - first) / 1e6
  end
end

* lo_div4 at codes 0 and 15, 5 periods
let rail = -1
meas tran rail avg v(vdd_div) from=285n to=330n
let half = rail / 2
let start = 250e-9 + 35e-9
let div_first = -1
let div_last = -1
meas tran div_first when v(lo_div4)=$&half rise=1 td=$&start
meas tran div_last when v(lo_div4)=$&half rise=6 td=$&start
let div_low = 0
if div_first > 0 and div_last > 0
  let div_low = 5 / (div_last - div_first) / 1e6
end
let start = 250e-9 + 15 * 80e-9 + 35e-9
let div_first = -1
let div_last = -1
meas tran div_first when v(lo_div4)=$&half rise=1 td=$&start
meas tran div_last when v(lo_div4)=$&half rise=6 td=$&start
let div_high = 0
if div_first > 0 and div_last > 0
  let div_high = 5 / (div_last - div_first) / 1e6
end

* amplitude at codes 0 and 15, start-up to 90% of the code 0 amplitude
let amp_low = -1
let amp_high = -1
meas tran amp_low max lo from=285n to=330n
meas tran amp_high max lo from=1485n to=1530n
let t_start = -1
let level = 0.9 * amp_low
meas tran t_start when lo=level rise=1

* rail currents at code 0
let i_vco = -1
let i_div = -1
let i_mix = -1
let i_bias = -1
meas tran i_vco avg vvco#branch from=285n to=330n
meas tran i_div avg vdiv#branch from=285n to=330n
meas tran i_mix avg vmix#branch from=285n to=330n
meas tran i_bias avg vbias#branch from=285n to=330n

if failures = 0
  let f_low = f[0]
  let f_high = f[0]
  let step_max = 0
  let monotonic = 1
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let fk = f[$k]
    set name = f_code{$k}_mhz
    echo "$name = $&fk"
    if fk < f_low
      let f_low = fk
    end
    if fk > f_high
      let f_high = fk
    end
  end
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let step = f[$k - 1] - f[$k]
    if step <= 0
      let monotonic = 0
    end
    if abs(step) > step_max
      let step_max = abs(step)
    end
  end
  echo "f_low_mhz = $&f_low"
  echo "f_high_mhz = $&f_high"
  echo "step_max_mhz = $&step_max"
  echo "monotonic = $&monotonic"
  let div_ok = 0
  if div_low > 0 and div_high > 0
    if abs(div_low * 4 / f[0] - 1) < 0.01 and abs(div_high * 4 / f[15] - 1) < 0.01
      let div_ok = 1
    end
  end
  echo "div_ok = $&div_ok"
  echo "div_code0_mhz = $&div_low"
  echo "div_code15_mhz = $&div_high"
else
  echo "codes not measured: $&failures"
end
if amp_low > 0 and amp_high > 0
  let amp = 1000 * min(amp_low, amp_high)
  echo "amp_mv = $&amp"
end
if t_start > 0
  let t_start_us = t_start * 1e6
  echo "t_start_us = $&t_start_us"
end
let i_vco_ma = -1000 * i_vco
let i_div_ma = -1000 * i_div
let i_mix_ma = -1000 * i_mix
let i_bias_ma = -1000 * i_bias
echo "i_vco_ma = $&i_vco_ma"
echo "i_div_ma = $&i_div_ma"
echo "i_mix_ma = $&i_mix_ma"
echo "i_bias_ma = $&i_bias_ma"
.endc
.end

vco: drawn core alone, codes with coil, next-stage loads and mirrored bias
.include ../spice/coil.spice

* rails switched on at 0 with a 50 ns ramp
vvco supply_vco 0 pwl(0 0 50n {vdd})
rvco supply_vco vdd_vco 0.5 $ header and rail, as in the array bench

xvco vdd_vco 0 lo_p lo_n code3 code2 code1 code0 vbn vco
xcoil lo_p lo_n coil

* next stages, per side at 854.3 MHz from schematic ac runs of their lo ports:
* divider 23.9 to 24.3 fF, mixer 48.7 to 49.8 fF over the three corners
xdiv_p lo_p 0 cap_cmim w=3.75u l=3.75u m=1 $ 24 fF at 1.5 fF/um2 and 0.19 fF/um
xdiv_n lo_n 0 cap_cmim w=3.75u l=3.75u m=1 $ 24 fF
xmix_p lo_p 0 cap_cmim w=5.47u l=5.47u m=1 $ 49 fF
xmix_n lo_n 0 cap_cmim w=5.47u l=5.47u m=1 $ 49 fF

* unit current of the bias cell, 6.1, 9.9 and 15.8 uA at slow_cold, tt and
* fast_hot, fitted in temperature because the corners pair process with it
bunit vdd_vco vbn i = 1e-6 * (8.2277 + 0.058413 * temper + 1.30515e-4 * temper * temper)
xmirror vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1 $ one tail unit, so MT carries 150 units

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
save lo_p lo_n vvco#branch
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

* amplitude at codes 0 and 15, core current at code 0
let amp_low = -1
let amp_high = -1
meas tran amp_low max lo from=285n to=330n
meas tran amp_high max lo from=1485n to=1530n
let i_vco = -1
meas tran i_vco avg vvco#branch from=285n to=330n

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
else
  echo "codes not measured: $&failures"
end
if amp_low > 0 and amp_high > 0
  let amp = 1000 * min(amp_low, amp_high)
  echo "amp_mv = $&amp"
end
let i_vco_ma = -1000 * i_vco
echo "i_vco_ma = $&i_vco_ma"
.endc
.end

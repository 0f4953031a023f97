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

* codes 0 to 15, one every 55 ns from 250 ns
vcode0 code0 0 pwl(0 0 305n 0 305.1n {vdd} 360n {vdd} 360.1n 0 415n 0 415.1n {vdd} 470n {vdd} 470.1n 0 525n 0 525.1n {vdd} 580n {vdd} 580.1n 0 635n 0 635.1n {vdd} 690n {vdd} 690.1n 0 745n 0 745.1n {vdd} 800n {vdd} 800.1n 0 855n 0 855.1n {vdd} 910n {vdd} 910.1n 0 965n 0 965.1n {vdd} 1020n {vdd} 1020.1n 0 1075n 0 1075.1n {vdd})
vcode1 code1 0 pwl(0 0 360n 0 360.1n {vdd} 470n {vdd} 470.1n 0 580n 0 580.1n {vdd} 690n {vdd} 690.1n 0 800n 0 800.1n {vdd} 910n {vdd} 910.1n 0 1020n 0 1020.1n {vdd})
vcode2 code2 0 pwl(0 0 470n 0 470.1n {vdd} 690n {vdd} 690.1n 0 910n 0 910.1n {vdd})
vcode3 code3 0 pwl(0 0 690n 0 690.1n {vdd})

* a longer step makes the simulated lo several mhz low
.option method=trap reltol=1e-4

.control
set num_threads=1
save lo_p lo_n vvco#branch
* the run ends 15 ns after the last code, so that its periods fit at the lowest lo
tran 25p 1145n 0 25p
let lo = v(lo_p) - v(lo_n)
let failures = 0

* per code, 25 ns to settle and 22 lo periods
let f = vector(16)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let start = 250e-9 + $k * 55e-9 + 25e-9
  let first = -1
  let last = -1
  meas tran first when lo=0 rise=1 td=$&start
  meas tran last when lo=0 rise=23 td=$&start
  if first < 0 or last < 0 or last > start + 30e-9
    let failures = failures + 1
  else
    let f[$k] = 22 / (last - first) / 1e6
  end
end

* amplitude at codes 0 and 15, core current at code 0
let amp_low = -1
let amp_high = -1
meas tran amp_low max lo from=275n to=305n
meas tran amp_high max lo from=1100n to=1130n
let i_vco = -1
meas tran i_vco avg vvco#branch from=275n to=305n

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

talwake divider: lo_div4 against the lo at codes 0 and 15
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
xlochain vdd_vco vdd_div 0 code3 code2 code1 code0 vbn lo_p lo_n lo_div4 lochain

* mixer lo port, rf held by a copy of the lna load
xmixer vdd_mix 0 rf lo_p lo_n vbn if_p if_n mixer
xrf vdd_mix rf 0 rppd w=4u l=5.8u m=1 b=0
xrfwire rf 0 cparasitic c=20f

* controller input
xload_n counter lo_div4 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xload_p counter lo_div4 vdd_div vdd_div sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* code 0, then code 15 from 330 ns
vcode code_source 0 pwl(0 0 330n 0 331n {vdd})
rcode3 code_source code3 1k
rcode2 code_source code2 1k
rcode1 code_source code1 1k
rcode0 code_source code0 1k

* the array bench step, so that the lo swing matches it
.option method=trap reltol=1e-4

.control
set num_threads=1
save lo_p lo_n lo_div4 vdd_div
tran 25p 410n 0 25p
let lo = v(lo_p) - v(lo_n)
let rail = -1
meas tran rail avg v(vdd_div) from=285n to=330n
let half = rail / 2

* 20 lo periods against 4 output periods, 35 ns after each code change
let div_ok = 1
foreach code 0 15
  let start = 285e-9
  if $code = 15
    let start = 365e-9
  end
  let stop = start + 45e-9
  let lo_first = -1
  let lo_last = -1
  let div_first = -1
  let div_last = -1
  meas tran lo_first when lo=0 rise=1 td=$&start
  meas tran lo_last when lo=0 rise=21 td=$&start
  meas tran div_first when v(lo_div4)=$&half rise=1 td=$&start
  meas tran div_last when v(lo_div4)=$&half rise=5 td=$&start
  meas tran amp max lo from=$&start to=$&stop
  meas tran out_high max v(lo_div4) from=$&start to=$&stop
  meas tran out_low min v(lo_div4) from=$&start to=$&stop
  let ratio = 0
  if lo_first > 0 and lo_last > 0 and div_first > 0 and div_last > 0
    if lo_last < stop and div_last < stop
      let ratio = (20 / (lo_last - lo_first)) / (4 / (div_last - div_first))
    end
  end
  let swing = (out_high gt 0.9 * rail) * (out_low lt 0.1 * rail)
  let good = (abs(ratio / 4 - 1) lt 0.01) * swing
  let div_ok = div_ok * good
  let f_lo = 0
  if lo_first > 0 and lo_last > 0
    let f_lo = 20 / (lo_last - lo_first) / 1e6
  end
  let amp_mv = amp * 1e3
  set name = lo_code{$code}_mhz
  echo "$name = $&f_lo"
  set name = ratio_code{$code}
  echo "$name = $&ratio"
  set name = amp_code{$code}_mv
  echo "$name = $&amp_mv"
  set name = div_code{$code}_ok
  echo "$name = $&good"
end
echo "div_ok = $&div_ok"
.endc
.end

talwake power: header drop, sleep current, rail rise and rst_n timing

* supply and enable
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
venable enable_source 0 pwl(0 0 1u 0 1.001u {vdd} 2.5u {vdd} 2.501u 0 2.6u 0 2.601u {vdd})
renable enable_source enable 100

* controller outputs, ready_d and code_d3 held high to load the clamps
vready ready_d 0 {vdd}
vmark mark_d 0 0
vcode3 code_d3 0 {vdd}
vcode2 code_d2 0 0
vcode1 code_d1 0 0
vcode0 code_d0 0 0

xpower vdd 0 enable vdd_lna vdd_mix vdd_vco vdd_div vdd_if vdd_det vdd_bias vdd_dig rst_n
+ ready_d mark_d code_d3 code_d2 code_d1 code_d0 ready mark code3 code2 code1 code0 power

* rail loads, each drawing its block's current at 1.2 V
vmeter_lna vdd_lna load_lna 0
xload_lna load_lna 0 0 rppd w=10e-6 l=28.8e-6 m=1 b=0
vmeter_mix vdd_mix load_mix 0
xload_mix load_mix 0 0 rppd w=10e-6 l=92e-6 m=1 b=0
vmeter_vco vdd_vco load_vco 0
xload_vco load_vco 0 0 rppd w=10e-6 l=30.8e-6 m=1 b=0
vmeter_div vdd_div load_div 0
xload_div load_div 0 0 rppd w=10e-6 l=38.5e-6 m=1 b=0
vmeter_if vdd_if load_if 0
xload_if load_if 0 0 rppd w=10e-6 l=57.7e-6 m=1 b=0
vmeter_det vdd_det load_det 0
xload_det load_det 0 0 rppd w=2e-6 l=46e-6 m=1 b=0
vmeter_bias vdd_bias load_bias 0
xload_bias load_bias 0 0 rppd w=2e-6 l=46e-6 m=1 b=0
vmeter_dig vdd_dig load_dig 0
xload_dig load_dig 0 0 rppd w=1e-6 l=57.7e-6 m=1 b=0

* pin loads, one gate each: ready and mark on the always-on supply, the codes on the vco's array drivers
xgate_ready_n gate_ready ready 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xgate_ready_p gate_ready ready vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xgate_mark_n gate_mark mark 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xgate_mark_p gate_mark mark vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xgate_code3_n gate_code3 code3 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xgate_code3_p gate_code3 code3 vdd_vco vdd_vco sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xgate_code2_n gate_code2 code2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xgate_code2_p gate_code2 code2 vdd_vco vdd_vco sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xgate_code1_n gate_code1 code1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xgate_code1_p gate_code1 code1 vdd_vco vdd_vco sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xgate_code0_n gate_code0 code0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xgate_code0_p gate_code0 code0 vdd_vco vdd_vco sg13_lv_pmos w=2u l=0.13u ng=1 m=1

.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(vdd) v(enable) v(rst_n) v(code3) v(ready) i(vsupply) v(vdd_lna) v(vdd_mix) v(vdd_vco) v(vdd_div)
+ v(vdd_if) v(vdd_det) v(vdd_bias) v(vdd_dig) i(vmeter_lna) i(vmeter_mix) i(vmeter_vco) i(vmeter_div)
+ i(vmeter_if) i(vmeter_det) i(vmeter_bias) i(vmeter_dig)
tran 0.2n 3.2u 0 0.5n
let supply = vecmax(v(vdd))
let t_enable = 1.0005e-6
let t_pulse = 2.5005e-6
let block_lna = 1.6m
let block_mix = 0.5m
let block_vco = 1.5m
let block_div = 1.2m
let block_if = 0.8m
let block_det = 0.2m
let block_bias = 0.2m
let block_dig = 80u

* sleep current, settled with enable low
meas tran leak_a avg i(vsupply) from=0.6u to=1u
let leak_ua = -leak_a*1e6
echo "leak_ua = $&leak_ua"

* header drop at the block's current, listening
let drop_max_mv = 0
let rise_max_ns = 0
let up_max_ns = 0
foreach rail lna mix vco div if det bias dig
  meas tran rail_v avg v(vdd_$rail) from=2.3u to=2.45u
  meas tran rail_top avg v(vdd) from=2.3u to=2.45u
  meas tran rail_i avg i(vmeter_$rail) from=2.3u to=2.45u
  let block = block_$rail
  let drop = (rail_top - rail_v)*1e3*block/rail_i
  echo "drop_mv_$rail = $&drop"
  if drop > drop_max_mv
    let drop_max_mv = drop
  end
  let low = time + 1*(v(vdd_$rail) lt 0.1*rail_v) + 1*(time lt t_enable)
  let high = time + 1*(v(vdd_$rail) lt 0.9*rail_v) + 1*(time lt t_enable)
  let rise = (vecmin(high) - vecmin(low))*1e9
  let up = (vecmin(high) - t_enable)*1e9
  echo "up_ns_$rail = $&up"
  if rise > rise_max_ns
    let rise_max_ns = rise
  end
  if up > up_max_ns
    let up_max_ns = up
  end
end
echo "drop_max_mv = $&drop_max_mv"
echo "rail_rise_ns = $&rise_max_ns"
echo "rail_up_ns = $&up_max_ns"

* rst_n held low asleep, then released after vdd_dig
let asleep = (time gt 0.1u) * (time lt t_enable)
let rst_asleep = vecmax(v(rst_n)*asleep)
let clamp_asleep = vecmax(v(code3)*asleep)
let clamp_mv = clamp_asleep*1e3
echo "clamp_mv = $&clamp_mv"
let released = time + 1*(v(rst_n) lt 0.5*supply) + 1*(time lt t_enable)
let t_rst_ns = (vecmin(released) - t_enable)*1e9
echo "t_rst_ns = $&t_rst_ns"
let dig_at_release = vecmin(v(vdd_dig) + 10*(v(rst_n) lt 0.5*supply) + 10*(time lt t_enable))
let rst_dig_v = dig_at_release
echo "rst_dig_v = $&rst_dig_v"

* short enable-low pulse while listening
let after = (time gt t_pulse + 5n) * (time lt t_pulse + 95n)
let rst_in_pulse = vecmax(v(rst_n)*after)
let pulse = (time gt t_pulse) * (time lt t_pulse + 100n)
let dig_in_pulse = vecmin(v(vdd_dig) + 10*(1 - pulse))
let fall = time + 1*(v(rst_n) gt 0.5*supply) + 1*(time lt t_pulse)
let rst_fall_ns = (vecmin(fall) - t_pulse)*1e9
echo "rst_fall_ns = $&rst_fall_ns"
echo "dig_in_pulse_v = $&dig_in_pulse"
let rst_on_pulse = (rst_in_pulse lt 0.1*supply) * (rst_asleep lt 0.1*supply) * (dig_in_pulse gt 0.5*supply)
echo "rst_on_pulse = $&rst_on_pulse"
.endc
.end

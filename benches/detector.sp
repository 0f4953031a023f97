talwake detector: 101 pattern at a large and at the -70 dBm level, then a slow ramp for the trip level

* supplies and bias
vsupply supply 0 {vdd}
vbias_supply bias_supply 0 {vdd}
rsupply supply vdd_det 0.5
rbias_supply bias_supply vdd_bias 0.5
xbias vdd_bias 0 vbn bias

* ifamp stand-in: 14 mhz bursts at 1 mb/s through 2 kohm a side
* envelope volts are differential peak volts
venvelope envelope 0 pwl(0 0
+ 1u 0 1.01u 0.8 2u 0.8 2.01u 0 3u 0 3.01u 0.8 4u 0.8 4.01u 0
+ 6u 0 6.01u 0.35 7u 0.35 7.01u 0 8u 0 8.01u 0.35 9u 0.35 9.01u 0
+ 10u 0 26u 0.32)
bsource_p source_p 0 v = 0.8 + 0.5*v(envelope)*sin(2*3.14159265*14e6*time)
bsource_n source_n 0 v = 0.8 - 0.5*v(envelope)*sin(2*3.14159265*14e6*time)
rsource_p source_p in_p 2k
rsource_n source_n in_n 2k

* strapped threshold code 0001
vthreshold3 threshold3 0 0
vthreshold2 threshold2 0 0
vthreshold1 threshold1 0 0
vthreshold0 threshold0 0 {vdd}

* comparator clock, rising 0.75 us into each of the ten bits
vclock clock_bits 0 pulse(0 {vdd} 0.75u 1n 1n 0.499u 1u 10)
rclock clock_source comp_clk 100

* the ramp is clocked at 4 mhz so that the trip is resolved to 5 mv
vclock_ramp clock_source clock_bits pulse(0 {vdd} 10.3u 1n 1n 0.124u 0.25u)

* reset low for the first 0.5 us
vreset reset_source 0 pwl(0 0 0.5u 0 0.501u {vdd})
rreset reset_source rst_n 1k

xdetector vdd_det 0 in_p in_n vbn threshold3 threshold2 threshold1 threshold0 comp_clk rst_n decision detector

* controller input load
xload_n load decision 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xload_p load decision vdd_det vdd_det sg13_lv_pmos w=1u l=0.13u ng=1 m=1

.ic v(decision)={vdd} v(xdetector.hold_n)=0
.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(decision) v(envelope) v(xdetector.detected) v(xdetector.reference) i(vsupply) v(comp_clk)
tran 1n 26u 0 2n
let supply = vecmax(v(comp_clk))

* decisions read 0.2 us after each comparison
let expected = 0*vector(9)
let expected[1] = 1
let expected[3] = 1
let expected[6] = 1
let expected[8] = 1
let errors = 0
let index = 0
while index < 9
  let when = index*1u + 0.95u
  meas tran level find v(decision) at=$&when
  let bit = level gt 0.5*supply
  echo "decision_$&index = $&bit"
  let errors = errors + abs(bit - expected[$&index])
  let index = index + 1
end
meas tran cleared find v(decision) at=0.45u
let latch_cleared = cleared lt 0.1*supply
echo "latch_cleared = $&latch_cleared"
let decisions_ok = (errors eq 0) * latch_cleared
echo "decisions_ok = $&decisions_ok"

* trip: input level at which the detector crosses its replica
let ramp = (time gt 10u) * (time lt 26u)
let crossing = v(envelope) + 10*(v(xdetector.detected) lt v(xdetector.reference)) + 10*(1 - ramp)
let trip_mv = vecmin(crossing)*1e3
echo "trip_mv = $&trip_mv"
let fired = v(envelope) + 10*(v(decision) lt 0.5*supply) + 10*(1 - ramp)
let trip_decision_mv = vecmin(fired)*1e3
echo "trip_decision_mv = $&trip_decision_mv"

meas tran supply_a avg i(vsupply) from=0.6u to=0.74u
let i_detector_ua = -supply_a*1e6
echo "i_detector_ua = $&i_detector_ua"
.endc
.end

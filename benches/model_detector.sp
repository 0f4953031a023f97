model detector run: isolated marks over a level sweep, a 10-mark burst and a slow ramp
* the model writes the levels as parameters: level1 to level7 are the swept marks'
* differential peak envelopes, level4 is the -70 dBm mark and the burst, ramp_top
* ends the ramp, if_hz is the carrier and bit3 to bit0 the strapped code
.param stop_time=70u
.csparam stop_time={stop_time}

* supplies and bias
vsupply supply 0 {vdd}
vbias_supply bias_supply 0 {vdd}
rsupply supply vdd_det 0.5
rbias_supply bias_supply vdd_bias 0.5
xbias vdd_bias 0 vbn bias

* slow ramp from 1 us, the -70 dBm mark at 28 us, the other marks every 3 us from 31 us,
* and a burst of ten marks every 2 us from 49 us; a run that stops at stop_time = 31 us
* holds the ramp and the -70 dBm mark alone
venvelope envelope 0 pwl(0 0
+ 1u 0 25u {ramp_top} 25.01u 0
+ 28u 0 28.01u {level4} 29u {level4} 29.01u 0
+ 31u 0 31.01u {level1} 32u {level1} 32.01u 0 34u 0 34.01u {level2} 35u {level2} 35.01u 0
+ 37u 0 37.01u {level3} 38u {level3} 38.01u 0 40u 0 40.01u {level5} 41u {level5} 41.01u 0
+ 43u 0 43.01u {level6} 44u {level6} 44.01u 0 46u 0 46.01u {level7} 47u {level7} 47.01u 0
+ 49u 0 49.01u {level4} 50u {level4} 50.01u 0 51u 0 51.01u {level4} 52u {level4} 52.01u 0
+ 53u 0 53.01u {level4} 54u {level4} 54.01u 0 55u 0 55.01u {level4} 56u {level4} 56.01u 0
+ 57u 0 57.01u {level4} 58u {level4} 58.01u 0 59u 0 59.01u {level4} 60u {level4} 60.01u 0
+ 61u 0 61.01u {level4} 62u {level4} 62.01u 0 63u 0 63.01u {level4} 64u {level4} 64.01u 0
+ 65u 0 65.01u {level4} 66u {level4} 66.01u 0 67u 0 67.01u {level4} 68u {level4} 68.01u 0)

* ifamp output stand-in, 2 kohm a side
bsource_p source_p 0 v = 0.8 + 0.5*v(envelope)*sin(2*3.14159265*{if_hz}*time)
bsource_n source_n 0 v = 0.8 - 0.5*v(envelope)*sin(2*3.14159265*{if_hz}*time)
rsource_p source_p in_p 2k
rsource_n source_n in_n 2k

vthreshold3 threshold3 0 {vdd*bit3}
vthreshold2 threshold2 0 {vdd*bit2}
vthreshold1 threshold1 0 {vdd*bit1}
vthreshold0 threshold0 0 {vdd*bit0}

* comparator clock at 4 MHz through the ramp, 1 MHz from 26 us
vclock_ramp clock_ramp 0 pulse(0 {vdd} 1.05u 1n 1n 0.124u 0.25u 96)
vclock_bits clock_source clock_ramp pulse(0 {vdd} 26.75u 1n 1n 0.499u 1u 44)
rclock clock_source comp_clk 100

vreset reset_source 0 pwl(0 0 0.5u 0 0.501u {vdd})
rreset reset_source rst_n 1k

xdetector vdd_det 0 in_p in_n vbn threshold3 threshold2 threshold1 threshold0 comp_clk rst_n decision detector

* controller input load
xload_n load decision 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xload_p load decision vdd_det vdd_det sg13_lv_pmos w=1u l=0.13u ng=1 m=1

.ic v(decision)={vdd} v(xdetector.hold_n)=0
* gear: with the detector's strong-mark bypass the trapezoidal run stopped at fast_hot on a
* falling comparator edge with a time step too small at vdd_det, and at tt and slow_cold both
* methods give the same trip, rise time constant and mark window
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(envelope) v(xdetector.detected) v(xdetector.reference) v(decision) v(comp_clk)
let stop = stop_time
set stop_value = $&stop
tran 1n $stop_value 0 2n
linearize v(envelope) v(xdetector.detected) v(xdetector.reference) v(decision) v(comp_clk)
let difference = v(xdetector.detected) - v(xdetector.reference)
wrdata detector_run.txt v(envelope) difference v(decision) v(comp_clk)
echo "detector_run = 1"
.endc
.end

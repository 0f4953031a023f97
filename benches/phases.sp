talwake phases: ifamp and detector, 101 patterns at -50 dBm with the comparisons 0.1 to 0.9 bit into the bits
* the source is the mixer's output impedance, its loads and ripple capacitor, behind a 14 MHz IF of
* 12 mV differential peak, the IF that -50 dBm at rf_in gives through the lna and mixer's 21.6 dB
.param if_emf=12m

vsupply supply 0 {vdd}
rif supply vdd_if 0.5
rdet supply vdd_det 0.5
rmix supply vdd_mix 0.5
rbias supply vdd_bias 0.5
xbias vdd_bias 0 vbn bias

* five patterns of mark, space, mark, six comparisons apart; the comparisons fall at 3.5 us and
* every microsecond after it, and the first mark of pattern k starts p_k before comparison 6k + 1
.param p1=0.1u p2=0.3u p3=0.5u p4=0.7u p5=0.9u
.param s1={4.5u - p1} s2={10.5u - p2} s3={16.5u - p3} s4={22.5u - p4} s5={28.5u - p5}
venvelope envelope 0 pwl(0 0
+ {s1} 0 {s1 + 5n} 1 {s1 + 1u} 1 {s1 + 1u + 5n} 0 {s1 + 2u} 0 {s1 + 2u + 5n} 1 {s1 + 3u} 1 {s1 + 3u + 5n} 0
+ {s2} 0 {s2 + 5n} 1 {s2 + 1u} 1 {s2 + 1u + 5n} 0 {s2 + 2u} 0 {s2 + 2u + 5n} 1 {s2 + 3u} 1 {s2 + 3u + 5n} 0
+ {s3} 0 {s3 + 5n} 1 {s3 + 1u} 1 {s3 + 1u + 5n} 0 {s3 + 2u} 0 {s3 + 2u + 5n} 1 {s3 + 3u} 1 {s3 + 3u + 5n} 0
+ {s4} 0 {s4 + 5n} 1 {s4 + 1u} 1 {s4 + 1u + 5n} 0 {s4 + 2u} 0 {s4 + 2u + 5n} 1 {s4 + 3u} 1 {s4 + 3u + 5n} 0
+ {s5} 0 {s5 + 5n} 1 {s5 + 1u} 1 {s5 + 1u + 5n} 0 {s5 + 2u} 0 {s5 + 2u + 5n} 1 {s5 + 3u} 1 {s5 + 3u + 5n} 0)
bif_p emf_p vdd_mix v = 0.5 * {if_emf} * v(envelope) * sin(6.283185307 * 14e6 * time)
bif_n emf_n vdd_mix v = -0.5 * {if_emf} * v(envelope) * sin(6.283185307 * 14e6 * time)
xload_p emf_p if_p 0 rppd w=1e-6 l=5.6e-6 m=1 b=0
xload_n emf_n if_n 0 rppd w=1e-6 l=5.6e-6 m=1 b=0
xripple if_p if_n cap_cmim w=19u l=19u m=1

xifamp vdd_if 0 if_p if_n vbn det_p det_n ifamp

* strapped threshold code 0001
vthreshold3 threshold3 0 0
vthreshold2 threshold2 0 0
vthreshold1 threshold1 0 0
vthreshold0 threshold0 0 {vdd}

* comparator clock from a 1 ns edge through the controller's output resistance
vclock clock_source 0 pulse(0 {vdd} 3.5u 1n 1n 0.499u 1u)
rclock clock_source comp_clk 100
vreset reset_source 0 pwl(0 0 0.5u 0 0.501u {vdd})
rreset reset_source rst_n 1k

xdetector vdd_det 0 det_p det_n vbn threshold3 threshold2 threshold1 threshold0 comp_clk rst_n decision detector

* wire loads and the controller's input
xwire_comp comp_clk 0 cparasitic c=20f
xwire_decision decision 0 cparasitic c=10f
xload_dn load decision 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xload_dp load decision vdd_det vdd_det sg13_lv_pmos w=1u l=0.13u ng=1 m=1

.ic v(decision)={vdd} v(xdetector.hold_n)=0
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(envelope) v(comp_clk) v(decision) v(xdetector.detected) v(xdetector.reference)
tran 1n 34.3u 0 2n
rusage all
let difference = v(xdetector.detected) - v(xdetector.reference)
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(envelope) v(comp_clk) v(decision) difference
.endc
.end

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd_mix}
C {iopin.sym} 0 30 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 60 0 0 {name=p3 lab=rf}
C {ipin.sym} 0 90 0 0 {name=p4 lab=lo_p}
C {ipin.sym} 0 120 0 0 {name=p5 lab=lo_n}
C {ipin.sym} 0 150 0 0 {name=p6 lab=vbn}
C {opin.sym} 0 180 0 0 {name=p7 lab=if_p}
C {opin.sym} 0 210 0 0 {name=p8 lab=if_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=M1 l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {transconductor, 24 times m4, gate load of the lna} 240 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 230 0 1 {name=l1 lab=common}
C {lab_pin.sym} 180 260 0 0 {name=l2 lab=gate_rf}
C {lab_pin.sym} 220 290 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 220 260 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 260 0 0 {name=M2 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch, 30u keeps vgs low at fast_hot and the lo port light} 500 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 230 0 1 {name=l5 lab=if_n}
C {lab_pin.sym} 440 260 0 0 {name=l6 lab=gate_p}
C {lab_pin.sym} 480 290 0 1 {name=l7 lab=common}
C {lab_pin.sym} 480 260 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 260 0 0 {name=M3 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch, matches m2} 760 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 230 0 1 {name=l9 lab=if_p}
C {lab_pin.sym} 700 260 0 0 {name=l10 lab=gate_n}
C {lab_pin.sym} 740 290 0 1 {name=l11 lab=common}
C {lab_pin.sym} 740 260 0 1 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 980 260 0 0 {name=R4 w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=8}
T {tail, r6 over 8 so m1 runs at the m4 density} 1020 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 230 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 980 290 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1240 260 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {rf coupling, large against the gate capacitance} 1280 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 230 0 0 {name=l15 lab=rf}
C {lab_pin.sym} 1240 290 0 0 {name=l16 lab=gate_rf}
C {sg13g2_pr/rppd.sym} 200 480 0 0 {name=R1 w=0.5e-6 l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
T {gate bias feed, high against the lna load} 240 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 450 0 0 {name=l17 lab=gate_rf}
C {lab_pin.sym} 200 510 0 0 {name=l18 lab=loop_gate}
C {sg13g2_pr/cap_cmim.sym} 460 480 0 0 {name=C2 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
T {lo coupling, 300 ff keeps most of the swing at the gate} 500 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 450 0 0 {name=l19 lab=lo_p}
C {lab_pin.sym} 460 510 0 0 {name=l20 lab=gate_p}
C {sg13g2_pr/cap_cmim.sym} 720 480 0 0 {name=C3 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
T {lo coupling, matches c2} 760 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 450 0 0 {name=l21 lab=lo_n}
C {lab_pin.sym} 720 510 0 0 {name=l22 lab=gate_n}
C {sg13g2_pr/rppd.sym} 980 480 0 0 {name=R2 w=0.5e-6 l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
T {switch gate bias, corner well below the lo} 1020 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 450 0 0 {name=l23 lab=gate_p}
C {lab_pin.sym} 980 510 0 0 {name=l24 lab=bias_sw}
C {sg13g2_pr/rppd.sym} 1240 480 0 0 {name=R3 w=0.5e-6 l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
T {switch gate bias, matches r2} 1280 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 450 0 0 {name=l25 lab=gate_n}
C {lab_pin.sym} 1240 510 0 0 {name=l26 lab=bias_sw}
C {sg13g2_pr/cap_cmim.sym} 200 700 0 0 {name=C4 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
T {tail bypass, 23 ohm at 840 mhz limits degeneration} 240 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 670 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 200 730 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 460 700 0 0 {name=C5 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
T {loop pole, 0.7 to 1 mhz crossover} 500 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 670 0 0 {name=l29 lab=loop_gate}
C {lab_pin.sym} 460 730 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 700 0 0 {name=C6 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
T {bias decoupling} 760 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 670 0 0 {name=l31 lab=bias_sw}
C {lab_pin.sym} 720 730 0 0 {name=l32 lab=vss}
C {sg13g2_pr/rppd.sym} 980 700 0 0 {name=R7 w=1e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, sets conversion gain and if common mode} 1020 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 670 0 0 {name=l33 lab=vdd_mix}
C {lab_pin.sym} 980 730 0 0 {name=l34 lab=if_p}
C {sg13g2_pr/rppd.sym} 1240 700 0 0 {name=R8 w=1e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, matches r7} 1280 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 670 0 0 {name=l35 lab=vdd_mix}
C {lab_pin.sym} 1240 730 0 0 {name=l36 lab=if_n}
C {sg13g2_pr/cap_cmim.sym} 200 920 0 0 {name=C7 model=cap_cmim w=19u l=19u m=1 spiceprefix=X}
T {lo ripple filter, pole near 100 mhz with the loads} 240 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 890 0 0 {name=l37 lab=if_p}
C {lab_pin.sym} 200 950 0 0 {name=l38 lab=if_n}
C {sg13g2_pr/cap_cpara.sym} 460 920 0 0 {name=C8 model=cparasitic C=20f spiceprefix=X}
T {wire} 500 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 890 0 0 {name=l39 lab=gate_p}
C {lab_pin.sym} 460 950 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 920 0 0 {name=C9 model=cparasitic C=20f spiceprefix=X}
T {wire} 760 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 890 0 0 {name=l41 lab=gate_n}
C {lab_pin.sym} 720 950 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 920 0 0 {name=C10 model=cparasitic C=20f spiceprefix=X}
T {wire} 1020 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 890 0 0 {name=l43 lab=gate_rf}
C {lab_pin.sym} 980 950 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 920 0 0 {name=C11 model=cparasitic C=20f spiceprefix=X}
T {wire} 1280 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 890 0 0 {name=l45 lab=common}
C {lab_pin.sym} 1240 950 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1140 0 0 {name=M4 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gm reference, four half-width m1 fingers, so its offset stays small in mismatch} 240 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1110 0 1 {name=l47 lab=drain_unit}
C {lab_pin.sym} 180 1140 0 0 {name=l48 lab=loop_gate}
C {lab_pin.sym} 220 1170 0 1 {name=l49 lab=replica}
C {lab_pin.sym} 220 1140 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1140 0 0 {name=M5 l=0.13u w=40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {four m4 units against r5} 500 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 1110 0 1 {name=l51 lab=drain_wide}
C {lab_pin.sym} 440 1140 0 0 {name=l52 lab=loop_gate}
C {lab_pin.sym} 480 1170 0 1 {name=l53 lab=degeneration}
C {lab_pin.sym} 480 1140 0 1 {name=l54 lab=vss}
C {sg13g2_pr/rppd.sym} 720 1140 0 0 {name=R5 w=1e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {sets gm of m4, same width as the loads} 760 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1110 0 0 {name=l55 lab=degeneration}
C {lab_pin.sym} 720 1170 0 0 {name=l56 lab=replica}
C {sg13g2_pr/rppd.sym} 980 1140 0 0 {name=R6 w=1e-6 l=2.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {replica of the tail, about 0.1 v} 1020 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 1110 0 0 {name=l57 lab=replica}
C {lab_pin.sym} 980 1170 0 0 {name=l58 lab=vss}
C {sg13g2_pr/rppd.sym} 1240 1140 0 0 {name=R9 w=1e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches r5 so m4 and m5 see the same vds} 1280 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 1110 0 0 {name=l59 lab=pmos_unit}
C {lab_pin.sym} 1240 1170 0 0 {name=l60 lab=drain_unit}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1360 0 0 {name=M6 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {unit current sense} 240 1410 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1330 0 1 {name=l61 lab=vdd_mix}
C {lab_pin.sym} 180 1360 0 0 {name=l62 lab=pmos_unit}
C {lab_pin.sym} 220 1390 0 1 {name=l63 lab=pmos_unit}
C {lab_pin.sym} 220 1360 0 1 {name=l64 lab=vdd_mix}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1360 0 0 {name=M7 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wide current sense, matches m6} 500 1410 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 1330 0 1 {name=l65 lab=vdd_mix}
C {lab_pin.sym} 440 1360 0 0 {name=l66 lab=drain_wide}
C {lab_pin.sym} 480 1390 0 1 {name=l67 lab=drain_wide}
C {lab_pin.sym} 480 1360 0 1 {name=l68 lab=vdd_mix}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1360 0 0 {name=M8 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {half of the unit current} 760 1410 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1330 0 1 {name=l69 lab=vdd_mix}
C {lab_pin.sym} 700 1360 0 0 {name=l70 lab=pmos_unit}
C {lab_pin.sym} 740 1390 0 1 {name=l71 lab=sink_gate}
C {lab_pin.sym} 740 1360 0 1 {name=l72 lab=vdd_mix}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1360 0 0 {name=M9 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink mirror input} 1020 1410 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 1330 0 1 {name=l73 lab=sink_gate}
C {lab_pin.sym} 960 1360 0 0 {name=l74 lab=sink_gate}
C {lab_pin.sym} 1000 1390 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1000 1360 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1360 0 0 {name=M10 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {takes half the unit current from the loop gate} 1280 1410 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 1330 0 1 {name=l77 lab=loop_gate}
C {lab_pin.sym} 1220 1360 0 0 {name=l78 lab=sink_gate}
C {lab_pin.sym} 1260 1390 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1260 1360 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1580 0 0 {name=M11 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gives half the wide current to the loop gate} 240 1630 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1550 0 1 {name=l81 lab=vdd_mix}
C {lab_pin.sym} 180 1580 0 0 {name=l82 lab=drain_wide}
C {lab_pin.sym} 220 1610 0 1 {name=l83 lab=loop_gate}
C {lab_pin.sym} 220 1580 0 1 {name=l84 lab=vdd_mix}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1580 0 0 {name=M12 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start-up injector, off once running} 500 1630 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 1550 0 1 {name=l85 lab=drain_wide}
C {lab_pin.sym} 440 1580 0 0 {name=l86 lab=startup}
C {lab_pin.sym} 480 1610 0 1 {name=l87 lab=replica}
C {lab_pin.sym} 480 1580 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1580 0 0 {name=M15 l=8u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up, under 1 ua} 760 1630 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1550 0 1 {name=l89 lab=vdd_mix}
C {lab_pin.sym} 700 1580 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 740 1610 0 1 {name=l91 lab=startup}
C {lab_pin.sym} 740 1580 0 1 {name=l92 lab=vdd_mix}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1580 0 0 {name=M16 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sinks the pull-up once the loop runs} 1020 1630 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 1550 0 1 {name=l93 lab=startup}
C {lab_pin.sym} 960 1580 0 0 {name=l94 lab=sink_gate}
C {lab_pin.sym} 1000 1610 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1000 1580 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1580 0 0 {name=M13 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {unit current for the switch bias} 1280 1630 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 1550 0 1 {name=l97 lab=vdd_mix}
C {lab_pin.sym} 1220 1580 0 0 {name=l98 lab=pmos_unit}
C {lab_pin.sym} 1260 1610 0 1 {name=l99 lab=bias_sw}
C {lab_pin.sym} 1260 1580 0 1 {name=l100 lab=vdd_mix}
C {sg13g2_pr/rppd.sym} 200 1800 0 0 {name=R10 w=1e-6 l=12.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {lifts the common node above the tail for m1} 240 1850 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 1770 0 0 {name=l101 lab=bias_sw}
C {lab_pin.sym} 200 1830 0 0 {name=l102 lab=switch_replica}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1800 0 0 {name=M14 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch replica at the switch density, four units like m4} 500 1850 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 1770 0 1 {name=l103 lab=switch_replica}
C {lab_pin.sym} 440 1800 0 0 {name=l104 lab=switch_replica}
C {lab_pin.sym} 480 1830 0 1 {name=l105 lab=replica}
C {lab_pin.sym} 480 1800 0 1 {name=l106 lab=vss}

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
T {transconductor, wide to keep its vds at fast_hot current} 240 310 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 980 260 0 0 {name=M4 l=1u w=100u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, 50 bias units for 0.5 ma} 1020 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 230 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 960 260 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 1000 290 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1000 260 0 1 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1240 260 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {rf coupling, large against the gate capacitance} 1280 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 230 0 0 {name=l17 lab=rf}
C {lab_pin.sym} 1240 290 0 0 {name=l18 lab=gate_rf}
C {sg13g2_pr/rppd.sym} 200 480 0 0 {name=R1 w=0.5e-6 l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
T {gate bias feed, high against the lna load} 240 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 450 0 0 {name=l19 lab=gate_rf}
C {lab_pin.sym} 200 510 0 0 {name=l20 lab=bias_rf}
C {sg13g2_pr/cap_cmim.sym} 460 480 0 0 {name=C2 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
T {lo coupling, 300 ff keeps most of the swing at the gate} 500 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 450 0 0 {name=l21 lab=lo_p}
C {lab_pin.sym} 460 510 0 0 {name=l22 lab=gate_p}
C {sg13g2_pr/cap_cmim.sym} 720 480 0 0 {name=C3 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
T {lo coupling, matches c2} 760 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 450 0 0 {name=l23 lab=lo_n}
C {lab_pin.sym} 720 510 0 0 {name=l24 lab=gate_n}
C {sg13g2_pr/rppd.sym} 980 480 0 0 {name=R2 w=0.5e-6 l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
T {switch gate bias, corner well below the lo} 1020 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 450 0 0 {name=l25 lab=gate_p}
C {lab_pin.sym} 980 510 0 0 {name=l26 lab=bias_sw}
C {sg13g2_pr/rppd.sym} 1240 480 0 0 {name=R3 w=0.5e-6 l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
T {switch gate bias, matches r2} 1280 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 450 0 0 {name=l27 lab=gate_n}
C {lab_pin.sym} 1240 510 0 0 {name=l28 lab=bias_sw}
C {sg13g2_pr/rppd.sym} 200 700 0 0 {name=R4 w=0.5e-6 l=26.9u model=rppd body=vss spiceprefix=X b=0 m=1}
T {divider top, switch gates at 0.86 vdd} 240 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 670 0 0 {name=l29 lab=vdd_mix}
C {lab_pin.sym} 200 730 0 0 {name=l30 lab=bias_sw}
C {sg13g2_pr/rppd.sym} 460 700 0 0 {name=R5 w=0.5e-6 l=34.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {divider middle} 500 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 670 0 0 {name=l31 lab=bias_sw}
C {lab_pin.sym} 460 730 0 0 {name=l32 lab=bias_rf}
C {sg13g2_pr/rppd.sym} 720 700 0 0 {name=R6 w=0.5e-6 l=130.8u model=rppd body=vss spiceprefix=X b=0 m=1}
T {divider bottom, gm gate at 0.68 vdd keeps the tail out of triode} 760 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 670 0 0 {name=l33 lab=bias_rf}
C {lab_pin.sym} 720 730 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 980 700 0 0 {name=C4 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
T {tail bypass, 23 ohm at 840 mhz limits degeneration} 1020 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 670 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 980 730 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1240 700 0 0 {name=C5 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
T {bias decoupling} 1280 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 670 0 0 {name=l37 lab=bias_rf}
C {lab_pin.sym} 1240 730 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 920 0 0 {name=C6 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
T {bias decoupling} 240 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 890 0 0 {name=l39 lab=bias_sw}
C {lab_pin.sym} 200 950 0 0 {name=l40 lab=vss}
C {sg13g2_pr/rppd.sym} 460 920 0 0 {name=R7 w=1e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, sets conversion gain and if common mode} 500 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 890 0 0 {name=l41 lab=vdd_mix}
C {lab_pin.sym} 460 950 0 0 {name=l42 lab=if_p}
C {sg13g2_pr/rppd.sym} 720 920 0 0 {name=R8 w=1e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, matches r7} 760 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 890 0 0 {name=l43 lab=vdd_mix}
C {lab_pin.sym} 720 950 0 0 {name=l44 lab=if_n}
C {sg13g2_pr/cap_cmim.sym} 980 920 0 0 {name=C7 model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
T {lo ripple filter, pole near 35 mhz ahead of the ifamp} 1020 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 890 0 0 {name=l45 lab=if_p}
C {lab_pin.sym} 980 950 0 0 {name=l46 lab=if_n}
C {sg13g2_pr/cap_cpara.sym} 1240 920 0 0 {name=C8 model=cparasitic C=20f spiceprefix=X}
T {wire} 1280 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 890 0 0 {name=l47 lab=gate_p}
C {lab_pin.sym} 1240 950 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1140 0 0 {name=C9 model=cparasitic C=20f spiceprefix=X}
T {wire} 240 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 1110 0 0 {name=l49 lab=gate_n}
C {lab_pin.sym} 200 1170 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 460 1140 0 0 {name=C10 model=cparasitic C=20f spiceprefix=X}
T {wire} 500 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 1110 0 0 {name=l51 lab=gate_rf}
C {lab_pin.sym} 460 1170 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 1140 0 0 {name=C11 model=cparasitic C=20f spiceprefix=X}
T {wire} 760 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1110 0 0 {name=l53 lab=common}
C {lab_pin.sym} 720 1170 0 0 {name=l54 lab=vss}

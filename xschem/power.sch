v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=enable}
C {opin.sym} -400 90 0 0 {name=p4 lab=vdd_lna}
C {opin.sym} -400 120 0 0 {name=p5 lab=vdd_mix}
C {opin.sym} -400 150 0 0 {name=p6 lab=vdd_vco}
C {opin.sym} -400 180 0 0 {name=p7 lab=vdd_div}
C {opin.sym} -400 210 0 0 {name=p8 lab=vdd_if}
C {opin.sym} -400 240 0 0 {name=p9 lab=vdd_det}
C {opin.sym} -400 270 0 0 {name=p10 lab=vdd_bias}
C {opin.sym} -400 300 0 0 {name=p11 lab=vdd_dig}
C {opin.sym} -400 330 0 0 {name=p12 lab=rst_n}
C {ipin.sym} -400 360 0 0 {name=p13 lab=ready_d}
C {ipin.sym} -400 390 0 0 {name=p14 lab=mark_d}
C {ipin.sym} -400 420 0 0 {name=p15 lab=code_d3}
C {ipin.sym} -400 450 0 0 {name=p16 lab=code_d2}
C {ipin.sym} -400 480 0 0 {name=p17 lab=code_d1}
C {ipin.sym} -400 510 0 0 {name=p18 lab=code_d0}
C {opin.sym} -400 540 0 0 {name=p19 lab=ready}
C {opin.sym} -400 570 0 0 {name=p20 lab=mark}
C {opin.sym} -400 600 0 0 {name=p21 lab=code3}
C {opin.sym} -400 630 0 0 {name=p22 lab=code2}
C {opin.sym} -400 660 0 0 {name=p23 lab=code1}
C {opin.sym} -400 690 0 0 {name=p24 lab=code0}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 w=2100u l=0.45u ng=420 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1.6 ma, 20 mv at slow_cold} -60 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=vdd_lna}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M2 w=1000u l=0.45u ng=200 m=1 model=sg13_hv_pmos spiceprefix=X}
T {0.5 ma, widened to rise with the large rails} 240 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=vdd_mix}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 320 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M3 w=1970u l=0.45u ng=394 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1.5 ma, 20 mv at slow_cold} 540 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=vdd_vco}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=gate}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M4 w=1580u l=0.45u ng=316 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1.2 ma, 20 mv at slow_cold} 840 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=vdd_div}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=gate}
C {lab_pin.sym} 920 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M5 w=1050u l=0.45u ng=210 m=1 model=sg13_hv_pmos spiceprefix=X}
T {0.8 ma, 20 mv at slow_cold} 1140 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=vdd_if}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=gate}
C {lab_pin.sym} 1220 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M6 w=600u l=0.45u ng=120 m=1 model=sg13_hv_pmos spiceprefix=X}
T {0.2 ma, wide enough to rise with the large rails} 1440 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 30 0 1 {name=l21 lab=vdd_det}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=gate}
C {lab_pin.sym} 1520 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=M7 w=600u l=0.45u ng=120 m=1 model=sg13_hv_pmos spiceprefix=X}
T {0.2 ma, wide enough to rise with the large rails} 1740 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 30 0 1 {name=l25 lab=vdd_bias}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=gate}
C {lab_pin.sym} 1820 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=M8 w=600u l=0.45u ng=120 m=1 model=sg13_hv_pmos spiceprefix=X}
T {80 ua, wide enough to rise with the large rails} 2040 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 30 0 1 {name=l29 lab=vdd_dig}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=gate}
C {lab_pin.sym} 2120 -30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C1 w=58e-6 l=58e-6 m=4 model=cap_cmim spiceprefix=X}
T {20 pf rail decoupling} -60 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 270 0 1 {name=l33 lab=vdd_lna}
C {lab_pin.sym} 0 330 0 1 {name=l34 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=C2 w=58e-6 l=58e-6 m=4 model=cap_cmim spiceprefix=X}
T {20 pf rail decoupling} 240 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 270 0 1 {name=l35 lab=vdd_mix}
C {lab_pin.sym} 300 330 0 1 {name=l36 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=C3 w=58e-6 l=58e-6 m=4 model=cap_cmim spiceprefix=X}
T {20 pf rail decoupling} 540 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 270 0 1 {name=l37 lab=vdd_vco}
C {lab_pin.sym} 600 330 0 1 {name=l38 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=C4 w=58e-6 l=58e-6 m=4 model=cap_cmim spiceprefix=X}
T {20 pf rail decoupling} 840 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 270 0 1 {name=l39 lab=vdd_div}
C {lab_pin.sym} 900 330 0 1 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=C5 w=58e-6 l=58e-6 m=4 model=cap_cmim spiceprefix=X}
T {20 pf rail decoupling} 1140 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 270 0 1 {name=l41 lab=vdd_if}
C {lab_pin.sym} 1200 330 0 1 {name=l42 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 300 0 0 {name=C6 w=58e-6 l=58e-6 m=4 model=cap_cmim spiceprefix=X}
T {20 pf rail decoupling} 1440 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 270 0 1 {name=l43 lab=vdd_det}
C {lab_pin.sym} 1500 330 0 1 {name=l44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 300 0 0 {name=C7 w=58e-6 l=58e-6 m=4 model=cap_cmim spiceprefix=X}
T {20 pf rail decoupling} 1740 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 270 0 1 {name=l45 lab=vdd_bias}
C {lab_pin.sym} 1800 330 0 1 {name=l46 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 300 0 0 {name=C8 w=58e-6 l=58e-6 m=4 model=cap_cmim spiceprefix=X}
T {20 pf rail decoupling} 2040 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 270 0 1 {name=l47 lab=vdd_dig}
C {lab_pin.sym} 2100 330 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M9 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turns the headers off in a few ns} -60 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 1 {name=l49 lab=gate}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=enable}
C {lab_pin.sym} 20 570 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M10 w=0.7u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak, ramps the gates over about 50 ns} 240 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 570 0 1 {name=l53 lab=gate}
C {lab_pin.sym} 280 600 0 0 {name=l54 lab=enable}
C {lab_pin.sym} 320 630 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M11 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enable low sets reset at once} 540 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 630 0 1 {name=l57 lab=reset}
C {lab_pin.sym} 580 600 0 0 {name=l58 lab=enable}
C {lab_pin.sym} 620 570 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 620 600 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=M12 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {strong, raises the rail-good trip} 840 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 630 0 1 {name=l61 lab=reset}
C {lab_pin.sym} 880 600 0 0 {name=l62 lab=vdd_dig}
C {lab_pin.sym} 920 570 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 920 600 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M13 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nand stack} 1140 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 1 {name=l65 lab=reset}
C {lab_pin.sym} 1180 600 0 0 {name=l66 lab=enable}
C {lab_pin.sym} 1220 630 0 1 {name=l67 lab=stack}
C {lab_pin.sym} 1220 600 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M14 w=0.3u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak, sets the rail-good trip} 1440 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 570 0 1 {name=l69 lab=stack}
C {lab_pin.sym} 1480 600 0 0 {name=l70 lab=vdd_dig}
C {lab_pin.sym} 1520 630 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=M15 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives rst_n and the detector latch} 1740 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 630 0 1 {name=l73 lab=rst_n}
C {lab_pin.sym} 1780 600 0 0 {name=l74 lab=reset}
C {lab_pin.sym} 1820 570 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1820 600 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=M16 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {rst_n pull-down} 2040 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 570 0 1 {name=l77 lab=rst_n}
C {lab_pin.sym} 2080 600 0 0 {name=l78 lab=reset}
C {lab_pin.sym} 2120 630 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2120 600 0 1 {name=l80 lab=vss}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R1 w=0.5e-6 l=5.8e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
T {3 kohm, controller output drive} -60 960 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 870 0 1 {name=l81 lab=ready_d}
C {lab_pin.sym} 0 930 0 1 {name=l82 lab=ready}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=M17 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamps the pin while reset} 240 960 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 870 0 1 {name=l83 lab=ready}
C {lab_pin.sym} 280 900 0 0 {name=l84 lab=reset}
C {lab_pin.sym} 320 930 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 320 900 0 1 {name=l86 lab=vss}
C {sg13g2_pr/rppd.sym} 600 900 0 0 {name=R2 w=0.5e-6 l=5.8e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
T {3 kohm, controller output drive} 540 960 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 870 0 1 {name=l87 lab=mark_d}
C {lab_pin.sym} 600 930 0 1 {name=l88 lab=mark}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=M18 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamps the pin while reset} 840 960 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 870 0 1 {name=l89 lab=mark}
C {lab_pin.sym} 880 900 0 0 {name=l90 lab=reset}
C {lab_pin.sym} 920 930 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 920 900 0 1 {name=l92 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=R3 w=0.5e-6 l=5.8e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
T {3 kohm, controller output drive} 1140 960 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 870 0 1 {name=l93 lab=code_d3}
C {lab_pin.sym} 1200 930 0 1 {name=l94 lab=code3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=M19 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamps the pin while reset} 1440 960 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 870 0 1 {name=l95 lab=code3}
C {lab_pin.sym} 1480 900 0 0 {name=l96 lab=reset}
C {lab_pin.sym} 1520 930 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1520 900 0 1 {name=l98 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 900 0 0 {name=R4 w=0.5e-6 l=5.8e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
T {3 kohm, controller output drive} 1740 960 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 870 0 1 {name=l99 lab=code_d2}
C {lab_pin.sym} 1800 930 0 1 {name=l100 lab=code2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=M20 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamps the pin while reset} 2040 960 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 870 0 1 {name=l101 lab=code2}
C {lab_pin.sym} 2080 900 0 0 {name=l102 lab=reset}
C {lab_pin.sym} 2120 930 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2120 900 0 1 {name=l104 lab=vss}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R5 w=0.5e-6 l=5.8e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
T {3 kohm, controller output drive} -60 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1170 0 1 {name=l105 lab=code_d1}
C {lab_pin.sym} 0 1230 0 1 {name=l106 lab=code1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=M21 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamps the pin while reset} 240 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1170 0 1 {name=l107 lab=code1}
C {lab_pin.sym} 280 1200 0 0 {name=l108 lab=reset}
C {lab_pin.sym} 320 1230 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 320 1200 0 1 {name=l110 lab=vss}
C {sg13g2_pr/rppd.sym} 600 1200 0 0 {name=R6 w=0.5e-6 l=5.8e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
T {3 kohm, controller output drive} 540 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1170 0 1 {name=l111 lab=code_d0}
C {lab_pin.sym} 600 1230 0 1 {name=l112 lab=code0}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=M22 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamps the pin while reset} 840 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1170 0 1 {name=l113 lab=code0}
C {lab_pin.sym} 880 1200 0 0 {name=l114 lab=reset}
C {lab_pin.sym} 920 1230 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 920 1200 0 1 {name=l116 lab=vss}

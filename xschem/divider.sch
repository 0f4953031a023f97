v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd_div}
C {iopin.sym} 0 30 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 60 0 0 {name=p3 lab=lo_p}
C {ipin.sym} 0 90 0 0 {name=p4 lab=lo_n}
C {ipin.sym} 0 120 0 0 {name=p5 lab=vbn}
C {opin.sym} 0 150 0 0 {name=p6 lab=lo_div4}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CI1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l1 lab=lo_p}
C {lab_pin.sym} 0 330 0 1 {name=l2 lab=clock_p}
T {input coupling, 150 ff} 50 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 300 0 0 {name=CI2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l3 lab=lo_n}
C {lab_pin.sym} 320 330 0 1 {name=l4 lab=clock_n}
C {sg13g2_pr/rhigh.sym} 640 300 0 0 {name=RI1 w=0.5e-6 l=10e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 270 0 1 {name=l5 lab=clock_p}
C {lab_pin.sym} 640 330 0 1 {name=l6 lab=clock_bias}
T {clock bias feed} 690 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 960 300 0 0 {name=RI2 w=0.5e-6 l=10e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 270 0 1 {name=l7 lab=clock_n}
C {lab_pin.sym} 960 330 0 1 {name=l8 lab=clock_bias}
C {sg13g2_pr/rhigh.sym} 1280 300 0 0 {name=RI3 w=0.5e-6 l=8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 270 0 1 {name=l9 lab=vdd_div}
C {lab_pin.sym} 1280 330 0 1 {name=l10 lab=clock_bias}
T {clock bias near 0.77 vdd, tails stay saturated} 1330 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 300 0 0 {name=RI4 w=0.5e-6 l=32e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 270 0 1 {name=l11 lab=clock_bias}
C {lab_pin.sym} 1600 330 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MA1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l13 lab=track_A}
C {lab_pin.sym} -20 800 0 0 {name=l14 lab=clock_p}
C {lab_pin.sym} 20 830 0 1 {name=l15 lab=tail_A}
C {lab_pin.sym} 20 800 0 1 {name=l16 lab=vss}
T {clock pair, wide for low vgs at slow_cold} 50 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 800 0 0 {name=MA2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 770 0 1 {name=l17 lab=hold_A}
C {lab_pin.sym} 300 800 0 0 {name=l18 lab=clock_n}
C {lab_pin.sym} 340 830 0 1 {name=l19 lab=tail_A}
C {lab_pin.sym} 340 800 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 800 0 0 {name=MA3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 770 0 1 {name=l21 lab=first_1n}
C {lab_pin.sym} 620 800 0 0 {name=l22 lab=first_2n}
C {lab_pin.sym} 660 830 0 1 {name=l23 lab=track_A}
C {lab_pin.sym} 660 800 0 1 {name=l24 lab=vss}
T {track pair} 690 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=MA4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 770 0 1 {name=l25 lab=first_1p}
C {lab_pin.sym} 940 800 0 0 {name=l26 lab=first_2p}
C {lab_pin.sym} 980 830 0 1 {name=l27 lab=track_A}
C {lab_pin.sym} 980 800 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 800 0 0 {name=MA5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 770 0 1 {name=l29 lab=first_1n}
C {lab_pin.sym} 1260 800 0 0 {name=l30 lab=first_1p}
C {lab_pin.sym} 1300 830 0 1 {name=l31 lab=hold_A}
C {lab_pin.sym} 1300 800 0 1 {name=l32 lab=vss}
T {hold pair, loop gain above 1} 1330 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MA6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l33 lab=first_1p}
C {lab_pin.sym} 1580 800 0 0 {name=l34 lab=first_1n}
C {lab_pin.sym} 1620 830 0 1 {name=l35 lab=hold_A}
C {lab_pin.sym} 1620 800 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MAT l=1u w=2u ng=1 m=30 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l37 lab=tail_A}
C {lab_pin.sym} -20 1000 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 20 1030 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l40 lab=vss}
T {30 units} 50 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1000 0 0 {name=RA1 w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 970 0 1 {name=l41 lab=vdd_div}
C {lab_pin.sym} 320 1030 0 1 {name=l42 lab=first_1p}
T {load} 370 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1000 0 0 {name=RA2 w=1e-6 l=7.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 970 0 1 {name=l43 lab=vdd_div}
C {lab_pin.sym} 640 1030 0 1 {name=l44 lab=first_1n}
T {load 6% long so the netlist is not exactly symmetric} 690 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MB1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l45 lab=track_B}
C {lab_pin.sym} -20 1200 0 0 {name=l46 lab=clock_n}
C {lab_pin.sym} 20 1230 0 1 {name=l47 lab=tail_B}
C {lab_pin.sym} 20 1200 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1200 0 0 {name=MB2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1170 0 1 {name=l49 lab=hold_B}
C {lab_pin.sym} 300 1200 0 0 {name=l50 lab=clock_p}
C {lab_pin.sym} 340 1230 0 1 {name=l51 lab=tail_B}
C {lab_pin.sym} 340 1200 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1200 0 0 {name=MB3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1170 0 1 {name=l53 lab=first_2n}
C {lab_pin.sym} 620 1200 0 0 {name=l54 lab=first_1p}
C {lab_pin.sym} 660 1230 0 1 {name=l55 lab=track_B}
C {lab_pin.sym} 660 1200 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1200 0 0 {name=MB4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 1 {name=l57 lab=first_2p}
C {lab_pin.sym} 940 1200 0 0 {name=l58 lab=first_1n}
C {lab_pin.sym} 980 1230 0 1 {name=l59 lab=track_B}
C {lab_pin.sym} 980 1200 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1200 0 0 {name=MB5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 1 {name=l61 lab=first_2n}
C {lab_pin.sym} 1260 1200 0 0 {name=l62 lab=first_2p}
C {lab_pin.sym} 1300 1230 0 1 {name=l63 lab=hold_B}
C {lab_pin.sym} 1300 1200 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MB6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l65 lab=first_2p}
C {lab_pin.sym} 1580 1200 0 0 {name=l66 lab=first_2n}
C {lab_pin.sym} 1620 1230 0 1 {name=l67 lab=hold_B}
C {lab_pin.sym} 1620 1200 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MBT l=1u w=2u ng=1 m=30 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l69 lab=tail_B}
C {lab_pin.sym} -20 1400 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 20 1430 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l72 lab=vss}
T {30 units} 50 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1400 0 0 {name=RB1 w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1370 0 1 {name=l73 lab=vdd_div}
C {lab_pin.sym} 320 1430 0 1 {name=l74 lab=first_2p}
C {sg13g2_pr/rppd.sym} 640 1400 0 0 {name=RB2 w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1370 0 1 {name=l75 lab=vdd_div}
C {lab_pin.sym} 640 1430 0 1 {name=l76 lab=first_2n}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CS1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 1 {name=l77 lab=first_1p}
C {lab_pin.sym} 0 1630 0 1 {name=l78 lab=second_clock_p}
T {level shift into the second stage clock} 50 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 1600 0 0 {name=CS2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1570 0 1 {name=l79 lab=first_1n}
C {lab_pin.sym} 320 1630 0 1 {name=l80 lab=second_clock_n}
C {sg13g2_pr/rhigh.sym} 640 1600 0 0 {name=RS1 w=0.5e-6 l=10e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1570 0 1 {name=l81 lab=second_clock_p}
C {lab_pin.sym} 640 1630 0 1 {name=l82 lab=clock_bias}
T {same clock bias} 690 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 960 1600 0 0 {name=RS2 w=0.5e-6 l=10e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1570 0 1 {name=l83 lab=second_clock_n}
C {lab_pin.sym} 960 1630 0 1 {name=l84 lab=clock_bias}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MC1 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l85 lab=track_C}
C {lab_pin.sym} -20 1800 0 0 {name=l86 lab=second_clock_p}
C {lab_pin.sym} 20 1830 0 1 {name=l87 lab=tail_C}
C {lab_pin.sym} 20 1800 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1800 0 0 {name=MC2 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1770 0 1 {name=l89 lab=hold_C}
C {lab_pin.sym} 300 1800 0 0 {name=l90 lab=second_clock_n}
C {lab_pin.sym} 340 1830 0 1 {name=l91 lab=tail_C}
C {lab_pin.sym} 340 1800 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1800 0 0 {name=MC3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {track pair, wide for gain at the slow_cold tail current} 690 1840 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 1770 0 1 {name=l93 lab=second_1n}
C {lab_pin.sym} 620 1800 0 0 {name=l94 lab=second_2n}
C {lab_pin.sym} 660 1830 0 1 {name=l95 lab=track_C}
C {lab_pin.sym} 660 1800 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1800 0 0 {name=MC4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1770 0 1 {name=l97 lab=second_1p}
C {lab_pin.sym} 940 1800 0 0 {name=l98 lab=second_2p}
C {lab_pin.sym} 980 1830 0 1 {name=l99 lab=track_C}
C {lab_pin.sym} 980 1800 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1800 0 0 {name=MC5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold pair, loop gain above 1 under mismatch} 1330 1840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 1770 0 1 {name=l101 lab=second_1n}
C {lab_pin.sym} 1260 1800 0 0 {name=l102 lab=second_1p}
C {lab_pin.sym} 1300 1830 0 1 {name=l103 lab=hold_C}
C {lab_pin.sym} 1300 1800 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=MC6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l105 lab=second_1p}
C {lab_pin.sym} 1580 1800 0 0 {name=l106 lab=second_1n}
C {lab_pin.sym} 1620 1830 0 1 {name=l107 lab=hold_C}
C {lab_pin.sym} 1620 1800 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MCT l=1u w=2u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l109 lab=tail_C}
C {lab_pin.sym} -20 2000 0 0 {name=l110 lab=vbn}
C {lab_pin.sym} 20 2030 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 20 2000 0 1 {name=l112 lab=vss}
T {12 units} 50 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 2000 0 0 {name=RC1 w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1970 0 1 {name=l113 lab=vdd_div}
C {lab_pin.sym} 320 2030 0 1 {name=l114 lab=second_1p}
C {sg13g2_pr/rppd.sym} 640 2000 0 0 {name=RC2 w=1e-6 l=10.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1970 0 1 {name=l115 lab=vdd_div}
C {lab_pin.sym} 640 2030 0 1 {name=l116 lab=second_1n}
T {load 6% long so the netlist is not exactly symmetric} 690 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MD1 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l117 lab=track_D}
C {lab_pin.sym} -20 2200 0 0 {name=l118 lab=second_clock_n}
C {lab_pin.sym} 20 2230 0 1 {name=l119 lab=tail_D}
C {lab_pin.sym} 20 2200 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2200 0 0 {name=MD2 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2170 0 1 {name=l121 lab=hold_D}
C {lab_pin.sym} 300 2200 0 0 {name=l122 lab=second_clock_p}
C {lab_pin.sym} 340 2230 0 1 {name=l123 lab=tail_D}
C {lab_pin.sym} 340 2200 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2200 0 0 {name=MD3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2170 0 1 {name=l125 lab=second_2n}
C {lab_pin.sym} 620 2200 0 0 {name=l126 lab=second_1p}
C {lab_pin.sym} 660 2230 0 1 {name=l127 lab=track_D}
C {lab_pin.sym} 660 2200 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2200 0 0 {name=MD4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2170 0 1 {name=l129 lab=second_2p}
C {lab_pin.sym} 940 2200 0 0 {name=l130 lab=second_1n}
C {lab_pin.sym} 980 2230 0 1 {name=l131 lab=track_D}
C {lab_pin.sym} 980 2200 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2200 0 0 {name=MD5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2170 0 1 {name=l133 lab=second_2n}
C {lab_pin.sym} 1260 2200 0 0 {name=l134 lab=second_2p}
C {lab_pin.sym} 1300 2230 0 1 {name=l135 lab=hold_D}
C {lab_pin.sym} 1300 2200 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2200 0 0 {name=MD6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2170 0 1 {name=l137 lab=second_2p}
C {lab_pin.sym} 1580 2200 0 0 {name=l138 lab=second_2n}
C {lab_pin.sym} 1620 2230 0 1 {name=l139 lab=hold_D}
C {lab_pin.sym} 1620 2200 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MDT l=1u w=2u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l141 lab=tail_D}
C {lab_pin.sym} -20 2400 0 0 {name=l142 lab=vbn}
C {lab_pin.sym} 20 2430 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 20 2400 0 1 {name=l144 lab=vss}
T {12 units} 50 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 2400 0 0 {name=RD1 w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 2370 0 1 {name=l145 lab=vdd_div}
C {lab_pin.sym} 320 2430 0 1 {name=l146 lab=second_2p}
C {sg13g2_pr/rppd.sym} 640 2400 0 0 {name=RD2 w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 2370 0 1 {name=l147 lab=vdd_div}
C {lab_pin.sym} 640 2430 0 1 {name=l148 lab=second_2n}
C {sg13g2_pr/cap_cmim.sym} 0 2600 0 0 {name=CO model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2570 0 1 {name=l149 lab=second_1p}
C {lab_pin.sym} 0 2630 0 1 {name=l150 lab=cmos_in}
T {output coupling} 50 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 320 2600 0 0 {name=RO w=0.5e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 2570 0 1 {name=l151 lab=cmos_in}
C {lab_pin.sym} 320 2630 0 1 {name=l152 lab=cmos_mid}
T {self bias at the trip point} 370 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2600 0 0 {name=MO1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2570 0 1 {name=l153 lab=cmos_mid}
C {lab_pin.sym} 620 2600 0 0 {name=l154 lab=cmos_in}
C {lab_pin.sym} 660 2630 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 660 2600 0 1 {name=l156 lab=vss}
T {first inverter, gain} 690 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2600 0 0 {name=MO1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2630 0 1 {name=l157 lab=cmos_mid}
C {lab_pin.sym} 940 2600 0 0 {name=l158 lab=cmos_in}
C {lab_pin.sym} 980 2570 0 1 {name=l159 lab=vdd_div}
C {lab_pin.sym} 980 2600 0 1 {name=l160 lab=vdd_div}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2600 0 0 {name=MO2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2570 0 1 {name=l161 lab=lo_div4}
C {lab_pin.sym} 1260 2600 0 0 {name=l162 lab=cmos_mid}
C {lab_pin.sym} 1300 2630 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1300 2600 0 1 {name=l164 lab=vss}
T {drives 10 ff plus wire} 1330 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2600 0 0 {name=MO2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2630 0 1 {name=l165 lab=lo_div4}
C {lab_pin.sym} 1580 2600 0 0 {name=l166 lab=cmos_mid}
C {lab_pin.sym} 1620 2570 0 1 {name=l167 lab=vdd_div}
C {lab_pin.sym} 1620 2600 0 1 {name=l168 lab=vdd_div}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd_vco}
C {iopin.sym} 0 30 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 60 0 0 {name=p3 lab=lo_p}
C {iopin.sym} 0 90 0 0 {name=p4 lab=lo_n}
C {ipin.sym} 0 120 0 0 {name=p5 lab=code3}
C {ipin.sym} 0 150 0 0 {name=p6 lab=code2}
C {ipin.sym} 0 180 0 0 {name=p7 lab=code1}
C {ipin.sym} 0 210 0 0 {name=p8 lab=code0}
C {ipin.sym} 0 240 0 0 {name=p9 lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP1 l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l1 lab=lo_p}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=lo_n}
C {lab_pin.sym} 20 270 0 1 {name=l3 lab=vdd_vco}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=vdd_vco}
T {pmos pair, sets tank common mode} 50 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 300 0 0 {name=MP2 l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 330 0 1 {name=l5 lab=lo_n}
C {lab_pin.sym} 300 300 0 0 {name=l6 lab=lo_p}
C {lab_pin.sym} 340 270 0 1 {name=l7 lab=vdd_vco}
C {lab_pin.sym} 340 300 0 1 {name=l8 lab=vdd_vco}
T {pmos pair} 370 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 300 0 0 {name=MN1 l=0.13u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 270 0 1 {name=l9 lab=lo_p}
C {lab_pin.sym} 620 300 0 0 {name=l10 lab=gate_p}
C {lab_pin.sym} 660 330 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 660 300 0 1 {name=l12 lab=vss}
T {nmos pair, start-up gm at slow_cold} 690 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 300 0 0 {name=MN2 l=0.13u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 270 0 1 {name=l13 lab=lo_n}
C {lab_pin.sym} 940 300 0 0 {name=l14 lab=gate_n}
C {lab_pin.sym} 980 330 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 980 300 0 1 {name=l16 lab=vss}
T {nmos pair} 1010 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 300 0 0 {name=MT l=1u w=2u ng=1 m=150 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 270 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 1260 300 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 1300 330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1300 300 0 1 {name=l20 lab=vss}
T {150 units of vbn, 1.5 ma} 1330 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=CC1 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 1 {name=l21 lab=lo_n}
C {lab_pin.sym} 1600 330 0 1 {name=l22 lab=gate_p}
T {ac coupling, 10x the gate} 1650 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=CC2 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 1 {name=l23 lab=lo_p}
C {lab_pin.sym} 0 530 0 1 {name=l24 lab=gate_n}
T {ac coupling} 50 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 320 500 0 0 {name=RG1 w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 470 0 1 {name=l25 lab=gate_p}
C {lab_pin.sym} 320 530 0 1 {name=l26 lab=gate_bias}
T {gate bias feed, 55k} 370 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 640 500 0 0 {name=RG2 w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 470 0 1 {name=l27 lab=gate_n}
C {lab_pin.sym} 640 530 0 1 {name=l28 lab=gate_bias}
T {gate bias feed} 690 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 960 500 0 0 {name=RD1 w=0.5e-6 l=6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 470 0 1 {name=l29 lab=vdd_vco}
C {lab_pin.sym} 960 530 0 1 {name=l30 lab=gate_bias}
T {gate bias 0.85 vdd} 1010 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1280 500 0 0 {name=RD2 w=0.5e-6 l=34e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 470 0 1 {name=l31 lab=gate_bias}
C {lab_pin.sym} 1280 530 0 1 {name=l32 lab=vss}
T {tail keeps 0.2 v at slow_cold} 1330 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 500 0 0 {name=CF model=cap_cmim w=4.4e-6 l=4.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 470 0 1 {name=l33 lab=lo_p}
C {lab_pin.sym} 1600 530 0 1 {name=l34 lab=lo_n}
T {fixed tank cap, trims the centre once the drawn wiring is in} 1650 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_svaricap.sym} 0 700 0 0 {name=CV0 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=10 spiceprefix=X}
C {lab_pin.sym} -40 700 0 0 {name=l35 lab=lo_p}
C {lab_pin.sym} 0 670 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 40 700 0 1 {name=l37 lab=lo_n}
C {lab_pin.sym} 0 730 0 1 {name=l38 lab=vss}
T {largest svaricap; labels follow the model pin order g1 w g2 bn, which differs from the symbol} 50 740 0 0 0.2 0.2 {}
T {fourteen varactors, seven a side in the layout, so that the tank follows the varactor oxide more than cmim, which moves about twice as far over its corners} 1920 1000 0 0 0.2 0.2 {}
T {every varactor well is held at vss, because the kit model gives no valid capacitance above about 60 c once the well is raised} 0 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_svaricap.sym} 320 700 0 0 {name=CV1 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=10 spiceprefix=X}
C {lab_pin.sym} 280 700 0 0 {name=l39 lab=lo_p}
C {lab_pin.sym} 320 670 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 360 700 0 1 {name=l41 lab=lo_n}
C {lab_pin.sym} 320 730 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_svaricap.sym} 640 700 0 0 {name=CV2 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=10 spiceprefix=X}
C {lab_pin.sym} 600 700 0 0 {name=l43 lab=lo_p}
C {lab_pin.sym} 640 670 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 680 700 0 1 {name=l45 lab=lo_n}
C {lab_pin.sym} 640 730 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_svaricap.sym} 960 700 0 0 {name=CV3 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=10 spiceprefix=X}
C {lab_pin.sym} 920 700 0 0 {name=l47 lab=lo_p}
C {lab_pin.sym} 960 670 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1000 700 0 1 {name=l49 lab=lo_n}
C {lab_pin.sym} 960 730 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_svaricap.sym} 1280 700 0 0 {name=CV4 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=10 spiceprefix=X}
C {lab_pin.sym} 1240 700 0 0 {name=l51 lab=lo_p}
C {lab_pin.sym} 1280 670 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1320 700 0 1 {name=l53 lab=lo_n}
C {lab_pin.sym} 1280 730 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_svaricap.sym} 1600 700 0 0 {name=CV5 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=10 spiceprefix=X}
C {lab_pin.sym} 1560 700 0 0 {name=l55 lab=lo_p}
C {lab_pin.sym} 1600 670 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1640 700 0 1 {name=l57 lab=lo_n}
C {lab_pin.sym} 1600 730 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_svaricap.sym} 0 900 0 0 {name=CV6 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=10 spiceprefix=X}
C {lab_pin.sym} -40 900 0 0 {name=l59 lab=lo_p}
C {lab_pin.sym} 0 870 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 40 900 0 1 {name=l61 lab=lo_n}
C {lab_pin.sym} 0 930 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_svaricap.sym} 320 900 0 0 {name=CV7 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=10 spiceprefix=X}
C {lab_pin.sym} 280 900 0 0 {name=l63 lab=lo_p}
C {lab_pin.sym} 320 870 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 360 900 0 1 {name=l65 lab=lo_n}
C {lab_pin.sym} 320 930 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_svaricap.sym} 640 900 0 0 {name=CV8 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=10 spiceprefix=X}
C {lab_pin.sym} 600 900 0 0 {name=l67 lab=lo_p}
C {lab_pin.sym} 640 870 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 680 900 0 1 {name=l69 lab=lo_n}
C {lab_pin.sym} 640 930 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_svaricap.sym} 960 900 0 0 {name=CV9 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=10 spiceprefix=X}
C {lab_pin.sym} 920 900 0 0 {name=l71 lab=lo_p}
C {lab_pin.sym} 960 870 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 1000 900 0 1 {name=l73 lab=lo_n}
C {lab_pin.sym} 960 930 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_svaricap.sym} 1280 900 0 0 {name=CV10 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=10 spiceprefix=X}
C {lab_pin.sym} 1240 900 0 0 {name=l75 lab=lo_p}
C {lab_pin.sym} 1280 870 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 1320 900 0 1 {name=l77 lab=lo_n}
C {lab_pin.sym} 1280 930 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_svaricap.sym} 1600 900 0 0 {name=CV11 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=10 spiceprefix=X}
C {lab_pin.sym} 1560 900 0 0 {name=l79 lab=lo_p}
C {lab_pin.sym} 1600 870 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 1640 900 0 1 {name=l81 lab=lo_n}
C {lab_pin.sym} 1600 930 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_svaricap.sym} 1920 700 0 0 {name=CV12 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=10 spiceprefix=X}
C {lab_pin.sym} 1880 700 0 0 {name=l300 lab=lo_p}
C {lab_pin.sym} 1920 670 0 1 {name=l301 lab=vss}
C {lab_pin.sym} 1960 700 0 1 {name=l302 lab=lo_n}
C {lab_pin.sym} 1920 730 0 1 {name=l303 lab=vss}
C {sg13g2_pr/sg13_svaricap.sym} 1920 900 0 0 {name=CV13 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=10 spiceprefix=X}
C {lab_pin.sym} 1880 900 0 0 {name=l304 lab=lo_p}
C {lab_pin.sym} 1920 870 0 1 {name=l305 lab=vss}
C {lab_pin.sym} 1960 900 0 1 {name=l306 lab=lo_n}
C {lab_pin.sym} 1920 930 0 1 {name=l307 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MA0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l87 lab=off0}
C {lab_pin.sym} -20 1400 0 0 {name=l88 lab=code0}
C {lab_pin.sym} 20 1430 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l90 lab=vss}
T {complement} 50 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1400 0 0 {name=MA0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1430 0 1 {name=l91 lab=off0}
C {lab_pin.sym} 300 1400 0 0 {name=l92 lab=code0}
C {lab_pin.sym} 340 1370 0 1 {name=l93 lab=vdd_vco}
C {lab_pin.sym} 340 1400 0 1 {name=l94 lab=vdd_vco}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1400 0 0 {name=MB0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1370 0 1 {name=l95 lab=switch0}
C {lab_pin.sym} 620 1400 0 0 {name=l96 lab=off0}
C {lab_pin.sym} 660 1430 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 660 1400 0 1 {name=l98 lab=vss}
T {switch gate driver} 690 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1400 0 0 {name=MB0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1430 0 1 {name=l99 lab=switch0}
C {lab_pin.sym} 940 1400 0 0 {name=l100 lab=off0}
C {lab_pin.sym} 980 1370 0 1 {name=l101 lab=vdd_vco}
C {lab_pin.sym} 980 1400 0 1 {name=l102 lab=vdd_vco}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1400 0 0 {name=MS0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1370 0 1 {name=l103 lab=top0}
C {lab_pin.sym} 1260 1400 0 0 {name=l104 lab=switch0}
C {lab_pin.sym} 1300 1430 0 1 {name=l105 lab=bottom0}
C {lab_pin.sym} 1300 1400 0 1 {name=l106 lab=vss}
T {switch, 4 um per unit cap} 1330 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1400 0 0 {name=CA0 model=cap_cmim w=7.9e-6 l=7.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1370 0 1 {name=l107 lab=lo_p}
C {lab_pin.sym} 1600 1430 0 1 {name=l108 lab=top0}
T {1 x 94 ff} 1650 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CB0 model=cap_cmim w=7.9e-6 l=7.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 1 {name=l109 lab=lo_n}
C {lab_pin.sym} 0 1630 0 1 {name=l110 lab=bottom0}
C {sg13g2_pr/rhigh.sym} 320 1600 0 0 {name=RA0 w=0.5e-6 l=5.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1570 0 1 {name=l111 lab=top0}
C {lab_pin.sym} 320 1630 0 1 {name=l112 lab=off0}
T {holds switch high when off, 15k} 370 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 640 1600 0 0 {name=RB0 w=0.5e-6 l=5.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1570 0 1 {name=l113 lab=bottom0}
C {lab_pin.sym} 640 1630 0 1 {name=l114 lab=off0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MA1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l115 lab=off1}
C {lab_pin.sym} -20 1800 0 0 {name=l116 lab=code1}
C {lab_pin.sym} 20 1830 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1800 0 0 {name=MA1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1830 0 1 {name=l119 lab=off1}
C {lab_pin.sym} 300 1800 0 0 {name=l120 lab=code1}
C {lab_pin.sym} 340 1770 0 1 {name=l121 lab=vdd_vco}
C {lab_pin.sym} 340 1800 0 1 {name=l122 lab=vdd_vco}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1800 0 0 {name=MB1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1770 0 1 {name=l123 lab=switch1}
C {lab_pin.sym} 620 1800 0 0 {name=l124 lab=off1}
C {lab_pin.sym} 660 1830 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 660 1800 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1800 0 0 {name=MB1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1830 0 1 {name=l127 lab=switch1}
C {lab_pin.sym} 940 1800 0 0 {name=l128 lab=off1}
C {lab_pin.sym} 980 1770 0 1 {name=l129 lab=vdd_vco}
C {lab_pin.sym} 980 1800 0 1 {name=l130 lab=vdd_vco}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1800 0 0 {name=MS1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1770 0 1 {name=l131 lab=top1}
C {lab_pin.sym} 1260 1800 0 0 {name=l132 lab=switch1}
C {lab_pin.sym} 1300 1830 0 1 {name=l133 lab=bottom1}
C {lab_pin.sym} 1300 1800 0 1 {name=l134 lab=vss}
T {switch, 4 um per unit cap} 1330 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1800 0 0 {name=CA1 model=cap_cmim w=7.9e-6 l=7.9e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1600 1770 0 1 {name=l135 lab=lo_p}
C {lab_pin.sym} 1600 1830 0 1 {name=l136 lab=top1}
T {2 x 94 ff} 1650 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=CB1 model=cap_cmim w=7.9e-6 l=7.9e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 1 {name=l137 lab=lo_n}
C {lab_pin.sym} 0 2030 0 1 {name=l138 lab=bottom1}
C {sg13g2_pr/rhigh.sym} 320 2000 0 0 {name=RA1 w=0.5e-6 l=5.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1970 0 1 {name=l139 lab=top1}
C {lab_pin.sym} 320 2030 0 1 {name=l140 lab=off1}
C {sg13g2_pr/rhigh.sym} 640 2000 0 0 {name=RB1 w=0.5e-6 l=5.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1970 0 1 {name=l141 lab=bottom1}
C {lab_pin.sym} 640 2030 0 1 {name=l142 lab=off1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MA2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l143 lab=off2}
C {lab_pin.sym} -20 2200 0 0 {name=l144 lab=code2}
C {lab_pin.sym} 20 2230 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 20 2200 0 1 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2200 0 0 {name=MA2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2230 0 1 {name=l147 lab=off2}
C {lab_pin.sym} 300 2200 0 0 {name=l148 lab=code2}
C {lab_pin.sym} 340 2170 0 1 {name=l149 lab=vdd_vco}
C {lab_pin.sym} 340 2200 0 1 {name=l150 lab=vdd_vco}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2200 0 0 {name=MB2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2170 0 1 {name=l151 lab=switch2}
C {lab_pin.sym} 620 2200 0 0 {name=l152 lab=off2}
C {lab_pin.sym} 660 2230 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 660 2200 0 1 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2200 0 0 {name=MB2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2230 0 1 {name=l155 lab=switch2}
C {lab_pin.sym} 940 2200 0 0 {name=l156 lab=off2}
C {lab_pin.sym} 980 2170 0 1 {name=l157 lab=vdd_vco}
C {lab_pin.sym} 980 2200 0 1 {name=l158 lab=vdd_vco}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2200 0 0 {name=MS2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2170 0 1 {name=l159 lab=top2}
C {lab_pin.sym} 1260 2200 0 0 {name=l160 lab=switch2}
C {lab_pin.sym} 1300 2230 0 1 {name=l161 lab=bottom2}
C {lab_pin.sym} 1300 2200 0 1 {name=l162 lab=vss}
T {switch, 4 um per unit cap} 1330 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2200 0 0 {name=CA2 model=cap_cmim w=7.9e-6 l=7.9e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1600 2170 0 1 {name=l163 lab=lo_p}
C {lab_pin.sym} 1600 2230 0 1 {name=l164 lab=top2}
T {4 x 94 ff} 1650 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=CB2 model=cap_cmim w=7.9e-6 l=7.9e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 1 {name=l165 lab=lo_n}
C {lab_pin.sym} 0 2430 0 1 {name=l166 lab=bottom2}
C {sg13g2_pr/rhigh.sym} 320 2400 0 0 {name=RA2 w=0.5e-6 l=5.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 2370 0 1 {name=l167 lab=top2}
C {lab_pin.sym} 320 2430 0 1 {name=l168 lab=off2}
C {sg13g2_pr/rhigh.sym} 640 2400 0 0 {name=RB2 w=0.5e-6 l=5.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 2370 0 1 {name=l169 lab=bottom2}
C {lab_pin.sym} 640 2430 0 1 {name=l170 lab=off2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MA3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l171 lab=off3}
C {lab_pin.sym} -20 2600 0 0 {name=l172 lab=code3}
C {lab_pin.sym} 20 2630 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 20 2600 0 1 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2600 0 0 {name=MA3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2630 0 1 {name=l175 lab=off3}
C {lab_pin.sym} 300 2600 0 0 {name=l176 lab=code3}
C {lab_pin.sym} 340 2570 0 1 {name=l177 lab=vdd_vco}
C {lab_pin.sym} 340 2600 0 1 {name=l178 lab=vdd_vco}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2600 0 0 {name=MB3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2570 0 1 {name=l179 lab=switch3}
C {lab_pin.sym} 620 2600 0 0 {name=l180 lab=off3}
C {lab_pin.sym} 660 2630 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 660 2600 0 1 {name=l182 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2600 0 0 {name=MB3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2630 0 1 {name=l183 lab=switch3}
C {lab_pin.sym} 940 2600 0 0 {name=l184 lab=off3}
C {lab_pin.sym} 980 2570 0 1 {name=l185 lab=vdd_vco}
C {lab_pin.sym} 980 2600 0 1 {name=l186 lab=vdd_vco}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2600 0 0 {name=MS3 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2570 0 1 {name=l187 lab=top3}
C {lab_pin.sym} 1260 2600 0 0 {name=l188 lab=switch3}
C {lab_pin.sym} 1300 2630 0 1 {name=l189 lab=bottom3}
C {lab_pin.sym} 1300 2600 0 1 {name=l190 lab=vss}
T {switch, 4 um per unit cap} 1330 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2600 0 0 {name=CA3 model=cap_cmim w=7.9e-6 l=7.9e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1600 2570 0 1 {name=l191 lab=lo_p}
C {lab_pin.sym} 1600 2630 0 1 {name=l192 lab=top3}
T {8 x 94 ff} 1650 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2800 0 0 {name=CB3 model=cap_cmim w=7.9e-6 l=7.9e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 0 2770 0 1 {name=l193 lab=lo_n}
C {lab_pin.sym} 0 2830 0 1 {name=l194 lab=bottom3}
C {sg13g2_pr/rhigh.sym} 320 2800 0 0 {name=RA3 w=0.5e-6 l=5.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 2770 0 1 {name=l195 lab=top3}
C {lab_pin.sym} 320 2830 0 1 {name=l196 lab=off3}
C {sg13g2_pr/rhigh.sym} 640 2800 0 0 {name=RB3 w=0.5e-6 l=5.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 2770 0 1 {name=l197 lab=bottom3}
C {lab_pin.sym} 640 2830 0 1 {name=l198 lab=off3}
T {tank capacitance at tt, small signal at 854.3 MHz, differential
element                          code 15            code 0
varactors CV0-CV13 (oxide)       2.79 pF  74%       2.79 pF  91%
array cmim CA/CB (cmim)          0.70 pF  19%       0.02 pF   1% (in series with switch junctions)
fixed CF (cmim)                  0.03 pF   1%       0.03 pF   1%
pairs, gates and junctions       0.09 pF   2%       0.09 pF   3%
mixer lo port                    0.02 pF   1%       0.02 pF   1%
coil winding                     0.02 pF   1%       0.02 pF   1%
divider input                    0.01 pF  <1%       0.01 pF  <1%
drawn wiring, extracted          0.07 pF   2%       0.07 pF   2%
lo wire loads in lochain         0.02 pF  <1%       0.02 pF  <1%
total                            3.75 pF            3.07 pF
cmim and cparasitic move with cap corners, like the junctions; the varactor oxide moves against them
cmim share at code 15 is 19%} 0 3100 0 0 0.2 0.2 {}

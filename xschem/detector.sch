v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd_det}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=in_p}
C {ipin.sym} -400 90 0 0 {name=p4 lab=in_n}
C {ipin.sym} -400 120 0 0 {name=p5 lab=vbn}
C {ipin.sym} -400 150 0 0 {name=p6 lab=threshold3}
C {ipin.sym} -400 180 0 0 {name=p7 lab=threshold2}
C {ipin.sym} -400 210 0 0 {name=p8 lab=threshold1}
C {ipin.sym} -400 240 0 0 {name=p9 lab=threshold0}
C {ipin.sym} -400 270 0 0 {name=p10 lab=comp_clk}
C {ipin.sym} -400 300 0 0 {name=p11 lab=rst_n}
C {opin.sym} -400 330 0 0 {name=p12 lab=decision}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 w=40u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide, weak inversion} -60 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd_det}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in_p}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=peak}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 w=40u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches m1} 240 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd_det}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=in_n}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=peak}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3A w=40u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica follower, matches m1} 540 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=vdd_det}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=common}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=quiet}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one unit, the dac adds to it} 840 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=peak}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5A w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica unit, six in all, three times the strapped detector current} 1140 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=quiet}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/rhigh.sym} 1500 0 0 0 {name=R1 w=0.5e-6 l=73.5e-6 m=1 model=rhigh body=vss spiceprefix=X b=0}
T {200 kohm, light load on the ifamp} 1440 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -30 0 1 {name=l21 lab=in_p}
C {lab_pin.sym} 1500 30 0 1 {name=l22 lab=common}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=R2 w=0.5e-6 l=73.5e-6 m=1 model=rhigh body=vss spiceprefix=X b=0}
T {matches r1} -60 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 270 0 1 {name=l23 lab=in_n}
C {lab_pin.sym} 0 330 0 1 {name=l24 lab=common}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=C1 w=40e-6 l=40e-6 m=1 model=cap_cmim spiceprefix=X}
T {2.4 pf, removes the 28 mhz ripple} 240 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 270 0 1 {name=l25 lab=common}
C {lab_pin.sym} 300 330 0 1 {name=l26 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=C2 w=14e-6 l=14e-6 m=1 model=cap_cmim spiceprefix=X}
T {0.3 pf, holds the peak over an if cycle} 540 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 270 0 1 {name=l27 lab=peak}
C {lab_pin.sym} 600 330 0 1 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=C3 w=14e-6 l=14e-6 m=1 model=cap_cmim spiceprefix=X}
T {matches c2} 840 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 270 0 1 {name=l29 lab=quiet}
C {lab_pin.sym} 900 330 0 1 {name=l30 lab=vss}
C {sg13g2_pr/rhigh.sym} 1200 300 0 0 {name=R3 w=0.5e-6 l=29e-6 m=1 model=rhigh body=vss spiceprefix=X b=0}
T {80 kohm with c4 sets 1 mhz} 1140 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 270 0 1 {name=l31 lab=peak}
C {lab_pin.sym} 1200 330 0 1 {name=l32 lab=detected}
C {sg13g2_pr/rhigh.sym} 1500 300 0 0 {name=R4 w=0.5e-6 l=29e-6 m=1 model=rhigh body=vss spiceprefix=X b=0}
T {matches r3} 1440 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 270 0 1 {name=l33 lab=quiet}
C {lab_pin.sym} 1500 330 0 1 {name=l34 lab=reference}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C4 w=37e-6 l=37e-6 m=1 model=cap_cmim spiceprefix=X}
T {2 pf, averages the envelope noise, absorbs kickback} -60 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 570 0 1 {name=l35 lab=detected}
C {lab_pin.sym} 0 630 0 1 {name=l36 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=C5 w=37e-6 l=37e-6 m=1 model=cap_cmim spiceprefix=X}
T {matches c4} 240 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 570 0 1 {name=l37 lab=reference}
C {lab_pin.sym} 300 630 0 1 {name=l38 lab=vss}
C {sg13g2_pr/rhigh.sym} 600 600 0 0 {name=R5 w=0.5e-6 l=345e-6 m=1 model=rhigh body=vss spiceprefix=X b=0}
T {940 kohm, fixed part of the offset} 540 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 570 0 1 {name=l39 lab=vdd_det}
C {lab_pin.sym} 600 630 0 1 {name=l40 lab=reference}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M6 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 0, one unit} 840 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 570 0 1 {name=l41 lab=dac0}
C {lab_pin.sym} 880 600 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 920 630 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M7 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch, drop of a few mv} 1140 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 1 {name=l45 lab=peak}
C {lab_pin.sym} 1180 600 0 0 {name=l46 lab=threshold0}
C {lab_pin.sym} 1220 630 0 1 {name=l47 lab=dac0}
C {lab_pin.sym} 1220 600 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M8A w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 1, unit 1 of 2} 1440 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 570 0 1 {name=l49 lab=dac1}
C {lab_pin.sym} 1480 600 0 0 {name=l50 lab=vbn}
C {lab_pin.sym} 1520 630 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M9 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch} -60 960 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 1 {name=l53 lab=peak}
C {lab_pin.sym} -20 900 0 0 {name=l54 lab=threshold1}
C {lab_pin.sym} 20 930 0 1 {name=l55 lab=dac1}
C {lab_pin.sym} 20 900 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=M10A w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 2, unit 1 of 4} 240 960 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 870 0 1 {name=l57 lab=dac2}
C {lab_pin.sym} 280 900 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 320 930 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 320 900 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=M11 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch} 540 960 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 870 0 1 {name=l61 lab=peak}
C {lab_pin.sym} 580 900 0 0 {name=l62 lab=threshold2}
C {lab_pin.sym} 620 930 0 1 {name=l63 lab=dac2}
C {lab_pin.sym} 620 900 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=M12A w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 3, unit 1 of 8} 840 960 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 870 0 1 {name=l65 lab=dac3}
C {lab_pin.sym} 880 900 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 920 930 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 920 900 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M13 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch, carries 80 ua} 1140 960 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 870 0 1 {name=l69 lab=peak}
C {lab_pin.sym} 1180 900 0 0 {name=l70 lab=threshold3}
C {lab_pin.sym} 1220 930 0 1 {name=l71 lab=dac3}
C {lab_pin.sym} 1220 900 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=M14 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clock inverter} 1440 960 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 930 0 1 {name=l73 lab=clock_n}
C {lab_pin.sym} 1480 900 0 0 {name=l74 lab=comp_clk}
C {lab_pin.sym} 1520 870 0 1 {name=l75 lab=vdd_det}
C {lab_pin.sym} 1520 900 0 1 {name=l76 lab=vdd_det}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M15 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clock inverter} -60 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 1 {name=l77 lab=clock_n}
C {lab_pin.sym} -20 1200 0 0 {name=l78 lab=comp_clk}
C {lab_pin.sym} 20 1230 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=M16 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail switch} 240 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1230 0 1 {name=l81 lab=tail}
C {lab_pin.sym} 280 1200 0 0 {name=l82 lab=clock_n}
C {lab_pin.sym} 320 1170 0 1 {name=l83 lab=vdd_det}
C {lab_pin.sym} 320 1200 0 1 {name=l84 lab=vdd_det}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=M17 w=8u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input pair, area for untrimmed offset} 540 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1230 0 1 {name=l85 lab=side_n}
C {lab_pin.sym} 580 1200 0 0 {name=l86 lab=detected}
C {lab_pin.sym} 620 1170 0 1 {name=l87 lab=tail}
C {lab_pin.sym} 620 1200 0 1 {name=l88 lab=vdd_det}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=M18 w=8u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches m17} 840 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1230 0 1 {name=l89 lab=side_p}
C {lab_pin.sym} 880 1200 0 0 {name=l90 lab=reference}
C {lab_pin.sym} 920 1170 0 1 {name=l91 lab=tail}
C {lab_pin.sym} 920 1200 0 1 {name=l92 lab=vdd_det}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=M19 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cross-coupled pmos} 1140 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1230 0 1 {name=l93 lab=reset_out}
C {lab_pin.sym} 1180 1200 0 0 {name=l94 lab=set_out}
C {lab_pin.sym} 1220 1170 0 1 {name=l95 lab=side_n}
C {lab_pin.sym} 1220 1200 0 1 {name=l96 lab=vdd_det}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=M20 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cross-coupled pmos} 1440 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1230 0 1 {name=l97 lab=set_out}
C {lab_pin.sym} 1480 1200 0 0 {name=l98 lab=reset_out}
C {lab_pin.sym} 1520 1170 0 1 {name=l99 lab=side_p}
C {lab_pin.sym} 1520 1200 0 1 {name=l100 lab=vdd_det}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M21 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cross-coupled nmos} -60 1560 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1470 0 1 {name=l101 lab=reset_out}
C {lab_pin.sym} -20 1500 0 0 {name=l102 lab=set_out}
C {lab_pin.sym} 20 1530 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=M22 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cross-coupled nmos} 240 1560 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1470 0 1 {name=l105 lab=set_out}
C {lab_pin.sym} 280 1500 0 0 {name=l106 lab=reset_out}
C {lab_pin.sym} 320 1530 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 320 1500 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=M23 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {precharge low} 540 1560 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1470 0 1 {name=l109 lab=reset_out}
C {lab_pin.sym} 580 1500 0 0 {name=l110 lab=clock_n}
C {lab_pin.sym} 620 1530 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 620 1500 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=M24 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {precharge low} 840 1560 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1470 0 1 {name=l113 lab=set_out}
C {lab_pin.sym} 880 1500 0 0 {name=l114 lab=clock_n}
C {lab_pin.sym} 920 1530 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 920 1500 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=M25 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clears the internal node} 1140 1560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1470 0 1 {name=l117 lab=side_n}
C {lab_pin.sym} 1180 1500 0 0 {name=l118 lab=clock_n}
C {lab_pin.sym} 1220 1530 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1220 1500 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1500 0 0 {name=M26 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clears the internal node} 1440 1560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1470 0 1 {name=l121 lab=side_p}
C {lab_pin.sym} 1480 1500 0 0 {name=l122 lab=clock_n}
C {lab_pin.sym} 1520 1530 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1520 1500 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M27 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak against m32} -60 1860 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1830 0 1 {name=l125 lab=decision}
C {lab_pin.sym} -20 1800 0 0 {name=l126 lab=hold_n}
C {lab_pin.sym} 20 1770 0 1 {name=l127 lab=vdd_det}
C {lab_pin.sym} 20 1800 0 1 {name=l128 lab=vdd_det}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=M28 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch} 240 1860 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1770 0 1 {name=l129 lab=decision}
C {lab_pin.sym} 280 1800 0 0 {name=l130 lab=hold_n}
C {lab_pin.sym} 320 1830 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 320 1800 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1800 0 0 {name=M29 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak against m31} 540 1860 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1830 0 1 {name=l133 lab=hold_n}
C {lab_pin.sym} 580 1800 0 0 {name=l134 lab=decision}
C {lab_pin.sym} 620 1770 0 1 {name=l135 lab=vdd_det}
C {lab_pin.sym} 620 1800 0 1 {name=l136 lab=vdd_det}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=M30 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch} 840 1860 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1770 0 1 {name=l137 lab=hold_n}
C {lab_pin.sym} 880 1800 0 0 {name=l138 lab=decision}
C {lab_pin.sym} 920 1830 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 920 1800 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=M31 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {set, overrides m29} 1140 1860 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1770 0 1 {name=l141 lab=hold_n}
C {lab_pin.sym} 1180 1800 0 0 {name=l142 lab=set_out}
C {lab_pin.sym} 1220 1830 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1220 1800 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1800 0 0 {name=M32 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset, overrides m27} 1440 1860 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1770 0 1 {name=l145 lab=decision}
C {lab_pin.sym} 1480 1800 0 0 {name=l146 lab=reset_out}
C {lab_pin.sym} 1520 1830 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1520 1800 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=M33 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {rst_n low clears the latch, overrides m30} -60 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2130 0 1 {name=l149 lab=hold_n}
C {lab_pin.sym} -20 2100 0 0 {name=l150 lab=rst_n}
C {lab_pin.sym} 20 2070 0 1 {name=l151 lab=vdd_det}
C {lab_pin.sym} 20 2100 0 1 {name=l152 lab=vdd_det}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=M3B w=40u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica follower, matches m2} -60 2460 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2370 0 1 {name=l200 lab=vdd_det}
C {lab_pin.sym} -20 2400 0 0 {name=l201 lab=common}
C {lab_pin.sym} 20 2430 0 1 {name=l202 lab=quiet}
C {lab_pin.sym} 20 2400 0 1 {name=l203 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=M5B w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica unit} -60 2760 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2670 0 1 {name=l204 lab=quiet}
C {lab_pin.sym} -20 2700 0 0 {name=l205 lab=vbn}
C {lab_pin.sym} 20 2730 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 20 2700 0 1 {name=l207 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2700 0 0 {name=M5C w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica unit} 240 2760 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2670 0 1 {name=l208 lab=quiet}
C {lab_pin.sym} 280 2700 0 0 {name=l209 lab=vbn}
C {lab_pin.sym} 320 2730 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 320 2700 0 1 {name=l211 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2700 0 0 {name=M5D w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica unit} 540 2760 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2670 0 1 {name=l212 lab=quiet}
C {lab_pin.sym} 580 2700 0 0 {name=l213 lab=vbn}
C {lab_pin.sym} 620 2730 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 620 2700 0 1 {name=l215 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2700 0 0 {name=M5E w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica unit} 840 2760 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2670 0 1 {name=l216 lab=quiet}
C {lab_pin.sym} 880 2700 0 0 {name=l217 lab=vbn}
C {lab_pin.sym} 920 2730 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 920 2700 0 1 {name=l219 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2700 0 0 {name=M5F w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica unit} 1140 2760 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2670 0 1 {name=l220 lab=quiet}
C {lab_pin.sym} 1180 2700 0 0 {name=l221 lab=vbn}
C {lab_pin.sym} 1220 2730 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 1220 2700 0 1 {name=l223 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=M8B w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 1, unit 2 of 2} -60 3060 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2970 0 1 {name=l224 lab=dac1}
C {lab_pin.sym} -20 3000 0 0 {name=l225 lab=vbn}
C {lab_pin.sym} 20 3030 0 1 {name=l226 lab=vss}
C {lab_pin.sym} 20 3000 0 1 {name=l227 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3300 0 0 {name=M10B w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 2, unit 2 of 4} -60 3360 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3270 0 1 {name=l228 lab=dac2}
C {lab_pin.sym} -20 3300 0 0 {name=l229 lab=vbn}
C {lab_pin.sym} 20 3330 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 20 3300 0 1 {name=l231 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3300 0 0 {name=M10C w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 2, unit 3 of 4} 240 3360 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 3270 0 1 {name=l232 lab=dac2}
C {lab_pin.sym} 280 3300 0 0 {name=l233 lab=vbn}
C {lab_pin.sym} 320 3330 0 1 {name=l234 lab=vss}
C {lab_pin.sym} 320 3300 0 1 {name=l235 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3300 0 0 {name=M10D w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 2, unit 4 of 4} 540 3360 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 3270 0 1 {name=l236 lab=dac2}
C {lab_pin.sym} 580 3300 0 0 {name=l237 lab=vbn}
C {lab_pin.sym} 620 3330 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 620 3300 0 1 {name=l239 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3600 0 0 {name=M12B w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 3, unit 2 of 8} -60 3660 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3570 0 1 {name=l240 lab=dac3}
C {lab_pin.sym} -20 3600 0 0 {name=l241 lab=vbn}
C {lab_pin.sym} 20 3630 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 20 3600 0 1 {name=l243 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3600 0 0 {name=M12C w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 3, unit 3 of 8} 240 3660 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 3570 0 1 {name=l244 lab=dac3}
C {lab_pin.sym} 280 3600 0 0 {name=l245 lab=vbn}
C {lab_pin.sym} 320 3630 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 320 3600 0 1 {name=l247 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3600 0 0 {name=M12D w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 3, unit 4 of 8} 540 3660 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 3570 0 1 {name=l248 lab=dac3}
C {lab_pin.sym} 580 3600 0 0 {name=l249 lab=vbn}
C {lab_pin.sym} 620 3630 0 1 {name=l250 lab=vss}
C {lab_pin.sym} 620 3600 0 1 {name=l251 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3600 0 0 {name=M12E w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 3, unit 5 of 8} 840 3660 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 3570 0 1 {name=l252 lab=dac3}
C {lab_pin.sym} 880 3600 0 0 {name=l253 lab=vbn}
C {lab_pin.sym} 920 3630 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 920 3600 0 1 {name=l255 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3600 0 0 {name=M12F w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 3, unit 6 of 8} 1140 3660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 3570 0 1 {name=l256 lab=dac3}
C {lab_pin.sym} 1180 3600 0 0 {name=l257 lab=vbn}
C {lab_pin.sym} 1220 3630 0 1 {name=l258 lab=vss}
C {lab_pin.sym} 1220 3600 0 1 {name=l259 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3600 0 0 {name=M12G w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 3, unit 7 of 8} 1440 3660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 3570 0 1 {name=l260 lab=dac3}
C {lab_pin.sym} 1480 3600 0 0 {name=l261 lab=vbn}
C {lab_pin.sym} 1520 3630 0 1 {name=l262 lab=vss}
C {lab_pin.sym} 1520 3600 0 1 {name=l263 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3900 0 0 {name=M12H w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 3, unit 8 of 8} -60 3960 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3870 0 1 {name=l264 lab=dac3}
C {lab_pin.sym} -20 3900 0 0 {name=l265 lab=vbn}
C {lab_pin.sym} 20 3930 0 1 {name=l266 lab=vss}
C {lab_pin.sym} 20 3900 0 1 {name=l267 lab=vss}
T {the receiver is strapped to threshold code 0001 (detector tail 2 units against 6 in the replica)} -400 4260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4500 0 0 {name=M34 w=16u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {strong-mark sense, half the width of m35 puts its trip 40 to 60 mv above the reference} -60 4560 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 4470 0 1 {name=l268 lab=strong_n}
C {lab_pin.sym} -20 4500 0 0 {name=l269 lab=detected}
C {lab_pin.sym} 20 4530 0 1 {name=l270 lab=strong_tail}
C {lab_pin.sym} 20 4500 0 1 {name=l271 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4500 0 0 {name=M35 w=32u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {strong-mark sense, reference side} 240 4560 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 4470 0 1 {name=l272 lab=strong_mirror}
C {lab_pin.sym} 280 4500 0 0 {name=l273 lab=reference}
C {lab_pin.sym} 320 4530 0 1 {name=l274 lab=strong_tail}
C {lab_pin.sym} 320 4500 0 1 {name=l275 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4500 0 0 {name=M36 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one bias unit} 540 4560 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 4470 0 1 {name=l276 lab=strong_tail}
C {lab_pin.sym} 580 4500 0 0 {name=l277 lab=vbn}
C {lab_pin.sym} 620 4530 0 1 {name=l278 lab=vss}
C {lab_pin.sym} 620 4500 0 1 {name=l279 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4500 0 0 {name=M37 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror load} 840 4560 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 4470 0 1 {name=l280 lab=vdd_det}
C {lab_pin.sym} 880 4500 0 0 {name=l281 lab=strong_mirror}
C {lab_pin.sym} 920 4530 0 1 {name=l282 lab=strong_mirror}
C {lab_pin.sym} 920 4500 0 1 {name=l283 lab=vdd_det}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4500 0 0 {name=M38 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror load, matches m37} 1140 4560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 4470 0 1 {name=l284 lab=vdd_det}
C {lab_pin.sym} 1180 4500 0 0 {name=l285 lab=strong_mirror}
C {lab_pin.sym} 1220 4530 0 1 {name=l286 lab=strong_n}
C {lab_pin.sym} 1220 4500 0 1 {name=l287 lab=vdd_det}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 4500 0 0 {name=M39 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter} 1440 4560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 4470 0 1 {name=l288 lab=vdd_det}
C {lab_pin.sym} 1480 4500 0 0 {name=l289 lab=strong_n}
C {lab_pin.sym} 1520 4530 0 1 {name=l290 lab=strong}
C {lab_pin.sym} 1520 4500 0 1 {name=l291 lab=vdd_det}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4800 0 0 {name=M40 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter} -60 4860 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 4770 0 1 {name=l292 lab=strong}
C {lab_pin.sym} -20 4800 0 0 {name=l293 lab=strong_n}
C {lab_pin.sym} 20 4830 0 1 {name=l294 lab=vss}
C {lab_pin.sym} 20 4800 0 1 {name=l295 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4800 0 0 {name=M41 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {release latch, set by a high decision on a strong mark} 240 4860 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 4770 0 1 {name=l296 lab=release_n}
C {lab_pin.sym} 280 4800 0 0 {name=l297 lab=decision}
C {lab_pin.sym} 320 4830 0 1 {name=l298 lab=release_set}
C {lab_pin.sym} 320 4800 0 1 {name=l299 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4800 0 0 {name=M42 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {release latch} 540 4860 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 4770 0 1 {name=l300 lab=release_set}
C {lab_pin.sym} 580 4800 0 0 {name=l301 lab=strong}
C {lab_pin.sym} 620 4830 0 1 {name=l302 lab=vss}
C {lab_pin.sym} 620 4800 0 1 {name=l303 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4800 0 0 {name=M43 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {release latch, holds until a low decision} 840 4860 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 4770 0 1 {name=l304 lab=release_set}
C {lab_pin.sym} 880 4800 0 0 {name=l305 lab=release}
C {lab_pin.sym} 920 4830 0 1 {name=l306 lab=vss}
C {lab_pin.sym} 920 4800 0 1 {name=l307 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4800 0 0 {name=M44 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {release latch, a low decision clears it} 1140 4860 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 4770 0 1 {name=l308 lab=vdd_det}
C {lab_pin.sym} 1180 4800 0 0 {name=l309 lab=decision}
C {lab_pin.sym} 1220 4830 0 1 {name=l310 lab=release_n}
C {lab_pin.sym} 1220 4800 0 1 {name=l311 lab=vdd_det}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 4800 0 0 {name=M45 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {release latch} 1440 4860 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 4770 0 1 {name=l312 lab=release_hold}
C {lab_pin.sym} 1480 4800 0 0 {name=l313 lab=strong}
C {lab_pin.sym} 1520 4830 0 1 {name=l314 lab=release_n}
C {lab_pin.sym} 1520 4800 0 1 {name=l315 lab=vdd_det}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5100 0 0 {name=M46 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {release latch} -60 5160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 5070 0 1 {name=l316 lab=vdd_det}
C {lab_pin.sym} -20 5100 0 0 {name=l317 lab=release}
C {lab_pin.sym} 20 5130 0 1 {name=l318 lab=release_hold}
C {lab_pin.sym} 20 5100 0 1 {name=l319 lab=vdd_det}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 5100 0 0 {name=M47 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter} 240 5160 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 5070 0 1 {name=l320 lab=vdd_det}
C {lab_pin.sym} 280 5100 0 0 {name=l321 lab=release_n}
C {lab_pin.sym} 320 5130 0 1 {name=l322 lab=release}
C {lab_pin.sym} 320 5100 0 1 {name=l323 lab=vdd_det}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 5100 0 0 {name=M48 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter} 540 5160 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 5070 0 1 {name=l324 lab=release}
C {lab_pin.sym} 580 5100 0 0 {name=l325 lab=release_n}
C {lab_pin.sym} 620 5130 0 1 {name=l326 lab=vss}
C {lab_pin.sym} 620 5100 0 1 {name=l327 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 5100 0 0 {name=M49 w=6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bypass switch, on at 1.08 v with the peak near 0.6 v} 840 5160 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 5070 0 1 {name=l328 lab=bypass}
C {lab_pin.sym} 880 5100 0 0 {name=l329 lab=release}
C {lab_pin.sym} 920 5130 0 1 {name=l330 lab=peak}
C {lab_pin.sym} 920 5100 0 1 {name=l331 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 5100 0 0 {name=M50 w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bypass switch, matches m49} 1140 5160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 5070 0 1 {name=l332 lab=peak}
C {lab_pin.sym} 1180 5100 0 0 {name=l333 lab=release_n}
C {lab_pin.sym} 1220 5130 0 1 {name=l334 lab=bypass}
C {lab_pin.sym} 1220 5100 0 1 {name=l335 lab=vdd_det}
C {sg13g2_pr/rppd.sym} 1500 5100 0 0 {name=R6 w=1e-6 l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
T {3 kohm, 6 ns with c4 while bypassed, still above the ripple of a -65 dbm mark} 1440 5160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 5070 0 1 {name=l336 lab=bypass}
C {lab_pin.sym} 1500 5130 0 1 {name=l337 lab=detected}

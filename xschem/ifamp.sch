v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd_if}
C {iopin.sym} 0 30 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 60 0 0 {name=p3 lab=in_p}
C {ipin.sym} 0 90 0 0 {name=p4 lab=in_n}
C {ipin.sym} 0 120 0 0 {name=p5 lab=vbn}
C {opin.sym} 0 150 0 0 {name=p6 lab=out_p}
C {opin.sym} 0 180 0 0 {name=p7 lab=out_n}
C {sg13g2_pr/cap_cmim.sym} 200 260 0 0 {name=C1 model=cap_cmim w=80u l=80u m=1 spiceprefix=X}
T {input coupling, the offset loop integrates on it} 240 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 230 0 0 {name=l1 lab=filt_p}
C {lab_pin.sym} 200 290 0 0 {name=l2 lab=g1p}
C {sg13g2_pr/cap_cmim.sym} 460 260 0 0 {name=C2 model=cap_cmim w=80u l=80u m=1 spiceprefix=X}
T {input coupling, matches c1} 500 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 230 0 0 {name=l3 lab=filt_n}
C {lab_pin.sym} 460 290 0 0 {name=l4 lab=g1n}
C {sg13g2_pr/rppd.sym} 720 260 0 0 {name=R1 w=0.5e-6 l=1000u model=rppd body=vss spiceprefix=X b=0 m=1}
T {offset feedback, rppd for a tight lower edge} 760 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 230 0 0 {name=l5 lab=s3n}
C {lab_pin.sym} 720 290 0 0 {name=l6 lab=g1p}
C {sg13g2_pr/rppd.sym} 980 260 0 0 {name=R2 w=0.5e-6 l=1000u model=rppd body=vss spiceprefix=X b=0 m=1}
T {offset feedback, matches r1} 1020 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 230 0 0 {name=l7 lab=s3p}
C {lab_pin.sym} 980 290 0 0 {name=l8 lab=g1n}
C {sg13g2_pr/rppd.sym} 1240 260 0 0 {name=R11 w=0.5e-6 l=110u model=rppd body=vss spiceprefix=X b=0 m=1}
T {local feedback over stages 3 and 4, loop gain near 0.5 sharpens the upper edge} 1280 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 230 0 0 {name=l9 lab=out_n}
C {lab_pin.sym} 1240 290 0 0 {name=l10 lab=s2p}
C {sg13g2_pr/rppd.sym} 200 480 0 0 {name=R12 w=0.5e-6 l=110u model=rppd body=vss spiceprefix=X b=0 m=1}
T {local feedback, matches r11} 240 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 450 0 0 {name=l11 lab=out_p}
C {lab_pin.sym} 200 510 0 0 {name=l12 lab=s2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 480 0 0 {name=M1 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, wide for gm/id near 15} 500 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 450 0 1 {name=l13 lab=s1n}
C {lab_pin.sym} 440 480 0 0 {name=l14 lab=g1p}
C {lab_pin.sym} 480 510 0 1 {name=l15 lab=tail1}
C {lab_pin.sym} 480 480 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 480 0 0 {name=M2 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, matches its twin} 760 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 450 0 1 {name=l17 lab=s1p}
C {lab_pin.sym} 700 480 0 0 {name=l18 lab=g1n}
C {lab_pin.sym} 740 510 0 1 {name=l19 lab=tail1}
C {lab_pin.sym} 740 480 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 480 0 0 {name=M3 l=1u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, 20 bias units for 0.2 ma} 1020 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 450 0 1 {name=l21 lab=tail1}
C {lab_pin.sym} 960 480 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 1000 510 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1000 480 0 1 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} 1240 480 0 0 {name=R3 w=1e-6 l=15.5u model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, 0.36 v drop keeps headroom at slow_cold} 1280 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 450 0 0 {name=l25 lab=vdd_if}
C {lab_pin.sym} 1240 510 0 0 {name=l26 lab=s1p}
C {sg13g2_pr/rppd.sym} 200 700 0 0 {name=R4 w=1e-6 l=15.5u model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, matches its twin} 240 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 670 0 0 {name=l27 lab=vdd_if}
C {lab_pin.sym} 200 730 0 0 {name=l28 lab=s1n}
C {sg13g2_pr/cap_cmim.sym} 460 700 0 0 {name=C3 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
T {keeps this pole near 100 mhz} 500 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 670 0 0 {name=l29 lab=s1p}
C {lab_pin.sym} 460 730 0 0 {name=l30 lab=s1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 700 0 0 {name=M4 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, wide for gm/id near 15} 760 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 670 0 1 {name=l31 lab=s2n}
C {lab_pin.sym} 700 700 0 0 {name=l32 lab=s1p}
C {lab_pin.sym} 740 730 0 1 {name=l33 lab=tail2}
C {lab_pin.sym} 740 700 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 700 0 0 {name=M5 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, matches its twin} 1020 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 670 0 1 {name=l35 lab=s2p}
C {lab_pin.sym} 960 700 0 0 {name=l36 lab=s1n}
C {lab_pin.sym} 1000 730 0 1 {name=l37 lab=tail2}
C {lab_pin.sym} 1000 700 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 700 0 0 {name=M6 l=1u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, 20 bias units for 0.2 ma} 1280 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 670 0 1 {name=l39 lab=tail2}
C {lab_pin.sym} 1220 700 0 0 {name=l40 lab=vbn}
C {lab_pin.sym} 1260 730 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1260 700 0 1 {name=l42 lab=vss}
C {sg13g2_pr/rppd.sym} 200 920 0 0 {name=R5 w=1e-6 l=15.5u model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, 0.36 v drop keeps headroom at slow_cold} 240 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 890 0 0 {name=l43 lab=vdd_if}
C {lab_pin.sym} 200 950 0 0 {name=l44 lab=s2p}
C {sg13g2_pr/rppd.sym} 460 920 0 0 {name=R6 w=1e-6 l=15.5u model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, matches its twin} 500 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 890 0 0 {name=l45 lab=vdd_if}
C {lab_pin.sym} 460 950 0 0 {name=l46 lab=s2n}
C {sg13g2_pr/cap_cmim.sym} 720 920 0 0 {name=C4 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
T {keeps this pole near 100 mhz} 760 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 890 0 0 {name=l47 lab=s2p}
C {lab_pin.sym} 720 950 0 0 {name=l48 lab=s2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 920 0 0 {name=M7 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, gain inside the local loop} 1020 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 890 0 1 {name=l49 lab=s3n}
C {lab_pin.sym} 960 920 0 0 {name=l50 lab=s2p}
C {lab_pin.sym} 1000 950 0 1 {name=l51 lab=tail3}
C {lab_pin.sym} 1000 920 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 920 0 0 {name=M8 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, matches its twin} 1280 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 890 0 1 {name=l53 lab=s3p}
C {lab_pin.sym} 1220 920 0 0 {name=l54 lab=s2n}
C {lab_pin.sym} 1260 950 0 1 {name=l55 lab=tail3}
C {lab_pin.sym} 1260 920 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1140 0 0 {name=M9 l=1u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, 20 bias units for 0.2 ma} 240 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1110 0 1 {name=l57 lab=tail3}
C {lab_pin.sym} 180 1140 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 220 1170 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 220 1140 0 1 {name=l60 lab=vss}
C {sg13g2_pr/rppd.sym} 460 1140 0 0 {name=R7 w=1e-6 l=15.5u model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, 0.36 v drop keeps headroom at slow_cold} 500 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 1110 0 0 {name=l61 lab=vdd_if}
C {lab_pin.sym} 460 1170 0 0 {name=l62 lab=s3p}
C {sg13g2_pr/rppd.sym} 720 1140 0 0 {name=R8 w=1e-6 l=15.5u model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, matches its twin} 760 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1110 0 0 {name=l63 lab=vdd_if}
C {lab_pin.sym} 720 1170 0 0 {name=l64 lab=s3n}
C {sg13g2_pr/cap_cmim.sym} 980 1140 0 0 {name=C5 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {sets the upper edge with the local loop} 1020 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 1110 0 0 {name=l65 lab=s3p}
C {lab_pin.sym} 980 1170 0 0 {name=l66 lab=s3n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1140 0 0 {name=M10 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, gain inside the local loop} 1280 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 1110 0 1 {name=l67 lab=out_n}
C {lab_pin.sym} 1220 1140 0 0 {name=l68 lab=s3p}
C {lab_pin.sym} 1260 1170 0 1 {name=l69 lab=tail4}
C {lab_pin.sym} 1260 1140 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1360 0 0 {name=M11 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, matches its twin} 240 1410 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1330 0 1 {name=l71 lab=out_p}
C {lab_pin.sym} 180 1360 0 0 {name=l72 lab=s3n}
C {lab_pin.sym} 220 1390 0 1 {name=l73 lab=tail4}
C {lab_pin.sym} 220 1360 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1360 0 0 {name=M12 l=1u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, 20 bias units for 0.2 ma} 500 1410 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 1330 0 1 {name=l75 lab=tail4}
C {lab_pin.sym} 440 1360 0 0 {name=l76 lab=vbn}
C {lab_pin.sym} 480 1390 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 480 1360 0 1 {name=l78 lab=vss}
C {sg13g2_pr/rppd.sym} 720 1360 0 0 {name=R9 w=1e-6 l=15.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, 0.4 v drop sets the limiting swing} 760 1410 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1330 0 0 {name=l79 lab=vdd_if}
C {lab_pin.sym} 720 1390 0 0 {name=l80 lab=out_p}
C {sg13g2_pr/rppd.sym} 980 1360 0 0 {name=R10 w=1e-6 l=15.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, matches its twin} 1020 1410 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 1330 0 0 {name=l81 lab=vdd_if}
C {lab_pin.sym} 980 1390 0 0 {name=l82 lab=out_n}
C {sg13g2_pr/cap_cmim.sym} 1240 1360 0 0 {name=C6 model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
T {sets the upper edge with the local loop} 1280 1410 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 1330 0 0 {name=l83 lab=out_p}
C {lab_pin.sym} 1240 1390 0 0 {name=l84 lab=out_n}
C {sg13g2_pr/rppd.sym} 720 1580 0 0 {name=R13 w=1e-6 l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {lo filter with c7, 1 kohm keeps its noise below the mixer loads} 760 1630 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1550 0 0 {name=l85 lab=in_p}
C {lab_pin.sym} 720 1610 0 0 {name=l86 lab=filt_p}
C {sg13g2_pr/rppd.sym} 980 1580 0 0 {name=R14 w=1e-6 l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {lo filter, matches r13} 1020 1630 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 1550 0 0 {name=l87 lab=in_n}
C {lab_pin.sym} 980 1610 0 0 {name=l88 lab=filt_n}
C {sg13g2_pr/cap_cmim.sym} 1240 1580 0 0 {name=C7 model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
T {lo filter, pole near 40 mhz with the mixer loads stands in for the mixer's old ripple pole} 1280 1630 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 1550 0 0 {name=l89 lab=filt_p}
C {lab_pin.sym} 1240 1610 0 0 {name=l90 lab=filt_n}

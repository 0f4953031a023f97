v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd_bias}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {opin.sym} -400 60 0 0 {name=p3 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 w=2u l=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {four unit devices, 40 ua, so vbn is the unit gate voltage} -60 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vbn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 w=2u l=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
T {k = 4 against m1 sets the gm} 240 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=pmos_gate}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=degeneration}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 w=8u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long pmos mirror, 40 ua with low clm error} 540 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=pmos_gate}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=vdd_bias}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd_bias}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M4 w=8u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches m3} 840 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=pmos_gate}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=pmos_gate}
C {lab_pin.sym} 920 -30 0 1 {name=l15 lab=vdd_bias}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd_bias}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R1 w=1e-6 l=9.45e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
T {source degeneration, sets 40 ua} 1140 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 1 {name=l17 lab=degeneration}
C {lab_pin.sym} 1200 30 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M5 w=0.3u l=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up, about 1 ua} 1440 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 30 0 1 {name=l19 lab=startup}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=vdd_bias}
C {lab_pin.sym} 1520 0 0 1 {name=l22 lab=vdd_bias}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M6 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sinks the pull-up once vbn is up} -60 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l23 lab=startup}
C {lab_pin.sym} -20 300 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} 20 330 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M7 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start-up injector, off once running} 240 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 270 0 1 {name=l27 lab=pmos_gate}
C {lab_pin.sym} 280 300 0 0 {name=l28 lab=startup}
C {lab_pin.sym} 320 330 0 1 {name=l29 lab=vbn}
C {lab_pin.sym} 320 300 0 1 {name=l30 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 300 0 0 {name=C2 w=20e-6 l=20e-6 m=1 model=cap_cmim spiceprefix=X}
T {holds the pmos gate to the rail during start-up} 1440 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 270 0 1 {name=l37 lab=pmos_gate}
C {lab_pin.sym} 1500 330 0 1 {name=l38 lab=vdd_bias}

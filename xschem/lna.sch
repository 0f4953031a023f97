v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd_lna}
C {iopin.sym} 0 30 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 60 0 0 {name=p3 lab=rf_in}
C {ipin.sym} 0 90 0 0 {name=p4 lab=vbn}
C {opin.sym} 0 120 0 0 {name=p5 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=M1 l=0.13u w=128u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
T {common gate, 1/(gm+gmb) with r1 near 50 ohm, 64 fingers keep it near weak inversion} 240 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 230 0 1 {name=l1 lab=out}
C {lab_pin.sym} 180 260 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 220 290 0 1 {name=l3 lab=rf_in}
C {lab_pin.sym} 220 260 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 260 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica, one finger of m1} 500 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 230 0 1 {name=l5 lab=replica}
C {lab_pin.sym} 440 260 0 0 {name=l6 lab=replica}
C {lab_pin.sym} 480 290 0 1 {name=l7 lab=replica_s}
C {lab_pin.sym} 480 260 0 1 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 720 260 0 0 {name=R3 w=0.5e-6 l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
T {replica source resistor, r1 scaled by the finger count} 760 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 230 0 0 {name=l9 lab=replica_s}
C {lab_pin.sym} 720 290 0 0 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 260 0 0 {name=M3 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {loop mirror input, long for its output resistance at 1.08 v} 1020 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 290 0 1 {name=l11 lab=mirror}
C {lab_pin.sym} 960 260 0 0 {name=l12 lab=mirror}
C {lab_pin.sym} 1000 230 0 1 {name=l13 lab=vdd_lna}
C {lab_pin.sym} 1000 260 0 1 {name=l14 lab=vdd_lna}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 260 0 0 {name=M4 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {feeds the replica, matches m3} 1280 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 290 0 1 {name=l15 lab=replica}
C {lab_pin.sym} 1220 260 0 0 {name=l16 lab=mirror}
C {lab_pin.sym} 1260 230 0 1 {name=l17 lab=vdd_lna}
C {lab_pin.sym} 1260 260 0 1 {name=l18 lab=vdd_lna}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 480 0 0 {name=M5 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {feeds the loop diode, matches m3} 240 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 510 0 1 {name=l19 lab=loop_a}
C {lab_pin.sym} 180 480 0 0 {name=l20 lab=mirror}
C {lab_pin.sym} 220 450 0 1 {name=l21 lab=vdd_lna}
C {lab_pin.sym} 220 480 0 1 {name=l22 lab=vdd_lna}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 480 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {loop diode, one finger of m1} 500 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 450 0 1 {name=l23 lab=loop_a}
C {lab_pin.sym} 440 480 0 0 {name=l24 lab=loop_a}
C {lab_pin.sym} 480 510 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 480 480 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 480 0 0 {name=M7 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {loop, 8 units of m6, sets the gm of m6 against r5} 1020 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 450 0 1 {name=l31 lab=loop_d}
C {lab_pin.sym} 960 480 0 0 {name=l32 lab=loop_a}
C {lab_pin.sym} 1000 510 0 1 {name=l33 lab=loop_s}
C {lab_pin.sym} 1000 480 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 480 0 0 {name=M8 l=0.13u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, holds the vds of m7 against the supply, wide so m7 stays saturated at slow_cold} 1280 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 450 0 1 {name=l35 lab=mirror}
C {lab_pin.sym} 1220 480 0 0 {name=l36 lab=replica}
C {lab_pin.sym} 1260 510 0 1 {name=l37 lab=loop_d}
C {lab_pin.sym} 1260 480 0 1 {name=l38 lab=vss}
C {sg13g2_pr/rppd.sym} 200 700 0 0 {name=R5 w=0.5e-6 l=9.5u model=rppd body=vss spiceprefix=X b=0 m=1}
T {sets the gm of the loop diode, rppd like the load} 240 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 670 0 0 {name=l39 lab=loop_s}
C {lab_pin.sym} 200 730 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 700 0 0 {name=M9 l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start-up, a few percent of the loop current through m3, so the loop has no state at zero current} 500 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 670 0 1 {name=l300 lab=mirror}
C {lab_pin.sym} 440 700 0 0 {name=l301 lab=vbn}
C {lab_pin.sym} 480 730 0 1 {name=l302 lab=vss}
C {lab_pin.sym} 480 700 0 1 {name=l303 lab=vss}
C {sg13g2_pr/rppd.sym} 720 700 0 0 {name=R1 w=4u l=2.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {source resistor, sets the dc current path} 760 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 670 0 0 {name=l45 lab=rf_in}
C {lab_pin.sym} 720 730 0 0 {name=l46 lab=vss}
C {sg13g2_pr/rppd.sym} 980 700 0 0 {name=R2 w=4u l=5.8u model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, gain near 13 db within the headroom} 1020 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 670 0 0 {name=l47 lab=vdd_lna}
C {lab_pin.sym} 980 730 0 0 {name=l48 lab=out}
C {sg13g2_pr/rppd.sym} 1240 700 0 0 {name=R4 w=0.5e-6 l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
T {filters replica noise with c1} 1280 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 670 0 0 {name=l49 lab=replica}
C {lab_pin.sym} 1240 730 0 0 {name=l50 lab=gate}
C {sg13g2_pr/cap_cmim.sym} 200 920 0 0 {name=C1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
T {gate ac ground at 868 mhz} 240 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 890 0 0 {name=l51 lab=gate}
C {lab_pin.sym} 200 950 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 460 920 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
T {pad and wire} 500 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 890 0 0 {name=l53 lab=rf_in}
C {lab_pin.sym} 460 950 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 920 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
T {wire to the mixer} 760 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 890 0 0 {name=l55 lab=out}
C {lab_pin.sym} 720 950 0 0 {name=l56 lab=vss}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=in}
C {opin.sym} 0 40 0 0 {name=p2 lab=out}
C {opin.sym} 0 80 0 0 {name=p3 lab=out_b}
C {iopin.sym} 0 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vdd_lv}
C {iopin.sym} 0 200 0 0 {name=p6 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 500 0 0 {name=x1 VDD=vdd_lv VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 500 0 0 {name=l1 lab=in}
C {lab_pin.sym} 240 500 0 1 {name=l2 lab=in_b}
T {kit inv_1 at vdd_lv: at 1.08 V, ss 0 C its lv PMOS gives 18x the current of an hv PMOS of equal W} 120 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=M1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l3 lab=b}
C {lab_pin.sym} 420 230 0 1 {name=l4 lab=a}
C {lab_pin.sym} 420 170 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 420 200 0 1 {name=l6 lab=vdd}
T {W/L 0.5: 1/3 of M3 at ss 0 C, 3.0 V} 440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=M2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l7 lab=a}
C {lab_pin.sym} 820 230 0 1 {name=l8 lab=b}
C {lab_pin.sym} 820 170 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 820 200 0 1 {name=l10 lab=vdd}
T {W/L 0.5: 1/3 of M4 at ss 0 C, 3.0 V} 840 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=M3 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 400 0 0 {name=l11 lab=in}
C {lab_pin.sym} 420 370 0 1 {name=l12 lab=a}
C {lab_pin.sym} 420 430 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l14 lab=vss}
T {W/L 9: 110 uA at 1.08 V gate, ss 0 C} 440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=M4 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 400 0 0 {name=l15 lab=in_b}
C {lab_pin.sym} 820 370 0 1 {name=l16 lab=b}
C {lab_pin.sym} 820 430 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l18 lab=vss}
T {W/L 9: 110 uA at 1.08 V gate, ss 0 C} 840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=M5 l=0.45u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l19 lab=a}
C {lab_pin.sym} 1220 230 0 1 {name=l20 lab=out}
C {lab_pin.sym} 1220 170 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1220 200 0 1 {name=l22 lab=vdd}
T {W/L 13: 0.3 pF of switch gates, rises 1.3 ns after in, ss 85 C} 1240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=l23 lab=a}
C {lab_pin.sym} 1220 370 0 1 {name=l24 lab=out}
C {lab_pin.sym} 1220 430 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l26 lab=vss}
T {W/L 4.4: falls 3.1 ns after in, ss 85 C (latch bound)} 1240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 200 0 0 {name=M7 l=0.45u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=l27 lab=b}
C {lab_pin.sym} 1620 230 0 1 {name=l28 lab=out_b}
C {lab_pin.sym} 1620 170 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1620 200 0 1 {name=l30 lab=vdd}
T {W/L 13: 0.3 pF of switch gates, rises 1.3 ns after in, ss 85 C} 1640 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 400 0 0 {name=l31 lab=b}
C {lab_pin.sym} 1620 370 0 1 {name=l32 lab=out_b}
C {lab_pin.sym} 1620 430 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1620 400 0 1 {name=l34 lab=vss}
T {W/L 4.4: falls 3.1 ns after in, ss 85 C (latch bound)} 1640 350 0 0 0.2 0.2 {}
T {a, b: 0 or vdd; trip of in 0.52 to 0.86 V at 1.08 V, ss 0 C} 400 480 0 0 0.2 0.2 {}
T {out follows in; delay 0.6 to 3.1 ns into 0.3 pF over corners; leakage <= 0.4 nA at ff 85 C} 1200 480 0 0 0.2 0.2 {}

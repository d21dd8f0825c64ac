v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {opin.sym} -200 80 0 0 {name=p3 lab=out}
C {iopin.sym} -200 120 0 0 {name=p4 lab=ib}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPbias w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {1 uA leaves through ib} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MPtail w=10u l=2u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 320 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
T {tail 5 uA} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MPinp w=10u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=f1}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=tail}
T {inputs at 60..100 mV} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MPinn w=10u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=f2}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 920 -30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MNsink1 w=9u l=4u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l17 lab=f1}
C {lab_pin.sym} -20 250 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 20 280 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l20 lab=vss}
T {4.5 uA: 2.5 pair, 2 cascode} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 250 0 0 {name=MNsink2 w=9u l=4u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l21 lab=f2}
C {lab_pin.sym} 280 250 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 320 280 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 250 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 250 0 0 {name=MNcas1 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l25 lab=o1}
C {lab_pin.sym} 580 250 0 0 {name=l26 lab=vbnc}
C {lab_pin.sym} 620 280 0 1 {name=l27 lab=f1}
C {lab_pin.sym} 620 250 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 250 0 0 {name=MNcas2 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l29 lab=out}
C {lab_pin.sym} 880 250 0 0 {name=l30 lab=vbnc}
C {lab_pin.sym} 920 280 0 1 {name=l31 lab=f2}
C {lab_pin.sym} 920 250 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MPcas1 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l33 lab=o1}
C {lab_pin.sym} -20 500 0 0 {name=l34 lab=vbpc}
C {lab_pin.sym} 20 470 0 1 {name=l35 lab=m1}
C {lab_pin.sym} 20 500 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 500 0 0 {name=MPcas2 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 530 0 1 {name=l37 lab=out}
C {lab_pin.sym} 280 500 0 0 {name=l38 lab=vbpc}
C {lab_pin.sym} 320 470 0 1 {name=l39 lab=m2}
C {lab_pin.sym} 320 500 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 500 0 0 {name=MPmir1 w=4u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 530 0 1 {name=l41 lab=m1}
C {lab_pin.sym} 580 500 0 0 {name=l42 lab=o1}
C {lab_pin.sym} 620 470 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 620 500 0 1 {name=l44 lab=vdd}
T {wide-swing mirror load} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 500 0 0 {name=MPmir2 w=4u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 530 0 1 {name=l45 lab=m2}
C {lab_pin.sym} 880 500 0 0 {name=l46 lab=o1}
C {lab_pin.sym} 920 470 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 920 500 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 750 0 0 {name=MPbn w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 780 0 1 {name=l49 lab=vbn}
C {lab_pin.sym} -20 750 0 0 {name=l50 lab=ib}
C {lab_pin.sym} 20 720 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 750 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 750 0 0 {name=MNbn w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l53 lab=vbn}
C {lab_pin.sym} 280 750 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 320 780 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 320 750 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 750 0 0 {name=MPbnc w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 780 0 1 {name=l57 lab=vbnc}
C {lab_pin.sym} 580 750 0 0 {name=l58 lab=ib}
C {lab_pin.sym} 620 720 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 620 750 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 750 0 0 {name=MNbnc1 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=l61 lab=vbnc}
C {lab_pin.sym} 880 750 0 0 {name=l62 lab=vbnc}
C {lab_pin.sym} 920 780 0 1 {name=l63 lab=nc}
C {lab_pin.sym} 920 750 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MNbnc2a w=1u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l65 lab=nc}
C {lab_pin.sym} -20 1000 0 0 {name=l66 lab=vbnc}
C {lab_pin.sym} 20 1030 0 1 {name=l67 lab=nc2}
C {lab_pin.sym} 20 1000 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MNbnc2b w=1u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l85 lab=nc2}
C {lab_pin.sym} -20 1100 0 0 {name=l86 lab=vbnc}
C {lab_pin.sym} 20 1130 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l88 lab=vss}
T {1u/16u as two 1u/8u in series (models to 10 um): sink vds 0.4 V} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1000 0 0 {name=MNbpc w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l69 lab=vbpc}
C {lab_pin.sym} 280 1000 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 320 1030 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 320 1000 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1000 0 0 {name=MPbpc1 w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1030 0 1 {name=l73 lab=vbpc}
C {lab_pin.sym} 580 1000 0 0 {name=l74 lab=vbpc}
C {lab_pin.sym} 620 970 0 1 {name=l75 lab=pc}
C {lab_pin.sym} 620 1000 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1000 0 0 {name=MPbpc2 w=1u l=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1030 0 1 {name=l77 lab=pc}
C {lab_pin.sym} 880 1000 0 0 {name=l78 lab=vbpc}
C {lab_pin.sym} 920 970 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 920 1000 0 1 {name=l80 lab=vdd}
T {long: mirror vsd 0.3 V} 940 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1250 0 0 {name=Ccomp model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1220 0 1 {name=l83 lab=out}
C {lab_pin.sym} 300 1280 0 1 {name=l84 lab=vss}
T {100 fF: margin at 31 uA} 340 1290 0 0 0.2 0.2 {}
T {inp in the mirror branch, inn in the output branch} -200 1400 0 0 0.25 0.25 {}

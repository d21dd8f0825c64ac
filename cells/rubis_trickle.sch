v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vf}
C {ipin.sym} -200 40 0 0 {name=p2 lab=p_wake_b}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Sf w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=vf}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=p_wake_b}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {awake: the follower's own 1 .. 2 uA source (mcs in the store cell) runs from vdd} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=Mt1 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l5 lab=t1}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=Mt2 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l9 lab=t2}
C {lab_pin.sym} 180 200 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 220 170 0 1 {name=l11 lab=t1}
C {lab_pin.sym} 220 200 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=Mt3 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l13 lab=t3}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 420 170 0 1 {name=l15 lab=t2}
C {lab_pin.sym} 420 200 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=Mt4 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l17 lab=t4}
C {lab_pin.sym} 580 200 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 620 170 0 1 {name=l19 lab=t3}
C {lab_pin.sym} 620 200 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=Mt5 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l21 lab=t5}
C {lab_pin.sym} 780 200 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 820 170 0 1 {name=l23 lab=t4}
C {lab_pin.sym} 820 200 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 200 0 0 {name=Mt6 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 1 {name=l25 lab=t6}
C {lab_pin.sym} 980 200 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1020 170 0 1 {name=l27 lab=t5}
C {lab_pin.sym} 1020 200 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=Mt7 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l29 lab=t7}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1220 170 0 1 {name=l31 lab=t6}
C {lab_pin.sym} 1220 200 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 200 0 0 {name=Mt8 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 1 {name=l33 lab=t8}
C {lab_pin.sym} 1380 200 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1420 170 0 1 {name=l35 lab=t7}
C {lab_pin.sym} 1420 200 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 350 0 0 {name=Mt9 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 380 0 1 {name=l37 lab=t9}
C {lab_pin.sym} -20 350 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l39 lab=t8}
C {lab_pin.sym} 20 350 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 350 0 0 {name=Mt10 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 380 0 1 {name=l41 lab=t10}
C {lab_pin.sym} 180 350 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 220 320 0 1 {name=l43 lab=t9}
C {lab_pin.sym} 220 350 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 350 0 0 {name=Mt11 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 380 0 1 {name=l45 lab=t11}
C {lab_pin.sym} 380 350 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 420 320 0 1 {name=l47 lab=t10}
C {lab_pin.sym} 420 350 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 350 0 0 {name=Mt12 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 380 0 1 {name=l49 lab=t12}
C {lab_pin.sym} 580 350 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 620 320 0 1 {name=l51 lab=t11}
C {lab_pin.sym} 620 350 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 350 0 0 {name=Mt13 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 380 0 1 {name=l53 lab=t13}
C {lab_pin.sym} 780 350 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 820 320 0 1 {name=l55 lab=t12}
C {lab_pin.sym} 820 350 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 350 0 0 {name=Mt14 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 380 0 1 {name=l57 lab=t14}
C {lab_pin.sym} 980 350 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1020 320 0 1 {name=l59 lab=t13}
C {lab_pin.sym} 1020 350 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 350 0 0 {name=Mt15 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 380 0 1 {name=l61 lab=t15}
C {lab_pin.sym} 1180 350 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1220 320 0 1 {name=l63 lab=t14}
C {lab_pin.sym} 1220 350 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 350 0 0 {name=Mt16 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 380 0 1 {name=l65 lab=t16}
C {lab_pin.sym} 1380 350 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1420 320 0 1 {name=l67 lab=t15}
C {lab_pin.sym} 1420 350 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=Mt17 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l69 lab=t17}
C {lab_pin.sym} -20 500 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 20 470 0 1 {name=l71 lab=t16}
C {lab_pin.sym} 20 500 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 500 0 0 {name=Mt18 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 530 0 1 {name=l73 lab=t18}
C {lab_pin.sym} 180 500 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 220 470 0 1 {name=l75 lab=t17}
C {lab_pin.sym} 220 500 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 500 0 0 {name=Mt19 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=l77 lab=t19}
C {lab_pin.sym} 380 500 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 420 470 0 1 {name=l79 lab=t18}
C {lab_pin.sym} 420 500 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 500 0 0 {name=Mt20 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 530 0 1 {name=l81 lab=t20}
C {lab_pin.sym} 580 500 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 620 470 0 1 {name=l83 lab=t19}
C {lab_pin.sym} 620 500 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 500 0 0 {name=Mt21 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 530 0 1 {name=l85 lab=t21}
C {lab_pin.sym} 780 500 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 820 470 0 1 {name=l87 lab=t20}
C {lab_pin.sym} 820 500 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 500 0 0 {name=Mt22 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 530 0 1 {name=l89 lab=t22}
C {lab_pin.sym} 980 500 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1020 470 0 1 {name=l91 lab=t21}
C {lab_pin.sym} 1020 500 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 500 0 0 {name=Mt23 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l93 lab=t23}
C {lab_pin.sym} 1180 500 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1220 470 0 1 {name=l95 lab=t22}
C {lab_pin.sym} 1220 500 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 500 0 0 {name=Mt24 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 530 0 1 {name=l97 lab=vf}
C {lab_pin.sym} 1380 500 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 1420 470 0 1 {name=l99 lab=t23}
C {lab_pin.sym} 1420 500 0 1 {name=l100 lab=vdd}
T {asleep: 24 devices of 10 um in series with mcs, gates at vss, pass 0.07 (ss_hot) .. 0.13 uA (ff_hot), 0.12 uA at tt; the follower then holds m against s1a's leakage, tens of pA at ff_hot} -200 700 0 0 0.2 0.2 {}

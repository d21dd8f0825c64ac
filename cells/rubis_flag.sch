v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vc}
C {opin.sym} -400 40 0 0 {name=p2 lab=flag_hv}
C {opin.sym} -400 80 0 0 {name=p3 lab=flag}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd_lv}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
T {trip 0.98..1.21 V below vdd, supply below 1.6 uA at any vc (sign-off corners and crossings)} -400 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M2 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l1 lab=n1}
C {lab_pin.sym} 20 -130 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l4 lab=vc}
T {W/L 0.1: |VGS| 0.98..1.21 V at the limiter's current} 60 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=s1}
C {lab_pin.sym} 20 100 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l8 lab=vc}
T {short: vc sees 5 fF} 60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M9a l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=s1}
C {lab_pin.sym} 20 230 0 1 {name=l10 lab=s1_1}
C {lab_pin.sym} 20 200 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M9b l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=s1_1}
C {lab_pin.sym} 20 330 0 1 {name=l14 lab=s1_2}
C {lab_pin.sym} 20 300 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M9c l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=s1_2}
C {lab_pin.sym} 20 430 0 1 {name=l18 lab=s1_3}
C {lab_pin.sym} 20 400 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=M9d l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l21 lab=s1_3}
C {lab_pin.sym} 20 530 0 1 {name=l22 lab=s1_4}
C {lab_pin.sym} 20 500 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -20 500 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M9e l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l25 lab=s1_4}
C {lab_pin.sym} 20 630 0 1 {name=l26 lab=s1_5}
C {lab_pin.sym} 20 600 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=M9f l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l29 lab=s1_5}
C {lab_pin.sym} 20 730 0 1 {name=l30 lab=s1_6}
C {lab_pin.sym} 20 700 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -20 700 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=M9g l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l33 lab=s1_6}
C {lab_pin.sym} 20 830 0 1 {name=l34 lab=s1_7}
C {lab_pin.sym} 20 800 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=M9h l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l37 lab=s1_7}
C {lab_pin.sym} 20 930 0 1 {name=l38 lab=s1_8}
C {lab_pin.sym} 20 900 0 1 {name=l39 lab=vss}
C {lab_pin.sym} -20 900 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=M9i l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l41 lab=s1_8}
C {lab_pin.sym} 20 1030 0 1 {name=l42 lab=s1_9}
C {lab_pin.sym} 20 1000 0 1 {name=l43 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=M9j l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l45 lab=s1_9}
C {lab_pin.sym} 20 1130 0 1 {name=l46 lab=s1_10}
C {lab_pin.sym} 20 1100 0 1 {name=l47 lab=vss}
C {lab_pin.sym} -20 1100 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=M9k l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l49 lab=s1_10}
C {lab_pin.sym} 20 1230 0 1 {name=l50 lab=s1_11}
C {lab_pin.sym} 20 1200 0 1 {name=l51 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=M9l l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l53 lab=s1_11}
C {lab_pin.sym} 20 1330 0 1 {name=l54 lab=s1_12}
C {lab_pin.sym} 20 1300 0 1 {name=l55 lab=vss}
C {lab_pin.sym} -20 1300 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=M9m l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l57 lab=s1_12}
C {lab_pin.sym} 20 1430 0 1 {name=l58 lab=s1_13}
C {lab_pin.sym} 20 1400 0 1 {name=l59 lab=vss}
C {lab_pin.sym} -20 1400 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=M9n l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l61 lab=s1_13}
C {lab_pin.sym} 20 1530 0 1 {name=l62 lab=s1_14}
C {lab_pin.sym} 20 1500 0 1 {name=l63 lab=vss}
C {lab_pin.sym} -20 1500 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=M9o l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l65 lab=s1_14}
C {lab_pin.sym} 20 1630 0 1 {name=l66 lab=s1_15}
C {lab_pin.sym} 20 1600 0 1 {name=l67 lab=vss}
C {lab_pin.sym} -20 1600 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1700 0 0 {name=M9p l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l69 lab=s1_15}
C {lab_pin.sym} 20 1730 0 1 {name=l70 lab=s1_16}
C {lab_pin.sym} 20 1700 0 1 {name=l71 lab=vss}
C {lab_pin.sym} -20 1700 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=M9q l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l73 lab=s1_16}
C {lab_pin.sym} 20 1830 0 1 {name=l74 lab=s1_17}
C {lab_pin.sym} 20 1800 0 1 {name=l75 lab=vss}
C {lab_pin.sym} -20 1800 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1900 0 0 {name=M9r l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 1 {name=l77 lab=s1_17}
C {lab_pin.sym} 20 1930 0 1 {name=l78 lab=s1_18}
C {lab_pin.sym} 20 1900 0 1 {name=l79 lab=vss}
C {lab_pin.sym} -20 1900 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=M9s l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l81 lab=s1_18}
C {lab_pin.sym} 20 2030 0 1 {name=l82 lab=s1_19}
C {lab_pin.sym} 20 2000 0 1 {name=l83 lab=vss}
C {lab_pin.sym} -20 2000 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2100 0 0 {name=M9t l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l85 lab=s1_19}
C {lab_pin.sym} 20 2130 0 1 {name=l86 lab=s1_20}
C {lab_pin.sym} 20 2100 0 1 {name=l87 lab=vss}
C {lab_pin.sym} -20 2100 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2200 0 0 {name=M9u l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l89 lab=s1_20}
C {lab_pin.sym} 20 2230 0 1 {name=l90 lab=s1_21}
C {lab_pin.sym} 20 2200 0 1 {name=l91 lab=vss}
C {lab_pin.sym} -20 2200 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2300 0 0 {name=M9v l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2270 0 1 {name=l93 lab=s1_21}
C {lab_pin.sym} 20 2330 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 20 2300 0 1 {name=l95 lab=vss}
C {lab_pin.sym} -20 2300 0 0 {name=l96 lab=vdd}
T {22 x 0.3/10 in series, gates at vdd (models to 10 um): triode limiter,} 200 230 0 0 0.2 0.2 {}
T {0.2..0.6 uA at the trip; 1.09 V below vdd at ff_hot, where the 31 uA loss binds} 200 255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 120 0 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l97 lab=n1}
C {lab_pin.sym} 120 30 0 0 {name=l98 lab=vss}
T {wiring estimate} 140 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=M4 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -70 0 1 {name=l99 lab=flag_hv}
C {lab_pin.sym} 620 -130 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 620 -100 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l102 lab=n1}
T {W/L 1.2, no limiter: switches with n1 0.5 V below vdd,} 660 -150 0 0 0.2 0.2 {}
T {so the flag rises 60 mV of vc after the trip on the knee (0.5 V/us)} 660 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=M3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l103 lab=flag_hv}
C {lab_pin.sym} 620 130 0 1 {name=l104 lab=s2}
C {lab_pin.sym} 620 100 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 580 100 0 0 {name=l106 lab=n1}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M11a l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l107 lab=s2}
C {lab_pin.sym} 620 230 0 1 {name=l108 lab=s2_1}
C {lab_pin.sym} 620 200 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=M11b l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l111 lab=s2_1}
C {lab_pin.sym} 620 330 0 1 {name=l112 lab=s2_2}
C {lab_pin.sym} 620 300 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 580 300 0 0 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=M11c l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l115 lab=s2_2}
C {lab_pin.sym} 620 430 0 1 {name=l116 lab=s2_3}
C {lab_pin.sym} 620 400 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=M11d l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l119 lab=s2_3}
C {lab_pin.sym} 620 530 0 1 {name=l120 lab=s2_4}
C {lab_pin.sym} 620 500 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 580 500 0 0 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=M11e l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l123 lab=s2_4}
C {lab_pin.sym} 620 630 0 1 {name=l124 lab=s2_5}
C {lab_pin.sym} 620 600 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 580 600 0 0 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 700 0 0 {name=M11f l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l127 lab=s2_5}
C {lab_pin.sym} 620 730 0 1 {name=l128 lab=s2_6}
C {lab_pin.sym} 620 700 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 580 700 0 0 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 800 0 0 {name=M11g l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l131 lab=s2_6}
C {lab_pin.sym} 620 830 0 1 {name=l132 lab=s2_7}
C {lab_pin.sym} 620 800 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 580 800 0 0 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 900 0 0 {name=M11h l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l135 lab=s2_7}
C {lab_pin.sym} 620 930 0 1 {name=l136 lab=s2_8}
C {lab_pin.sym} 620 900 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 580 900 0 0 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=M11i l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l139 lab=s2_8}
C {lab_pin.sym} 620 1030 0 1 {name=l140 lab=s2_9}
C {lab_pin.sym} 620 1000 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 580 1000 0 0 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1100 0 0 {name=M11j l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l143 lab=s2_9}
C {lab_pin.sym} 620 1130 0 1 {name=l144 lab=s2_10}
C {lab_pin.sym} 620 1100 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 580 1100 0 0 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1200 0 0 {name=M11k l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l147 lab=s2_10}
C {lab_pin.sym} 620 1230 0 1 {name=l148 lab=s2_11}
C {lab_pin.sym} 620 1200 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 580 1200 0 0 {name=l150 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1300 0 0 {name=M11l l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l151 lab=s2_11}
C {lab_pin.sym} 620 1330 0 1 {name=l152 lab=s2_12}
C {lab_pin.sym} 620 1300 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 580 1300 0 0 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1400 0 0 {name=M11m l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l155 lab=s2_12}
C {lab_pin.sym} 620 1430 0 1 {name=l156 lab=s2_13}
C {lab_pin.sym} 620 1400 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 580 1400 0 0 {name=l158 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1500 0 0 {name=M11n l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l159 lab=s2_13}
C {lab_pin.sym} 620 1530 0 1 {name=l160 lab=s2_14}
C {lab_pin.sym} 620 1500 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 580 1500 0 0 {name=l162 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1600 0 0 {name=M11o l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l163 lab=s2_14}
C {lab_pin.sym} 620 1630 0 1 {name=l164 lab=s2_15}
C {lab_pin.sym} 620 1600 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 580 1600 0 0 {name=l166 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1700 0 0 {name=M11p l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1670 0 1 {name=l167 lab=s2_15}
C {lab_pin.sym} 620 1730 0 1 {name=l168 lab=s2_16}
C {lab_pin.sym} 620 1700 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 580 1700 0 0 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1800 0 0 {name=M11q l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 1 {name=l171 lab=s2_16}
C {lab_pin.sym} 620 1830 0 1 {name=l172 lab=s2_17}
C {lab_pin.sym} 620 1800 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 580 1800 0 0 {name=l174 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1900 0 0 {name=M11r l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1870 0 1 {name=l175 lab=s2_17}
C {lab_pin.sym} 620 1930 0 1 {name=l176 lab=s2_18}
C {lab_pin.sym} 620 1900 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 580 1900 0 0 {name=l178 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2000 0 0 {name=M11s l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1970 0 1 {name=l179 lab=s2_18}
C {lab_pin.sym} 620 2030 0 1 {name=l180 lab=s2_19}
C {lab_pin.sym} 620 2000 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 580 2000 0 0 {name=l182 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2100 0 0 {name=M11t l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2070 0 1 {name=l183 lab=s2_19}
C {lab_pin.sym} 620 2130 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 620 2100 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 580 2100 0 0 {name=l186 lab=vdd}
T {20 x 0.3/10 in series, gates at vdd: weak pull-down,} 800 230 0 0 0.2 0.2 {}
T {bounds the crowbar with n1 mid-rail to 0.7 uA} 800 255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 0 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l187 lab=flag_hv}
C {lab_pin.sym} 720 30 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -100 0 0 {name=M6 l=5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 1 {name=l189 lab=n3}
C {lab_pin.sym} 1220 -130 0 1 {name=l190 lab=vdd_lv}
C {lab_pin.sym} 1220 -100 0 1 {name=l191 lab=vdd_lv}
C {lab_pin.sym} 1180 -100 0 0 {name=l192 lab=flag_hv}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=M5 l=5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l193 lab=n3}
C {lab_pin.sym} 1220 130 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 1180 100 0 0 {name=l196 lab=flag_hv}
T {hv input at vdd_lv: down shift, L 5u bounds edge current} 1260 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1320 0 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l197 lab=n3}
C {lab_pin.sym} 1320 30 0 0 {name=l198 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -100 0 0 {name=M8 l=5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -70 0 1 {name=l199 lab=flag}
C {lab_pin.sym} 1620 -130 0 1 {name=l200 lab=vdd_lv}
C {lab_pin.sym} 1620 -100 0 1 {name=l201 lab=vdd_lv}
C {lab_pin.sym} 1580 -100 0 0 {name=l202 lab=n3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 100 0 0 {name=M7 l=5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=l203 lab=flag}
C {lab_pin.sym} 1620 130 0 1 {name=l204 lab=vss}
C {lab_pin.sym} 1620 100 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 1580 100 0 0 {name=l206 lab=n3}
T {restores polarity, drives 5 fF} 1660 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1720 0 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l207 lab=flag}
C {lab_pin.sym} 1720 30 0 0 {name=l208 lab=vss}

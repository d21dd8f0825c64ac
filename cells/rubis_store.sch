v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=x}
C {iopin.sym} -200 40 0 0 {name=p2 lab=d}
C {ipin.sym} -200 80 0 0 {name=p3 lab=p_smp}
C {ipin.sym} -200 120 0 0 {name=p4 lab=p_smp_b}
C {ipin.sym} -200 160 0 0 {name=p5 lab=p_bp}
C {ipin.sym} -200 200 0 0 {name=p6 lab=p_bp_b}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vss}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vf}
T {g: 0.6 (ff_hot, 31 uA) .. 1.9 V (ss_hot, 500 uA)} -200 400 0 0 0.25 0.25 {}
T {m: g + 0.62 (ff_hot) .. 0.80 V (ss_cold) in hold and stim} -200 440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 w=36u l=0.6u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=d}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {W/L 60: vg(500 uA) 1.9 V at ss_hot, vdn 60 mV} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=Cmem model=cap_cmim w=77.5e-6 l=77.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=g}
C {lab_pin.sym} 300 30 0 1 {name=l6 lab=b}
T {9 pF: outer loop 7.6 MHz} 340 40 0 0 0.2 0.2 {}
T {s1, x side: its leakage lands on m} 600 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=S1AN w=120u l=0.45u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l7 lab=m}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=gna}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=x}
C {lab_pin.sym} 620 0 0 1 {name=l10 lab=vss}
T {W 120: s1 ron 444 ohm at ss_hot over g 0.7 .. 2.0 V, most of it in s1b} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=S1AP w=120u l=0.45u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l11 lab=m}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=gpa}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=x}
C {lab_pin.sym} 920 0 0 1 {name=l14 lab=vdd}
T {W 120: passes g = 2.0 V with its body effect} 940 40 0 0 0.2 0.2 {}
T {s1, g side: never sees x} 0 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=S1BN w=32u l=0.45u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l15 lab=g}
C {lab_pin.sym} -20 250 0 0 {name=l16 lab=gnb}
C {lab_pin.sym} 20 280 0 1 {name=l17 lab=m}
C {lab_pin.sym} 20 250 0 1 {name=l18 lab=vss}
T {W 32: its overlap balances s1bp and the dummy (pedestal -0.57 .. +0.11 mV over corners, extracted); nmos leaks 0.002 pA/um into g} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 250 0 0 {name=S1BP w=40u l=0.45u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 280 0 1 {name=l19 lab=g}
C {lab_pin.sym} 280 250 0 0 {name=l20 lab=gpb}
C {lab_pin.sym} 320 220 0 1 {name=l21 lab=m}
C {lab_pin.sym} 320 250 0 1 {name=l22 lab=vdd}
T {W 40: smallest for ron 500 ohm at g = 2.0 V, ss_hot; its junction leaks 0.25 pA/um into g at ff_hot} 340 290 0 0 0.2 0.2 {}
T {gate at m when off: no gate-induced drain leakage} 340 310 0 0 0.2 0.2 {}
T {m held near g} 600 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 250 0 0 {name=MF w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 280 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 580 250 0 0 {name=l24 lab=g}
C {lab_pin.sym} 620 220 0 1 {name=l25 lab=m}
C {lab_pin.sym} 620 250 0 1 {name=l26 lab=m}
T {follower: m = g + 0.6 .. 0.8 V, inside the window where s1b is off both ways} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 250 0 0 {name=MCS w=0.5u l=25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 280 0 1 {name=l27 lab=m}
C {lab_pin.sym} 880 250 0 0 {name=l28 lab=gna}
C {lab_pin.sym} 920 220 0 1 {name=l29 lab=vf}
C {lab_pin.sym} 920 250 0 1 {name=l30 lab=vdd}
T {W/L 0.02: 1 .. 2 uA from vf, off in store; m back within 150 ns of s1a opening; asleep vf passes only a trickle (rubis_trickle)} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MIP w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l31 lab=gpb}
C {lab_pin.sym} -20 500 0 0 {name=l32 lab=gnb}
C {lab_pin.sym} 20 470 0 1 {name=l33 lab=m}
C {lab_pin.sym} 20 500 0 1 {name=l34 lab=m}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 500 0 0 {name=MIN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l35 lab=gpb}
C {lab_pin.sym} 280 500 0 0 {name=l36 lab=gnb}
C {lab_pin.sym} 320 530 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 320 500 0 1 {name=l38 lab=vss}
T {inverter on m: s1bp's gate goes to m, not vdd; its n-well at m has no body effect, so it pulls gpb up before s1bp can conduct} 0 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 500 0 0 {name=Rgnb model=rppd w=0.5e-6 l=115e-6 body=vdd m=1 b=0 spiceprefix=X}
C {lab_pin.sym} 600 470 0 1 {name=l39 lab=p_smp}
C {lab_pin.sym} 600 530 0 1 {name=l40 lab=gnb}
T {60 k: s1bn gate edge about 10 ns, so its charge leaves through m and x while the loop holds them} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 500 0 0 {name=MAP w=0.5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 530 0 1 {name=l41 lab=gpa}
C {lab_pin.sym} 880 500 0 0 {name=l42 lab=gnb}
C {lab_pin.sym} 920 470 0 1 {name=l43a lab=p_smp_b}
C {lab_pin.sym} 920 500 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=MAN w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l81 lab=gpa}
C {lab_pin.sym} 1180 500 0 0 {name=l82 lab=gnb}
C {lab_pin.sym} 1220 530 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1220 500 0 1 {name=l84 lab=vss}
T {gpa = p_smp_b and not gnb, with a low trip (strong nmos, weak pmos): gpa rises only once gnb is below 0.6 V, so s1a opens after s1b; the weak pmos keeps its edge slow} 940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 750 0 0 {name=MBP w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 780 0 1 {name=l43b lab=gna}
C {lab_pin.sym} -20 750 0 0 {name=l44 lab=gpa}
C {lab_pin.sym} 20 720 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 20 750 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 750 0 0 {name=MBN w=0.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l87 lab=gna}
C {lab_pin.sym} 1180 750 0 0 {name=l88 lab=gpa}
C {lab_pin.sym} 1220 780 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1220 750 0 1 {name=l90 lab=vss}
T {gna = not gpa; weak pull-down keeps s1an's edge slow} 40 790 0 0 0.2 0.2 {}
T {gate resistors: rppd over an n-well at vdd, so that their body never lies 3 V below them} 0 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 750 0 0 {name=Dn w=4.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l45 lab=g}
C {lab_pin.sym} 280 750 0 0 {name=l46 lab=gpa}
C {lab_pin.sym} 320 780 0 1 {name=l47 lab=g}
C {lab_pin.sym} 320 750 0 1 {name=l48 lab=vss}
T {shorted dummy on g, closes after s1b is off; W 4.6 trimmed with s1bn from the pedestal at 31 uA on the shielded, extracted cell} 340 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 750 0 0 {name=Sbp w=12u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l49 lab=b}
C {lab_pin.sym} 580 750 0 0 {name=l50 lab=bg}
C {lab_pin.sym} 620 780 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 620 750 0 1 {name=l52 lab=vss}
T {W 12: more channel charge against the dummy's (pedestal_sbp -0.01 .. -0.13 mV, extracted); ron about 160 ohm at ss_hot, scaled from 240 at W 8} 640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 750 0 0 {name=Sbpdummy w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=l53 lab=b}
C {lab_pin.sym} 880 750 0 0 {name=l54 lab=bd}
C {lab_pin.sym} 920 780 0 1 {name=l55 lab=b}
C {lab_pin.sym} 920 750 0 1 {name=l56 lab=vss}
T {takes from b the charge the slow edge leaves there; W 0.3 trimmed on the shielded, extracted cell, where the wiring of bd adds 1.15 fF to b} 940 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=Rbg model=rppd w=0.5e-6 l=240e-6 body=vdd m=1 b=0 spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l57 lab=p_bp}
C {lab_pin.sym} 0 1030 0 1 {name=l58 lab=bg}
T {125 k: Sbp's gate falls in about 8 ns, so most of its channel charge drains to vss and what reaches b no longer depends on the driver's edge} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1000 0 0 {name=Dgn w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l59 lab=bd}
C {lab_pin.sym} 280 1000 0 0 {name=l60 lab=bg}
C {lab_pin.sym} 320 1030 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 320 1000 0 1 {name=l62 lab=vss}
T {strong pull-down: bd stays low until bg is below Sbp's threshold} 340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1000 0 0 {name=Dgp w=0.5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1030 0 1 {name=l63 lab=bd}
C {lab_pin.sym} 580 1000 0 0 {name=l64 lab=bg}
C {lab_pin.sym} 620 970 0 1 {name=l65 lab=p_bp_b}
C {lab_pin.sym} 620 1000 0 1 {name=l66 lab=vdd}
T {bd = p_bp_b and not bg: the dummy closes only after Sbp is off, whatever the level shifter's skew; no static current} 640 1040 0 0 0.2 0.2 {}

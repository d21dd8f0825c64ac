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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 w=36u l=0.6u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=d}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {W/L 60: vg(500 uA) 1.9 V at ss_hot, vdn 60 mV} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=S1N w=30u l=0.45u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=x}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=gn}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=g}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {equal W, L to S1P: overlap cancels} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=S1P w=30u l=0.45u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=x}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=gp}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=g}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
T {ron < 500 ohm, g 0.7..2.0 V, ss 3.0 V} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=Cmem model=cap_cmim w=77.5e-6 l=77.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l13 lab=g}
C {lab_pin.sym} 900 30 0 1 {name=l14 lab=b}
T {9 pF: outer loop 7.6 MHz} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=Sbp w=8u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l15 lab=b}
C {lab_pin.sym} -20 250 0 0 {name=l16 lab=bg}
C {lab_pin.sym} 20 280 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l18 lab=vss}
T {ron 240 ohm at ss_hot} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 250 0 0 {name=Sbpdummy w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l19 lab=b}
C {lab_pin.sym} 280 250 0 0 {name=l20 lab=bd}
C {lab_pin.sym} 320 280 0 1 {name=l21 lab=b}
C {lab_pin.sym} 320 250 0 1 {name=l22 lab=vss}
T {takes from b the charge the slow edge leaves there; trimmed from the simulated step of g - b, -0.08 to +0.11 mV at 31 uA over corners} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 250 0 0 {name=Cxg model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 600 220 0 1 {name=l23 lab=x}
C {lab_pin.sym} 600 280 0 1 {name=l24 lab=g}
T {x to g wire estimate} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 250 0 0 {name=Cgw model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 220 0 1 {name=l25 lab=g}
C {lab_pin.sym} 900 280 0 1 {name=l26 lab=vss}
T {g wire, shielded} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 500 0 0 {name=Cbw model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 470 0 1 {name=l27 lab=b}
C {lab_pin.sym} 0 530 0 1 {name=l28 lab=vss}
T {bottom plate to substrate} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 500 0 0 {name=Cxw model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 470 0 1 {name=l29 lab=x}
C {lab_pin.sym} 300 530 0 1 {name=l30 lab=vss}
T {x wire} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 500 0 0 {name=Cdw model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 470 0 1 {name=l31 lab=d}
C {lab_pin.sym} 600 530 0 1 {name=l32 lab=vss}
T {d wire} 640 540 0 0 0.2 0.2 {}
T {g: 0.6 (ff_hot, 31 uA) .. 1.9 V (ss_hot, 500 uA)} -200 400 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 750 0 0 {name=Rgn model=rppd w=0.5e-6 l=240e-6 body=vdd m=1 b=0 spiceprefix=X}
C {lab_pin.sym} 0 720 0 1 {name=l33 lab=p_smp}
C {lab_pin.sym} 0 780 0 1 {name=l34 lab=gn}
T {125 k: s1n gate edge about 10 ns, so most of its channel charge leaves while the loop still holds x and g} 40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 750 0 0 {name=Rgp model=rppd w=0.5e-6 l=480e-6 body=vdd m=1 b=0 spiceprefix=X}
C {lab_pin.sym} 300 720 0 1 {name=l35 lab=p_smp_b}
C {lab_pin.sym} 300 780 0 1 {name=l36 lab=gp}
T {both gate resistors sit over an n-well at vdd, so that their body never lies 3 V below them} 0 830 0 0 0.2 0.2 {}
T {250 k: gp lags gn, so s1p and the dummy act after s1n is off; 1.2 ns of level-shifter skew moves the pedestal 0.25 mV at most} 340 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 750 0 0 {name=Dn w=2.75u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l37 lab=g}
C {lab_pin.sym} 580 750 0 0 {name=l38 lab=gp}
C {lab_pin.sym} 620 780 0 1 {name=l39 lab=g}
C {lab_pin.sym} 620 750 0 1 {name=l40 lab=vss}
T {shorted dummy on g, trimmed from the simulated pedestal (-1.2 mV to +0.06 mV at 31 uA, tt)} 640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 750 0 0 {name=Rbg model=rppd w=0.5e-6 l=240e-6 body=vdd m=1 b=0 spiceprefix=X}
C {lab_pin.sym} 900 720 0 1 {name=l41 lab=p_bp}
C {lab_pin.sym} 900 780 0 1 {name=l42 lab=bg}
T {125 k: Sbp's gate falls in about 8 ns, so most of its channel charge drains to vss and what reaches b no longer depends on the driver's edge} 940 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=Dgn w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l43 lab=bd}
C {lab_pin.sym} -20 1000 0 0 {name=l44 lab=bg}
C {lab_pin.sym} 20 1030 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l46 lab=vss}
T {strong pull-down: bd stays low until bg is below Sbp's threshold} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1000 0 0 {name=Dgp w=0.5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1030 0 1 {name=l47 lab=bd}
C {lab_pin.sym} 280 1000 0 0 {name=l48 lab=bg}
C {lab_pin.sym} 320 970 0 1 {name=l49 lab=p_bp_b}
C {lab_pin.sym} 320 1000 0 1 {name=l50 lab=vdd}
T {bd = p_bp_b and not bg: the dummy closes only after Sbp is off, whatever the level shifter's skew; no static current} 340 1040 0 0 0.2 0.2 {}

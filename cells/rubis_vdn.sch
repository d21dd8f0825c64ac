v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=ibias}
C {opin.sym} -200 40 0 0 {name=p2 lab=vdn}
C {iopin.sym} -200 80 0 0 {name=p3 lab=ib_ota}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {ipin.sym} -200 200 0 0 {name=p6 lab=p_wake}
C {ipin.sym} -200 240 0 0 {name=p7 lab=p_wake_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNin w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=nd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {1 uA in} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=Sin w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=p_wake}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=nb}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {cut: asleep the bias source sees an open pin and nb keeps its charge} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=Sdi w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=nb}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=p_wake}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=nd}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {diode opened asleep, so that mnin stops and nb stays put} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MNota w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=nota}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {ota bias, 1 uA sunk} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=Sota w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=nota}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=p_wake_b}
C {lab_pin.sym} 1220 -30 0 1 {name=l19 lab=ib_ota}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdd}
T {pmos: ib_ota sits about 1 V below vdd} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MNvdn w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l21 lab=nvdn}
C {lab_pin.sym} -20 250 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 20 280 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 250 0 0 {name=Svdn w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 280 0 1 {name=l25 lab=nvdn}
C {lab_pin.sym} 280 250 0 0 {name=l26 lab=p_wake_b}
C {lab_pin.sym} 320 220 0 1 {name=l27 lab=pv}
C {lab_pin.sym} 320 250 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 250 0 0 {name=MPvdn1 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 280 0 1 {name=l29 lab=pd1}
C {lab_pin.sym} 580 250 0 0 {name=l30 lab=pv}
C {lab_pin.sym} 620 220 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 620 250 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 250 0 0 {name=Spd w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 280 0 1 {name=l33 lab=pv}
C {lab_pin.sym} 880 250 0 0 {name=l34 lab=p_wake_b}
C {lab_pin.sym} 920 220 0 1 {name=l35 lab=pd1}
C {lab_pin.sym} 920 250 0 1 {name=l36 lab=vdd}
T {diode opened asleep: pv keeps its charge} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 250 0 0 {name=MPvdn2 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 280 0 1 {name=l37 lab=pd2}
C {lab_pin.sym} 1180 250 0 0 {name=l38 lab=pv}
C {lab_pin.sym} 1220 220 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1220 250 0 1 {name=l40 lab=vdd}
T {1 uA into rppd} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=Spv2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l41 lab=pd2}
C {lab_pin.sym} -20 500 0 0 {name=l42 lab=p_wake}
C {lab_pin.sym} 20 530 0 1 {name=l43 lab=vdn}
C {lab_pin.sym} 20 500 0 1 {name=l44 lab=vss}
T {nmos: vdn is 80 mV} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 500 0 0 {name=Rvdn model=rppd w=0.5e-6 l=157e-6 body=vss m=1 b=0 spiceprefix=X}
C {lab_pin.sym} 300 470 0 1 {name=l900 lab=vdn}
C {lab_pin.sym} 300 530 0 1 {name=l901 lab=rv}
T {80 kohm: vdn 80 mV} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=Sr w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l45 lab=rv}
C {lab_pin.sym} 580 500 0 0 {name=l46 lab=p_wake}
C {lab_pin.sym} 620 530 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 620 500 0 1 {name=l48 lab=vss}
T {about 0.6 kohm at tt, under 1 % of rvdn; open asleep so that cvdn holds vdn} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 500 0 0 {name=Cvdn model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 470 0 1 {name=l902 lab=vdn}
C {lab_pin.sym} 900 530 0 1 {name=l903 lab=vss}
T {2 pF: pole 1 MHz} 940 540 0 0 0.2 0.2 {}
T {vdn: 60..100 mV over corners} -200 320 0 0 0.25 0.25 {}
T {asleep (p_wake low) every branch is open at a drain and nb, pv and vdn hold their charge, so wake is short} -200 620 0 0 0.25 0.25 {}

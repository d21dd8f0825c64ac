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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNin w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {1 uA in} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MNota w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=ib_ota}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {ota bias, 1 uA sunk} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MNvdn w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=pv}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MPvdn1 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=pv}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=pv}
C {lab_pin.sym} 920 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=MPvdn2 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 280 0 1 {name=l17 lab=vdn}
C {lab_pin.sym} -20 250 0 0 {name=l18 lab=pv}
C {lab_pin.sym} 20 220 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 250 0 1 {name=l20 lab=vdd}
T {1 uA into rppd} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 250 0 0 {name=Rvdn model=rppd w=0.5e-6 l=157e-6 body=vss m=1 b=0 spiceprefix=X}
C {lab_pin.sym} 300 220 0 1 {name=l21 lab=vdn}
C {lab_pin.sym} 300 280 0 1 {name=l22 lab=vss}
T {80 kohm: vdn 80 mV} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 250 0 0 {name=Cvdn model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 220 0 1 {name=l23 lab=vdn}
C {lab_pin.sym} 600 280 0 1 {name=l24 lab=vss}
T {2 pF: pole 1 MHz} 640 290 0 0 0.2 0.2 {}
T {vdn: 60..100 mV over corners} -200 300 0 0 0.25 0.25 {}

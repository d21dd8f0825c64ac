v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=x}
C {iopin.sym} -200 40 0 0 {name=p2 lab=d}
C {ipin.sym} -200 80 0 0 {name=p3 lab=vc}
C {iopin.sym} -200 120 0 0 {name=p4 lab=out}
C {iopin.sym} -200 160 0 0 {name=p5 lab=dac}
C {ipin.sym} -200 200 0 0 {name=p6 lab=p_out}
C {ipin.sym} -200 240 0 0 {name=p7 lab=p_dac}
C {ipin.sym} -200 280 0 0 {name=p8 lab=p_dac_b}
C {ipin.sym} -200 320 0 0 {name=p9 lab=p_park}
C {iopin.sym} -200 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -200 400 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M3 w=48u l=0.8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vc}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=d}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {W/L 60: vc 1.4 V at vds 140 mV, 500 uA, ss_hot} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=S2 w=36u l=0.45u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=out}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=p_out}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=x}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {W 36: ron under 72 ohm (90 % of 80) at ss_hot with the drawn wiring} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=SdacN w=40u l=0.45u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=dac}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=p_dac}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=x}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {passes 500 uA, x 0.7..2.2 V} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=SdacP w=40u l=0.45u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=dac}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=p_dac_b}
C {lab_pin.sym} 920 -30 0 1 {name=l15 lab=x}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=Mpark w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l17 lab=vc}
C {lab_pin.sym} -20 250 0 0 {name=l18 lab=p_park}
C {lab_pin.sym} 20 280 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l20 lab=vss}
T {overrides the ota pull-up} 40 290 0 0 0.2 0.2 {}
T {vc: 0.75 (31 uA) .. 1.4 V (500 uA, out 0.3 V)} -200 500 0 0 0.25 0.25 {}

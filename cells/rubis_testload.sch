v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=out}
C {ipin.sym} -400 40 0 0 {name=p2 lab=en_lo_b}
C {ipin.sym} -400 80 0 0 {name=p3 lab=en_hi_b}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1 l=0.45u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l1 lab=lo}
C {lab_pin.sym} 20 -130 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l4 lab=en_lo_b}
T {Ron 81 ohm at ss_hot 3.0 V, 46 ohm ff_hot} 60 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 40 0 0 {name=R1 w=2e-6 l=22.5e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 10 0 0 {name=l5 lab=lo}
C {lab_pin.sym} 20 70 0 0 {name=l6 lab=out}
T {2.94 kohm typ, 0.25 mA/um at 500 uA} 60 20 0 0 0.2 0.2 {}
T {both resistors sit over an n-well at vdd: with the body at vss and both ends near vdd the rppd model stalls the transient solver} 60 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=M2 l=0.45u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=l7 lab=hi}
C {lab_pin.sym} 420 -130 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 420 -100 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -100 0 0 {name=l10 lab=en_hi_b}
T {same switch as the low load} 460 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 40 0 0 {name=R2 w=2e-6 l=92e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 10 0 0 {name=l11 lab=hi}
C {lab_pin.sym} 420 70 0 0 {name=l12 lab=out}
T {11.9 kohm typ, path 10.9..13.3 kohm over corners} 460 20 0 0 0.2 0.2 {}

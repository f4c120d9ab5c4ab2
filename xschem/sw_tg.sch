v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {n 24u: with M2, 4.1 kOhm at 0.55 V at ss_cold, where both\nsides are near threshold, 8.3 ns on 2 pF; 0.11 kOhm at 0.30 V} 60 -20 0 0 0.2 0.2 {}
T {p 48u, twice n for the hole mobility: 0.13 kOhm at 0.80 V} 60 100 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -300 -80 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -300 -60 0 0 {name=p3 lab=G}
C {devices/ipin.sym} -300 -40 0 0 {name=p4 lab=GB}
C {devices/iopin.sym} -300 -20 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=B}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=M2 l=0.13u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 0 {name=l5 lab=A}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=GB}
C {devices/lab_pin.sym} 20 90 0 0 {name=l7 lab=B}
C {devices/lab_pin.sym} 20 120 0 0 {name=l8 lab=VDD}

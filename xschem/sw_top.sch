v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {2u: 1.35 kOhm at VCMI (0.30 V) at ss_cold, 2.7 ns on 2 pF,\nwell inside 10 ns with little charge to inject} 60 -20 0 0 0.2 0.2 {}
T {dummies 1u, half of M1: each takes back the half of M1's charge\nthat lands on its side, so GB must rise after G falls} -60 180 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -300 -80 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -300 -60 0 0 {name=p3 lab=G}
C {devices/ipin.sym} -300 -40 0 0 {name=p4 lab=GB}
C {devices/iopin.sym} -300 -20 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=B}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 120 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 90 0 0 {name=l5 lab=A}
C {devices/lab_pin.sym} -120 120 0 0 {name=l6 lab=GB}
C {devices/lab_pin.sym} -80 150 0 0 {name=l7 lab=A}
C {devices/lab_pin.sym} -80 120 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 120 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 90 0 0 {name=l9 lab=B}
C {devices/lab_pin.sym} 80 120 0 0 {name=l10 lab=GB}
C {devices/lab_pin.sym} 120 150 0 0 {name=l11 lab=B}
C {devices/lab_pin.sym} 120 120 0 0 {name=l12 lab=VSS}

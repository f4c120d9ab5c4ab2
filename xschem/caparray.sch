v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=C1T_P}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=C1B_P}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=C2T_P}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=C2B_P}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=C3T_P}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=C3B_P}
C {devices/iopin.sym} -400 -480 0 0 {name=p7 lab=C4T_P}
C {devices/iopin.sym} -400 -460 0 0 {name=p8 lab=C4B_P}
C {devices/iopin.sym} -400 -440 0 0 {name=p9 lab=C5T_P}
C {devices/iopin.sym} -400 -420 0 0 {name=p10 lab=C5B_P}
C {devices/iopin.sym} -400 -400 0 0 {name=p11 lab=C1T_N}
C {devices/iopin.sym} -400 -380 0 0 {name=p12 lab=C1B_N}
C {devices/iopin.sym} -400 -360 0 0 {name=p13 lab=C2T_N}
C {devices/iopin.sym} -400 -340 0 0 {name=p14 lab=C2B_N}
C {devices/iopin.sym} -400 -320 0 0 {name=p15 lab=C3T_N}
C {devices/iopin.sym} -400 -300 0 0 {name=p16 lab=C3B_N}
C {devices/iopin.sym} -400 -280 0 0 {name=p17 lab=C4T_N}
C {devices/iopin.sym} -400 -260 0 0 {name=p18 lab=C4B_N}
C {devices/iopin.sym} -400 -240 0 0 {name=p19 lab=C5T_N}
C {devices/iopin.sym} -400 -220 0 0 {name=p20 lab=C5B_N}
C {devices/iopin.sym} -400 -200 0 0 {name=p21 lab=VSS}
T {C1: 4 units, 2 pF, side P} -200 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -600 0 0 {name=C1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -630 0 0 {name=l1 lab=C1T_P}
C {devices/lab_pin.sym} 0 -570 0 0 {name=l2 lab=C1B_P}
C {sg13g2_pr/cap_cmim.sym} 60 -600 0 0 {name=C2 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 -630 0 0 {name=l3 lab=C1T_P}
C {devices/lab_pin.sym} 60 -570 0 0 {name=l4 lab=C1B_P}
C {sg13g2_pr/cap_cmim.sym} 120 -600 0 0 {name=C3 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -630 0 0 {name=l5 lab=C1T_P}
C {devices/lab_pin.sym} 120 -570 0 0 {name=l6 lab=C1B_P}
C {sg13g2_pr/cap_cmim.sym} 180 -600 0 0 {name=C4 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 -630 0 0 {name=l7 lab=C1T_P}
C {devices/lab_pin.sym} 180 -570 0 0 {name=l8 lab=C1B_P}
T {C2: 4 units, C1/C2 = 1, side P} -200 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -520 0 0 {name=C5 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -550 0 0 {name=l9 lab=C2T_P}
C {devices/lab_pin.sym} 0 -490 0 0 {name=l10 lab=C2B_P}
C {sg13g2_pr/cap_cmim.sym} 60 -520 0 0 {name=C6 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 -550 0 0 {name=l11 lab=C2T_P}
C {devices/lab_pin.sym} 60 -490 0 0 {name=l12 lab=C2B_P}
C {sg13g2_pr/cap_cmim.sym} 120 -520 0 0 {name=C7 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -550 0 0 {name=l13 lab=C2T_P}
C {devices/lab_pin.sym} 120 -490 0 0 {name=l14 lab=C2B_P}
C {sg13g2_pr/cap_cmim.sym} 180 -520 0 0 {name=C8 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 -550 0 0 {name=l15 lab=C2T_P}
C {devices/lab_pin.sym} 180 -490 0 0 {name=l16 lab=C2B_P}
T {C3: 4 units, 2 pF, side P} -200 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -440 0 0 {name=C9 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -470 0 0 {name=l17 lab=C3T_P}
C {devices/lab_pin.sym} 0 -410 0 0 {name=l18 lab=C3B_P}
C {sg13g2_pr/cap_cmim.sym} 60 -440 0 0 {name=C10 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 -470 0 0 {name=l19 lab=C3T_P}
C {devices/lab_pin.sym} 60 -410 0 0 {name=l20 lab=C3B_P}
C {sg13g2_pr/cap_cmim.sym} 120 -440 0 0 {name=C11 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -470 0 0 {name=l21 lab=C3T_P}
C {devices/lab_pin.sym} 120 -410 0 0 {name=l22 lab=C3B_P}
C {sg13g2_pr/cap_cmim.sym} 180 -440 0 0 {name=C12 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 -470 0 0 {name=l23 lab=C3T_P}
C {devices/lab_pin.sym} 180 -410 0 0 {name=l24 lab=C3B_P}
T {C4: 4 units, C3/C4 = 1, side P} -200 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -360 0 0 {name=C13 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -390 0 0 {name=l25 lab=C4T_P}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l26 lab=C4B_P}
C {sg13g2_pr/cap_cmim.sym} 60 -360 0 0 {name=C14 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 -390 0 0 {name=l27 lab=C4T_P}
C {devices/lab_pin.sym} 60 -330 0 0 {name=l28 lab=C4B_P}
C {sg13g2_pr/cap_cmim.sym} 120 -360 0 0 {name=C15 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -390 0 0 {name=l29 lab=C4T_P}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l30 lab=C4B_P}
C {sg13g2_pr/cap_cmim.sym} 180 -360 0 0 {name=C16 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 -390 0 0 {name=l31 lab=C4T_P}
C {devices/lab_pin.sym} 180 -330 0 0 {name=l32 lab=C4B_P}
T {C5: 2 units, C5/C2 = 1/2 sets full scale, side P} -200 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -280 0 0 {name=C17 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -310 0 0 {name=l33 lab=C5T_P}
C {devices/lab_pin.sym} 0 -250 0 0 {name=l34 lab=C5B_P}
C {sg13g2_pr/cap_cmim.sym} 60 -280 0 0 {name=C18 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 -310 0 0 {name=l35 lab=C5T_P}
C {devices/lab_pin.sym} 60 -250 0 0 {name=l36 lab=C5B_P}
T {C1: 4 units, 2 pF, side N} -200 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=C19 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l37 lab=C1T_N}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l38 lab=C1B_N}
C {sg13g2_pr/cap_cmim.sym} 60 -200 0 0 {name=C20 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 -230 0 0 {name=l39 lab=C1T_N}
C {devices/lab_pin.sym} 60 -170 0 0 {name=l40 lab=C1B_N}
C {sg13g2_pr/cap_cmim.sym} 120 -200 0 0 {name=C21 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l41 lab=C1T_N}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l42 lab=C1B_N}
C {sg13g2_pr/cap_cmim.sym} 180 -200 0 0 {name=C22 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 -230 0 0 {name=l43 lab=C1T_N}
C {devices/lab_pin.sym} 180 -170 0 0 {name=l44 lab=C1B_N}
T {C2: 4 units, C1/C2 = 1, side N} -200 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -120 0 0 {name=C23 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l45 lab=C2T_N}
C {devices/lab_pin.sym} 0 -90 0 0 {name=l46 lab=C2B_N}
C {sg13g2_pr/cap_cmim.sym} 60 -120 0 0 {name=C24 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 -150 0 0 {name=l47 lab=C2T_N}
C {devices/lab_pin.sym} 60 -90 0 0 {name=l48 lab=C2B_N}
C {sg13g2_pr/cap_cmim.sym} 120 -120 0 0 {name=C25 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -150 0 0 {name=l49 lab=C2T_N}
C {devices/lab_pin.sym} 120 -90 0 0 {name=l50 lab=C2B_N}
C {sg13g2_pr/cap_cmim.sym} 180 -120 0 0 {name=C26 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l51 lab=C2T_N}
C {devices/lab_pin.sym} 180 -90 0 0 {name=l52 lab=C2B_N}
T {C3: 4 units, 2 pF, side N} -200 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -40 0 0 {name=C27 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l53 lab=C3T_N}
C {devices/lab_pin.sym} 0 -10 0 0 {name=l54 lab=C3B_N}
C {sg13g2_pr/cap_cmim.sym} 60 -40 0 0 {name=C28 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 -70 0 0 {name=l55 lab=C3T_N}
C {devices/lab_pin.sym} 60 -10 0 0 {name=l56 lab=C3B_N}
C {sg13g2_pr/cap_cmim.sym} 120 -40 0 0 {name=C29 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -70 0 0 {name=l57 lab=C3T_N}
C {devices/lab_pin.sym} 120 -10 0 0 {name=l58 lab=C3B_N}
C {sg13g2_pr/cap_cmim.sym} 180 -40 0 0 {name=C30 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 -70 0 0 {name=l59 lab=C3T_N}
C {devices/lab_pin.sym} 180 -10 0 0 {name=l60 lab=C3B_N}
T {C4: 4 units, C3/C4 = 1, side N} -200 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 40 0 0 {name=C31 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 10 0 0 {name=l61 lab=C4T_N}
C {devices/lab_pin.sym} 0 70 0 0 {name=l62 lab=C4B_N}
C {sg13g2_pr/cap_cmim.sym} 60 40 0 0 {name=C32 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 10 0 0 {name=l63 lab=C4T_N}
C {devices/lab_pin.sym} 60 70 0 0 {name=l64 lab=C4B_N}
C {sg13g2_pr/cap_cmim.sym} 120 40 0 0 {name=C33 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 10 0 0 {name=l65 lab=C4T_N}
C {devices/lab_pin.sym} 120 70 0 0 {name=l66 lab=C4B_N}
C {sg13g2_pr/cap_cmim.sym} 180 40 0 0 {name=C34 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 10 0 0 {name=l67 lab=C4T_N}
C {devices/lab_pin.sym} 180 70 0 0 {name=l68 lab=C4B_N}
T {C5: 2 units, C5/C2 = 1/2 sets full scale, side N} -200 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 120 0 0 {name=C35 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 90 0 0 {name=l69 lab=C5T_N}
C {devices/lab_pin.sym} 0 150 0 0 {name=l70 lab=C5B_N}
C {sg13g2_pr/cap_cmim.sym} 60 120 0 0 {name=C36 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 90 0 0 {name=l71 lab=C5T_N}
C {devices/lab_pin.sym} 60 150 0 0 {name=l72 lab=C5B_N}
T {dummies: the ring of 28 units around the 6 x 6 core gives every active unit the same neighbours. Both plates are on VSS.} 600 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -600 0 0 {name=C37 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -630 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 600 -570 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 660 -600 0 0 {name=C38 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -630 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 660 -570 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 -600 0 0 {name=C39 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -630 0 0 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 720 -570 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 780 -600 0 0 {name=C40 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -630 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 780 -570 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 840 -600 0 0 {name=C41 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -630 0 0 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 840 -570 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 -600 0 0 {name=C42 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -630 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 900 -570 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 -600 0 0 {name=C43 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -630 0 0 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 960 -570 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 -520 0 0 {name=C44 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -550 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 600 -490 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 660 -520 0 0 {name=C45 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -550 0 0 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 660 -490 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 -520 0 0 {name=C46 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -550 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 720 -490 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 780 -520 0 0 {name=C47 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -550 0 0 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 780 -490 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 840 -520 0 0 {name=C48 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -550 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 840 -490 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 -520 0 0 {name=C49 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -550 0 0 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 900 -490 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 -520 0 0 {name=C50 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -550 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 960 -490 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 -440 0 0 {name=C51 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -470 0 0 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 600 -410 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 660 -440 0 0 {name=C52 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -470 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 660 -410 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 -440 0 0 {name=C53 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -470 0 0 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 720 -410 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 780 -440 0 0 {name=C54 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -470 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 780 -410 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 840 -440 0 0 {name=C55 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -470 0 0 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 840 -410 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 -440 0 0 {name=C56 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -470 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 900 -410 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 -440 0 0 {name=C57 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -470 0 0 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 960 -410 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 -360 0 0 {name=C58 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -390 0 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 660 -360 0 0 {name=C59 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -390 0 0 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 660 -330 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 -360 0 0 {name=C60 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -390 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 780 -360 0 0 {name=C61 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -390 0 0 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 780 -330 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 840 -360 0 0 {name=C62 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -390 0 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 840 -330 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 -360 0 0 {name=C63 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -390 0 0 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 900 -330 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 -360 0 0 {name=C64 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -390 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 960 -330 0 0 {name=l128 lab=VSS}

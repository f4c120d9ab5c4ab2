v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=CLK}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=Q}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=QB}
T {caudal-cycle latch: strongARM stage with NOR set-reset output} -300 -120 0 0 0.3 0.3 {}
T {MI1 to MI4 buffer A and B so that their load does not depend on the stored state (a NAND SR on A and B showed a few mV of state-dependent offset).} -300 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MT l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {clocked tail} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M1 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {input: about 5 mV sigma} 220 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M2 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {pair with M1} 480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {cross-coupled} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l19 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {cross-coupled} 1000 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l21 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {cross-coupled} 1260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 170 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {cross-coupled} -40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 230 0 0 {name=l29 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 240 200 0 0 {name=l30 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 280 170 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 200 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {reset} 220 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 0 {name=l33 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 500 200 0 0 {name=l34 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 540 170 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 200 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {reset} 480 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 230 0 0 {name=l37 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 760 200 0 0 {name=l38 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 800 170 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 200 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {reset, no memory} 740 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l41 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l42 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1060 170 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {reset, no memory} 1000 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MI1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l45 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l46 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {buffer} 1260 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MI2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 430 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {buffer} -40 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 400 0 0 {name=MI3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 430 0 0 {name=l53 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 240 400 0 0 {name=l54 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 280 370 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 400 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {buffer} 220 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MI4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 370 0 0 {name=l57 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 500 400 0 0 {name=l58 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 540 430 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 400 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {buffer} 480 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 400 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 430 0 0 {name=l61 sig_type=std_logic lab=NQ}
C {devices/lab_pin.sym} 760 400 0 0 {name=l62 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 800 370 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 400 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {series pull-up} 740 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 400 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 430 0 0 {name=l65 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l66 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1060 370 0 0 {name=l67 sig_type=std_logic lab=NQ}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {series pull-up} 1000 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MS3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l69 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l70 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {reset Q} 1260 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MS4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l73 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 20 630 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 600 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {hold} -40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 600 0 0 {name=MS5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 630 0 0 {name=l77 sig_type=std_logic lab=NQB}
C {devices/lab_pin.sym} 240 600 0 0 {name=l78 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 280 570 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 600 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {series pull-up} 220 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=MS6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 630 0 0 {name=l81 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 500 600 0 0 {name=l82 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 540 570 0 0 {name=l83 sig_type=std_logic lab=NQB}
C {devices/lab_pin.sym} 540 600 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {series pull-up} 480 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=MS7 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 0 {name=l85 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 760 600 0 0 {name=l86 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 800 630 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 600 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {set Q} 740 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MS8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l89 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l90 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {hold} 1000 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 600 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1300 570 0 0 {name=l93 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1300 630 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {wire} 1260 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l95 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 0 830 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {wire} -40 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 800 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 260 770 0 0 {name=l97 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 260 830 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {wire} 220 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 800 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 0 {name=l99 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 520 830 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {wire} 480 845 0 0 0.2 0.2 {}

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
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=VCM}
C {devices/ipin.sym} -300 280 0 0 {name=p8 lab=IB}
T {caudal-cycle preamp: NMOS-input folded cascode, two-pair CMFB on the top sources} -300 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=2u w=4u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {IB diode: 5 units of 2 uA} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MB1 l=2u w=4u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {10 uA into the PMOS reference} 220 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MB2 l=2u w=4u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 30 0 0 {name=l9 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {PMOS reference: 5 units of 2 uA} 480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MB3 l=2u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {4 uA} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MB4 l=2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l17 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {narrow: top sources get about 0.2 V} 1000 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MB5 l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l21 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {4 uA} 1260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MB6 l=2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {narrow: sinks get about 0.15 V} -40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MT l=2u w=4u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 170 0 0 {name=l29 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 240 200 0 0 {name=l30 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 280 230 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 200 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {tail 40 uA, about 0.1 V left at ss cold} 220 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=M1 l=0.4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 170 0 0 {name=l33 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 500 200 0 0 {name=l34 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 540 230 0 0 {name=l35 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 540 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {weak inversion for Vgs near 0.35 V} 480 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=M2 l=0.4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 0 {name=l37 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 760 200 0 0 {name=l38 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 800 230 0 0 {name=l39 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 800 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {pair with M1} 740 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MP1 l=2u w=4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l41 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l42 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1060 170 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {fixed share, 16 to 19 uA} 1000 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MP2 l=2u w=4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l45 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l46 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {fixed share} 1260 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPC1 l=0.5u w=2u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l49 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 20 370 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {CMFB share, 1.5x its diode} -40 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 400 0 0 {name=MPC2 l=0.5u w=2u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 430 0 0 {name=l53 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 240 400 0 0 {name=l54 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 280 370 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 400 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {CMFB share} 220 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MC1 l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 430 0 0 {name=l57 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 500 400 0 0 {name=l58 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 540 370 0 0 {name=l59 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 540 400 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {cascode, short for a high fold pole} 480 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 400 0 0 {name=MC2 l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 430 0 0 {name=l61 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 760 400 0 0 {name=l62 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 800 370 0 0 {name=l63 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 800 400 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {cascode} 740 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MNC1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 370 0 0 {name=l65 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l66 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1060 430 0 0 {name=l67 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {cascode} 1000 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MNC2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l69 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l70 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l71 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {cascode} 1260 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MS1 l=2u w=4u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l73 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 630 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 600 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {sink 10 uA} -40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MS2 l=2u w=4u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 570 0 0 {name=l77 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 240 600 0 0 {name=l78 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 280 630 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 600 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {sink 10 uA} 220 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MT1 l=2u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 570 0 0 {name=l81 sig_type=std_logic lab=TA1}
C {devices/lab_pin.sym} 500 600 0 0 {name=l82 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 540 630 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 600 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {4 uA per CMFB device} 480 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=MT2 l=2u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 0 {name=l85 sig_type=std_logic lab=TA2}
C {devices/lab_pin.sym} 760 600 0 0 {name=l86 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 800 630 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 600 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {4 uA} 740 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MT3 l=2u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l89 sig_type=std_logic lab=TB1}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l90 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {4 uA} 1000 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MT4 l=2u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l93 sig_type=std_logic lab=TB2}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l94 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {4 uA} 1260 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RA w=0.5u l=156u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l97 sig_type=std_logic lab=TA1}
C {devices/lab_pin.sym} 0 830 0 0 {name=l98 sig_type=std_logic lab=TA2}
T {about 80k: CM loop near 60 MHz at light load} -40 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 800 0 0 {name=RB w=0.5u l=156u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 770 0 0 {name=l99 sig_type=std_logic lab=TB1}
C {devices/lab_pin.sym} 260 830 0 0 {name=l100 sig_type=std_logic lab=TB2}
T {same as RA} 220 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MA1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 770 0 0 {name=l101 sig_type=std_logic lab=DO}
C {devices/lab_pin.sym} 500 800 0 0 {name=l102 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 540 830 0 0 {name=l103 sig_type=std_logic lab=TA1}
C {devices/lab_pin.sym} 540 800 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {senses OUTP} 480 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 800 0 0 {name=MA2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 0 {name=l105 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 760 800 0 0 {name=l106 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 800 830 0 0 {name=l107 sig_type=std_logic lab=TA2}
C {devices/lab_pin.sym} 800 800 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {reference side} 740 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=MA3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 770 0 0 {name=l109 sig_type=std_logic lab=DO}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l110 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1060 830 0 0 {name=l111 sig_type=std_logic lab=TB1}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {senses OUTN} 1000 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=MA4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 770 0 0 {name=l113 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l114 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1320 830 0 0 {name=l115 sig_type=std_logic lab=TB2}
C {devices/lab_pin.sym} 1320 800 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {reference side} 1260 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MD1 l=0.5u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l117 sig_type=std_logic lab=DO}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l118 sig_type=std_logic lab=DO}
C {devices/lab_pin.sym} 20 970 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {dummy load, same drain voltage as MD2} -40 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1000 0 0 {name=MD2 l=0.5u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1030 0 0 {name=l121 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 240 1000 0 0 {name=l122 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 280 970 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {CMFB diode, 8 uA} 220 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 1000 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 520 970 0 0 {name=l125 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 520 1030 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {wire} 480 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 1000 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 780 970 0 0 {name=l127 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 780 1030 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {wire} 740 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1000 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1040 970 0 0 {name=l129 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 1040 1030 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {wire} 1000 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1000 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1300 970 0 0 {name=l131 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1300 1030 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {wire} 1260 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l133 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {wire} -40 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 1200 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 260 1170 0 0 {name=l135 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 260 1230 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {wire} 220 1245 0 0 0.2 0.2 {}

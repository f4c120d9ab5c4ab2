v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=VCM}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=IB}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=GATEREF}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=GATEREFB}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=GATEJOIN}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=GATEJOINB}
C {devices/ipin.sym} -400 480 0 0 {name=p13 lab=OUTREF}
C {devices/ipin.sym} -400 520 0 0 {name=p14 lab=OUTREFB}
C {devices/ipin.sym} -400 560 0 0 {name=p15 lab=OUTJOIN}
C {devices/ipin.sym} -400 600 0 0 {name=p16 lab=OUTJOINB}
T {signal path} 0 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {input pair: weak inversion, small Cgs} 90 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M2 l=0.5u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 440 30 0 1 {name=l6 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 400 0 0 0 {name=l7 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {input pair} 510 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M0 l=2u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 860 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l11 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {tail: 10x ref, 100u} 930 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=M3 l=1u w=222u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l13 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l15 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {fixed top: ~55u at 0.13 V, trimmed to centre the CM over the corners} 1350 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=M4 l=1u w=222u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l17 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l19 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {fixed top} 1770 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M5 l=0.5u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l21 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l23 sig_type=std_logic lab=CMF}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {cmfb top: 5x CMF diode} 2190 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=M6 l=0.5u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 1 {name=l25 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 20 190 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 220 0 0 {name=l27 sig_type=std_logic lab=CMF}
C {devices/lab_pin.sym} 20 220 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {cmfb top} 90 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 220 0 0 {name=M7 l=0.5u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 250 0 1 {name=l29 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 440 190 0 1 {name=l30 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 400 220 0 0 {name=l31 sig_type=std_logic lab=HP}
C {devices/lab_pin.sym} 440 220 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {p cascode: wide for low Vsg} 510 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 220 0 0 {name=M8 l=0.5u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 250 0 1 {name=l33 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 860 190 0 1 {name=l34 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 820 220 0 0 {name=l35 sig_type=std_logic lab=HN}
C {devices/lab_pin.sym} 860 220 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {p cascode} 930 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 220 0 0 {name=M9 l=0.5u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l37 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l38 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l39 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {n cascode: short, boosted} 1350 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 220 0 0 {name=M10 l=0.5u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l41 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1700 250 0 1 {name=l42 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l43 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1700 220 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {n cascode} 1770 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 220 0 0 {name=M11 l=2u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 190 0 1 {name=l45 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 220 0 0 {name=l47 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2120 220 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {sink: 5x ref, 50u} 2190 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M12 l=2u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l49 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 20 470 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 440 0 0 {name=l51 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 440 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {sink} 90 480 0 0 0.2 0.2 {}
T {nmos cascode boost} 0 780 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 860 0 0 {name=M13 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 890 0 1 {name=l53 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 20 830 0 1 {name=l54 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} -20 860 0 0 {name=l55 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 20 860 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {n boost pair: narrow, raises Vsg} 90 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 860 0 0 {name=M14 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 890 0 1 {name=l57 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 440 830 0 1 {name=l58 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 400 860 0 0 {name=l59 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 440 860 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {n boost pair} 510 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 860 0 0 {name=M15 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 890 0 1 {name=l61 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 860 830 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 860 0 0 {name=l63 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 860 860 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {n boost tail 5u} 930 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 860 0 0 {name=M16 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 830 0 1 {name=l65 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 1280 890 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 860 0 0 {name=l67 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 1280 860 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {n boost mirror} 1350 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 860 0 0 {name=M17 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 830 0 1 {name=l69 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1700 890 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 860 0 0 {name=l71 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 1700 860 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {n boost mirror} 1770 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 860 0 0 {name=M18 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 890 0 1 {name=l73 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l74 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 2080 860 0 0 {name=l75 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 2120 860 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {n boost pair} 2190 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1080 0 0 {name=M19 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l77 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l78 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l79 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {n boost pair} 90 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1080 0 0 {name=M20 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1110 0 1 {name=l81 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 440 1050 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 1080 0 0 {name=l83 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 440 1080 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {n boost tail 5u} 510 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1080 0 0 {name=M21 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1050 0 1 {name=l85 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 860 1110 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1080 0 0 {name=l87 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 860 1080 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {n boost mirror} 930 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1080 0 0 {name=M22 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1050 0 1 {name=l89 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1280 1110 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 1080 0 0 {name=l91 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1280 1080 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {n boost mirror} 1350 1120 0 0 0.2 0.2 {}
T {pmos cascode boost} 0 1420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M23 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l94 sig_type=std_logic lab=RQ}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l95 sig_type=std_logic lab=RP}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {shift: ref follower} 90 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1500 0 0 {name=M24 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1470 0 1 {name=l97 sig_type=std_logic lab=RQ}
C {devices/lab_pin.sym} 440 1530 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 1500 0 0 {name=l99 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 440 1500 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {follower sink 2.5u} 510 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1500 0 0 {name=M25 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1470 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 1530 0 1 {name=l102 sig_type=std_logic lab=FQP}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l103 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 860 1500 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {shift: FP follower} 930 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1500 0 0 {name=M26 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1470 0 1 {name=l105 sig_type=std_logic lab=FQP}
C {devices/lab_pin.sym} 1280 1530 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 1500 0 0 {name=l107 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1280 1500 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {follower sink} 1350 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1500 0 0 {name=M27 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1470 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 1530 0 1 {name=l110 sig_type=std_logic lab=FQN}
C {devices/lab_pin.sym} 1660 1500 0 0 {name=l111 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1700 1500 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {shift: FN follower} 1770 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1500 0 0 {name=M28 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1470 0 1 {name=l113 sig_type=std_logic lab=FQN}
C {devices/lab_pin.sym} 2120 1530 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l115 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2120 1500 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {follower sink} 2190 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1720 0 0 {name=M29 l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1690 0 1 {name=l117 sig_type=std_logic lab=EP}
C {devices/lab_pin.sym} 20 1750 0 1 {name=l118 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} -20 1720 0 0 {name=l119 sig_type=std_logic lab=RQ}
C {devices/lab_pin.sym} 20 1720 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {p boost pair} 90 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1720 0 0 {name=M30 l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1690 0 1 {name=l121 sig_type=std_logic lab=HP}
C {devices/lab_pin.sym} 440 1750 0 1 {name=l122 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 400 1720 0 0 {name=l123 sig_type=std_logic lab=FQP}
C {devices/lab_pin.sym} 440 1720 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {p boost pair} 510 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1720 0 0 {name=M31 l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1690 0 1 {name=l125 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 860 1750 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1720 0 0 {name=l127 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 860 1720 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {p boost tail 5u} 930 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1720 0 0 {name=M32 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1750 0 1 {name=l129 sig_type=std_logic lab=EP}
C {devices/lab_pin.sym} 1280 1690 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 1720 0 0 {name=l131 sig_type=std_logic lab=EP}
C {devices/lab_pin.sym} 1280 1720 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {p boost mirror} 1350 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1720 0 0 {name=M33 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1750 0 1 {name=l133 sig_type=std_logic lab=HP}
C {devices/lab_pin.sym} 1700 1690 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 1720 0 0 {name=l135 sig_type=std_logic lab=EP}
C {devices/lab_pin.sym} 1700 1720 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {p boost mirror} 1770 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1720 0 0 {name=M34 l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1690 0 1 {name=l137 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2120 1750 0 1 {name=l138 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 2080 1720 0 0 {name=l139 sig_type=std_logic lab=RQ}
C {devices/lab_pin.sym} 2120 1720 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {p boost pair} 2190 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1940 0 0 {name=M35 l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1910 0 1 {name=l141 sig_type=std_logic lab=HN}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l142 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} -20 1940 0 0 {name=l143 sig_type=std_logic lab=FQN}
C {devices/lab_pin.sym} 20 1940 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {p boost pair} 90 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1940 0 0 {name=M36 l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1910 0 1 {name=l145 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 440 1970 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 1940 0 0 {name=l147 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 440 1940 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {p boost tail 5u} 510 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1940 0 0 {name=M37 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1970 0 1 {name=l149 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 860 1910 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 1940 0 0 {name=l151 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 860 1940 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {p boost mirror} 930 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1940 0 0 {name=M38 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1970 0 1 {name=l153 sig_type=std_logic lab=HN}
C {devices/lab_pin.sym} 1280 1910 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 1940 0 0 {name=l155 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1280 1940 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {p boost mirror} 1350 1980 0 0 0.2 0.2 {}
T {bias from IB} 0 2280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2360 0 0 {name=M39 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2330 0 1 {name=l157 sig_type=std_logic lab=Y0}
C {devices/lab_pin.sym} 20 2390 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 2360 0 0 {name=l159 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 2360 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {IB diode: 0.5u/sq like sinks} 90 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2360 0 0 {name=M40 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 2330 0 1 {name=l161 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 440 2390 0 1 {name=l162 sig_type=std_logic lab=Y0}
C {devices/lab_pin.sym} 400 2360 0 0 {name=l163 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 440 2360 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {holds ref Vds at RN} 510 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2360 0 0 {name=M41 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 2330 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 2390 0 1 {name=l166 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 820 2360 0 0 {name=l167 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 860 2360 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {start-up, off in operation} 930 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2360 0 0 {name=M42 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 2390 0 1 {name=l169 sig_type=std_logic lab=W1}
C {devices/lab_pin.sym} 1280 2330 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 2360 0 0 {name=l171 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1280 2360 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {5u into VCN} 1350 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2360 0 0 {name=M43 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 2390 0 1 {name=l173 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1700 2330 0 1 {name=l174 sig_type=std_logic lab=W1}
C {devices/lab_pin.sym} 1660 2360 0 0 {name=l175 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1700 2360 0 1 {name=l176 sig_type=std_logic lab=VDD}
T {cascode} 1770 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2360 0 0 {name=M44 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 2330 0 1 {name=l177 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 2120 2390 0 1 {name=l178 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 2080 2360 0 0 {name=l179 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 2120 2360 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {same J as M40} 2190 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2580 0 0 {name=M45 l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2550 0 1 {name=l181 sig_type=std_logic lab=Y1}
C {devices/lab_pin.sym} 20 2610 0 1 {name=l182 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 2580 0 0 {name=l183 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 2580 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {5u for VBP} 90 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2580 0 0 {name=M46 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 2550 0 1 {name=l185 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 440 2610 0 1 {name=l186 sig_type=std_logic lab=Y1}
C {devices/lab_pin.sym} 400 2580 0 0 {name=l187 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 440 2580 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {cascode} 510 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2580 0 0 {name=M47 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 2610 0 1 {name=l189 sig_type=std_logic lab=Z1}
C {devices/lab_pin.sym} 860 2550 0 1 {name=l190 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 2580 0 0 {name=l191 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 860 2580 0 1 {name=l192 sig_type=std_logic lab=VDD}
T {VBP diode, same J as M3} 930 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2580 0 0 {name=M48 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 2610 0 1 {name=l193 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1280 2550 0 1 {name=l194 sig_type=std_logic lab=Z1}
C {devices/lab_pin.sym} 1240 2580 0 0 {name=l195 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1280 2580 0 1 {name=l196 sig_type=std_logic lab=VDD}
T {holds diode Vds at RP} 1350 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2580 0 0 {name=M49 l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 2550 0 1 {name=l197 sig_type=std_logic lab=Y2}
C {devices/lab_pin.sym} 1700 2610 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 2580 0 0 {name=l199 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1700 2580 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {5u for VCP} 1770 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2580 0 0 {name=M50 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 2550 0 1 {name=l201 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 2120 2610 0 1 {name=l202 sig_type=std_logic lab=Y2}
C {devices/lab_pin.sym} 2080 2580 0 0 {name=l203 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 2120 2580 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {cascode} 2190 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=M51 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l205 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 20 2770 0 1 {name=l206 sig_type=std_logic lab=RP}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l207 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 20 2800 0 1 {name=l208 sig_type=std_logic lab=VDD}
T {same J as M48} 90 2840 0 0 0.2 0.2 {}
T {common-mode feedback} 0 3140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3220 0 0 {name=M52 l=1.5u w=30u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3190 0 1 {name=l209 sig_type=std_logic lab=CMD}
C {devices/lab_pin.sym} 20 3250 0 1 {name=l210 sig_type=std_logic lab=SA1}
C {devices/lab_pin.sym} -20 3220 0 0 {name=l211 sig_type=std_logic lab=SGP}
C {devices/lab_pin.sym} 20 3220 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {sense: 45 um2 for offset, same J as before} 90 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3220 0 0 {name=M53 l=1.5u w=30u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 3190 0 1 {name=l213 sig_type=std_logic lab=CMF}
C {devices/lab_pin.sym} 440 3250 0 1 {name=l214 sig_type=std_logic lab=SA2}
C {devices/lab_pin.sym} 400 3220 0 0 {name=l215 sig_type=std_logic lab=VSB}
C {devices/lab_pin.sym} 440 3220 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {reference side, matched} 510 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3220 0 0 {name=M54 l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 3190 0 1 {name=l217 sig_type=std_logic lab=SA1}
C {devices/lab_pin.sym} 860 3250 0 1 {name=l218 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 3220 0 0 {name=l219 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 860 3220 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {split tail 5u} 930 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3220 0 0 {name=M55 l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 3190 0 1 {name=l221 sig_type=std_logic lab=SA2}
C {devices/lab_pin.sym} 1280 3250 0 1 {name=l222 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 3220 0 0 {name=l223 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1280 3220 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {split tail 5u} 1350 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3220 0 0 {name=M56 l=1.5u w=30u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 3190 0 1 {name=l225 sig_type=std_logic lab=CMD}
C {devices/lab_pin.sym} 1700 3250 0 1 {name=l226 sig_type=std_logic lab=SB1}
C {devices/lab_pin.sym} 1660 3220 0 0 {name=l227 sig_type=std_logic lab=SGN}
C {devices/lab_pin.sym} 1700 3220 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {sense: 45 um2 for offset} 1770 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3220 0 0 {name=M57 l=1.5u w=30u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 3190 0 1 {name=l229 sig_type=std_logic lab=CMF}
C {devices/lab_pin.sym} 2120 3250 0 1 {name=l230 sig_type=std_logic lab=SB2}
C {devices/lab_pin.sym} 2080 3220 0 0 {name=l231 sig_type=std_logic lab=VSB}
C {devices/lab_pin.sym} 2120 3220 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {reference side, matched} 2190 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3440 0 0 {name=M58 l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3410 0 1 {name=l233 sig_type=std_logic lab=SB1}
C {devices/lab_pin.sym} 20 3470 0 1 {name=l234 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 3440 0 0 {name=l235 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 3440 0 1 {name=l236 sig_type=std_logic lab=VSS}
T {split tail 5u} 90 3480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3440 0 0 {name=M59 l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 3410 0 1 {name=l237 sig_type=std_logic lab=SB2}
C {devices/lab_pin.sym} 440 3470 0 1 {name=l238 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 3440 0 0 {name=l239 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 440 3440 0 1 {name=l240 sig_type=std_logic lab=VSS}
T {split tail 5u} 510 3480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 3440 0 0 {name=M60 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 3470 0 1 {name=l241 sig_type=std_logic lab=CMF}
C {devices/lab_pin.sym} 860 3410 0 1 {name=l242 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 3440 0 0 {name=l243 sig_type=std_logic lab=CMF}
C {devices/lab_pin.sym} 860 3440 0 1 {name=l244 sig_type=std_logic lab=VDD}
T {cmfb diode 10u} 930 3480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3440 0 0 {name=M87 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 3470 0 1 {name=l600 sig_type=std_logic lab=CMD}
C {devices/lab_pin.sym} 1280 3410 0 1 {name=l601 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 3440 0 0 {name=l602 sig_type=std_logic lab=CMD}
C {devices/lab_pin.sym} 1280 3440 0 1 {name=l603 sig_type=std_logic lab=VDD}
T {copy of M60: sense drains at the CMF level, no DIBL offset} 1350 3480 0 0 0.2 0.2 {}
T {resistors and wire loads} 0 3780 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 3860 0 0 {name=R1 w=0.5e-6 l=19.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 3830 0 1 {name=l245 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 0 3890 0 1 {name=l246 sig_type=std_logic lab=VBN}
T {10k: lifts IB by 0.1 V} 20 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 3860 0 0 {name=R2 w=0.5e-6 l=54.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 3830 0 1 {name=l247 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 300 3890 0 1 {name=l248 sig_type=std_logic lab=VSS}
T {28k: sink Vds 0.14 V} 320 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 3860 0 0 {name=R3 w=0.5e-6 l=54.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 3830 0 1 {name=l249 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 3890 0 1 {name=l250 sig_type=std_logic lab=RP}
T {28k: top Vds 0.14 V} 620 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 3860 0 0 {name=R4 w=0.5e-6 l=29.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 3830 0 1 {name=l251 sig_type=std_logic lab=SA1}
C {devices/lab_pin.sym} 900 3890 0 1 {name=l252 sig_type=std_logic lab=SA2}
T {15k: linear to +-0.15 V at the gate, 1.5x the CM gain of 25k} 920 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 3860 0 0 {name=R5 w=0.5e-6 l=29.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 3830 0 1 {name=l253 sig_type=std_logic lab=SB1}
C {devices/lab_pin.sym} 1200 3890 0 1 {name=l254 sig_type=std_logic lab=SB2}
T {15k} 1220 3900 0 0 0.2 0.2 {}
T {sense reference VSB} 0 4220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4300 0 0 {name=M61 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4330 0 1 {name=l301 sig_type=std_logic lab=VSB}
C {devices/lab_pin.sym} 20 4270 0 1 {name=l302 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 4300 0 0 {name=l303 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 4300 0 1 {name=l304 sig_type=std_logic lab=VDD}
T {5u, as the boost tails} 90 4340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 4300 0 0 {name=R6 w=0.5e-6 l=117u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 4270 0 1 {name=l305 sig_type=std_logic lab=VSB}
C {devices/lab_pin.sym} 420 4330 0 1 {name=l306 sig_type=std_logic lab=VR}
T {60k: VSB 0.53 V at tt and ss_cold; more lifts the tails and, by their Early effect, the CM} 440 4340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4300 0 0 {name=M62 l=1.5u w=30u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 4270 0 1 {name=l307 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 860 4330 0 1 {name=l308 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 4300 0 0 {name=l309 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 860 4300 0 1 {name=l310 sig_type=std_logic lab=VSS}
T {replica of the sense device} 930 4340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 4300 0 0 {name=C9 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 4270 0 1 {name=l311 sig_type=std_logic lab=VSB}
C {devices/lab_pin.sym} 1260 4330 0 1 {name=l312 sig_type=std_logic lab=VSS}
T {0.5 pF: holds VSB through the refresh} 1280 4340 0 0 0.2 0.2 {}
T {divider P} 0 4560 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 4640 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 4610 0 1 {name=l313 sig_type=std_logic lab=SGP}
C {devices/lab_pin.sym} 0 4670 0 1 {name=l314 sig_type=std_logic lab=OUTP}
T {CS 0.15 pF: gate gain 0.5 at speed} 20 4680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 4640 0 0 {name=C2 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 4610 0 1 {name=l315 sig_type=std_logic lab=SGP}
C {devices/lab_pin.sym} 300 4670 0 1 {name=l316 sig_type=std_logic lab=VSS}
T {CP 0.10 pF: CS less the gate and switches} 320 4680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 4640 0 0 {name=C3 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 4610 0 1 {name=l317 sig_type=std_logic lab=R1GP}
C {devices/lab_pin.sym} 600 4670 0 1 {name=l318 sig_type=std_logic lab=R1OP}
T {CR1 0.125 pF: refresh a cycle in 0.55} 620 4680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 4640 0 0 {name=C4 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 4610 0 1 {name=l319 sig_type=std_logic lab=R2GP}
C {devices/lab_pin.sym} 900 4670 0 1 {name=l320 sig_type=std_logic lab=VSS}
T {CR2 equal to CR1: DC gain 0.5} 920 4680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4860 0 0 {name=M63 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4830 0 1 {name=l321 sig_type=std_logic lab=R1OP}
C {devices/lab_pin.sym} 20 4890 0 1 {name=l322 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -20 4860 0 0 {name=l323 sig_type=std_logic lab=OUTREF}
C {devices/lab_pin.sym} 20 4860 0 1 {name=l324 sig_type=std_logic lab=VSS}
T {output plate to VCM: min L for injection} 90 4900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 4860 0 0 {name=M64 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 4890 0 1 {name=l325 sig_type=std_logic lab=R1OP}
C {devices/lab_pin.sym} 440 4830 0 1 {name=l326 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 400 4860 0 0 {name=l327 sig_type=std_logic lab=OUTREFB}
C {devices/lab_pin.sym} 440 4860 0 1 {name=l328 sig_type=std_logic lab=VDD}
T {pmos half, mid-rail levels} 510 4900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4860 0 0 {name=M65 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 4830 0 1 {name=l329 sig_type=std_logic lab=R1OP}
C {devices/lab_pin.sym} 860 4890 0 1 {name=l330 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 820 4860 0 0 {name=l331 sig_type=std_logic lab=OUTJOIN}
C {devices/lab_pin.sym} 860 4860 0 1 {name=l332 sig_type=std_logic lab=VSS}
T {output plate to the output: min L for injection} 930 4900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 4860 0 0 {name=M66 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 4890 0 1 {name=l333 sig_type=std_logic lab=R1OP}
C {devices/lab_pin.sym} 1280 4830 0 1 {name=l334 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1240 4860 0 0 {name=l335 sig_type=std_logic lab=OUTJOINB}
C {devices/lab_pin.sym} 1280 4860 0 1 {name=l336 sig_type=std_logic lab=VDD}
T {pmos half, mid-rail levels} 1350 4900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 4860 0 0 {name=M67 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 4830 0 1 {name=l337 sig_type=std_logic lab=R1GP}
C {devices/lab_pin.sym} 1700 4890 0 1 {name=l338 sig_type=std_logic lab=VSB}
C {devices/lab_pin.sym} 1660 4860 0 0 {name=l339 sig_type=std_logic lab=GATEREF}
C {devices/lab_pin.sym} 1700 4860 0 1 {name=l340 sig_type=std_logic lab=VSS}
T {gate plate to VSB: min L for injection} 1770 4900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 4860 0 0 {name=M68 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 4890 0 1 {name=l341 sig_type=std_logic lab=R1GP}
C {devices/lab_pin.sym} 2120 4830 0 1 {name=l342 sig_type=std_logic lab=VSB}
C {devices/lab_pin.sym} 2080 4860 0 0 {name=l343 sig_type=std_logic lab=GATEREFB}
C {devices/lab_pin.sym} 2120 4860 0 1 {name=l344 sig_type=std_logic lab=VDD}
T {pmos half, mid-rail levels} 2190 4900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5080 0 0 {name=M69 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 5050 0 1 {name=l345 sig_type=std_logic lab=R1GP}
C {devices/lab_pin.sym} 20 5110 0 1 {name=l346 sig_type=std_logic lab=SGP}
C {devices/lab_pin.sym} -20 5080 0 0 {name=l347 sig_type=std_logic lab=GATEJOIN}
C {devices/lab_pin.sym} 20 5080 0 1 {name=l348 sig_type=std_logic lab=VSS}
T {gate plate to the sense gate: min L for injection} 90 5120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 5080 0 0 {name=M70 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 5110 0 1 {name=l349 sig_type=std_logic lab=R1GP}
C {devices/lab_pin.sym} 440 5050 0 1 {name=l350 sig_type=std_logic lab=SGP}
C {devices/lab_pin.sym} 400 5080 0 0 {name=l351 sig_type=std_logic lab=GATEJOINB}
C {devices/lab_pin.sym} 440 5080 0 1 {name=l352 sig_type=std_logic lab=VDD}
T {pmos half, mid-rail levels} 510 5120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 5080 0 0 {name=M71 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 5050 0 1 {name=l353 sig_type=std_logic lab=R2GP}
C {devices/lab_pin.sym} 860 5110 0 1 {name=l354 sig_type=std_logic lab=VSB}
C {devices/lab_pin.sym} 820 5080 0 0 {name=l355 sig_type=std_logic lab=GATEREF}
C {devices/lab_pin.sym} 860 5080 0 1 {name=l356 sig_type=std_logic lab=VSS}
T {CR2 to VSB: min L for injection} 930 5120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 5080 0 0 {name=M72 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 5110 0 1 {name=l357 sig_type=std_logic lab=R2GP}
C {devices/lab_pin.sym} 1280 5050 0 1 {name=l358 sig_type=std_logic lab=VSB}
C {devices/lab_pin.sym} 1240 5080 0 0 {name=l359 sig_type=std_logic lab=GATEREFB}
C {devices/lab_pin.sym} 1280 5080 0 1 {name=l360 sig_type=std_logic lab=VDD}
T {pmos half, mid-rail levels} 1350 5120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 5080 0 0 {name=M73 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 5050 0 1 {name=l361 sig_type=std_logic lab=R2GP}
C {devices/lab_pin.sym} 1700 5110 0 1 {name=l362 sig_type=std_logic lab=SGP}
C {devices/lab_pin.sym} 1660 5080 0 0 {name=l363 sig_type=std_logic lab=GATEJOIN}
C {devices/lab_pin.sym} 1700 5080 0 1 {name=l364 sig_type=std_logic lab=VSS}
T {CR2 to the sense gate: min L for injection} 1770 5120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 5080 0 0 {name=M74 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 5110 0 1 {name=l365 sig_type=std_logic lab=R2GP}
C {devices/lab_pin.sym} 2120 5050 0 1 {name=l366 sig_type=std_logic lab=SGP}
C {devices/lab_pin.sym} 2080 5080 0 0 {name=l367 sig_type=std_logic lab=GATEJOINB}
C {devices/lab_pin.sym} 2120 5080 0 1 {name=l368 sig_type=std_logic lab=VDD}
T {pmos half, mid-rail levels} 2190 5120 0 0 0.2 0.2 {}
T {divider N} 0 5420 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 5500 0 0 {name=C5 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 5470 0 1 {name=l369 sig_type=std_logic lab=SGN}
C {devices/lab_pin.sym} 0 5530 0 1 {name=l370 sig_type=std_logic lab=OUTN}
T {CS 0.15 pF: gate gain 0.5 at speed} 20 5540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 5500 0 0 {name=C6 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 5470 0 1 {name=l371 sig_type=std_logic lab=SGN}
C {devices/lab_pin.sym} 300 5530 0 1 {name=l372 sig_type=std_logic lab=VSS}
T {CP 0.10 pF: CS less the gate and switches} 320 5540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 5500 0 0 {name=C7 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 5470 0 1 {name=l373 sig_type=std_logic lab=R1GN}
C {devices/lab_pin.sym} 600 5530 0 1 {name=l374 sig_type=std_logic lab=R1ON}
T {CR1 0.125 pF: refresh a cycle in 0.55} 620 5540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 5500 0 0 {name=C8 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 5470 0 1 {name=l375 sig_type=std_logic lab=R2GN}
C {devices/lab_pin.sym} 900 5530 0 1 {name=l376 sig_type=std_logic lab=VSS}
T {CR2 equal to CR1: DC gain 0.5} 920 5540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5720 0 0 {name=M75 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 5690 0 1 {name=l377 sig_type=std_logic lab=R1ON}
C {devices/lab_pin.sym} 20 5750 0 1 {name=l378 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -20 5720 0 0 {name=l379 sig_type=std_logic lab=OUTREF}
C {devices/lab_pin.sym} 20 5720 0 1 {name=l380 sig_type=std_logic lab=VSS}
T {output plate to VCM: min L for injection} 90 5760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 5720 0 0 {name=M76 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 5750 0 1 {name=l381 sig_type=std_logic lab=R1ON}
C {devices/lab_pin.sym} 440 5690 0 1 {name=l382 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 400 5720 0 0 {name=l383 sig_type=std_logic lab=OUTREFB}
C {devices/lab_pin.sym} 440 5720 0 1 {name=l384 sig_type=std_logic lab=VDD}
T {pmos half, mid-rail levels} 510 5760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 5720 0 0 {name=M77 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 5690 0 1 {name=l385 sig_type=std_logic lab=R1ON}
C {devices/lab_pin.sym} 860 5750 0 1 {name=l386 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 820 5720 0 0 {name=l387 sig_type=std_logic lab=OUTJOIN}
C {devices/lab_pin.sym} 860 5720 0 1 {name=l388 sig_type=std_logic lab=VSS}
T {output plate to the output: min L for injection} 930 5760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 5720 0 0 {name=M78 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 5750 0 1 {name=l389 sig_type=std_logic lab=R1ON}
C {devices/lab_pin.sym} 1280 5690 0 1 {name=l390 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1240 5720 0 0 {name=l391 sig_type=std_logic lab=OUTJOINB}
C {devices/lab_pin.sym} 1280 5720 0 1 {name=l392 sig_type=std_logic lab=VDD}
T {pmos half, mid-rail levels} 1350 5760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 5720 0 0 {name=M79 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 5690 0 1 {name=l393 sig_type=std_logic lab=R1GN}
C {devices/lab_pin.sym} 1700 5750 0 1 {name=l394 sig_type=std_logic lab=VSB}
C {devices/lab_pin.sym} 1660 5720 0 0 {name=l395 sig_type=std_logic lab=GATEREF}
C {devices/lab_pin.sym} 1700 5720 0 1 {name=l396 sig_type=std_logic lab=VSS}
T {gate plate to VSB: min L for injection} 1770 5760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 5720 0 0 {name=M80 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 5750 0 1 {name=l397 sig_type=std_logic lab=R1GN}
C {devices/lab_pin.sym} 2120 5690 0 1 {name=l398 sig_type=std_logic lab=VSB}
C {devices/lab_pin.sym} 2080 5720 0 0 {name=l399 sig_type=std_logic lab=GATEREFB}
C {devices/lab_pin.sym} 2120 5720 0 1 {name=l400 sig_type=std_logic lab=VDD}
T {pmos half, mid-rail levels} 2190 5760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5940 0 0 {name=M81 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 5910 0 1 {name=l401 sig_type=std_logic lab=R1GN}
C {devices/lab_pin.sym} 20 5970 0 1 {name=l402 sig_type=std_logic lab=SGN}
C {devices/lab_pin.sym} -20 5940 0 0 {name=l403 sig_type=std_logic lab=GATEJOIN}
C {devices/lab_pin.sym} 20 5940 0 1 {name=l404 sig_type=std_logic lab=VSS}
T {gate plate to the sense gate: min L for injection} 90 5980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 5940 0 0 {name=M82 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 5970 0 1 {name=l405 sig_type=std_logic lab=R1GN}
C {devices/lab_pin.sym} 440 5910 0 1 {name=l406 sig_type=std_logic lab=SGN}
C {devices/lab_pin.sym} 400 5940 0 0 {name=l407 sig_type=std_logic lab=GATEJOINB}
C {devices/lab_pin.sym} 440 5940 0 1 {name=l408 sig_type=std_logic lab=VDD}
T {pmos half, mid-rail levels} 510 5980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 5940 0 0 {name=M83 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 5910 0 1 {name=l409 sig_type=std_logic lab=R2GN}
C {devices/lab_pin.sym} 860 5970 0 1 {name=l410 sig_type=std_logic lab=VSB}
C {devices/lab_pin.sym} 820 5940 0 0 {name=l411 sig_type=std_logic lab=GATEREF}
C {devices/lab_pin.sym} 860 5940 0 1 {name=l412 sig_type=std_logic lab=VSS}
T {CR2 to VSB: min L for injection} 930 5980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 5940 0 0 {name=M84 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 5970 0 1 {name=l413 sig_type=std_logic lab=R2GN}
C {devices/lab_pin.sym} 1280 5910 0 1 {name=l414 sig_type=std_logic lab=VSB}
C {devices/lab_pin.sym} 1240 5940 0 0 {name=l415 sig_type=std_logic lab=GATEREFB}
C {devices/lab_pin.sym} 1280 5940 0 1 {name=l416 sig_type=std_logic lab=VDD}
T {pmos half, mid-rail levels} 1350 5980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 5940 0 0 {name=M85 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 5910 0 1 {name=l417 sig_type=std_logic lab=R2GN}
C {devices/lab_pin.sym} 1700 5970 0 1 {name=l418 sig_type=std_logic lab=SGN}
C {devices/lab_pin.sym} 1660 5940 0 0 {name=l419 sig_type=std_logic lab=GATEJOIN}
C {devices/lab_pin.sym} 1700 5940 0 1 {name=l420 sig_type=std_logic lab=VSS}
T {CR2 to the sense gate: min L for injection} 1770 5980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 5940 0 0 {name=M86 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 5970 0 1 {name=l421 sig_type=std_logic lab=R2GN}
C {devices/lab_pin.sym} 2120 5910 0 1 {name=l422 sig_type=std_logic lab=SGN}
C {devices/lab_pin.sym} 2080 5940 0 0 {name=l423 sig_type=std_logic lab=GATEJOINB}
C {devices/lab_pin.sym} 2120 5940 0 1 {name=l424 sig_type=std_logic lab=VDD}
T {pmos half, mid-rail levels} 2190 5980 0 0 0.2 0.2 {}

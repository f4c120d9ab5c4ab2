v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias: self-biased reference, start-up and VCMI} -400 -800 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -400 -560 0 0 {name=p_VSS lab=VSS}
C {devices/opin.sym} -400 -520 0 0 {name=p_IB1 lab=IB1}
C {devices/opin.sym} -400 -480 0 0 {name=p_IB2 lab=IB2}
C {devices/opin.sym} -400 -440 0 0 {name=p_IB3 lab=IB3}
C {devices/opin.sym} -400 -400 0 0 {name=p_VCMI lab=VCMI}
T {core loop} 0 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MP3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l1 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} -20 -500 2 0 {name=l2 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {unit, 5 uA, L=2u for ro} 70 -465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=MP4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -470 0 0 {name=l5 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 380 -500 2 0 {name=l6 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 420 -530 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -500 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {unit, feeds NG} 470 -465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MN1 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l9 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 380 -200 2 0 {name=l10 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {W/L 10, near weak inversion} 470 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MN2 l=1u w=10u ng=2 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l13 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} -20 -200 2 0 {name=l14 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l15 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {K=8 for nVT ln8 on R1} 70 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 0 0 0 {name=R1 w=1e-6 l=31.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l17 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 20 30 0 0 {name=l18 sig_type=std_logic lab=NS}
T {sets 5 uA with R1S} 90 35 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 20 120 0 0 {name=R1S w=0.5e-6 l=571.4e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 90 0 0 {name=l90 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 20 150 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {half of R1 in rsil: its +3100 ppm/K lifts the cold ss current from 6.4 to 7.1 uA} 90 125 0 0 0.2 0.2 {}
T {outputs} 800 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -500 0 0 {name=MP5 l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -470 0 0 {name=l19 sig_type=std_logic lab=IB1}
C {devices/lab_pin.sym} 780 -500 2 0 {name=l20 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 820 -530 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -500 0 0 {name=l22 sig_type=std_logic lab=VDD}
T {2x unit, 10 uA} 870 -465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -500 0 0 {name=MP6 l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -470 0 0 {name=l23 sig_type=std_logic lab=IB2}
C {devices/lab_pin.sym} 1180 -500 2 0 {name=l24 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1220 -530 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -500 0 0 {name=l26 sig_type=std_logic lab=VDD}
T {2x unit, 10 uA} 1270 -465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -500 0 0 {name=MP7 l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -470 0 0 {name=l27 sig_type=std_logic lab=IB3}
C {devices/lab_pin.sym} 1580 -500 2 0 {name=l28 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1620 -530 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -500 0 0 {name=l30 sig_type=std_logic lab=VDD}
T {2x unit, 10 uA} 1670 -465 0 0 0.2 0.2 {}
T {VCMI} 2000 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -500 0 0 {name=MP8 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -470 0 0 {name=l31 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1980 -500 2 0 {name=l32 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2020 -530 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 -500 0 0 {name=l34 sig_type=std_logic lab=VDD}
T {unit, replica feed} 2070 -465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -200 0 0 {name=MNR l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -230 0 0 {name=l35 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1980 -200 2 0 {name=l36 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 2020 -170 0 0 {name=l37 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 2020 -200 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {replica of MNF at half current} 2070 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2020 0 0 0 {name=R2 w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l39 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {rhigh, its negative TC offsets the PTAT current} 2090 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -500 0 0 {name=MNF l=1u w=20u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -530 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 -500 2 0 {name=l42 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 2420 -470 0 0 {name=l43 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 2420 -500 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {follower, 10 uA, about 3 kOhm out} 2470 -465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -200 0 0 {name=MNS l=1u w=10u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -230 0 0 {name=l45 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 2380 -200 2 0 {name=l46 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 2420 -170 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 -200 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {2x MN1, follower sink} 2470 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 -200 0 0 {name=CD model=cap_cmim w=18.2e-6 l=18.2e-6 m=8 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -230 0 0 {name=l49 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 2800 -170 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {4 pF decap for top-plate kicks} 2870 -165 0 0 0.2 0.2 {}
T {start-up} 0 300 0 0 0.3 0.3 {}
T {The pull-up gates sit on VG, which is low only while the core is dead,\nso the stack draws about 20 nA at tt (75 nA at ff) once the core runs.} 400 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPU4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l51 sig_type=std_logic lab=SU3}
C {devices/lab_pin.sym} -20 400 2 0 {name=l52 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 20 370 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 400 0 0 {name=l54 sig_type=std_logic lab=VDD}
T {pull-up stack, 40 um total} 70 435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPU3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 0 {name=l55 sig_type=std_logic lab=SU2}
C {devices/lab_pin.sym} -20 520 2 0 {name=l56 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 20 490 0 0 {name=l57 sig_type=std_logic lab=SU3}
C {devices/lab_pin.sym} 20 520 0 0 {name=l58 sig_type=std_logic lab=VDD}
T {stack} 70 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MPU2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l59 sig_type=std_logic lab=SU1}
C {devices/lab_pin.sym} -20 640 2 0 {name=l60 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 20 610 0 0 {name=l61 sig_type=std_logic lab=SU2}
C {devices/lab_pin.sym} 20 640 0 0 {name=l62 sig_type=std_logic lab=VDD}
T {stack} 70 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 760 0 0 {name=MPU1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 790 0 0 {name=l63 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} -20 760 2 0 {name=l64 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 20 730 0 0 {name=l65 sig_type=std_logic lab=SU1}
C {devices/lab_pin.sym} 20 760 0 0 {name=l66 sig_type=std_logic lab=VDD}
T {weak once VG is up} 70 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 760 0 0 {name=MNI l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 730 0 0 {name=l67 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 380 760 2 0 {name=l68 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 420 790 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 760 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {sense, outsinks the pull-up} 470 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 760 0 0 {name=MNU l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 730 0 0 {name=l71 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 780 760 2 0 {name=l72 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 820 790 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 760 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {injects while ST is high} 870 795 0 0 0.2 0.2 {}
T {wire load} 1200 300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1200 500 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l75 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {est.} 1240 535 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 500 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1400 470 0 0 {name=l77 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1400 530 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {gate bus to outputs} 1440 535 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 500 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1600 470 0 0 {name=l79 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1600 530 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {est.} 1640 535 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 500 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1800 470 0 0 {name=l81 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 1800 530 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {est.} 1840 535 0 0 0.2 0.2 {}

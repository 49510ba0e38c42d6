v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier bias} 0 -200 0 0 0.6 0.6 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=ibias}
C {opin.sym} -300 40 0 0 {name=p2 lab=vcms}
C {ipin.sym} -300 80 0 0 {name=p3 lab=speed}
C {ipin.sym} -300 120 0 0 {name=p4 lab=pd}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {beta multiplier diode, 2.5 uA} 60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MN2 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 520 30 0 0 {name=l7 sig_type=std_logic lab=rs}
C {lab_pin.sym} 520 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {K = 4} 560 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R1 w=1u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l9 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1000 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {sets the core current} 1060 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l11 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1480 0 0 0 {name=l12 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {PMOS mirror 1:1, long L against supply coupling} 1560 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MP2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1980 0 0 0 {name=l16 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {PMOS mirror diode} 2060 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=MST1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l19 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2480 0 0 0 {name=l20 sig_type=std_logic lab=st}
C {lab_pin.sym} 2520 30 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {start-up: pulls vbp down while st is high} 2560 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MST2 l=8u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l23 sig_type=std_logic lab=st}
C {lab_pin.sym} -20 400 0 0 {name=l24 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 370 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {start-up pull-up, weak, off in power-down} 60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MST3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l27 sig_type=std_logic lab=st}
C {lab_pin.sym} 480 400 0 0 {name=l28 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 520 430 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 400 0 0 {name=l30 sig_type=std_logic lab=vss}
T {releases st once the core runs} 560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MST4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l31 sig_type=std_logic lab=st}
C {lab_pin.sym} 980 400 0 0 {name=l32 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1020 430 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l34 sig_type=std_logic lab=vss}
T {pd} 1060 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 430 0 0 {name=l35 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1480 400 0 0 {name=l36 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1520 370 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 400 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {pd inverter} 1560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l39 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1980 400 0 0 {name=l40 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2020 430 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 400 0 0 {name=l42 sig_type=std_logic lab=vss}
T {pd inverter} 2060 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 400 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 430 0 0 {name=l43 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2480 400 0 0 {name=l44 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2520 370 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 400 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {pd} 2560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l47 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 800 0 0 {name=l48 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 830 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l50 sig_type=std_logic lab=vss}
T {pd} 60 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=MO1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l51 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 480 800 0 0 {name=l52 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 520 830 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 800 0 0 {name=l54 sig_type=std_logic lab=vss}
T {OTA bias, 10 uA with MO2, 2.5 uA alone} 560 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MO2 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l55 sig_type=std_logic lab=io}
C {lab_pin.sym} 980 800 0 0 {name=l56 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 830 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l58 sig_type=std_logic lab=vss}
T {three more units, switched by speed} 1060 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MSP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l59 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1480 800 0 0 {name=l60 sig_type=std_logic lab=speed}
C {lab_pin.sym} 1520 830 0 0 {name=l61 sig_type=std_logic lab=io}
C {lab_pin.sym} 1520 800 0 0 {name=l62 sig_type=std_logic lab=vss}
T {speed switch} 1560 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 800 0 0 {name=MS3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 830 0 0 {name=l63 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 1980 800 0 0 {name=l64 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2020 770 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 800 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {divider supply switch} 2060 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 800 0 0 {name=R2 w=0.5u l=76u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 770 0 0 {name=l67 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 2500 830 0 0 {name=l68 sig_type=std_logic lab=vr}
T {vr about vdd/5, 40 k over 10 k} 2560 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R3 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l69 sig_type=std_logic lab=vr}
C {lab_pin.sym} 0 1230 0 0 {name=l70 sig_type=std_logic lab=vss}
T {10 k} 60 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1200 0 0 {name=CDR model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1170 0 0 {name=l71 sig_type=std_logic lab=vr}
C {lab_pin.sym} 500 1230 0 0 {name=l72 sig_type=std_logic lab=vss}
T {150 fF filters the divider} 560 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MPB1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 0 {name=l73 sig_type=std_logic lab=vbp2}
C {lab_pin.sym} 980 1200 0 0 {name=l74 sig_type=std_logic lab=vbp2}
C {lab_pin.sym} 1020 1170 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1200 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {follower bias diode} 1060 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MNB1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l77 sig_type=std_logic lab=vbp2}
C {lab_pin.sym} 1480 1200 0 0 {name=l78 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1520 1230 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1200 0 0 {name=l80 sig_type=std_logic lab=vss}
T {copies the core current into the follower bias} 1560 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=MPR l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 0 {name=l81 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1980 1200 0 0 {name=l82 sig_type=std_logic lab=vbp2}
C {lab_pin.sym} 2020 1170 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1200 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {replica branch, one unit} 2060 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1200 0 0 {name=MFR l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1170 0 0 {name=l85 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2480 1200 0 0 {name=l86 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2520 1230 0 0 {name=l87 sig_type=std_logic lab=vr}
C {lab_pin.sym} 2520 1200 0 0 {name=l88 sig_type=std_logic lab=vss}
T {replica of MFF at a quarter of its current, so vcms copies vr} 2560 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPF l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l89 sig_type=std_logic lab=fx}
C {lab_pin.sym} -20 1600 0 0 {name=l90 sig_type=std_logic lab=vbp2}
C {lab_pin.sym} 20 1570 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1600 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {follower current, four units; also the most vcms can source} 60 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1600 0 0 {name=MFF l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1570 0 0 {name=l93 sig_type=std_logic lab=fx}
C {lab_pin.sym} 480 1600 0 0 {name=l94 sig_type=std_logic lab=vg}
C {lab_pin.sym} 520 1630 0 0 {name=l95 sig_type=std_logic lab=vcms}
C {lab_pin.sym} 520 1600 0 0 {name=l96 sig_type=std_logic lab=vss}
T {flipped-voltage follower: vcms takes the summing-node charge every phase without walking} 560 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1600 0 0 {name=MFS l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=l97 sig_type=std_logic lab=vcms}
C {lab_pin.sym} 980 1600 0 0 {name=l98 sig_type=std_logic lab=fx}
C {lab_pin.sym} 1020 1630 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1600 0 0 {name=l100 sig_type=std_logic lab=vss}
T {follower shunt, sinks the reset charge of the summing nodes} 1060 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1600 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 0 {name=l101 sig_type=std_logic lab=fx}
C {lab_pin.sym} 1480 1600 0 0 {name=l102 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1520 1630 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1600 0 0 {name=l104 sig_type=std_logic lab=vss}
T {pd} 1560 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1600 0 0 {name=MS5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1630 0 0 {name=l105 sig_type=std_logic lab=vbp2}
C {lab_pin.sym} 1980 1600 0 0 {name=l106 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2020 1570 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1600 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {pd} 2060 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 1600 0 0 {name=CD model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 2500 1570 0 0 {name=l109 sig_type=std_logic lab=vcms}
C {lab_pin.sym} 2500 1630 0 0 {name=l110 sig_type=std_logic lab=vss}
T {2.4 pF decoupling} 2560 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2000 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l111 sig_type=std_logic lab=vcms}
C {lab_pin.sym} 0 2030 0 0 {name=l112 sig_type=std_logic lab=vss}
T {wire estimate, vcms crosses the core} 60 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 2000 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 500 1970 0 0 {name=l113 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 500 2030 0 0 {name=l114 sig_type=std_logic lab=vss}
T {wire estimate, ibias runs to the OTA} 560 1910 0 0 0.2 0.2 {}

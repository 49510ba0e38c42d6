v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor CMFB} 0 -200 0 0 0.6 0.6 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=outp}
C {ipin.sym} -300 40 0 0 {name=p2 lab=outn}
C {opin.sym} -300 80 0 0 {name=p3 lab=ctrl}
C {ipin.sym} -300 120 0 0 {name=p4 lab=vocm}
C {ipin.sym} -300 160 0 0 {name=p5 lab=vcmref}
C {ipin.sym} -300 200 0 0 {name=p6 lab=vlo}
C {ipin.sym} -300 240 0 0 {name=p7 lab=ph1}
C {ipin.sym} -300 280 0 0 {name=p8 lab=ph1b}
C {ipin.sym} -300 320 0 0 {name=p9 lab=ph2}
C {ipin.sym} -300 360 0 0 {name=p10 lab=ph2b}
C {ipin.sym} -300 400 0 0 {name=p11 lab=pd}
C {iopin.sym} -300 440 0 0 {name=p12 lab=vdd}
C {iopin.sym} -300 480 0 0 {name=p13 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CSP model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=ctrl}
T {sense cap 50 fF} 60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=CSN model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l3 sig_type=std_logic lab=outn}
C {lab_pin.sym} 500 30 0 0 {name=l4 sig_type=std_logic lab=ctrl}
T {sense cap 50 fF} 560 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CRP model=cap_cmim w=8.16u l=8.16u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l5 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1000 30 0 0 {name=l6 sig_type=std_logic lab=bp}
T {refresh cap 100 fF} 1060 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CRN model=cap_cmim w=8.16u l=8.16u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l7 sig_type=std_logic lab=an}
C {lab_pin.sym} 1500 30 0 0 {name=l8 sig_type=std_logic lab=bn}
T {refresh cap 100 fF} 1560 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=S1AN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l9 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1980 0 0 0 {name=l10 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 2020 30 0 0 {name=l11 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 2020 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {phase 1: Cr to vocm and vcmref; 4x minimum width so the charge transfers at mid-rail at slow_cold} 2060 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=S1AP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 30 0 0 {name=l13 sig_type=std_logic lab=ap}
C {lab_pin.sym} 2480 0 0 0 {name=l14 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 2520 -30 0 0 {name=l15 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 2520 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {phase 1} 2560 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=S1BN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l17 sig_type=std_logic lab=bp}
C {lab_pin.sym} -20 400 0 0 {name=l18 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 20 430 0 0 {name=l19 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 20 400 0 0 {name=l20 sig_type=std_logic lab=vss}
T {phase 1} 60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=S1BP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 430 0 0 {name=l21 sig_type=std_logic lab=bp}
C {lab_pin.sym} 480 400 0 0 {name=l22 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 520 370 0 0 {name=l23 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 520 400 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {phase 1} 560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=S1CN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l25 sig_type=std_logic lab=an}
C {lab_pin.sym} 980 400 0 0 {name=l26 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1020 430 0 0 {name=l27 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 1020 400 0 0 {name=l28 sig_type=std_logic lab=vss}
T {phase 1} 1060 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=S1CP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 430 0 0 {name=l29 sig_type=std_logic lab=an}
C {lab_pin.sym} 1480 400 0 0 {name=l30 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 1520 370 0 0 {name=l31 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 1520 400 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {phase 1} 1560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=S1DN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l33 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1980 400 0 0 {name=l34 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 2020 430 0 0 {name=l35 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 2020 400 0 0 {name=l36 sig_type=std_logic lab=vss}
T {phase 1} 2060 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 400 0 0 {name=S1DP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 430 0 0 {name=l37 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2480 400 0 0 {name=l38 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 2520 370 0 0 {name=l39 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 2520 400 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {phase 1} 2560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=S2AN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l41 sig_type=std_logic lab=ap}
C {lab_pin.sym} -20 800 0 0 {name=l42 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 20 830 0 0 {name=l43 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 800 0 0 {name=l44 sig_type=std_logic lab=vss}
T {phase 2: Cr across Cs} 60 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 800 0 0 {name=S2AP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 830 0 0 {name=l45 sig_type=std_logic lab=ap}
C {lab_pin.sym} 480 800 0 0 {name=l46 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 520 770 0 0 {name=l47 sig_type=std_logic lab=outp}
C {lab_pin.sym} 520 800 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {phase 2} 560 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=S2BN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l49 sig_type=std_logic lab=bp}
C {lab_pin.sym} 980 800 0 0 {name=l50 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1020 830 0 0 {name=l51 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 1020 800 0 0 {name=l52 sig_type=std_logic lab=vss}
T {phase 2} 1060 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=S2BP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 830 0 0 {name=l53 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1480 800 0 0 {name=l54 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 1520 770 0 0 {name=l55 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 1520 800 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {phase 2} 1560 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=S2CN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l57 sig_type=std_logic lab=an}
C {lab_pin.sym} 1980 800 0 0 {name=l58 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 2020 830 0 0 {name=l59 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2020 800 0 0 {name=l60 sig_type=std_logic lab=vss}
T {phase 2} 2060 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 800 0 0 {name=S2CP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 830 0 0 {name=l61 sig_type=std_logic lab=an}
C {lab_pin.sym} 2480 800 0 0 {name=l62 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 2520 770 0 0 {name=l63 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2520 800 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {phase 2} 2560 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=S2DN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l65 sig_type=std_logic lab=bn}
C {lab_pin.sym} -20 1200 0 0 {name=l66 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 20 1230 0 0 {name=l67 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 20 1200 0 0 {name=l68 sig_type=std_logic lab=vss}
T {phase 2} 60 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=S2DP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1230 0 0 {name=l69 sig_type=std_logic lab=bn}
C {lab_pin.sym} 480 1200 0 0 {name=l70 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 520 1170 0 0 {name=l71 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 520 1200 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {phase 2} 560 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1200 0 0 {name=CATT model=cap_cmim w=8.16u l=8.16u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 0 {name=l73 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 1000 1230 0 0 {name=l74 sig_type=std_logic lab=vss}
T {100 fF on ctrl: the wide MC1 of the OTA raises the loop gain, this takes the crossover back below the second pole} 1060 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1230 0 0 {name=l75 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1480 1200 0 0 {name=l76 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1520 1170 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1200 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {pd inverter} 1560 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l79 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1980 1200 0 0 {name=l80 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2020 1230 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1200 0 0 {name=l82 sig_type=std_logic lab=vss}
T {pd inverter} 2060 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1200 0 0 {name=MTPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1170 0 0 {name=l83 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2480 1200 0 0 {name=l84 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2520 1230 0 0 {name=l85 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 2520 1200 0 0 {name=l86 sig_type=std_logic lab=vss}
T {pd: outputs to vocm, so every capacitor holds its working charge through a sleep of any length} 2560 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MTPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l87 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 1600 0 0 {name=l88 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 1570 0 0 {name=l89 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 20 1600 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {pd} 60 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1600 0 0 {name=MTNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1570 0 0 {name=l91 sig_type=std_logic lab=outn}
C {lab_pin.sym} 480 1600 0 0 {name=l92 sig_type=std_logic lab=pd}
C {lab_pin.sym} 520 1630 0 0 {name=l93 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 520 1600 0 0 {name=l94 sig_type=std_logic lab=vss}
T {pd} 560 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1600 0 0 {name=MTNP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1630 0 0 {name=l95 sig_type=std_logic lab=outn}
C {lab_pin.sym} 980 1600 0 0 {name=l96 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1020 1570 0 0 {name=l97 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 1020 1600 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {pd} 1060 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1600 0 0 {name=MTCN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 0 {name=l99 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 1480 1600 0 0 {name=l100 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1520 1630 0 0 {name=l101 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 1520 1600 0 0 {name=l102 sig_type=std_logic lab=vss}
T {pd: ctrl to vlo (refn, 0.45 V), within 50 mV of its working level} 1560 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1600 0 0 {name=MTCP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1630 0 0 {name=l103 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 1980 1600 0 0 {name=l104 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2020 1570 0 0 {name=l105 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 2020 1600 0 0 {name=l106 sig_type=std_logic lab=vdd}
T {pd} 2060 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 1600 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2500 1570 0 0 {name=l107 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 2500 1630 0 0 {name=l108 sig_type=std_logic lab=vss}
T {wire estimate, ctrl runs to the OTA} 2560 1510 0 0 0.2 0.2 {}

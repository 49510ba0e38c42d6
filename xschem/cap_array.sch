v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=tap}
C {iopin.sym} -200 -400 0 0 {name=p2 lab=tan}
C {iopin.sym} 0 -400 0 0 {name=p3 lab=b1ap}
C {iopin.sym} 200 -400 0 0 {name=p4 lab=b1an}
C {iopin.sym} 400 -400 0 0 {name=p5 lab=b2ap}
C {iopin.sym} 600 -400 0 0 {name=p6 lab=b2an}
C {iopin.sym} 800 -400 0 0 {name=p7 lab=tbp}
C {iopin.sym} 1000 -400 0 0 {name=p8 lab=tbn}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=b1bp}
C {iopin.sym} -200 -360 0 0 {name=p10 lab=b1bn}
C {iopin.sym} 0 -360 0 0 {name=p11 lab=b2bp}
C {iopin.sym} 200 -360 0 0 {name=p12 lab=b2bn}
C {iopin.sym} 400 -360 0 0 {name=p13 lab=vss}
T {Banks A and B, C1 (flip-around) and C2 (DAC) per side, 500 fF each as four 125 fF units} -400 -520 0 0 0.4 0.4 {}
T {Unit 9.08 x 9.08 um gives 125 fF with the sidewall term, and 1% / sqrt(82 um2) = 0.11% per unit, 0.055% per capacitor} -400 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1ap0 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l14 sig_type=std_logic lab=tap}
C {lab_pin.sym} 0 30 0 0 {name=l15 sig_type=std_logic lab=b1ap}
T {C1Ap unit 0} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=C1ap1 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l16 sig_type=std_logic lab=tap}
C {lab_pin.sym} 420 30 0 0 {name=l17 sig_type=std_logic lab=b1ap}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C1ap2 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l18 sig_type=std_logic lab=tap}
C {lab_pin.sym} 840 30 0 0 {name=l19 sig_type=std_logic lab=b1ap}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=C1ap3 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l20 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1260 30 0 0 {name=l21 sig_type=std_logic lab=b1ap}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=C2ap0 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 0 {name=l22 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1680 30 0 0 {name=l23 sig_type=std_logic lab=b2ap}
T {C2Ap unit 0} 1740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=C2ap1 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l24 sig_type=std_logic lab=tap}
C {lab_pin.sym} 2100 30 0 0 {name=l25 sig_type=std_logic lab=b2ap}
C {sg13g2_pr/cap_cmim.sym} 2520 0 0 0 {name=C2ap2 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l26 sig_type=std_logic lab=tap}
C {lab_pin.sym} 2520 30 0 0 {name=l27 sig_type=std_logic lab=b2ap}
C {sg13g2_pr/cap_cmim.sym} 2940 0 0 0 {name=C2ap3 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 2940 -30 0 0 {name=l28 sig_type=std_logic lab=tap}
C {lab_pin.sym} 2940 30 0 0 {name=l29 sig_type=std_logic lab=b2ap}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1an0 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l30 sig_type=std_logic lab=tan}
C {lab_pin.sym} 0 230 0 0 {name=l31 sig_type=std_logic lab=b1an}
T {C1An unit 0} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 200 0 0 {name=C1an1 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l32 sig_type=std_logic lab=tan}
C {lab_pin.sym} 420 230 0 0 {name=l33 sig_type=std_logic lab=b1an}
C {sg13g2_pr/cap_cmim.sym} 840 200 0 0 {name=C1an2 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 840 170 0 0 {name=l34 sig_type=std_logic lab=tan}
C {lab_pin.sym} 840 230 0 0 {name=l35 sig_type=std_logic lab=b1an}
C {sg13g2_pr/cap_cmim.sym} 1260 200 0 0 {name=C1an3 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 170 0 0 {name=l36 sig_type=std_logic lab=tan}
C {lab_pin.sym} 1260 230 0 0 {name=l37 sig_type=std_logic lab=b1an}
C {sg13g2_pr/cap_cmim.sym} 1680 200 0 0 {name=C2an0 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 170 0 0 {name=l38 sig_type=std_logic lab=tan}
C {lab_pin.sym} 1680 230 0 0 {name=l39 sig_type=std_logic lab=b2an}
T {C2An unit 0} 1740 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 200 0 0 {name=C2an1 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 170 0 0 {name=l40 sig_type=std_logic lab=tan}
C {lab_pin.sym} 2100 230 0 0 {name=l41 sig_type=std_logic lab=b2an}
C {sg13g2_pr/cap_cmim.sym} 2520 200 0 0 {name=C2an2 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 2520 170 0 0 {name=l42 sig_type=std_logic lab=tan}
C {lab_pin.sym} 2520 230 0 0 {name=l43 sig_type=std_logic lab=b2an}
C {sg13g2_pr/cap_cmim.sym} 2940 200 0 0 {name=C2an3 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 2940 170 0 0 {name=l44 sig_type=std_logic lab=tan}
C {lab_pin.sym} 2940 230 0 0 {name=l45 sig_type=std_logic lab=b2an}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C1bp0 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l46 sig_type=std_logic lab=tbp}
C {lab_pin.sym} 0 430 0 0 {name=l47 sig_type=std_logic lab=b1bp}
T {C1Bp unit 0} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 400 0 0 {name=C1bp1 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l48 sig_type=std_logic lab=tbp}
C {lab_pin.sym} 420 430 0 0 {name=l49 sig_type=std_logic lab=b1bp}
C {sg13g2_pr/cap_cmim.sym} 840 400 0 0 {name=C1bp2 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 840 370 0 0 {name=l50 sig_type=std_logic lab=tbp}
C {lab_pin.sym} 840 430 0 0 {name=l51 sig_type=std_logic lab=b1bp}
C {sg13g2_pr/cap_cmim.sym} 1260 400 0 0 {name=C1bp3 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 370 0 0 {name=l52 sig_type=std_logic lab=tbp}
C {lab_pin.sym} 1260 430 0 0 {name=l53 sig_type=std_logic lab=b1bp}
C {sg13g2_pr/cap_cmim.sym} 1680 400 0 0 {name=C2bp0 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 370 0 0 {name=l54 sig_type=std_logic lab=tbp}
C {lab_pin.sym} 1680 430 0 0 {name=l55 sig_type=std_logic lab=b2bp}
T {C2Bp unit 0} 1740 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 400 0 0 {name=C2bp1 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 370 0 0 {name=l56 sig_type=std_logic lab=tbp}
C {lab_pin.sym} 2100 430 0 0 {name=l57 sig_type=std_logic lab=b2bp}
C {sg13g2_pr/cap_cmim.sym} 2520 400 0 0 {name=C2bp2 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 2520 370 0 0 {name=l58 sig_type=std_logic lab=tbp}
C {lab_pin.sym} 2520 430 0 0 {name=l59 sig_type=std_logic lab=b2bp}
C {sg13g2_pr/cap_cmim.sym} 2940 400 0 0 {name=C2bp3 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 2940 370 0 0 {name=l60 sig_type=std_logic lab=tbp}
C {lab_pin.sym} 2940 430 0 0 {name=l61 sig_type=std_logic lab=b2bp}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C1bn0 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l62 sig_type=std_logic lab=tbn}
C {lab_pin.sym} 0 630 0 0 {name=l63 sig_type=std_logic lab=b1bn}
T {C1Bn unit 0} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 600 0 0 {name=C1bn1 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l64 sig_type=std_logic lab=tbn}
C {lab_pin.sym} 420 630 0 0 {name=l65 sig_type=std_logic lab=b1bn}
C {sg13g2_pr/cap_cmim.sym} 840 600 0 0 {name=C1bn2 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 840 570 0 0 {name=l66 sig_type=std_logic lab=tbn}
C {lab_pin.sym} 840 630 0 0 {name=l67 sig_type=std_logic lab=b1bn}
C {sg13g2_pr/cap_cmim.sym} 1260 600 0 0 {name=C1bn3 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 570 0 0 {name=l68 sig_type=std_logic lab=tbn}
C {lab_pin.sym} 1260 630 0 0 {name=l69 sig_type=std_logic lab=b1bn}
C {sg13g2_pr/cap_cmim.sym} 1680 600 0 0 {name=C2bn0 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 570 0 0 {name=l70 sig_type=std_logic lab=tbn}
C {lab_pin.sym} 1680 630 0 0 {name=l71 sig_type=std_logic lab=b2bn}
T {C2Bn unit 0} 1740 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 600 0 0 {name=C2bn1 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 570 0 0 {name=l72 sig_type=std_logic lab=tbn}
C {lab_pin.sym} 2100 630 0 0 {name=l73 sig_type=std_logic lab=b2bn}
C {sg13g2_pr/cap_cmim.sym} 2520 600 0 0 {name=C2bn2 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 2520 570 0 0 {name=l74 sig_type=std_logic lab=tbn}
C {lab_pin.sym} 2520 630 0 0 {name=l75 sig_type=std_logic lab=b2bn}
C {sg13g2_pr/cap_cmim.sym} 2940 600 0 0 {name=C2bn3 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 2940 570 0 0 {name=l76 sig_type=std_logic lab=tbn}
C {lab_pin.sym} 2940 630 0 0 {name=l77 sig_type=std_logic lab=b2bn}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=Cwtap model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l78 sig_type=std_logic lab=tap}
C {lab_pin.sym} 0 830 0 0 {name=l79 sig_type=std_logic lab=vss}
T {top plate wire estimate} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 800 0 0 {name=Cwb1ap model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l80 sig_type=std_logic lab=b1ap}
C {lab_pin.sym} 420 830 0 0 {name=l81 sig_type=std_logic lab=vss}
T {bottom plate wire estimate} 480 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 800 0 0 {name=Cwb2ap model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 840 770 0 0 {name=l82 sig_type=std_logic lab=b2ap}
C {lab_pin.sym} 840 830 0 0 {name=l83 sig_type=std_logic lab=vss}
T {bottom plate wire estimate} 900 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 800 0 0 {name=Cwtan model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1260 770 0 0 {name=l84 sig_type=std_logic lab=tan}
C {lab_pin.sym} 1260 830 0 0 {name=l85 sig_type=std_logic lab=vss}
T {top plate wire estimate} 1320 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 800 0 0 {name=Cwb1an model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 1680 770 0 0 {name=l86 sig_type=std_logic lab=b1an}
C {lab_pin.sym} 1680 830 0 0 {name=l87 sig_type=std_logic lab=vss}
T {bottom plate wire estimate} 1740 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 800 0 0 {name=Cwb2an model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 2100 770 0 0 {name=l88 sig_type=std_logic lab=b2an}
C {lab_pin.sym} 2100 830 0 0 {name=l89 sig_type=std_logic lab=vss}
T {bottom plate wire estimate} 2160 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 800 0 0 {name=Cwtbp model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 2520 770 0 0 {name=l90 sig_type=std_logic lab=tbp}
C {lab_pin.sym} 2520 830 0 0 {name=l91 sig_type=std_logic lab=vss}
T {top plate wire estimate} 2580 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2940 800 0 0 {name=Cwb1bp model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 2940 770 0 0 {name=l92 sig_type=std_logic lab=b1bp}
C {lab_pin.sym} 2940 830 0 0 {name=l93 sig_type=std_logic lab=vss}
T {bottom plate wire estimate} 3000 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=Cwb2bp model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l94 sig_type=std_logic lab=b2bp}
C {lab_pin.sym} 0 1030 0 0 {name=l95 sig_type=std_logic lab=vss}
T {bottom plate wire estimate} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1000 0 0 {name=Cwtbn model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l96 sig_type=std_logic lab=tbn}
C {lab_pin.sym} 420 1030 0 0 {name=l97 sig_type=std_logic lab=vss}
T {top plate wire estimate} 480 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1000 0 0 {name=Cwb1bn model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 840 970 0 0 {name=l98 sig_type=std_logic lab=b1bn}
C {lab_pin.sym} 840 1030 0 0 {name=l99 sig_type=std_logic lab=vss}
T {bottom plate wire estimate} 900 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1000 0 0 {name=Cwb2bn model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 1260 970 0 0 {name=l100 sig_type=std_logic lab=b2bn}
C {lab_pin.sym} 1260 1030 0 0 {name=l101 sig_type=std_logic lab=vss}
T {bottom plate wire estimate} 1320 1040 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -700 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -640 0 0 {name=p3 lab=tap}
C {iopin.sym} -200 -640 0 0 {name=p4 lab=tan}
C {iopin.sym} 0 -640 0 0 {name=p5 lab=b1ap}
C {iopin.sym} 200 -640 0 0 {name=p6 lab=b1an}
C {iopin.sym} 400 -640 0 0 {name=p7 lab=b2ap}
C {iopin.sym} 600 -640 0 0 {name=p8 lab=b2an}
C {iopin.sym} 800 -640 0 0 {name=p9 lab=tbp}
C {iopin.sym} 1000 -640 0 0 {name=p10 lab=tbn}
C {iopin.sym} -400 -600 0 0 {name=p11 lab=b1bp}
C {iopin.sym} -200 -600 0 0 {name=p12 lab=b1bn}
C {iopin.sym} 0 -600 0 0 {name=p13 lab=b2bp}
C {iopin.sym} 200 -600 0 0 {name=p14 lab=b2bn}
C {iopin.sym} 400 -600 0 0 {name=p15 lab=sump}
C {iopin.sym} 600 -600 0 0 {name=p16 lab=sumn}
C {iopin.sym} 800 -600 0 0 {name=p17 lab=outp}
C {iopin.sym} 1000 -600 0 0 {name=p18 lab=outn}
C {iopin.sym} -400 -560 0 0 {name=p19 lab=vinap}
C {iopin.sym} -200 -560 0 0 {name=p20 lab=vinan}
C {iopin.sym} 0 -560 0 0 {name=p21 lab=refp}
C {iopin.sym} 200 -560 0 0 {name=p22 lab=refn}
C {iopin.sym} 400 -560 0 0 {name=p23 lab=vcm}
C {iopin.sym} 600 -560 0 0 {name=p24 lab=vcms}
C {ipin.sym} -400 -500 0 0 {name=p25 lab=top_a}
C {ipin.sym} -200 -500 0 0 {name=p26 lab=sum_a}
C {ipin.sym} 0 -500 0 0 {name=p27 lab=b1out_a}
C {ipin.sym} 200 -500 0 0 {name=p28 lab=b2out_a}
C {ipin.sym} 400 -500 0 0 {name=p29 lab=b1pos_a}
C {ipin.sym} 600 -500 0 0 {name=p30 lab=b1neg_a}
C {ipin.sym} 800 -500 0 0 {name=p31 lab=b1mid_a}
C {ipin.sym} 1000 -500 0 0 {name=p32 lab=b2pos_a}
C {ipin.sym} -400 -460 0 0 {name=p33 lab=b2neg_a}
C {ipin.sym} -200 -460 0 0 {name=p34 lab=b2mid_a}
C {ipin.sym} 0 -460 0 0 {name=p35 lab=top_b}
C {ipin.sym} 200 -460 0 0 {name=p36 lab=sum_b}
C {ipin.sym} 400 -460 0 0 {name=p37 lab=b1out_b}
C {ipin.sym} 600 -460 0 0 {name=p38 lab=b2out_b}
C {ipin.sym} 800 -460 0 0 {name=p39 lab=b1pos_b}
C {ipin.sym} 1000 -460 0 0 {name=p40 lab=b1neg_b}
C {ipin.sym} -400 -420 0 0 {name=p41 lab=b1mid_b}
C {ipin.sym} -200 -420 0 0 {name=p42 lab=b2pos_b}
C {ipin.sym} 0 -420 0 0 {name=p43 lab=b2neg_b}
C {ipin.sym} 200 -420 0 0 {name=p44 lab=b2mid_b}
C {ipin.sym} 400 -420 0 0 {name=p45 lab=bin_a}
C {ipin.sym} 600 -420 0 0 {name=p46 lab=rst}
T {Transmission gates with local inverters for the PMOS gates. Every control is active high.} -400 -820 0 0 0.4 0.4 {}
T {Signal levels sit between 0.45 and 0.75 V, so neither device alone conducts well at 1.08 V. Each gate uses PMOS twice the NMOS width.} -400 -780 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 0 0 0 {name=xi_top_a VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l47 sig_type=std_logic lab=top_a}
C {lab_pin.sym} 40 0 0 0 {name=l48 sig_type=std_logic lab=top_a_b}
T {PMOS gate drive} 60 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 420 0 0 0 {name=xi_sum_a VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 380 0 0 0 {name=l49 sig_type=std_logic lab=sum_a}
C {lab_pin.sym} 460 0 0 0 {name=l50 sig_type=std_logic lab=sum_a_b}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 840 0 0 0 {name=xi_b1out_a VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 800 0 0 0 {name=l51 sig_type=std_logic lab=b1out_a}
C {lab_pin.sym} 880 0 0 0 {name=l52 sig_type=std_logic lab=b1out_a_b}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1260 0 0 0 {name=xi_b2out_a VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1220 0 0 0 {name=l53 sig_type=std_logic lab=b2out_a}
C {lab_pin.sym} 1300 0 0 0 {name=l54 sig_type=std_logic lab=b2out_a_b}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1680 0 0 0 {name=xi_b1pos_a VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1640 0 0 0 {name=l55 sig_type=std_logic lab=b1pos_a}
C {lab_pin.sym} 1720 0 0 0 {name=l56 sig_type=std_logic lab=b1pos_a_b}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2100 0 0 0 {name=xi_b1neg_a VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2060 0 0 0 {name=l57 sig_type=std_logic lab=b1neg_a}
C {lab_pin.sym} 2140 0 0 0 {name=l58 sig_type=std_logic lab=b1neg_a_b}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2520 0 0 0 {name=xi_b1mid_a VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2480 0 0 0 {name=l59 sig_type=std_logic lab=b1mid_a}
C {lab_pin.sym} 2560 0 0 0 {name=l60 sig_type=std_logic lab=b1mid_a_b}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2940 0 0 0 {name=xi_b2pos_a VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2900 0 0 0 {name=l61 sig_type=std_logic lab=b2pos_a}
C {lab_pin.sym} 2980 0 0 0 {name=l62 sig_type=std_logic lab=b2pos_a_b}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 200 0 0 {name=xi_b2neg_a VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 200 0 0 {name=l63 sig_type=std_logic lab=b2neg_a}
C {lab_pin.sym} 40 200 0 0 {name=l64 sig_type=std_logic lab=b2neg_a_b}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 420 200 0 0 {name=xi_b2mid_a VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 380 200 0 0 {name=l65 sig_type=std_logic lab=b2mid_a}
C {lab_pin.sym} 460 200 0 0 {name=l66 sig_type=std_logic lab=b2mid_a_b}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 840 200 0 0 {name=xi_top_b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 800 200 0 0 {name=l67 sig_type=std_logic lab=top_b}
C {lab_pin.sym} 880 200 0 0 {name=l68 sig_type=std_logic lab=top_b_b}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1260 200 0 0 {name=xi_sum_b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1220 200 0 0 {name=l69 sig_type=std_logic lab=sum_b}
C {lab_pin.sym} 1300 200 0 0 {name=l70 sig_type=std_logic lab=sum_b_b}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1680 200 0 0 {name=xi_b1out_b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1640 200 0 0 {name=l71 sig_type=std_logic lab=b1out_b}
C {lab_pin.sym} 1720 200 0 0 {name=l72 sig_type=std_logic lab=b1out_b_b}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2100 200 0 0 {name=xi_b2out_b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2060 200 0 0 {name=l73 sig_type=std_logic lab=b2out_b}
C {lab_pin.sym} 2140 200 0 0 {name=l74 sig_type=std_logic lab=b2out_b_b}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2520 200 0 0 {name=xi_b1pos_b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2480 200 0 0 {name=l75 sig_type=std_logic lab=b1pos_b}
C {lab_pin.sym} 2560 200 0 0 {name=l76 sig_type=std_logic lab=b1pos_b_b}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2940 200 0 0 {name=xi_b1neg_b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2900 200 0 0 {name=l77 sig_type=std_logic lab=b1neg_b}
C {lab_pin.sym} 2980 200 0 0 {name=l78 sig_type=std_logic lab=b1neg_b_b}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 400 0 0 {name=xi_b1mid_b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 400 0 0 {name=l79 sig_type=std_logic lab=b1mid_b}
C {lab_pin.sym} 40 400 0 0 {name=l80 sig_type=std_logic lab=b1mid_b_b}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 420 400 0 0 {name=xi_b2pos_b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 380 400 0 0 {name=l81 sig_type=std_logic lab=b2pos_b}
C {lab_pin.sym} 460 400 0 0 {name=l82 sig_type=std_logic lab=b2pos_b_b}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 840 400 0 0 {name=xi_b2neg_b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 800 400 0 0 {name=l83 sig_type=std_logic lab=b2neg_b}
C {lab_pin.sym} 880 400 0 0 {name=l84 sig_type=std_logic lab=b2neg_b_b}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1260 400 0 0 {name=xi_b2mid_b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1220 400 0 0 {name=l85 sig_type=std_logic lab=b2mid_b}
C {lab_pin.sym} 1300 400 0 0 {name=l86 sig_type=std_logic lab=b2mid_b_b}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1680 400 0 0 {name=xi_bin_a VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1640 400 0 0 {name=l87 sig_type=std_logic lab=bin_a}
C {lab_pin.sym} 1720 400 0 0 {name=l88 sig_type=std_logic lab=bin_a_b}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2100 400 0 0 {name=xi_rst VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2060 400 0 0 {name=l89 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2140 400 0 0 {name=l90 sig_type=std_logic lab=rst_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNtop_ap l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l91 sig_type=std_logic lab=tap}
C {lab_pin.sym} -20 600 0 0 {name=l92 sig_type=std_logic lab=top_a}
C {lab_pin.sym} 20 630 0 0 {name=l93 sig_type=std_logic lab=vcms}
C {lab_pin.sym} 20 600 0 0 {name=l94 sig_type=std_logic lab=vss}
T {top plate to vcms: small for charge injection, 24 ns to settle} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 600 0 0 {name=MPtop_ap l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 630 0 0 {name=l95 sig_type=std_logic lab=tap}
C {lab_pin.sym} 400 600 0 0 {name=l96 sig_type=std_logic lab=top_a_b}
C {lab_pin.sym} 440 570 0 0 {name=l97 sig_type=std_logic lab=vcms}
C {lab_pin.sym} 440 600 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 600 0 0 {name=MNsum_ap l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 0 {name=l99 sig_type=std_logic lab=tap}
C {lab_pin.sym} 820 600 0 0 {name=l100 sig_type=std_logic lab=sum_a}
C {lab_pin.sym} 860 630 0 0 {name=l101 sig_type=std_logic lab=sump}
C {lab_pin.sym} 860 600 0 0 {name=l102 sig_type=std_logic lab=vss}
T {in the feedback loop: Ron x 1 pF well under 1/wu} 900 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 600 0 0 {name=MPsum_ap l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 630 0 0 {name=l103 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1240 600 0 0 {name=l104 sig_type=std_logic lab=sum_a_b}
C {lab_pin.sym} 1280 570 0 0 {name=l105 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1280 600 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 600 0 0 {name=MNb1out_ap l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 570 0 0 {name=l107 sig_type=std_logic lab=b1ap}
C {lab_pin.sym} 1660 600 0 0 {name=l108 sig_type=std_logic lab=b1out_a}
C {lab_pin.sym} 1700 630 0 0 {name=l109 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1700 600 0 0 {name=l110 sig_type=std_logic lab=vss}
T {flip-around and residue sampling, in the loop} 1740 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=MPb1out_ap l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 630 0 0 {name=l111 sig_type=std_logic lab=b1ap}
C {lab_pin.sym} 2080 600 0 0 {name=l112 sig_type=std_logic lab=b1out_a_b}
C {lab_pin.sym} 2120 570 0 0 {name=l113 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2120 600 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 600 0 0 {name=MNb2out_ap l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 570 0 0 {name=l115 sig_type=std_logic lab=b2ap}
C {lab_pin.sym} 2500 600 0 0 {name=l116 sig_type=std_logic lab=b2out_a}
C {lab_pin.sym} 2540 630 0 0 {name=l117 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2540 600 0 0 {name=l118 sig_type=std_logic lab=vss}
T {residue sampling on C2} 2580 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 600 0 0 {name=MPb2out_ap l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 630 0 0 {name=l119 sig_type=std_logic lab=b2ap}
C {lab_pin.sym} 2920 600 0 0 {name=l120 sig_type=std_logic lab=b2out_a_b}
C {lab_pin.sym} 2960 570 0 0 {name=l121 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2960 600 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNb1pos_ap l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l123 sig_type=std_logic lab=b1ap}
C {lab_pin.sym} -20 800 0 0 {name=l124 sig_type=std_logic lab=b1pos_a}
C {lab_pin.sym} 20 830 0 0 {name=l125 sig_type=std_logic lab=refp}
C {lab_pin.sym} 20 800 0 0 {name=l126 sig_type=std_logic lab=vss}
T {held calibration level, settles in 24 ns} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 800 0 0 {name=MPb1pos_ap l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 830 0 0 {name=l127 sig_type=std_logic lab=b1ap}
C {lab_pin.sym} 400 800 0 0 {name=l128 sig_type=std_logic lab=b1pos_a_b}
C {lab_pin.sym} 440 770 0 0 {name=l129 sig_type=std_logic lab=refp}
C {lab_pin.sym} 440 800 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 800 0 0 {name=MNb1neg_ap l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 770 0 0 {name=l131 sig_type=std_logic lab=b1ap}
C {lab_pin.sym} 820 800 0 0 {name=l132 sig_type=std_logic lab=b1neg_a}
C {lab_pin.sym} 860 830 0 0 {name=l133 sig_type=std_logic lab=refn}
C {lab_pin.sym} 860 800 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 800 0 0 {name=MPb1neg_ap l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 830 0 0 {name=l135 sig_type=std_logic lab=b1ap}
C {lab_pin.sym} 1240 800 0 0 {name=l136 sig_type=std_logic lab=b1neg_a_b}
C {lab_pin.sym} 1280 770 0 0 {name=l137 sig_type=std_logic lab=refn}
C {lab_pin.sym} 1280 800 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 800 0 0 {name=MNb1mid_ap l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 770 0 0 {name=l139 sig_type=std_logic lab=b1ap}
C {lab_pin.sym} 1660 800 0 0 {name=l140 sig_type=std_logic lab=b1mid_a}
C {lab_pin.sym} 1700 830 0 0 {name=l141 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1700 800 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=MPb1mid_ap l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 830 0 0 {name=l143 sig_type=std_logic lab=b1ap}
C {lab_pin.sym} 2080 800 0 0 {name=l144 sig_type=std_logic lab=b1mid_a_b}
C {lab_pin.sym} 2120 770 0 0 {name=l145 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2120 800 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 800 0 0 {name=MNb2pos_ap l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 770 0 0 {name=l147 sig_type=std_logic lab=b2ap}
C {lab_pin.sym} 2500 800 0 0 {name=l148 sig_type=std_logic lab=b2pos_a}
C {lab_pin.sym} 2540 830 0 0 {name=l149 sig_type=std_logic lab=refp}
C {lab_pin.sym} 2540 800 0 0 {name=l150 sig_type=std_logic lab=vss}
T {DAC: sets the beta network, Ron x C2 about 0.1 ns} 2580 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 800 0 0 {name=MPb2pos_ap l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 830 0 0 {name=l151 sig_type=std_logic lab=b2ap}
C {lab_pin.sym} 2920 800 0 0 {name=l152 sig_type=std_logic lab=b2pos_a_b}
C {lab_pin.sym} 2960 770 0 0 {name=l153 sig_type=std_logic lab=refp}
C {lab_pin.sym} 2960 800 0 0 {name=l154 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNb2neg_ap l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l155 sig_type=std_logic lab=b2ap}
C {lab_pin.sym} -20 1000 0 0 {name=l156 sig_type=std_logic lab=b2neg_a}
C {lab_pin.sym} 20 1030 0 0 {name=l157 sig_type=std_logic lab=refn}
C {lab_pin.sym} 20 1000 0 0 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1000 0 0 {name=MPb2neg_ap l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1030 0 0 {name=l159 sig_type=std_logic lab=b2ap}
C {lab_pin.sym} 400 1000 0 0 {name=l160 sig_type=std_logic lab=b2neg_a_b}
C {lab_pin.sym} 440 970 0 0 {name=l161 sig_type=std_logic lab=refn}
C {lab_pin.sym} 440 1000 0 0 {name=l162 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1000 0 0 {name=MNb2mid_ap l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 970 0 0 {name=l163 sig_type=std_logic lab=b2ap}
C {lab_pin.sym} 820 1000 0 0 {name=l164 sig_type=std_logic lab=b2mid_a}
C {lab_pin.sym} 860 1030 0 0 {name=l165 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 860 1000 0 0 {name=l166 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1000 0 0 {name=MPb2mid_ap l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1030 0 0 {name=l167 sig_type=std_logic lab=b2ap}
C {lab_pin.sym} 1240 1000 0 0 {name=l168 sig_type=std_logic lab=b2mid_a_b}
C {lab_pin.sym} 1280 970 0 0 {name=l169 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1280 1000 0 0 {name=l170 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1000 0 0 {name=MNb1in_p l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 970 0 0 {name=l171 sig_type=std_logic lab=b1ap}
C {lab_pin.sym} 1660 1000 0 0 {name=l172 sig_type=std_logic lab=bin_a}
C {lab_pin.sym} 1700 1030 0 0 {name=l173 sig_type=std_logic lab=vinap}
C {lab_pin.sym} 1700 1000 0 0 {name=l174 sig_type=std_logic lab=vss}
T {input path in series with the bootstrapped switch} 1740 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1000 0 0 {name=MPb1in_p l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1030 0 0 {name=l175 sig_type=std_logic lab=b1ap}
C {lab_pin.sym} 2080 1000 0 0 {name=l176 sig_type=std_logic lab=bin_a_b}
C {lab_pin.sym} 2120 970 0 0 {name=l177 sig_type=std_logic lab=vinap}
C {lab_pin.sym} 2120 1000 0 0 {name=l178 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1000 0 0 {name=MNb2in_p l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 970 0 0 {name=l179 sig_type=std_logic lab=b2ap}
C {lab_pin.sym} 2500 1000 0 0 {name=l180 sig_type=std_logic lab=bin_a}
C {lab_pin.sym} 2540 1030 0 0 {name=l181 sig_type=std_logic lab=vinap}
C {lab_pin.sym} 2540 1000 0 0 {name=l182 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 1000 0 0 {name=MPb2in_p l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 1030 0 0 {name=l183 sig_type=std_logic lab=b2ap}
C {lab_pin.sym} 2920 1000 0 0 {name=l184 sig_type=std_logic lab=bin_a_b}
C {lab_pin.sym} 2960 970 0 0 {name=l185 sig_type=std_logic lab=vinap}
C {lab_pin.sym} 2960 1000 0 0 {name=l186 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNtop_an l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l187 sig_type=std_logic lab=tan}
C {lab_pin.sym} -20 1200 0 0 {name=l188 sig_type=std_logic lab=top_a}
C {lab_pin.sym} 20 1230 0 0 {name=l189 sig_type=std_logic lab=vcms}
C {lab_pin.sym} 20 1200 0 0 {name=l190 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1200 0 0 {name=MPtop_an l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1230 0 0 {name=l191 sig_type=std_logic lab=tan}
C {lab_pin.sym} 400 1200 0 0 {name=l192 sig_type=std_logic lab=top_a_b}
C {lab_pin.sym} 440 1170 0 0 {name=l193 sig_type=std_logic lab=vcms}
C {lab_pin.sym} 440 1200 0 0 {name=l194 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1200 0 0 {name=MNsum_an l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1170 0 0 {name=l195 sig_type=std_logic lab=tan}
C {lab_pin.sym} 820 1200 0 0 {name=l196 sig_type=std_logic lab=sum_a}
C {lab_pin.sym} 860 1230 0 0 {name=l197 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 860 1200 0 0 {name=l198 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1200 0 0 {name=MPsum_an l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1230 0 0 {name=l199 sig_type=std_logic lab=tan}
C {lab_pin.sym} 1240 1200 0 0 {name=l200 sig_type=std_logic lab=sum_a_b}
C {lab_pin.sym} 1280 1170 0 0 {name=l201 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1280 1200 0 0 {name=l202 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1200 0 0 {name=MNb1out_an l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 0 {name=l203 sig_type=std_logic lab=b1an}
C {lab_pin.sym} 1660 1200 0 0 {name=l204 sig_type=std_logic lab=b1out_a}
C {lab_pin.sym} 1700 1230 0 0 {name=l205 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1700 1200 0 0 {name=l206 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=MPb1out_an l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1230 0 0 {name=l207 sig_type=std_logic lab=b1an}
C {lab_pin.sym} 2080 1200 0 0 {name=l208 sig_type=std_logic lab=b1out_a_b}
C {lab_pin.sym} 2120 1170 0 0 {name=l209 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2120 1200 0 0 {name=l210 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1200 0 0 {name=MNb2out_an l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1170 0 0 {name=l211 sig_type=std_logic lab=b2an}
C {lab_pin.sym} 2500 1200 0 0 {name=l212 sig_type=std_logic lab=b2out_a}
C {lab_pin.sym} 2540 1230 0 0 {name=l213 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2540 1200 0 0 {name=l214 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 1200 0 0 {name=MPb2out_an l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 1230 0 0 {name=l215 sig_type=std_logic lab=b2an}
C {lab_pin.sym} 2920 1200 0 0 {name=l216 sig_type=std_logic lab=b2out_a_b}
C {lab_pin.sym} 2960 1170 0 0 {name=l217 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2960 1200 0 0 {name=l218 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNb1pos_an l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l219 sig_type=std_logic lab=b1an}
C {lab_pin.sym} -20 1400 0 0 {name=l220 sig_type=std_logic lab=b1pos_a}
C {lab_pin.sym} 20 1430 0 0 {name=l221 sig_type=std_logic lab=refn}
C {lab_pin.sym} 20 1400 0 0 {name=l222 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1400 0 0 {name=MPb1pos_an l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1430 0 0 {name=l223 sig_type=std_logic lab=b1an}
C {lab_pin.sym} 400 1400 0 0 {name=l224 sig_type=std_logic lab=b1pos_a_b}
C {lab_pin.sym} 440 1370 0 0 {name=l225 sig_type=std_logic lab=refn}
C {lab_pin.sym} 440 1400 0 0 {name=l226 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1400 0 0 {name=MNb1neg_an l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1370 0 0 {name=l227 sig_type=std_logic lab=b1an}
C {lab_pin.sym} 820 1400 0 0 {name=l228 sig_type=std_logic lab=b1neg_a}
C {lab_pin.sym} 860 1430 0 0 {name=l229 sig_type=std_logic lab=refp}
C {lab_pin.sym} 860 1400 0 0 {name=l230 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1400 0 0 {name=MPb1neg_an l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1430 0 0 {name=l231 sig_type=std_logic lab=b1an}
C {lab_pin.sym} 1240 1400 0 0 {name=l232 sig_type=std_logic lab=b1neg_a_b}
C {lab_pin.sym} 1280 1370 0 0 {name=l233 sig_type=std_logic lab=refp}
C {lab_pin.sym} 1280 1400 0 0 {name=l234 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1400 0 0 {name=MNb1mid_an l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1370 0 0 {name=l235 sig_type=std_logic lab=b1an}
C {lab_pin.sym} 1660 1400 0 0 {name=l236 sig_type=std_logic lab=b1mid_a}
C {lab_pin.sym} 1700 1430 0 0 {name=l237 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1700 1400 0 0 {name=l238 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1400 0 0 {name=MPb1mid_an l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1430 0 0 {name=l239 sig_type=std_logic lab=b1an}
C {lab_pin.sym} 2080 1400 0 0 {name=l240 sig_type=std_logic lab=b1mid_a_b}
C {lab_pin.sym} 2120 1370 0 0 {name=l241 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2120 1400 0 0 {name=l242 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1400 0 0 {name=MNb2pos_an l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1370 0 0 {name=l243 sig_type=std_logic lab=b2an}
C {lab_pin.sym} 2500 1400 0 0 {name=l244 sig_type=std_logic lab=b2pos_a}
C {lab_pin.sym} 2540 1430 0 0 {name=l245 sig_type=std_logic lab=refn}
C {lab_pin.sym} 2540 1400 0 0 {name=l246 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 1400 0 0 {name=MPb2pos_an l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 1430 0 0 {name=l247 sig_type=std_logic lab=b2an}
C {lab_pin.sym} 2920 1400 0 0 {name=l248 sig_type=std_logic lab=b2pos_a_b}
C {lab_pin.sym} 2960 1370 0 0 {name=l249 sig_type=std_logic lab=refn}
C {lab_pin.sym} 2960 1400 0 0 {name=l250 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNb2neg_an l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l251 sig_type=std_logic lab=b2an}
C {lab_pin.sym} -20 1600 0 0 {name=l252 sig_type=std_logic lab=b2neg_a}
C {lab_pin.sym} 20 1630 0 0 {name=l253 sig_type=std_logic lab=refp}
C {lab_pin.sym} 20 1600 0 0 {name=l254 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1600 0 0 {name=MPb2neg_an l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1630 0 0 {name=l255 sig_type=std_logic lab=b2an}
C {lab_pin.sym} 400 1600 0 0 {name=l256 sig_type=std_logic lab=b2neg_a_b}
C {lab_pin.sym} 440 1570 0 0 {name=l257 sig_type=std_logic lab=refp}
C {lab_pin.sym} 440 1600 0 0 {name=l258 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1600 0 0 {name=MNb2mid_an l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1570 0 0 {name=l259 sig_type=std_logic lab=b2an}
C {lab_pin.sym} 820 1600 0 0 {name=l260 sig_type=std_logic lab=b2mid_a}
C {lab_pin.sym} 860 1630 0 0 {name=l261 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 860 1600 0 0 {name=l262 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1600 0 0 {name=MPb2mid_an l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1630 0 0 {name=l263 sig_type=std_logic lab=b2an}
C {lab_pin.sym} 1240 1600 0 0 {name=l264 sig_type=std_logic lab=b2mid_a_b}
C {lab_pin.sym} 1280 1570 0 0 {name=l265 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1280 1600 0 0 {name=l266 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1600 0 0 {name=MNb1in_n l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1570 0 0 {name=l267 sig_type=std_logic lab=b1an}
C {lab_pin.sym} 1660 1600 0 0 {name=l268 sig_type=std_logic lab=bin_a}
C {lab_pin.sym} 1700 1630 0 0 {name=l269 sig_type=std_logic lab=vinan}
C {lab_pin.sym} 1700 1600 0 0 {name=l270 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1600 0 0 {name=MPb1in_n l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1630 0 0 {name=l271 sig_type=std_logic lab=b1an}
C {lab_pin.sym} 2080 1600 0 0 {name=l272 sig_type=std_logic lab=bin_a_b}
C {lab_pin.sym} 2120 1570 0 0 {name=l273 sig_type=std_logic lab=vinan}
C {lab_pin.sym} 2120 1600 0 0 {name=l274 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1600 0 0 {name=MNb2in_n l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1570 0 0 {name=l275 sig_type=std_logic lab=b2an}
C {lab_pin.sym} 2500 1600 0 0 {name=l276 sig_type=std_logic lab=bin_a}
C {lab_pin.sym} 2540 1630 0 0 {name=l277 sig_type=std_logic lab=vinan}
C {lab_pin.sym} 2540 1600 0 0 {name=l278 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 1600 0 0 {name=MPb2in_n l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 1630 0 0 {name=l279 sig_type=std_logic lab=b2an}
C {lab_pin.sym} 2920 1600 0 0 {name=l280 sig_type=std_logic lab=bin_a_b}
C {lab_pin.sym} 2960 1570 0 0 {name=l281 sig_type=std_logic lab=vinan}
C {lab_pin.sym} 2960 1600 0 0 {name=l282 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MNtop_bp l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l283 sig_type=std_logic lab=tbp}
C {lab_pin.sym} -20 2000 0 0 {name=l284 sig_type=std_logic lab=top_b}
C {lab_pin.sym} 20 2030 0 0 {name=l285 sig_type=std_logic lab=vcms}
C {lab_pin.sym} 20 2000 0 0 {name=l286 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2000 0 0 {name=MPtop_bp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2030 0 0 {name=l287 sig_type=std_logic lab=tbp}
C {lab_pin.sym} 400 2000 0 0 {name=l288 sig_type=std_logic lab=top_b_b}
C {lab_pin.sym} 440 1970 0 0 {name=l289 sig_type=std_logic lab=vcms}
C {lab_pin.sym} 440 2000 0 0 {name=l290 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2000 0 0 {name=MNsum_bp l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1970 0 0 {name=l291 sig_type=std_logic lab=tbp}
C {lab_pin.sym} 820 2000 0 0 {name=l292 sig_type=std_logic lab=sum_b}
C {lab_pin.sym} 860 2030 0 0 {name=l293 sig_type=std_logic lab=sump}
C {lab_pin.sym} 860 2000 0 0 {name=l294 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2000 0 0 {name=MPsum_bp l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2030 0 0 {name=l295 sig_type=std_logic lab=tbp}
C {lab_pin.sym} 1240 2000 0 0 {name=l296 sig_type=std_logic lab=sum_b_b}
C {lab_pin.sym} 1280 1970 0 0 {name=l297 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1280 2000 0 0 {name=l298 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2000 0 0 {name=MNb1out_bp l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1970 0 0 {name=l299 sig_type=std_logic lab=b1bp}
C {lab_pin.sym} 1660 2000 0 0 {name=l300 sig_type=std_logic lab=b1out_b}
C {lab_pin.sym} 1700 2030 0 0 {name=l301 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1700 2000 0 0 {name=l302 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2000 0 0 {name=MPb1out_bp l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2030 0 0 {name=l303 sig_type=std_logic lab=b1bp}
C {lab_pin.sym} 2080 2000 0 0 {name=l304 sig_type=std_logic lab=b1out_b_b}
C {lab_pin.sym} 2120 1970 0 0 {name=l305 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2120 2000 0 0 {name=l306 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 2000 0 0 {name=MNb2out_bp l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1970 0 0 {name=l307 sig_type=std_logic lab=b2bp}
C {lab_pin.sym} 2500 2000 0 0 {name=l308 sig_type=std_logic lab=b2out_b}
C {lab_pin.sym} 2540 2030 0 0 {name=l309 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2540 2000 0 0 {name=l310 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 2000 0 0 {name=MPb2out_bp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 2030 0 0 {name=l311 sig_type=std_logic lab=b2bp}
C {lab_pin.sym} 2920 2000 0 0 {name=l312 sig_type=std_logic lab=b2out_b_b}
C {lab_pin.sym} 2960 1970 0 0 {name=l313 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2960 2000 0 0 {name=l314 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MNb1pos_bp l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l315 sig_type=std_logic lab=b1bp}
C {lab_pin.sym} -20 2200 0 0 {name=l316 sig_type=std_logic lab=b1pos_b}
C {lab_pin.sym} 20 2230 0 0 {name=l317 sig_type=std_logic lab=refp}
C {lab_pin.sym} 20 2200 0 0 {name=l318 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2200 0 0 {name=MPb1pos_bp l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2230 0 0 {name=l319 sig_type=std_logic lab=b1bp}
C {lab_pin.sym} 400 2200 0 0 {name=l320 sig_type=std_logic lab=b1pos_b_b}
C {lab_pin.sym} 440 2170 0 0 {name=l321 sig_type=std_logic lab=refp}
C {lab_pin.sym} 440 2200 0 0 {name=l322 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2200 0 0 {name=MNb1neg_bp l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2170 0 0 {name=l323 sig_type=std_logic lab=b1bp}
C {lab_pin.sym} 820 2200 0 0 {name=l324 sig_type=std_logic lab=b1neg_b}
C {lab_pin.sym} 860 2230 0 0 {name=l325 sig_type=std_logic lab=refn}
C {lab_pin.sym} 860 2200 0 0 {name=l326 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2200 0 0 {name=MPb1neg_bp l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2230 0 0 {name=l327 sig_type=std_logic lab=b1bp}
C {lab_pin.sym} 1240 2200 0 0 {name=l328 sig_type=std_logic lab=b1neg_b_b}
C {lab_pin.sym} 1280 2170 0 0 {name=l329 sig_type=std_logic lab=refn}
C {lab_pin.sym} 1280 2200 0 0 {name=l330 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2200 0 0 {name=MNb1mid_bp l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2170 0 0 {name=l331 sig_type=std_logic lab=b1bp}
C {lab_pin.sym} 1660 2200 0 0 {name=l332 sig_type=std_logic lab=b1mid_b}
C {lab_pin.sym} 1700 2230 0 0 {name=l333 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1700 2200 0 0 {name=l334 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2200 0 0 {name=MPb1mid_bp l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2230 0 0 {name=l335 sig_type=std_logic lab=b1bp}
C {lab_pin.sym} 2080 2200 0 0 {name=l336 sig_type=std_logic lab=b1mid_b_b}
C {lab_pin.sym} 2120 2170 0 0 {name=l337 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2120 2200 0 0 {name=l338 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 2200 0 0 {name=MNb2pos_bp l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 2170 0 0 {name=l339 sig_type=std_logic lab=b2bp}
C {lab_pin.sym} 2500 2200 0 0 {name=l340 sig_type=std_logic lab=b2pos_b}
C {lab_pin.sym} 2540 2230 0 0 {name=l341 sig_type=std_logic lab=refp}
C {lab_pin.sym} 2540 2200 0 0 {name=l342 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 2200 0 0 {name=MPb2pos_bp l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 2230 0 0 {name=l343 sig_type=std_logic lab=b2bp}
C {lab_pin.sym} 2920 2200 0 0 {name=l344 sig_type=std_logic lab=b2pos_b_b}
C {lab_pin.sym} 2960 2170 0 0 {name=l345 sig_type=std_logic lab=refp}
C {lab_pin.sym} 2960 2200 0 0 {name=l346 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MNb2neg_bp l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l347 sig_type=std_logic lab=b2bp}
C {lab_pin.sym} -20 2400 0 0 {name=l348 sig_type=std_logic lab=b2neg_b}
C {lab_pin.sym} 20 2430 0 0 {name=l349 sig_type=std_logic lab=refn}
C {lab_pin.sym} 20 2400 0 0 {name=l350 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2400 0 0 {name=MPb2neg_bp l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2430 0 0 {name=l351 sig_type=std_logic lab=b2bp}
C {lab_pin.sym} 400 2400 0 0 {name=l352 sig_type=std_logic lab=b2neg_b_b}
C {lab_pin.sym} 440 2370 0 0 {name=l353 sig_type=std_logic lab=refn}
C {lab_pin.sym} 440 2400 0 0 {name=l354 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2400 0 0 {name=MNb2mid_bp l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2370 0 0 {name=l355 sig_type=std_logic lab=b2bp}
C {lab_pin.sym} 820 2400 0 0 {name=l356 sig_type=std_logic lab=b2mid_b}
C {lab_pin.sym} 860 2430 0 0 {name=l357 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 860 2400 0 0 {name=l358 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2400 0 0 {name=MPb2mid_bp l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2430 0 0 {name=l359 sig_type=std_logic lab=b2bp}
C {lab_pin.sym} 1240 2400 0 0 {name=l360 sig_type=std_logic lab=b2mid_b_b}
C {lab_pin.sym} 1280 2370 0 0 {name=l361 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1280 2400 0 0 {name=l362 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2400 0 0 {name=MNtop_bn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2370 0 0 {name=l363 sig_type=std_logic lab=tbn}
C {lab_pin.sym} 1660 2400 0 0 {name=l364 sig_type=std_logic lab=top_b}
C {lab_pin.sym} 1700 2430 0 0 {name=l365 sig_type=std_logic lab=vcms}
C {lab_pin.sym} 1700 2400 0 0 {name=l366 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2400 0 0 {name=MPtop_bn l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2430 0 0 {name=l367 sig_type=std_logic lab=tbn}
C {lab_pin.sym} 2080 2400 0 0 {name=l368 sig_type=std_logic lab=top_b_b}
C {lab_pin.sym} 2120 2370 0 0 {name=l369 sig_type=std_logic lab=vcms}
C {lab_pin.sym} 2120 2400 0 0 {name=l370 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 2400 0 0 {name=MNsum_bn l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 2370 0 0 {name=l371 sig_type=std_logic lab=tbn}
C {lab_pin.sym} 2500 2400 0 0 {name=l372 sig_type=std_logic lab=sum_b}
C {lab_pin.sym} 2540 2430 0 0 {name=l373 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 2540 2400 0 0 {name=l374 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 2400 0 0 {name=MPsum_bn l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 2430 0 0 {name=l375 sig_type=std_logic lab=tbn}
C {lab_pin.sym} 2920 2400 0 0 {name=l376 sig_type=std_logic lab=sum_b_b}
C {lab_pin.sym} 2960 2370 0 0 {name=l377 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 2960 2400 0 0 {name=l378 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MNb1out_bn l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l379 sig_type=std_logic lab=b1bn}
C {lab_pin.sym} -20 2600 0 0 {name=l380 sig_type=std_logic lab=b1out_b}
C {lab_pin.sym} 20 2630 0 0 {name=l381 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 2600 0 0 {name=l382 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2600 0 0 {name=MPb1out_bn l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2630 0 0 {name=l383 sig_type=std_logic lab=b1bn}
C {lab_pin.sym} 400 2600 0 0 {name=l384 sig_type=std_logic lab=b1out_b_b}
C {lab_pin.sym} 440 2570 0 0 {name=l385 sig_type=std_logic lab=outn}
C {lab_pin.sym} 440 2600 0 0 {name=l386 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2600 0 0 {name=MNb2out_bn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2570 0 0 {name=l387 sig_type=std_logic lab=b2bn}
C {lab_pin.sym} 820 2600 0 0 {name=l388 sig_type=std_logic lab=b2out_b}
C {lab_pin.sym} 860 2630 0 0 {name=l389 sig_type=std_logic lab=outn}
C {lab_pin.sym} 860 2600 0 0 {name=l390 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2600 0 0 {name=MPb2out_bn l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2630 0 0 {name=l391 sig_type=std_logic lab=b2bn}
C {lab_pin.sym} 1240 2600 0 0 {name=l392 sig_type=std_logic lab=b2out_b_b}
C {lab_pin.sym} 1280 2570 0 0 {name=l393 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1280 2600 0 0 {name=l394 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2600 0 0 {name=MNb1pos_bn l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2570 0 0 {name=l395 sig_type=std_logic lab=b1bn}
C {lab_pin.sym} 1660 2600 0 0 {name=l396 sig_type=std_logic lab=b1pos_b}
C {lab_pin.sym} 1700 2630 0 0 {name=l397 sig_type=std_logic lab=refn}
C {lab_pin.sym} 1700 2600 0 0 {name=l398 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2600 0 0 {name=MPb1pos_bn l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2630 0 0 {name=l399 sig_type=std_logic lab=b1bn}
C {lab_pin.sym} 2080 2600 0 0 {name=l400 sig_type=std_logic lab=b1pos_b_b}
C {lab_pin.sym} 2120 2570 0 0 {name=l401 sig_type=std_logic lab=refn}
C {lab_pin.sym} 2120 2600 0 0 {name=l402 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 2600 0 0 {name=MNb1neg_bn l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 2570 0 0 {name=l403 sig_type=std_logic lab=b1bn}
C {lab_pin.sym} 2500 2600 0 0 {name=l404 sig_type=std_logic lab=b1neg_b}
C {lab_pin.sym} 2540 2630 0 0 {name=l405 sig_type=std_logic lab=refp}
C {lab_pin.sym} 2540 2600 0 0 {name=l406 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 2600 0 0 {name=MPb1neg_bn l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 2630 0 0 {name=l407 sig_type=std_logic lab=b1bn}
C {lab_pin.sym} 2920 2600 0 0 {name=l408 sig_type=std_logic lab=b1neg_b_b}
C {lab_pin.sym} 2960 2570 0 0 {name=l409 sig_type=std_logic lab=refp}
C {lab_pin.sym} 2960 2600 0 0 {name=l410 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MNb1mid_bn l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l411 sig_type=std_logic lab=b1bn}
C {lab_pin.sym} -20 2800 0 0 {name=l412 sig_type=std_logic lab=b1mid_b}
C {lab_pin.sym} 20 2830 0 0 {name=l413 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 2800 0 0 {name=l414 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2800 0 0 {name=MPb1mid_bn l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2830 0 0 {name=l415 sig_type=std_logic lab=b1bn}
C {lab_pin.sym} 400 2800 0 0 {name=l416 sig_type=std_logic lab=b1mid_b_b}
C {lab_pin.sym} 440 2770 0 0 {name=l417 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 440 2800 0 0 {name=l418 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2800 0 0 {name=MNb2pos_bn l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2770 0 0 {name=l419 sig_type=std_logic lab=b2bn}
C {lab_pin.sym} 820 2800 0 0 {name=l420 sig_type=std_logic lab=b2pos_b}
C {lab_pin.sym} 860 2830 0 0 {name=l421 sig_type=std_logic lab=refn}
C {lab_pin.sym} 860 2800 0 0 {name=l422 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2800 0 0 {name=MPb2pos_bn l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2830 0 0 {name=l423 sig_type=std_logic lab=b2bn}
C {lab_pin.sym} 1240 2800 0 0 {name=l424 sig_type=std_logic lab=b2pos_b_b}
C {lab_pin.sym} 1280 2770 0 0 {name=l425 sig_type=std_logic lab=refn}
C {lab_pin.sym} 1280 2800 0 0 {name=l426 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2800 0 0 {name=MNb2neg_bn l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2770 0 0 {name=l427 sig_type=std_logic lab=b2bn}
C {lab_pin.sym} 1660 2800 0 0 {name=l428 sig_type=std_logic lab=b2neg_b}
C {lab_pin.sym} 1700 2830 0 0 {name=l429 sig_type=std_logic lab=refp}
C {lab_pin.sym} 1700 2800 0 0 {name=l430 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2800 0 0 {name=MPb2neg_bn l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2830 0 0 {name=l431 sig_type=std_logic lab=b2bn}
C {lab_pin.sym} 2080 2800 0 0 {name=l432 sig_type=std_logic lab=b2neg_b_b}
C {lab_pin.sym} 2120 2770 0 0 {name=l433 sig_type=std_logic lab=refp}
C {lab_pin.sym} 2120 2800 0 0 {name=l434 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 2800 0 0 {name=MNb2mid_bn l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 2770 0 0 {name=l435 sig_type=std_logic lab=b2bn}
C {lab_pin.sym} 2500 2800 0 0 {name=l436 sig_type=std_logic lab=b2mid_b}
C {lab_pin.sym} 2540 2830 0 0 {name=l437 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2540 2800 0 0 {name=l438 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 2800 0 0 {name=MPb2mid_bn l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 2830 0 0 {name=l439 sig_type=std_logic lab=b2bn}
C {lab_pin.sym} 2920 2800 0 0 {name=l440 sig_type=std_logic lab=b2mid_b_b}
C {lab_pin.sym} 2960 2770 0 0 {name=l441 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2960 2800 0 0 {name=l442 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=MNrst_sp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l443 sig_type=std_logic lab=sump}
C {lab_pin.sym} -20 3200 0 0 {name=l444 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 3230 0 0 {name=l445 sig_type=std_logic lab=vcms}
C {lab_pin.sym} 20 3200 0 0 {name=l446 sig_type=std_logic lab=vss}
T {summing nodes to vcms in phase 1} 60 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3200 0 0 {name=MPrst_sp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3230 0 0 {name=l447 sig_type=std_logic lab=sump}
C {lab_pin.sym} 400 3200 0 0 {name=l448 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 440 3170 0 0 {name=l449 sig_type=std_logic lab=vcms}
C {lab_pin.sym} 440 3200 0 0 {name=l450 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3200 0 0 {name=MNrst_sn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3170 0 0 {name=l451 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 820 3200 0 0 {name=l452 sig_type=std_logic lab=rst}
C {lab_pin.sym} 860 3230 0 0 {name=l453 sig_type=std_logic lab=vcms}
C {lab_pin.sym} 860 3200 0 0 {name=l454 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3200 0 0 {name=MPrst_sn l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3230 0 0 {name=l455 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1240 3200 0 0 {name=l456 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 1280 3170 0 0 {name=l457 sig_type=std_logic lab=vcms}
C {lab_pin.sym} 1280 3200 0 0 {name=l458 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3200 0 0 {name=MNrst_o l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3170 0 0 {name=l459 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1660 3200 0 0 {name=l460 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1700 3230 0 0 {name=l461 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1700 3200 0 0 {name=l462 sig_type=std_logic lab=vss}
T {output short in phase 1} 1740 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3200 0 0 {name=MPrst_o l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3230 0 0 {name=l463 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2080 3200 0 0 {name=l464 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 2120 3170 0 0 {name=l465 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2120 3200 0 0 {name=l466 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 2520 3200 0 0 {name=Cwsump model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2520 3170 0 0 {name=l467 sig_type=std_logic lab=sump}
C {lab_pin.sym} 2520 3230 0 0 {name=l468 sig_type=std_logic lab=vss}
T {summing node wire estimate} 2580 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2940 3200 0 0 {name=Cwsumn model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2940 3170 0 0 {name=l469 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 2940 3230 0 0 {name=l470 sig_type=std_logic lab=vss}
T {summing node wire estimate} 3000 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3400 0 0 {name=Cwoutp model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 3370 0 0 {name=l471 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 3430 0 0 {name=l472 sig_type=std_logic lab=vss}
T {output wire estimate, crosses both banks} 60 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 3400 0 0 {name=Cwoutn model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 420 3370 0 0 {name=l473 sig_type=std_logic lab=outn}
C {lab_pin.sym} 420 3430 0 0 {name=l474 sig_type=std_logic lab=vss}
T {output wire estimate, crosses both banks} 480 3440 0 0 0.2 0.2 {}

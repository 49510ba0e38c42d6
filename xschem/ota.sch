v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage OTA, folded-cascode first stage compensated into its fold nodes, AC-coupled class-AB output} 0 -200 0 0 0.6 0.6 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 40 0 0 {name=p2 lab=inn}
C {opin.sym} -300 80 0 0 {name=p3 lab=outp}
C {opin.sym} -300 120 0 0 {name=p4 lab=outn}
C {iopin.sym} -300 160 0 0 {name=p5 lab=ctrl}
C {opin.sym} -300 200 0 0 {name=p6 lab=vcmref}
C {iopin.sym} -300 240 0 0 {name=p7 lab=ibias}
C {ipin.sym} -300 280 0 0 {name=p8 lab=pd}
C {ipin.sym} -300 320 0 0 {name=p9 lab=ph1}
C {ipin.sym} -300 360 0 0 {name=p10 lab=ph1b}
C {iopin.sym} -300 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 440 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {bias diode, 10 uA fast / 2.5 uA low power from bias_gen} 60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M0 l=0.5u w=55u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 520 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {tail 22x the diode, 220 uA at fast speed, 110 uA at slow_cold} 560 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M1P l=0.4u w=56u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l9 sig_type=std_logic lab=fp}
C {lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1020 -30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 0 0 0 {name=l12 sig_type=std_logic lab=tail}
T {input pair, gm1 about 1.1 mS; body to tail for headroom at slow_cold} 1060 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M1N l=0.4u w=56u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l13 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1480 0 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1520 -30 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1520 0 0 0 {name=l16 sig_type=std_logic lab=tail}
T {input pair, separate instance from M1P for mismatch} 1560 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MLP l=2u w=112u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1980 0 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2020 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {fold sink, about 245 uA: the whole tail can be steered into it and the branch keeps 20 uA; L = 2 um lowers its gm/Id, so its threshold spread adds less to the offset} 2060 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=MLN l=2u w=112u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l21 sig_type=std_logic lab=fn}
C {lab_pin.sym} 2480 0 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2520 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {fold sink, W/L 56 keeps it saturated with the fold node near 0.13 V at slow_cold} 2560 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MCAP l=0.5u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l25 sig_type=std_logic lab=xp}
C {lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 430 0 0 {name=l27 sig_type=std_logic lab=fp}
C {lab_pin.sym} 20 400 0 0 {name=l28 sig_type=std_logic lab=vss}
T {fold cascode, 130 uA branch, no less than half the tail so xp never starves while slewing} 60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MCAN l=0.5u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l29 sig_type=std_logic lab=xn}
C {lab_pin.sym} 480 400 0 0 {name=l30 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 520 430 0 0 {name=l31 sig_type=std_logic lab=fn}
C {lab_pin.sym} 520 400 0 0 {name=l32 sig_type=std_logic lab=vss}
T {fold cascode} 560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MPL l=0.5u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 430 0 0 {name=l33 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 400 0 0 {name=l34 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1020 370 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 400 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {40 uA into the sink diode, so the 0.7 pF of sink gates charges within 60 ns of release} 1060 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MRL l=2u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l37 sig_type=std_logic lab=rl}
C {lab_pin.sym} 1480 400 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1520 430 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l40 sig_type=std_logic lab=vss}
T {sink diode, 1:5.6 of the sink at its L} 1560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MRLC l=0.5u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l41 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1980 400 0 0 {name=l42 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2020 430 0 0 {name=l43 sig_type=std_logic lab=rl}
C {lab_pin.sym} 2020 400 0 0 {name=l44 sig_type=std_logic lab=vss}
T {replica cascode at the density of MCAP, gives MRL the drain voltage of the sink} 2060 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 400 0 0 {name=MPK l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 430 0 0 {name=l45 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2480 400 0 0 {name=l46 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2520 370 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 400 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {feeds the cascode bias, 1:1} 2560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MRK l=0.5u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l49 sig_type=std_logic lab=vcas}
C {lab_pin.sym} -20 800 0 0 {name=l50 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 830 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l52 sig_type=std_logic lab=vss}
T {cascode bias diode; short and narrow, so its overdrive is low and vcas falls with the current in low power about as far as xp does (the 0.8/1.2u diode fell 50 mV further and left the sinks in triode)} 60 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 800 0 0 {name=MC4P l=0.5u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 830 0 0 {name=l53 sig_type=std_logic lab=tp}
C {lab_pin.sym} 480 800 0 0 {name=l54 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 520 770 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 800 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {fixed top source, 80 uA} 560 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MC4N l=0.5u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 830 0 0 {name=l57 sig_type=std_logic lab=tn}
C {lab_pin.sym} 980 800 0 0 {name=l58 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1020 770 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 800 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {fixed top source, 80 uA} 1060 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=MC3P l=0.4u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 830 0 0 {name=l61 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1480 800 0 0 {name=l62 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 1520 770 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 800 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {CMFB-controlled top source, 50 uA at balance, 2.5x MC2; L 0.4u with MC2 (0.5u before) moves the common-mode loop's mirror pole up: 4 degrees more CMFB margin at the slow, hot, low-supply crossing with Cc at 0.86 pF} 1560 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 800 0 0 {name=MC3N l=0.4u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 830 0 0 {name=l65 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1980 800 0 0 {name=l66 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 2020 770 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 800 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {CMFB-controlled top source} 2060 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 800 0 0 {name=MKP l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 830 0 0 {name=l69 sig_type=std_logic lab=xp}
C {lab_pin.sym} 2480 800 0 0 {name=l70 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 2520 770 0 0 {name=l71 sig_type=std_logic lab=tp}
C {lab_pin.sym} 2520 800 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {top cascode, the first-stage gain needs cascodes on both sides of xp} 2560 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MKN l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l73 sig_type=std_logic lab=xn}
C {lab_pin.sym} -20 1200 0 0 {name=l74 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 20 1170 0 0 {name=l75 sig_type=std_logic lab=tn}
C {lab_pin.sym} 20 1200 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {top cascode} 60 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=MNK l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l77 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 480 1200 0 0 {name=l78 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 520 1230 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1200 0 0 {name=l80 sig_type=std_logic lab=vss}
T {feeds the top cascode bias, about 8 uA, 1:28 of the sink at its L} 560 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MPKD l=1u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 0 {name=l81 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 980 1200 0 0 {name=l82 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1020 1170 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1200 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {top cascode bias diode, leaves the top sources 0.05 V above saturation at slow} 1060 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MPC l=0.5u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1230 0 0 {name=l85 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 1480 1200 0 0 {name=l86 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1520 1170 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1200 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {feeds the CMFB reference replica, 20 uA} 1560 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MRC l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l89 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 1980 1200 0 0 {name=l90 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 2020 1230 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1200 0 0 {name=l92 sig_type=std_logic lab=vss}
T {CMFB reference, replica of MC1 at its balance current} 2060 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1200 0 0 {name=MC1 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1170 0 0 {name=l93 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 2480 1200 0 0 {name=l94 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 2520 1230 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 1200 0 0 {name=l96 sig_type=std_logic lab=vss}
T {CM control input, wide for gm so the output common mode stays within 20 mV at fast speed} 2560 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MC2 l=0.4u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l97 sig_type=std_logic lab=cmd}
C {lab_pin.sym} -20 1600 0 0 {name=l98 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 20 1570 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1600 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {CM mirror diode, turns the sign so the loop is negative; L 0.4u, as MC3P, keeps its pole high} 60 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1600 0 0 {name=MN2P l=1.2u w=15u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1570 0 0 {name=l101 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 1600 0 0 {name=l102 sig_type=std_logic lab=xp}
C {lab_pin.sym} 520 1630 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1600 0 0 {name=l104 sig_type=std_logic lab=vss}
T {output NMOS, 100 uA; W/L 12.5 raises its gate-source voltage, and so xp, above the fold sink and cascode saturation voltages at the fast hot corner (36/1.6u left the cascode in triode there); the smaller gate at xp gives the phase margin that lets Cc shrink; 12/1.2u lifted xp so far at slow and hot that the top cascode lost its headroom} 560 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1600 0 0 {name=MP2AP l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1630 0 0 {name=l105 sig_type=std_logic lab=outp}
C {lab_pin.sym} 980 1600 0 0 {name=l106 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1020 1570 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1600 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {fixed output PMOS, 40 uA; L 1u for output resistance} 1060 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1600 0 0 {name=MN2N l=1.2u w=15u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 0 {name=l109 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1480 1600 0 0 {name=l110 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1520 1630 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1600 0 0 {name=l112 sig_type=std_logic lab=vss}
T {output NMOS, 100 uA, as MN2P} 1560 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1600 0 0 {name=MP2AN l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1630 0 0 {name=l113 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1980 1600 0 0 {name=l114 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2020 1570 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1600 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {fixed output PMOS, 40 uA} 2060 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1600 0 0 {name=MP2CP l=1u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1630 0 0 {name=l117 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2480 1600 0 0 {name=l118 sig_type=std_logic lab=gcp}
C {lab_pin.sym} 2520 1570 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 1600 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {class-AB PMOS, 60 uA quiescent; its gate follows xp through CABP and pushes while the output rises} 2560 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MP2CN l=1u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 0 {name=l121 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 2000 0 0 {name=l122 sig_type=std_logic lab=gcn}
C {lab_pin.sym} 20 1970 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2000 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {class-AB PMOS} 60 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 2000 0 0 {name=CABP model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1970 0 0 {name=l125 sig_type=std_logic lab=gcp}
C {lab_pin.sym} 500 2030 0 0 {name=l126 sig_type=std_logic lab=xp}
T {216 fF, about three times the class-AB gate} 560 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 2000 0 0 {name=CABN model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1970 0 0 {name=l127 sig_type=std_logic lab=gcn}
C {lab_pin.sym} 1000 2030 0 0 {name=l128 sig_type=std_logic lab=xn}
T {216 fF level shift} 1060 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2000 0 0 {name=MRFPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 0 {name=l129 sig_type=std_logic lab=gcp}
C {lab_pin.sym} 1480 2000 0 0 {name=l130 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1520 2030 0 0 {name=l131 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1520 2000 0 0 {name=l132 sig_type=std_logic lab=vss}
T {refresh in phase 1, when xp sits at its quiescent level} 1560 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2000 0 0 {name=MRFPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2030 0 0 {name=l133 sig_type=std_logic lab=gcp}
C {lab_pin.sym} 1980 2000 0 0 {name=l134 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 2020 1970 0 0 {name=l135 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 2020 2000 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {refresh} 2060 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 2000 0 0 {name=MRFNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1970 0 0 {name=l137 sig_type=std_logic lab=gcn}
C {lab_pin.sym} 2480 2000 0 0 {name=l138 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 2520 2030 0 0 {name=l139 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 2520 2000 0 0 {name=l140 sig_type=std_logic lab=vss}
T {refresh} 2560 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MRFNP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l141 sig_type=std_logic lab=gcn}
C {lab_pin.sym} -20 2400 0 0 {name=l142 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 20 2370 0 0 {name=l143 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 20 2400 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {refresh} 60 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 2400 0 0 {name=RHP w=0.5u l=50u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 2370 0 0 {name=l145 sig_type=std_logic lab=gcp}
C {lab_pin.sym} 500 2430 0 0 {name=l146 sig_type=std_logic lab=vbc}
T {150 kOhm DC path, stronger than the switch leakage; 45 ns against the refresh} 560 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 2400 0 0 {name=RHN w=0.5u l=50u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 2370 0 0 {name=l147 sig_type=std_logic lab=gcn}
C {lab_pin.sym} 1000 2430 0 0 {name=l148 sig_type=std_logic lab=vbc}
T {150 kOhm DC path} 1060 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2400 0 0 {name=MBC l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2430 0 0 {name=l149 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1480 2400 0 0 {name=l150 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1520 2370 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 2400 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {class-AB gate level, own diode so the refresh charge stays off ibias} 1560 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2400 0 0 {name=MNBC l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l153 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1980 2400 0 0 {name=l154 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2020 2430 0 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 2400 0 0 {name=l156 sig_type=std_logic lab=vss}
T {feeds the class-AB diode, about 8 uA, 1:28 of the sink at its L} 2060 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 2400 0 0 {name=CBC model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 2500 2370 0 0 {name=l157 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 2500 2430 0 0 {name=l158 sig_type=std_logic lab=vdd}
T {300 fF holds vbc against the refresh charge} 2560 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2800 0 0 {name=CCP model=cap_cmim w=31u l=31u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2770 0 0 {name=l159 sig_type=std_logic lab=rcp}
C {lab_pin.sym} 0 2830 0 0 {name=l160 sig_type=std_logic lab=outp}
T {Cc = 1.43 pF into the fold node (indirect compensation): no right-half-plane zero, so no nulling device; 0.86 pF left the drawn core's loop at 52 to 57 degrees, and 1.43 pF keeps 73 degrees extracted with the four levels met at slow_cold} 60 2710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 2800 0 0 {name=CCN model=cap_cmim w=31u l=31u m=1 spiceprefix=X}
C {lab_pin.sym} 500 2770 0 0 {name=l161 sig_type=std_logic lab=rcn}
C {lab_pin.sym} 500 2830 0 0 {name=l162 sig_type=std_logic lab=outn}
T {Cc = 1.43 pF into the fold node} 560 2710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 2800 0 0 {name=RCP w=2u l=3.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 2770 0 0 {name=l163 sig_type=std_logic lab=rcp}
C {lab_pin.sym} 1000 2830 0 0 {name=l164 sig_type=std_logic lab=fp}
T {about 450 Ohm in series with Cc: a zero near 340 MHz gives the fast corner its phase margin} 1060 2710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 2800 0 0 {name=RCN w=2u l=3.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 2770 0 0 {name=l167 sig_type=std_logic lab=rcn}
C {lab_pin.sym} 1500 2830 0 0 {name=l168 sig_type=std_logic lab=fn}
T {series resistor of CCN} 1560 2710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 3200 0 0 {name=CREF model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 500 3170 0 0 {name=l183 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 500 3230 0 0 {name=l184 sig_type=std_logic lab=vss}
T {200 fF holds vcmref against the CMFB charge kicks} 560 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3200 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3230 0 0 {name=l185 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 980 3200 0 0 {name=l186 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1020 3170 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 3200 0 0 {name=l188 sig_type=std_logic lab=vdd}
T {pd inverter} 1060 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3200 0 0 {name=MI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3170 0 0 {name=l189 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1480 3200 0 0 {name=l190 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1520 3230 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 3200 0 0 {name=l192 sig_type=std_logic lab=vss}
T {pd inverter} 1560 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3200 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 3230 0 0 {name=l193 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1980 3200 0 0 {name=l194 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2020 3170 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 3200 0 0 {name=l196 sig_type=std_logic lab=vdd}
T {pd: PMOS gates to vdd} 2060 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 3200 0 0 {name=MS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 3230 0 0 {name=l197 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 2480 3200 0 0 {name=l198 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2520 3170 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 3200 0 0 {name=l200 sig_type=std_logic lab=vdd}
T {pd} 2560 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MS16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3630 0 0 {name=l201 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} -20 3600 0 0 {name=l202 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 3570 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3600 0 0 {name=l204 sig_type=std_logic lab=vdd}
T {pd} 60 3510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3600 0 0 {name=MS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 3630 0 0 {name=l205 sig_type=std_logic lab=gcp}
C {lab_pin.sym} 480 3600 0 0 {name=l206 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 520 3570 0 0 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 3600 0 0 {name=l208 sig_type=std_logic lab=vdd}
T {pd} 560 3510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3600 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3630 0 0 {name=l209 sig_type=std_logic lab=gcn}
C {lab_pin.sym} 980 3600 0 0 {name=l210 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1020 3570 0 0 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 3600 0 0 {name=l212 sig_type=std_logic lab=vdd}
T {pd} 1060 3510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3600 0 0 {name=MS12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3630 0 0 {name=l213 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1480 3600 0 0 {name=l214 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1520 3570 0 0 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 3600 0 0 {name=l216 sig_type=std_logic lab=vdd}
T {pd} 1560 3510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3600 0 0 {name=MS5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3570 0 0 {name=l217 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1980 3600 0 0 {name=l218 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2020 3630 0 0 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 3600 0 0 {name=l220 sig_type=std_logic lab=vss}
T {pd: NMOS gates to vss} 2060 3510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 3600 0 0 {name=MS14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 3570 0 0 {name=l221 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2480 3600 0 0 {name=l222 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2520 3630 0 0 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 3600 0 0 {name=l224 sig_type=std_logic lab=vss}
T {pd} 2560 3510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4000 0 0 {name=MS6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3970 0 0 {name=l225 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} -20 4000 0 0 {name=l226 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 4030 0 0 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 4000 0 0 {name=l228 sig_type=std_logic lab=vss}
T {pd} 60 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4000 0 0 {name=MS8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3970 0 0 {name=l233 sig_type=std_logic lab=xp}
C {lab_pin.sym} 980 4000 0 0 {name=l234 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1020 4030 0 0 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 4000 0 0 {name=l236 sig_type=std_logic lab=vss}
T {pd} 1060 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 4000 0 0 {name=MS9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3970 0 0 {name=l237 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1480 4000 0 0 {name=l238 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1520 4030 0 0 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 4000 0 0 {name=l240 sig_type=std_logic lab=vss}
T {pd} 1560 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 4000 0 0 {name=MS10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3970 0 0 {name=l241 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1980 4000 0 0 {name=l242 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2020 4030 0 0 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 4000 0 0 {name=l244 sig_type=std_logic lab=vss}
T {pd: keeps the fold node and the Cc plate from floating} 2060 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 4000 0 0 {name=MS11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 3970 0 0 {name=l245 sig_type=std_logic lab=fn}
C {lab_pin.sym} 2480 4000 0 0 {name=l246 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2520 4030 0 0 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 4000 0 0 {name=l248 sig_type=std_logic lab=vss}
T {pd} 2560 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 4400 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 4370 0 0 {name=l249 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 4430 0 0 {name=l250 sig_type=std_logic lab=vss}
T {wire estimate, summing node} 60 4310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 4400 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 4370 0 0 {name=l251 sig_type=std_logic lab=inn}
C {lab_pin.sym} 500 4430 0 0 {name=l252 sig_type=std_logic lab=vss}
T {wire estimate, summing node} 560 4310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 4400 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 4370 0 0 {name=l253 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1000 4430 0 0 {name=l254 sig_type=std_logic lab=vss}
T {wire estimate, local} 1060 4310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 4400 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 4370 0 0 {name=l255 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1500 4430 0 0 {name=l256 sig_type=std_logic lab=vss}
T {wire estimate, local} 1560 4310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 4400 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2000 4370 0 0 {name=l257 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2000 4430 0 0 {name=l258 sig_type=std_logic lab=vss}
T {wire estimate, output crosses the core} 2060 4310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 4400 0 0 {name=CW6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2500 4370 0 0 {name=l259 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2500 4430 0 0 {name=l260 sig_type=std_logic lab=vss}
T {wire estimate, output crosses the core} 2560 4310 0 0 0.2 0.2 {}

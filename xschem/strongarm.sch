v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator} -300 -480 0 0 0.4 0.4 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=inn}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=thp}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=thn}
C {ipin.sym} -300 -160 0 0 {name=p7 lab=clk}
C {opin.sym} -300 -120 0 0 {name=p8 lab=q}
C {opin.sym} -300 -80 0 0 {name=p9 lab=qb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MT
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l10 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l12 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 0 0 1 {name=l13 sig_type=std_logic lab=vss}
T {tail switch, wide so the tail falls in well under 100 ps} 90 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MIP
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -30 0 1 {name=l14 sig_type=std_logic lab=dp}
C {lab_pin.sym} 440 30 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 400 0 0 0 {name=l16 sig_type=std_logic lab=inp}
C {lab_pin.sym} 440 0 0 1 {name=l17 sig_type=std_logic lab=vss}
T {input pair, 2 um2 each so the four-device offset stays near 6 mV sigma} 510 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MTN
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 -30 0 1 {name=l18 sig_type=std_logic lab=dp}
C {lab_pin.sym} 860 30 0 1 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=thn}
C {lab_pin.sym} 860 0 0 1 {name=l21 sig_type=std_logic lab=vss}
T {threshold pair, same size as the input pair so the flip point sits at thp - thn} 930 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MIN
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -30 0 1 {name=l22 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1280 30 0 1 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1240 0 0 0 {name=l24 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1280 0 0 1 {name=l25 sig_type=std_logic lab=vss}
T {input pair, matched to MIP} 1350 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MTP
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 -30 0 1 {name=l26 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1700 30 0 1 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1660 0 0 0 {name=l28 sig_type=std_logic lab=thp}
C {lab_pin.sym} 1700 0 0 1 {name=l29 sig_type=std_logic lab=vss}
T {threshold pair, matched to MTN} 1770 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MLNP
l=0.2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -30 0 1 {name=l30 sig_type=std_logic lab=op}
C {lab_pin.sym} 2120 30 0 1 {name=l31 sig_type=std_logic lab=dp}
C {lab_pin.sym} 2080 0 0 0 {name=l32 sig_type=std_logic lab=on}
C {lab_pin.sym} 2120 0 0 1 {name=l33 sig_type=std_logic lab=vss}
T {latch nmos, long enough that its offset divided by the input gain stays small} 2190 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MLNN
l=0.2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 1 {name=l34 sig_type=std_logic lab=on}
C {lab_pin.sym} 20 290 0 1 {name=l35 sig_type=std_logic lab=dn}
C {lab_pin.sym} -20 260 0 0 {name=l36 sig_type=std_logic lab=op}
C {lab_pin.sym} 20 260 0 1 {name=l37 sig_type=std_logic lab=vss}
T {latch nmos, matched to MLNP} 90 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 260 0 0 {name=MLPP
l=0.2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 230 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 290 0 1 {name=l39 sig_type=std_logic lab=op}
C {lab_pin.sym} 400 260 0 0 {name=l40 sig_type=std_logic lab=on}
C {lab_pin.sym} 440 260 0 1 {name=l41 sig_type=std_logic lab=vdd}
T {latch pmos, regeneration and restore of the losing side} 510 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=MLPN
l=0.2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 230 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 290 0 1 {name=l43 sig_type=std_logic lab=on}
C {lab_pin.sym} 820 260 0 0 {name=l44 sig_type=std_logic lab=op}
C {lab_pin.sym} 860 260 0 1 {name=l45 sig_type=std_logic lab=vdd}
T {latch pmos, matched to MLPP} 930 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=MRO1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 230 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 290 0 1 {name=l47 sig_type=std_logic lab=op}
C {lab_pin.sym} 1240 260 0 0 {name=l48 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1280 260 0 1 {name=l49 sig_type=std_logic lab=vdd}
T {reset of the latch output, minimum length for speed} 1350 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 260 0 0 {name=MRO2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 230 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 290 0 1 {name=l51 sig_type=std_logic lab=on}
C {lab_pin.sym} 1660 260 0 0 {name=l52 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1700 260 0 1 {name=l53 sig_type=std_logic lab=vdd}
T {reset of the latch output} 1770 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=MRD1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 230 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 290 0 1 {name=l55 sig_type=std_logic lab=dp}
C {lab_pin.sym} 2080 260 0 0 {name=l56 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2120 260 0 1 {name=l57 sig_type=std_logic lab=vdd}
T {reset of the pair drain so no charge from the last decision remains} 2190 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MRD2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 490 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 550 0 1 {name=l59 sig_type=std_logic lab=dn}
C {lab_pin.sym} -20 520 0 0 {name=l60 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 520 0 1 {name=l61 sig_type=std_logic lab=vdd}
T {reset of the pair drain} 90 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 520 0 0 {name=MIVPP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 490 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 550 0 1 {name=l63 sig_type=std_logic lab=sp}
C {lab_pin.sym} 400 520 0 0 {name=l64 sig_type=std_logic lab=op}
C {lab_pin.sym} 440 520 0 1 {name=l65 sig_type=std_logic lab=vdd}
T {buffers op, equal load on op and on in every state} 510 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=MIVPN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 490 0 1 {name=l66 sig_type=std_logic lab=sp}
C {lab_pin.sym} 860 550 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 520 0 0 {name=l68 sig_type=std_logic lab=op}
C {lab_pin.sym} 860 520 0 1 {name=l69 sig_type=std_logic lab=vss}
T {buffer nmos} 930 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 520 0 0 {name=MIVNP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 490 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 550 0 1 {name=l71 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1240 520 0 0 {name=l72 sig_type=std_logic lab=on}
C {lab_pin.sym} 1280 520 0 1 {name=l73 sig_type=std_logic lab=vdd}
T {buffers on, matched to MIVPP} 1350 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 520 0 0 {name=MIVNN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 490 0 1 {name=l74 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1700 550 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 520 0 0 {name=l76 sig_type=std_logic lab=on}
C {lab_pin.sym} 1700 520 0 1 {name=l77 sig_type=std_logic lab=vss}
T {buffer nmos} 1770 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 520 0 0 {name=MSPQ1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 490 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 550 0 1 {name=l79 sig_type=std_logic lab=xq}
C {lab_pin.sym} 2080 520 0 0 {name=l80 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2120 520 0 1 {name=l81 sig_type=std_logic lab=vdd}
T {NOR pull-up, series pair at twice the inverter width} 2190 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MSPQ2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 750 0 1 {name=l82 sig_type=std_logic lab=xq}
C {lab_pin.sym} 20 810 0 1 {name=l83 sig_type=std_logic lab=qi}
C {lab_pin.sym} -20 780 0 0 {name=l84 sig_type=std_logic lab=qbi}
C {lab_pin.sym} 20 780 0 1 {name=l85 sig_type=std_logic lab=vdd}
T {NOR pull-up on the feedback input} 90 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 780 0 0 {name=MSNQ1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 750 0 1 {name=l86 sig_type=std_logic lab=qi}
C {lab_pin.sym} 440 810 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 780 0 0 {name=l88 sig_type=std_logic lab=sn}
C {lab_pin.sym} 440 780 0 1 {name=l89 sig_type=std_logic lab=vss}
T {NOR pull-down} 510 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 780 0 0 {name=MSNQ2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 750 0 1 {name=l90 sig_type=std_logic lab=qi}
C {lab_pin.sym} 860 810 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 780 0 0 {name=l92 sig_type=std_logic lab=qbi}
C {lab_pin.sym} 860 780 0 1 {name=l93 sig_type=std_logic lab=vss}
T {NOR pull-down on the feedback input} 930 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 780 0 0 {name=MSPB1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 750 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 810 0 1 {name=l95 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1240 780 0 0 {name=l96 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1280 780 0 1 {name=l97 sig_type=std_logic lab=vdd}
T {NOR pull-up, series pair at twice the inverter width} 1350 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 780 0 0 {name=MSPB2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 750 0 1 {name=l98 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1700 810 0 1 {name=l99 sig_type=std_logic lab=qbi}
C {lab_pin.sym} 1660 780 0 0 {name=l100 sig_type=std_logic lab=qi}
C {lab_pin.sym} 1700 780 0 1 {name=l101 sig_type=std_logic lab=vdd}
T {NOR pull-up on the feedback input} 1770 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 780 0 0 {name=MSNB1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 750 0 1 {name=l102 sig_type=std_logic lab=qbi}
C {lab_pin.sym} 2120 810 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 780 0 0 {name=l104 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2120 780 0 1 {name=l105 sig_type=std_logic lab=vss}
T {NOR pull-down} 2190 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MSNB2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1010 0 1 {name=l106 sig_type=std_logic lab=qbi}
C {lab_pin.sym} 20 1070 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1040 0 0 {name=l108 sig_type=std_logic lab=qi}
C {lab_pin.sym} 20 1040 0 1 {name=l109 sig_type=std_logic lab=vss}
T {NOR pull-down on the feedback input} 90 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1040 0 0 {name=MBQP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 1010 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1070 0 1 {name=l111 sig_type=std_logic lab=q}
C {lab_pin.sym} 400 1040 0 0 {name=l112 sig_type=std_logic lab=qbi}
C {lab_pin.sym} 440 1040 0 1 {name=l113 sig_type=std_logic lab=vdd}
T {output buffer for the DAC switch logic and wire, about 30 fF} 510 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1040 0 0 {name=MBQN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 1010 0 1 {name=l114 sig_type=std_logic lab=q}
C {lab_pin.sym} 860 1070 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1040 0 0 {name=l116 sig_type=std_logic lab=qbi}
C {lab_pin.sym} 860 1040 0 1 {name=l117 sig_type=std_logic lab=vss}
T {output buffer nmos} 930 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1040 0 0 {name=MBQBP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 1010 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1070 0 1 {name=l119 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1240 1040 0 0 {name=l120 sig_type=std_logic lab=qi}
C {lab_pin.sym} 1280 1040 0 1 {name=l121 sig_type=std_logic lab=vdd}
T {complement buffer, same load as q} 1350 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1040 0 0 {name=MBQBN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 1010 0 1 {name=l122 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1700 1070 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1040 0 0 {name=l124 sig_type=std_logic lab=qi}
C {lab_pin.sym} 1700 1040 0 1 {name=l125 sig_type=std_logic lab=vss}
T {complement buffer nmos} 1770 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1040 0 0 {name=CWQ
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 2100 1010 0 1 {name=l126 sig_type=std_logic lab=q}
C {lab_pin.sym} 2100 1070 0 1 {name=l127 sig_type=std_logic lab=vss}
T {wire estimate, q runs to the DAC switch logic} 2190 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=CWQB
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 0 1270 0 1 {name=l128 sig_type=std_logic lab=qb}
C {lab_pin.sym} 0 1330 0 1 {name=l129 sig_type=std_logic lab=vss}
T {wire estimate, qb runs to the DAC switch logic} 90 1240 0 0 0.2 0.2 {}

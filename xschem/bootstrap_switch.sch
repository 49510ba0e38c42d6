v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Bootstrapped sampling switch} -300 -480 0 0 0.4 0.4 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=in}
C {opin.sym} -300 -280 0 0 {name=p4 lab=out}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MINP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 0 0 1 {name=l9 sig_type=std_logic lab=vdd}
T {local inverter for the complement of en} 90 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MINN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -30 0 1 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} 440 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 0 0 0 {name=l12 sig_type=std_logic lab=en}
C {lab_pin.sym} 440 0 0 1 {name=l13 sig_type=std_logic lab=vss}
T {local inverter nmos} 510 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MSW
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 -30 0 1 {name=l14 sig_type=std_logic lab=in}
C {lab_pin.sym} 860 30 0 1 {name=l15 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 0 0 0 {name=l16 sig_type=std_logic lab=gate}
C {lab_pin.sym} 860 0 0 1 {name=l17 sig_type=std_logic lab=vss}
T {sampling switch, 1 pF of bank A settles to 0.001 mV within 49 ns at slow_cold} 930 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MFOL
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -30 0 1 {name=l18 sig_type=std_logic lab=in}
C {lab_pin.sym} 1280 30 0 1 {name=l19 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1240 0 0 0 {name=l20 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1280 0 0 1 {name=l21 sig_type=std_logic lab=vss}
T {lifts the capacitor bottom to the input while tracking} 1350 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=CBOOT
model=cap_cmim
w=16u
l=16u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1680 -30 0 1 {name=l22 sig_type=std_logic lab=ct}
C {lab_pin.sym} 1680 30 0 1 {name=l23 sig_type=std_logic lab=cb}
T {385 fF against about 30 fF on the gate node, the gate reaches in + 0.93 vdd} 1770 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPRE
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -30 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 30 0 1 {name=l25 sig_type=std_logic lab=ct}
C {lab_pin.sym} 2080 0 0 0 {name=l26 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2120 0 0 1 {name=l27 sig_type=std_logic lab=ct}
T {precharges the capacitor top to vdd, turned off by the boosted gate, well tied to ct} 2190 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MCB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 1 {name=l28 sig_type=std_logic lab=cb}
C {lab_pin.sym} 20 290 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 260 0 0 {name=l30 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 260 0 1 {name=l31 sig_type=std_logic lab=vss}
T {pulls the capacitor bottom down first at turn-off, so the gate falls with it and MPROT sees less drain-source voltage} 90 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 260 0 0 {name=MTOP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 230 0 1 {name=l32 sig_type=std_logic lab=ct}
C {lab_pin.sym} 440 290 0 1 {name=l33 sig_type=std_logic lab=gate}
C {lab_pin.sym} 400 260 0 0 {name=l34 sig_type=std_logic lab=xg}
C {lab_pin.sym} 440 260 0 1 {name=l35 sig_type=std_logic lab=ct}
T {connects the capacitor top to the switch gate, well tied to ct} 510 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=MXUP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 230 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 290 0 1 {name=l37 sig_type=std_logic lab=xg}
C {lab_pin.sym} 820 260 0 0 {name=l38 sig_type=std_logic lab=en}
C {lab_pin.sym} 860 260 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {holds MTOP off while en is low} 930 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 260 0 0 {name=MXON
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 230 0 1 {name=l40 sig_type=std_logic lab=xg}
C {lab_pin.sym} 1280 290 0 1 {name=l41 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1240 260 0 0 {name=l42 sig_type=std_logic lab=en}
C {lab_pin.sym} 1280 260 0 1 {name=l43 sig_type=std_logic lab=vss}
T {starts MTOP when en rises} 1350 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 260 0 0 {name=MXHOLD
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 230 0 1 {name=l44 sig_type=std_logic lab=xg}
C {lab_pin.sym} 1700 290 0 1 {name=l45 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1660 260 0 0 {name=l46 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1700 260 0 1 {name=l47 sig_type=std_logic lab=vss}
T {keeps the MTOP gate at the capacitor bottom above vdd - vt, so its gate-source stays at vdd} 1770 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=MPROT
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 230 0 1 {name=l48 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2120 290 0 1 {name=l49 sig_type=std_logic lab=mid}
C {lab_pin.sym} 2080 260 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 260 0 1 {name=l51 sig_type=std_logic lab=vss}
T {keeps the boosted gate voltage off MOFF} 2190 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MOFF
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 490 0 1 {name=l52 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 550 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 520 0 0 {name=l54 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 520 0 1 {name=l55 sig_type=std_logic lab=vss}
T {discharges the switch gate while en is low, weaker than MCB} 90 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 520 0 0 {name=CWOUT
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 420 490 0 1 {name=l56 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 550 0 1 {name=l57 sig_type=std_logic lab=vss}
T {wire estimate, out runs to the bank A bottom-plate switches} 510 460 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -400 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 -400 0 0 {name=p3 lab=outp}
C {iopin.sym} 200 -400 0 0 {name=p4 lab=outn}
C {iopin.sym} 400 -400 0 0 {name=p5 lab=vcm}
C {ipin.sym} 600 -400 0 0 {name=p6 lab=ph1}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=ph1b}
C {ipin.sym} -200 -360 0 0 {name=p8 lab=load_b}
T {Point-cycle load: in a calibration point cycle the sampling bank holds C1 alone, so each output takes a capacitor of C2's size through a gate like C2's, reset to vcm in phase 1} -400 -520 0 0 0.4 0.4 {}
T {Gate PMOS wells sit on the load plate, as in the switch matrix, so the gates conduct at mid-rail at the slow, cold corner} -400 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNi_load l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=load_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=load_b}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {NMOS drive of the load gates, as a matrix drive} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MPi_load l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l5 sig_type=std_logic lab=load_n}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=load_b}
C {lab_pin.sym} 440 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNloadp l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l9 sig_type=std_logic lab=loadp}
C {lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=load_n}
C {lab_pin.sym} 20 430 0 0 {name=l11 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 400 0 0 {name=l12 sig_type=std_logic lab=vss}
T {load gate: C2's sampling gate, 4u / 8u} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 400 0 0 {name=MPloadp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 430 0 0 {name=l13 sig_type=std_logic lab=loadp}
C {lab_pin.sym} 400 400 0 0 {name=l14 sig_type=std_logic lab=load_b}
C {lab_pin.sym} 440 370 0 0 {name=l15 sig_type=std_logic lab=outp}
C {lab_pin.sym} 440 400 0 0 {name=l16 sig_type=std_logic lab=loadp}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=MNrstp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 0 {name=l17 sig_type=std_logic lab=loadp}
C {lab_pin.sym} 820 400 0 0 {name=l18 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 860 430 0 0 {name=l19 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 860 400 0 0 {name=l20 sig_type=std_logic lab=vss}
T {reset to vcm in phase 1, 25 ns for 0.5 pF} 900 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 400 0 0 {name=MPrstp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 430 0 0 {name=l21 sig_type=std_logic lab=loadp}
C {lab_pin.sym} 1240 400 0 0 {name=l22 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 1280 370 0 0 {name=l23 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1280 400 0 0 {name=l24 sig_type=std_logic lab=loadp}
C {sg13g2_pr/cap_cmim.sym} 1680 400 0 0 {name=CLp model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 370 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 430 0 0 {name=l26 sig_type=std_logic lab=loadp}
T {C2's 500 fF as one plate: 18.2 um square with its sidewall term, bottom plate on the output side as C2's} 1740 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNloadn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l27 sig_type=std_logic lab=loadn}
C {lab_pin.sym} -20 800 0 0 {name=l28 sig_type=std_logic lab=load_n}
C {lab_pin.sym} 20 830 0 0 {name=l29 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 800 0 0 {name=l30 sig_type=std_logic lab=vss}
T {load gate: C2's sampling gate, 4u / 8u} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 800 0 0 {name=MPloadn l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 830 0 0 {name=l31 sig_type=std_logic lab=loadn}
C {lab_pin.sym} 400 800 0 0 {name=l32 sig_type=std_logic lab=load_b}
C {lab_pin.sym} 440 770 0 0 {name=l33 sig_type=std_logic lab=outn}
C {lab_pin.sym} 440 800 0 0 {name=l34 sig_type=std_logic lab=loadn}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 800 0 0 {name=MNrstn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 770 0 0 {name=l35 sig_type=std_logic lab=loadn}
C {lab_pin.sym} 820 800 0 0 {name=l36 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 860 830 0 0 {name=l37 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 860 800 0 0 {name=l38 sig_type=std_logic lab=vss}
T {reset to vcm in phase 1, 25 ns for 0.5 pF} 900 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 800 0 0 {name=MPrstn l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 830 0 0 {name=l39 sig_type=std_logic lab=loadn}
C {lab_pin.sym} 1240 800 0 0 {name=l40 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 1280 770 0 0 {name=l41 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1280 800 0 0 {name=l42 sig_type=std_logic lab=loadn}
C {sg13g2_pr/cap_cmim.sym} 1680 800 0 0 {name=CLn model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 770 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 830 0 0 {name=l44 sig_type=std_logic lab=loadn}
T {C2's 500 fF as one plate: 18.2 um square with its sidewall term, bottom plate on the output side as C2's} 1740 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 400 0 0 {name=Cwloadp model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 370 0 0 {name=l100 sig_type=std_logic lab=loadp}
C {lab_pin.sym} 2100 430 0 0 {name=l101 sig_type=std_logic lab=vss}
T {load plate wire estimate, as C2's bus} 2160 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 800 0 0 {name=Cwloadn model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 770 0 0 {name=l102 sig_type=std_logic lab=loadn}
C {lab_pin.sym} 2100 830 0 0 {name=l103 sig_type=std_logic lab=vss}
T {load plate wire estimate, as C2's bus} 2160 840 0 0 0.2 0.2 {}

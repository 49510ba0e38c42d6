v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Reference ladder} -300 -480 0 0 0.4 0.4 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vss}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=refp}
C {iopin.sym} -300 -320 0 0 {name=p3 lab=refn}
C {opin.sym} -300 -280 0 0 {name=p4 lab=vtp}
C {opin.sym} -300 -240 0 0 {name=p5 lab=vcm}
C {opin.sym} -300 -200 0 0 {name=p6 lab=vtn}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RU0
w=1u
l=3.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -30 0 1 {name=l7 sig_type=std_logic lab=refp}
C {lab_pin.sym} 0 30 0 1 {name=l8 sig_type=std_logic lab=ru1}
T {unit of 1 kohm, eight units draw 37.5 uA from the bench, 1 um width keeps the threshold error from mismatch under 1 mV} 90 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=RU1
w=1u
l=3.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=ru1}
C {lab_pin.sym} 420 30 0 1 {name=l10 sig_type=std_logic lab=ru2}
T {unit of 1 kohm, eight units draw 37.5 uA from the bench, 1 um width keeps the threshold error from mismatch under 1 mV} 510 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=RU2
w=1u
l=3.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 840 -30 0 1 {name=l11 sig_type=std_logic lab=ru2}
C {lab_pin.sym} 840 30 0 1 {name=l12 sig_type=std_logic lab=vtp}
T {unit of 1 kohm, eight units draw 37.5 uA from the bench, 1 um width keeps the threshold error from mismatch under 1 mV} 930 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=RU3
w=1u
l=3.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1260 -30 0 1 {name=l13 sig_type=std_logic lab=vtp}
C {lab_pin.sym} 1260 30 0 1 {name=l14 sig_type=std_logic lab=vcm}
T {unit of 1 kohm, eight units draw 37.5 uA from the bench, 1 um width keeps the threshold error from mismatch under 1 mV} 1350 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=RU4
w=1u
l=3.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1680 -30 0 1 {name=l15 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1680 30 0 1 {name=l16 sig_type=std_logic lab=vtn}
T {unit of 1 kohm, eight units draw 37.5 uA from the bench, 1 um width keeps the threshold error from mismatch under 1 mV} 1770 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=RU5
w=1u
l=3.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2100 -30 0 1 {name=l17 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 2100 30 0 1 {name=l18 sig_type=std_logic lab=rl2}
T {unit of 1 kohm, eight units draw 37.5 uA from the bench, 1 um width keeps the threshold error from mismatch under 1 mV} 2190 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RU6
w=1u
l=3.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 230 0 1 {name=l19 sig_type=std_logic lab=rl2}
C {lab_pin.sym} 0 290 0 1 {name=l20 sig_type=std_logic lab=rl1}
T {unit of 1 kohm, eight units draw 37.5 uA from the bench, 1 um width keeps the threshold error from mismatch under 1 mV} 90 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 260 0 0 {name=RU7
w=1u
l=3.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 420 230 0 1 {name=l21 sig_type=std_logic lab=rl1}
C {lab_pin.sym} 420 290 0 1 {name=l22 sig_type=std_logic lab=refn}
T {unit of 1 kohm, eight units draw 37.5 uA from the bench, 1 um width keeps the threshold error from mismatch under 1 mV} 510 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 260 0 0 {name=CVCM
model=cap_cmim
w=30u
l=30u
m=6
spiceprefix=X
}
C {lab_pin.sym} 840 230 0 1 {name=l23 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 840 290 0 1 {name=l24 sig_type=std_logic lab=vss}
T {8 pF on vcm, the DAC dumps 500 fF per side on it each cycle} 930 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 260 0 0 {name=CVTP
model=cap_cmim
w=30u
l=30u
m=2
spiceprefix=X
}
C {lab_pin.sym} 1260 230 0 1 {name=l25 sig_type=std_logic lab=vtp}
C {lab_pin.sym} 1260 290 0 1 {name=l26 sig_type=std_logic lab=vss}
T {2.7 pF holds vtp against comparator kickback, 5 ns time constant} 1350 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 260 0 0 {name=CVTN
model=cap_cmim
w=30u
l=30u
m=2
spiceprefix=X
}
C {lab_pin.sym} 1680 230 0 1 {name=l27 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 1680 290 0 1 {name=l28 sig_type=std_logic lab=vss}
T {2.7 pF holds vtn against comparator kickback} 1770 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 260 0 0 {name=CWVCM
model=cparasitic
C=30f
spiceprefix=X
}
C {lab_pin.sym} 2100 230 0 1 {name=l29 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2100 290 0 1 {name=l30 sig_type=std_logic lab=vss}
T {wire estimate, vcm crosses the stage to the DAC and CMFB} 2190 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 520 0 0 {name=CWVTP
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 0 490 0 1 {name=l31 sig_type=std_logic lab=vtp}
C {lab_pin.sym} 0 550 0 1 {name=l32 sig_type=std_logic lab=vss}
T {wire estimate, vtp runs to both comparators} 90 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 520 0 0 {name=CWVTN
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 420 490 0 1 {name=l33 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 420 550 0 1 {name=l34 sig_type=std_logic lab=vss}
T {wire estimate, vtn runs to both comparators} 510 460 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -900 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -840 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 -840 0 0 {name=p4 lab=w0}
C {ipin.sym} 0 -840 0 0 {name=p5 lab=w1}
C {ipin.sym} 200 -840 0 0 {name=p6 lab=w2}
C {ipin.sym} 400 -840 0 0 {name=p7 lab=w3}
C {ipin.sym} 600 -840 0 0 {name=p8 lab=w4}
C {ipin.sym} 800 -840 0 0 {name=p9 lab=w5}
C {ipin.sym} 1000 -840 0 0 {name=p10 lab=w6}
C {ipin.sym} -400 -800 0 0 {name=p11 lab=w7}
C {ipin.sym} -200 -800 0 0 {name=p12 lab=w8}
C {ipin.sym} 0 -800 0 0 {name=p13 lab=w9}
C {ipin.sym} 200 -800 0 0 {name=p14 lab=w10}
C {ipin.sym} 400 -800 0 0 {name=p15 lab=w11}
C {ipin.sym} 600 -800 0 0 {name=p16 lab=hi}
C {ipin.sym} 800 -800 0 0 {name=p17 lab=lo}
C {opin.sym} -400 -700 0 0 {name=p18 lab=top_a}
C {opin.sym} -200 -700 0 0 {name=p19 lab=sum_a}
C {opin.sym} 0 -700 0 0 {name=p20 lab=b1out_a}
C {opin.sym} 200 -700 0 0 {name=p21 lab=b2out_a}
C {opin.sym} 400 -700 0 0 {name=p22 lab=b1pos_a}
C {opin.sym} 600 -700 0 0 {name=p23 lab=b1neg_a}
C {opin.sym} 800 -700 0 0 {name=p24 lab=b1mid_a}
C {opin.sym} 1000 -700 0 0 {name=p25 lab=b2pos_a}
C {opin.sym} -400 -660 0 0 {name=p26 lab=b2neg_a}
C {opin.sym} -200 -660 0 0 {name=p27 lab=b2mid_a}
C {opin.sym} 0 -660 0 0 {name=p28 lab=top_b}
C {opin.sym} 200 -660 0 0 {name=p29 lab=sum_b}
C {opin.sym} 400 -660 0 0 {name=p30 lab=b1out_b}
C {opin.sym} 600 -660 0 0 {name=p31 lab=b2out_b}
C {opin.sym} 800 -660 0 0 {name=p32 lab=b1pos_b}
C {opin.sym} 1000 -660 0 0 {name=p33 lab=b1neg_b}
C {opin.sym} -400 -620 0 0 {name=p34 lab=b1mid_b}
C {opin.sym} -200 -620 0 0 {name=p35 lab=b2pos_b}
C {opin.sym} 0 -620 0 0 {name=p36 lab=b2neg_b}
C {opin.sym} 200 -620 0 0 {name=p37 lab=b2mid_b}
C {opin.sym} 400 -620 0 0 {name=p38 lab=bin_a}
C {opin.sym} 600 -620 0 0 {name=p39 lab=rst}
C {opin.sym} 800 -620 0 0 {name=p40 lab=boot_en}
C {opin.sym} 1000 -620 0 0 {name=p41 lab=strobe}
C {opin.sym} -400 -580 0 0 {name=p42 lab=selvin}
C {opin.sym} -200 -580 0 0 {name=p43 lab=selvinb}
C {opin.sym} 0 -580 0 0 {name=p44 lab=ph1}
C {opin.sym} 200 -580 0 0 {name=p45 lab=ph1b}
C {opin.sym} 400 -580 0 0 {name=p46 lab=ph2}
C {opin.sym} 600 -580 0 0 {name=p47 lab=ph2b}
T {Kit standard cells. ph2e falls one gate after the rising clock edge and opens the sampling top plates.} -400 -1060 0 0 0.4 0.4 {}
T {ph2 follows ph2e by a buffer so bottom plates open later, the strobe follows the edge by a delay cell, and ph1 waits for ph2 through another.} -400 -1020 0 0 0.3 0.3 {}
T {The control word is latched while ph1 is high, so a new word acts after the strobe and holds through ph2.} -400 -980 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 0 0 0 0 {name=xck VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l48 sig_type=std_logic lab=clk}
C {lab_pin.sym} 40 0 0 0 {name=l49 sig_type=std_logic lab=ck}
T {clock input buffer} 60 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 420 0 0 0 {name=xckn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 380 0 0 0 {name=l50 sig_type=std_logic lab=ck}
C {lab_pin.sym} 460 0 0 0 {name=l51 sig_type=std_logic lab=ckn}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 840 0 0 0 {name=xph2e VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 780 -20 0 0 {name=l52 sig_type=std_logic lab=ck}
C {lab_pin.sym} 780 20 0 0 {name=l53 sig_type=std_logic lab=ph1d}
C {lab_pin.sym} 900 0 0 0 {name=l54 sig_type=std_logic lab=ph2e}
T {early phase 2, falls first} 900 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1260 0 0 0 {name=xph2m VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1220 0 0 0 {name=l55 sig_type=std_logic lab=ph2e}
C {lab_pin.sym} 1300 0 0 0 {name=l56 sig_type=std_logic lab=ph2m}
T {bottom plates open after the strobe} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1680 0 0 0 {name=xph2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1640 0 0 0 {name=l57 sig_type=std_logic lab=ph2m}
C {lab_pin.sym} 1720 0 0 0 {name=l58 sig_type=std_logic lab=ph2i}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 2100 0 0 0 {name=xph2d VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2060 0 0 0 {name=l59 sig_type=std_logic lab=ph2i}
C {lab_pin.sym} 2140 0 0 0 {name=l60 sig_type=std_logic lab=ph2d}
T {non-overlap delay} 2160 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 2520 0 0 0 {name=xph1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2460 -20 0 0 {name=l61 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 2460 20 0 0 {name=l62 sig_type=std_logic lab=ph2d}
C {lab_pin.sym} 2580 0 0 0 {name=l63 sig_type=std_logic lab=ph1i}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 2940 0 0 0 {name=xph1d VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2900 0 0 0 {name=l64 sig_type=std_logic lab=ph1i}
C {lab_pin.sym} 2980 0 0 0 {name=l65 sig_type=std_logic lab=ph1d}
T {non-overlap delay} 3000 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 200 0 0 {name=xstd VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 200 0 0 {name=l66 sig_type=std_logic lab=ck}
C {lab_pin.sym} 40 200 0 0 {name=l67 sig_type=std_logic lab=stbm}
T {strobe 0.5 ns after the top plates open} 60 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 420 200 0 0 {name=xstd2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 380 200 0 0 {name=l68 sig_type=std_logic lab=stbm}
C {lab_pin.sym} 460 200 0 0 {name=l69 sig_type=std_logic lab=stbd}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 840 200 0 0 {name=xstb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 800 200 0 0 {name=l70 sig_type=std_logic lab=stbd}
C {lab_pin.sym} 880 200 0 0 {name=l71 sig_type=std_logic lab=strobe}
T {drives both comparator clocks} 900 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1260 200 0 0 {name=xrst VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1220 200 0 0 {name=l72 sig_type=std_logic lab=ph1i}
C {lab_pin.sym} 1300 200 0 0 {name=l73 sig_type=std_logic lab=rst}
T {OTA reset switches} 1320 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1680 200 0 0 {name=xp1o VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1640 200 0 0 {name=l74 sig_type=std_logic lab=ph1i}
C {lab_pin.sym} 1720 200 0 0 {name=l75 sig_type=std_logic lab=ph1}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2100 200 0 0 {name=xp1b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2060 200 0 0 {name=l76 sig_type=std_logic lab=ph1i}
C {lab_pin.sym} 2140 200 0 0 {name=l77 sig_type=std_logic lab=ph1b}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 2520 200 0 0 {name=xp2o VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2480 200 0 0 {name=l78 sig_type=std_logic lab=ph2i}
C {lab_pin.sym} 2560 200 0 0 {name=l79 sig_type=std_logic lab=ph2}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2940 200 0 0 {name=xp2b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2900 200 0 0 {name=l80 sig_type=std_logic lab=ph2i}
C {lab_pin.sym} 2980 200 0 0 {name=l81 sig_type=std_logic lab=ph2b}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 0 600 0 0 {name=xq0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 620 0 0 {name=l82 sig_type=std_logic lab=w0}
C {lab_pin.sym} -90 580 0 0 {name=l83 sig_type=std_logic lab=ph1i}
C {lab_pin.sym} 90 580 0 0 {name=l84 sig_type=std_logic lab=q0}
T {open only in phase 1} 60 640 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 420 600 0 0 {name=xq1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 330 620 0 0 {name=l85 sig_type=std_logic lab=w1}
C {lab_pin.sym} 330 580 0 0 {name=l86 sig_type=std_logic lab=ph1i}
C {lab_pin.sym} 510 580 0 0 {name=l87 sig_type=std_logic lab=q1}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 840 600 0 0 {name=xq2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 750 620 0 0 {name=l88 sig_type=std_logic lab=w2}
C {lab_pin.sym} 750 580 0 0 {name=l89 sig_type=std_logic lab=ph1i}
C {lab_pin.sym} 930 580 0 0 {name=l90 sig_type=std_logic lab=q2}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 1260 600 0 0 {name=xq3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1170 620 0 0 {name=l91 sig_type=std_logic lab=w3}
C {lab_pin.sym} 1170 580 0 0 {name=l92 sig_type=std_logic lab=ph1i}
C {lab_pin.sym} 1350 580 0 0 {name=l93 sig_type=std_logic lab=q3}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 1680 600 0 0 {name=xq4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1590 620 0 0 {name=l94 sig_type=std_logic lab=w4}
C {lab_pin.sym} 1590 580 0 0 {name=l95 sig_type=std_logic lab=ph1i}
C {lab_pin.sym} 1770 580 0 0 {name=l96 sig_type=std_logic lab=q4}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 2100 600 0 0 {name=xq5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2010 620 0 0 {name=l97 sig_type=std_logic lab=w5}
C {lab_pin.sym} 2010 580 0 0 {name=l98 sig_type=std_logic lab=ph1i}
C {lab_pin.sym} 2190 580 0 0 {name=l99 sig_type=std_logic lab=q5}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 2520 600 0 0 {name=xq6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2430 620 0 0 {name=l100 sig_type=std_logic lab=w6}
C {lab_pin.sym} 2430 580 0 0 {name=l101 sig_type=std_logic lab=ph1i}
C {lab_pin.sym} 2610 580 0 0 {name=l102 sig_type=std_logic lab=q6}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 2940 600 0 0 {name=xq7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2850 620 0 0 {name=l103 sig_type=std_logic lab=w7}
C {lab_pin.sym} 2850 580 0 0 {name=l104 sig_type=std_logic lab=ph1i}
C {lab_pin.sym} 3030 580 0 0 {name=l105 sig_type=std_logic lab=q7}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 0 800 0 0 {name=xq8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 820 0 0 {name=l106 sig_type=std_logic lab=w8}
C {lab_pin.sym} -90 780 0 0 {name=l107 sig_type=std_logic lab=ph1i}
C {lab_pin.sym} 90 780 0 0 {name=l108 sig_type=std_logic lab=q8}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 420 800 0 0 {name=xq9 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 330 820 0 0 {name=l109 sig_type=std_logic lab=w9}
C {lab_pin.sym} 330 780 0 0 {name=l110 sig_type=std_logic lab=ph1i}
C {lab_pin.sym} 510 780 0 0 {name=l111 sig_type=std_logic lab=q9}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 840 800 0 0 {name=xq10 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 750 820 0 0 {name=l112 sig_type=std_logic lab=w10}
C {lab_pin.sym} 750 780 0 0 {name=l113 sig_type=std_logic lab=ph1i}
C {lab_pin.sym} 930 780 0 0 {name=l114 sig_type=std_logic lab=q10}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 1260 800 0 0 {name=xq11 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1170 820 0 0 {name=l115 sig_type=std_logic lab=w11}
C {lab_pin.sym} 1170 780 0 0 {name=l116 sig_type=std_logic lab=ph1i}
C {lab_pin.sym} 1350 780 0 0 {name=l117 sig_type=std_logic lab=q11}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1000 0 0 {name=xnb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 1000 0 0 {name=l118 sig_type=std_logic lab=q5}
C {lab_pin.sym} 40 1000 0 0 {name=l119 sig_type=std_logic lab=nbank}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 420 1000 0 0 {name=xampa VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 980 0 0 {name=l120 sig_type=std_logic lab=q4}
C {lab_pin.sym} 360 1020 0 0 {name=l121 sig_type=std_logic lab=nbank}
C {lab_pin.sym} 480 1000 0 0 {name=l122 sig_type=std_logic lab=amp_a}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 840 1000 0 0 {name=xampb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 780 980 0 0 {name=l123 sig_type=std_logic lab=q4}
C {lab_pin.sym} 780 1020 0 0 {name=l124 sig_type=std_logic lab=q5}
C {lab_pin.sym} 900 1000 0 0 {name=l125 sig_type=std_logic lab=amp_b}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1260 1000 0 0 {name=xresa VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1200 980 0 0 {name=l126 sig_type=std_logic lab=q6}
C {lab_pin.sym} 1200 1020 0 0 {name=l127 sig_type=std_logic lab=q5}
C {lab_pin.sym} 1320 1000 0 0 {name=l128 sig_type=std_logic lab=res_a}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1680 1000 0 0 {name=xresb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1620 980 0 0 {name=l129 sig_type=std_logic lab=q6}
C {lab_pin.sym} 1620 1020 0 0 {name=l130 sig_type=std_logic lab=nbank}
C {lab_pin.sym} 1740 1000 0 0 {name=l131 sig_type=std_logic lab=res_b}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2100 1000 0 0 {name=xcala VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2040 980 0 0 {name=l132 sig_type=std_logic lab=q1}
C {lab_pin.sym} 2040 1020 0 0 {name=l133 sig_type=std_logic lab=nbank}
C {lab_pin.sym} 2160 1000 0 0 {name=l134 sig_type=std_logic lab=cal_a}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2520 1000 0 0 {name=xcalb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2460 980 0 0 {name=l135 sig_type=std_logic lab=q1}
C {lab_pin.sym} 2460 1020 0 0 {name=l136 sig_type=std_logic lab=q5}
C {lab_pin.sym} 2580 1000 0 0 {name=l137 sig_type=std_logic lab=cal_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2940 1000 0 0 {name=xnc1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2900 1000 0 0 {name=l138 sig_type=std_logic lab=q7}
C {lab_pin.sym} 2980 1000 0 0 {name=l139 sig_type=std_logic lab=nc1}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 0 1400 0 0 {name=xpos VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 1380 0 0 {name=l140 sig_type=std_logic lab=hi}
C {lab_pin.sym} -40 1420 0 0 {name=l141 sig_type=std_logic lab=q9}
C {lab_pin.sym} -40 1460 0 0 {name=l142 sig_type=std_logic lab=q8}
C {lab_pin.sym} 40 1400 0 0 {name=l143 sig_type=std_logic lab=pos}
T {comparator latch drives the DAC directly} 60 1440 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 420 1400 0 0 {name=xneg VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 380 1380 0 0 {name=l144 sig_type=std_logic lab=lo}
C {lab_pin.sym} 380 1420 0 0 {name=l145 sig_type=std_logic lab=q10}
C {lab_pin.sym} 380 1460 0 0 {name=l146 sig_type=std_logic lab=q8}
C {lab_pin.sym} 460 1400 0 0 {name=l147 sig_type=std_logic lab=neg}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 840 1400 0 0 {name=xzero VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 780 1380 0 0 {name=l148 sig_type=std_logic lab=pos}
C {lab_pin.sym} 780 1420 0 0 {name=l149 sig_type=std_logic lab=neg}
C {lab_pin.sym} 900 1400 0 0 {name=l150 sig_type=std_logic lab=zero}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1260 1400 0 0 {name=xlz VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1200 1380 0 0 {name=l151 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1200 1420 0 0 {name=l152 sig_type=std_logic lab=q3}
C {lab_pin.sym} 1320 1400 0 0 {name=l153 sig_type=std_logic lab=lvl_z}
C {sg13g2_stdcells/sg13g2_or3_1.sym} 0 1600 0 0 {name=xsa VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 1560 0 0 {name=l154 sig_type=std_logic lab=res_a}
C {lab_pin.sym} -60 1600 0 0 {name=l155 sig_type=std_logic lab=cal_a}
C {lab_pin.sym} -60 1640 0 0 {name=l156 sig_type=std_logic lab=q0}
C {lab_pin.sym} 60 1600 0 0 {name=l157 sig_type=std_logic lab=samp_a}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 420 1600 0 0 {name=xtopa VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 1580 0 0 {name=l158 sig_type=std_logic lab=ph2e}
C {lab_pin.sym} 360 1620 0 0 {name=l159 sig_type=std_logic lab=samp_a}
C {lab_pin.sym} 480 1600 0 0 {name=l160 sig_type=std_logic lab=top_a}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 840 1600 0 0 {name=xsb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 780 1580 0 0 {name=l161 sig_type=std_logic lab=res_b}
C {lab_pin.sym} 780 1620 0 0 {name=l162 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 900 1600 0 0 {name=l163 sig_type=std_logic lab=samp_b}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 1260 1600 0 0 {name=xtopb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1200 1580 0 0 {name=l164 sig_type=std_logic lab=ph2e}
C {lab_pin.sym} 1200 1620 0 0 {name=l165 sig_type=std_logic lab=samp_b}
C {lab_pin.sym} 1320 1600 0 0 {name=l166 sig_type=std_logic lab=top_b}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 0 1800 0 0 {name=xsum_a VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 1780 0 0 {name=l167 sig_type=std_logic lab=ph2i}
C {lab_pin.sym} -60 1820 0 0 {name=l168 sig_type=std_logic lab=amp_a}
C {lab_pin.sym} 60 1800 0 0 {name=l169 sig_type=std_logic lab=sum_a}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 420 1800 0 0 {name=xo1_a VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 1780 0 0 {name=l170 sig_type=std_logic lab=amp_a}
C {lab_pin.sym} 360 1820 0 0 {name=l171 sig_type=std_logic lab=res_a}
C {lab_pin.sym} 480 1800 0 0 {name=l172 sig_type=std_logic lab=fbs_a}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 840 1800 0 0 {name=xb1out_a VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 780 1780 0 0 {name=l173 sig_type=std_logic lab=ph2i}
C {lab_pin.sym} 780 1820 0 0 {name=l174 sig_type=std_logic lab=fbs_a}
C {lab_pin.sym} 900 1800 0 0 {name=l175 sig_type=std_logic lab=b1out_a}
C {sg13g2_stdcells/sg13g2_and3_2.sym} 1260 1800 0 0 {name=xb2out_a VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1200 1760 0 0 {name=l176 sig_type=std_logic lab=ph2i}
C {lab_pin.sym} 1200 1800 0 0 {name=l177 sig_type=std_logic lab=res_a}
C {lab_pin.sym} 1200 1840 0 0 {name=l178 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 1320 1800 0 0 {name=l179 sig_type=std_logic lab=b2out_a}
C {sg13g2_stdcells/sg13g2_and3_2.sym} 1680 1800 0 0 {name=xb2pos_a VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1620 1760 0 0 {name=l180 sig_type=std_logic lab=ph2i}
C {lab_pin.sym} 1620 1800 0 0 {name=l181 sig_type=std_logic lab=amp_a}
C {lab_pin.sym} 1620 1840 0 0 {name=l182 sig_type=std_logic lab=pos}
C {lab_pin.sym} 1740 1800 0 0 {name=l183 sig_type=std_logic lab=b2pos_a}
C {sg13g2_stdcells/sg13g2_and3_2.sym} 2100 1800 0 0 {name=xb2neg_a VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2040 1760 0 0 {name=l184 sig_type=std_logic lab=ph2i}
C {lab_pin.sym} 2040 1800 0 0 {name=l185 sig_type=std_logic lab=amp_a}
C {lab_pin.sym} 2040 1840 0 0 {name=l186 sig_type=std_logic lab=neg}
C {lab_pin.sym} 2160 1800 0 0 {name=l187 sig_type=std_logic lab=b2neg_a}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2520 1800 0 0 {name=xaz_a VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2460 1780 0 0 {name=l188 sig_type=std_logic lab=amp_a}
C {lab_pin.sym} 2460 1820 0 0 {name=l189 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2580 1800 0 0 {name=l190 sig_type=std_logic lab=az_a}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2940 1800 0 0 {name=xrc_a VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2880 1780 0 0 {name=l191 sig_type=std_logic lab=res_a}
C {lab_pin.sym} 2880 1820 0 0 {name=l192 sig_type=std_logic lab=q7}
C {lab_pin.sym} 3000 1800 0 0 {name=l193 sig_type=std_logic lab=rc_a}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 0 2000 0 0 {name=xm_a VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 1980 0 0 {name=l194 sig_type=std_logic lab=az_a}
C {lab_pin.sym} -60 2020 0 0 {name=l195 sig_type=std_logic lab=rc_a}
C {lab_pin.sym} 60 2000 0 0 {name=l196 sig_type=std_logic lab=mid_a}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 420 2000 0 0 {name=xmp_a VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 1980 0 0 {name=l197 sig_type=std_logic lab=ph2i}
C {lab_pin.sym} 360 2020 0 0 {name=l198 sig_type=std_logic lab=mid_a}
C {lab_pin.sym} 480 2000 0 0 {name=l199 sig_type=std_logic lab=midp_a}
C {sg13g2_stdcells/sg13g2_or2_2.sym} 840 2000 0 0 {name=xb2mid_a VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 780 1980 0 0 {name=l200 sig_type=std_logic lab=midp_a}
C {lab_pin.sym} 780 2020 0 0 {name=l201 sig_type=std_logic lab=cal_a}
C {lab_pin.sym} 900 2000 0 0 {name=l202 sig_type=std_logic lab=b2mid_a}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 1260 2000 0 0 {name=xb1pos_a VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1200 1980 0 0 {name=l203 sig_type=std_logic lab=cal_a}
C {lab_pin.sym} 1200 2020 0 0 {name=l204 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1320 2000 0 0 {name=l205 sig_type=std_logic lab=b1pos_a}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 1680 2000 0 0 {name=xb1neg_a VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1620 1980 0 0 {name=l206 sig_type=std_logic lab=cal_a}
C {lab_pin.sym} 1620 2020 0 0 {name=l207 sig_type=std_logic lab=q3}
C {lab_pin.sym} 1740 2000 0 0 {name=l208 sig_type=std_logic lab=b1neg_a}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 2100 2000 0 0 {name=xb1mid_a VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2040 1980 0 0 {name=l209 sig_type=std_logic lab=cal_a}
C {lab_pin.sym} 2040 2020 0 0 {name=l210 sig_type=std_logic lab=lvl_z}
C {lab_pin.sym} 2160 2000 0 0 {name=l211 sig_type=std_logic lab=b1mid_a}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 0 2200 0 0 {name=xsum_b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 2180 0 0 {name=l212 sig_type=std_logic lab=ph2i}
C {lab_pin.sym} -60 2220 0 0 {name=l213 sig_type=std_logic lab=amp_b}
C {lab_pin.sym} 60 2200 0 0 {name=l214 sig_type=std_logic lab=sum_b}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 420 2200 0 0 {name=xo1_b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 2180 0 0 {name=l215 sig_type=std_logic lab=amp_b}
C {lab_pin.sym} 360 2220 0 0 {name=l216 sig_type=std_logic lab=res_b}
C {lab_pin.sym} 480 2200 0 0 {name=l217 sig_type=std_logic lab=fbs_b}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 840 2200 0 0 {name=xb1out_b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 780 2180 0 0 {name=l218 sig_type=std_logic lab=ph2i}
C {lab_pin.sym} 780 2220 0 0 {name=l219 sig_type=std_logic lab=fbs_b}
C {lab_pin.sym} 900 2200 0 0 {name=l220 sig_type=std_logic lab=b1out_b}
C {sg13g2_stdcells/sg13g2_and3_2.sym} 1260 2200 0 0 {name=xb2out_b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1200 2160 0 0 {name=l221 sig_type=std_logic lab=ph2i}
C {lab_pin.sym} 1200 2200 0 0 {name=l222 sig_type=std_logic lab=res_b}
C {lab_pin.sym} 1200 2240 0 0 {name=l223 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 1320 2200 0 0 {name=l224 sig_type=std_logic lab=b2out_b}
C {sg13g2_stdcells/sg13g2_and3_2.sym} 1680 2200 0 0 {name=xb2pos_b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1620 2160 0 0 {name=l225 sig_type=std_logic lab=ph2i}
C {lab_pin.sym} 1620 2200 0 0 {name=l226 sig_type=std_logic lab=amp_b}
C {lab_pin.sym} 1620 2240 0 0 {name=l227 sig_type=std_logic lab=pos}
C {lab_pin.sym} 1740 2200 0 0 {name=l228 sig_type=std_logic lab=b2pos_b}
C {sg13g2_stdcells/sg13g2_and3_2.sym} 2100 2200 0 0 {name=xb2neg_b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2040 2160 0 0 {name=l229 sig_type=std_logic lab=ph2i}
C {lab_pin.sym} 2040 2200 0 0 {name=l230 sig_type=std_logic lab=amp_b}
C {lab_pin.sym} 2040 2240 0 0 {name=l231 sig_type=std_logic lab=neg}
C {lab_pin.sym} 2160 2200 0 0 {name=l232 sig_type=std_logic lab=b2neg_b}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2520 2200 0 0 {name=xaz_b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2460 2180 0 0 {name=l233 sig_type=std_logic lab=amp_b}
C {lab_pin.sym} 2460 2220 0 0 {name=l234 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2580 2200 0 0 {name=l235 sig_type=std_logic lab=az_b}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2940 2200 0 0 {name=xrc_b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2880 2180 0 0 {name=l236 sig_type=std_logic lab=res_b}
C {lab_pin.sym} 2880 2220 0 0 {name=l237 sig_type=std_logic lab=q7}
C {lab_pin.sym} 3000 2200 0 0 {name=l238 sig_type=std_logic lab=rc_b}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 0 2400 0 0 {name=xm_b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 2380 0 0 {name=l239 sig_type=std_logic lab=az_b}
C {lab_pin.sym} -60 2420 0 0 {name=l240 sig_type=std_logic lab=rc_b}
C {lab_pin.sym} 60 2400 0 0 {name=l241 sig_type=std_logic lab=mid_b}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 420 2400 0 0 {name=xmp_b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 2380 0 0 {name=l242 sig_type=std_logic lab=ph2i}
C {lab_pin.sym} 360 2420 0 0 {name=l243 sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 480 2400 0 0 {name=l244 sig_type=std_logic lab=midp_b}
C {sg13g2_stdcells/sg13g2_or2_2.sym} 840 2400 0 0 {name=xb2mid_b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 780 2380 0 0 {name=l245 sig_type=std_logic lab=midp_b}
C {lab_pin.sym} 780 2420 0 0 {name=l246 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 900 2400 0 0 {name=l247 sig_type=std_logic lab=b2mid_b}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 1260 2400 0 0 {name=xb1pos_b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1200 2380 0 0 {name=l248 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 1200 2420 0 0 {name=l249 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1320 2400 0 0 {name=l250 sig_type=std_logic lab=b1pos_b}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 1680 2400 0 0 {name=xb1neg_b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1620 2380 0 0 {name=l251 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 1620 2420 0 0 {name=l252 sig_type=std_logic lab=q3}
C {lab_pin.sym} 1740 2400 0 0 {name=l253 sig_type=std_logic lab=b1neg_b}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 2100 2400 0 0 {name=xb1mid_b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2040 2380 0 0 {name=l254 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 2040 2420 0 0 {name=l255 sig_type=std_logic lab=lvl_z}
C {lab_pin.sym} 2160 2400 0 0 {name=l256 sig_type=std_logic lab=b1mid_b}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 0 2600 0 0 {name=xbin VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 2600 0 0 {name=l257 sig_type=std_logic lab=q0}
C {lab_pin.sym} 40 2600 0 0 {name=l258 sig_type=std_logic lab=bin_a}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 420 2600 0 0 {name=xboot VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 380 2600 0 0 {name=l259 sig_type=std_logic lab=q0}
C {lab_pin.sym} 460 2600 0 0 {name=l260 sig_type=std_logic lab=boot_en}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 840 2600 0 0 {name=xselv VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 800 2600 0 0 {name=l261 sig_type=std_logic lab=q11}
C {lab_pin.sym} 880 2600 0 0 {name=l262 sig_type=std_logic lab=selvin}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1260 2600 0 0 {name=xselvb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1220 2600 0 0 {name=l263 sig_type=std_logic lab=q11}
C {lab_pin.sym} 1300 2600 0 0 {name=l264 sig_type=std_logic lab=selvinb}

* MDAC core frame, for checking the drawn frame before the OTA and CMFB are placed
* The capacitor array and the switches connected as in the MDAC core's netlist;
* the summing nodes and outputs are ports until the OTA and CMFB are drawn.
.subckt mdac_core vdd vss outp outn sump sumn vinap vinan refp refn vcm vcms
+ top_a sum_a top_b sum_b
+ b1out_a_b b2out_a_b b1pos_a_b b1neg_a_b b1mid_a_b b2pos_a_b b2neg_a_b b2mid_a_b
+ b1out_b_b b2out_b_b b1pos_b_b b1neg_b_b b1mid_b_b b2pos_b_b b2neg_b_b b2mid_b_b
+ bin_a_b ph1 ph1b
xcap tap tan b1ap b1an b2ap b2an tbp tbn b1bp b1bn b2bp b2bn vss cap_array
xsw vdd vss tap tan b1ap b1an b2ap b2an tbp tbn b1bp b1bn b2bp b2bn sump sumn outp outn
+ vinap vinan refp refn vcm vcms
+ top_a sum_a top_b sum_b
+ b1out_a_b b2out_a_b b1pos_a_b b1neg_a_b b1mid_a_b b2pos_a_b b2neg_a_b b2mid_a_b
+ b1out_b_b b2out_b_b b1pos_b_b b1neg_b_b b1mid_b_b b2pos_b_b b2neg_b_b b2mid_b_b
+ bin_a_b ph1 ph1b mdac_switches
.ends mdac_core

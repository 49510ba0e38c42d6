* MDAC core

.subckt mdac_core vdd vss outp outn vinap vinan refp refn vcm vcms ibias pd
+ top_a sum_a b1out_a b2out_a b1pos_a b1neg_a b1mid_a b2pos_a b2neg_a b2mid_a
+ top_b sum_b b1out_b b2out_b b1pos_b b1neg_b b1mid_b b2pos_b b2neg_b b2mid_b
+ bin_a rst ph1 ph1b ph2 ph2b

* Amplifier and common-mode loop
xota sumn sump outp outn ctrl vcmref ibias pd vdd vss ota
xcmfb outp outn ctrl vcm vcmref ph1 ph1b ph2 ph2b vdd vss cmfb

* Capacitor banks
xcap tap tan b1ap b1an b2ap b2an tbp tbn b1bp b1bn b2bp b2bn vss cap_array

* Switches
xsw vdd vss tap tan b1ap b1an b2ap b2an tbp tbn b1bp b1bn b2bp b2bn sump sumn outp outn
+ vinap vinan refp refn vcm vcms
+ top_a sum_a b1out_a b2out_a b1pos_a b1neg_a b1mid_a b2pos_a b2neg_a b2mid_a
+ top_b sum_b b1out_b b2out_b b1pos_b b1neg_b b1mid_b b2pos_b b2neg_b b2mid_b
+ bin_a rst mdac_switches

.ends mdac_core

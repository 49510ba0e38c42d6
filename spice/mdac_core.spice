* MDAC core

* The OTA's outputs ota_outp and ota_outn are pins of their own, apart from the core's
* outputs outp and outn; the level above joins each pair.
.subckt mdac_core vdd vss outp outn ota_outp ota_outn vinap vinan refp refn vcm vcms ibias pd
+ top_a sum_a top_b sum_b
+ b1out_a_b b2out_a_b b1pos_a_b b1neg_a_b b1mid_a_b b2pos_a_b b2neg_a_b b2mid_a_b
+ b1out_b_b b2out_b_b b1pos_b_b b1neg_b_b b1mid_b_b b2pos_b_b b2neg_b_b b2mid_b_b
+ bin_a_b ph1 ph1b ph2 ph2b load_b

* Amplifier and common-mode loop, p-side summing node on the inverting input
xota sumn sump ota_outp ota_outn ctrl vcmref ibias pd ph1 ph1b vdd vss ota
xcmfb outp outn ctrl vcm vcmref refn ph1 ph1b ph2 ph2b pd vdd vss cmfb

* Capacitor banks
xcap tap tan b1ap b1an b2ap b2an tbp tbn b1bp b1bn b2bp b2bn vss cap_array

* Switches
xsw vdd vss tap tan b1ap b1an b2ap b2an tbp tbn b1bp b1bn b2bp b2bn sump sumn outp outn
+ vinap vinan refp refn vcm vcms
+ top_a sum_a top_b sum_b
+ b1out_a_b b2out_a_b b1pos_a_b b1neg_a_b b1mid_a_b b2pos_a_b b2neg_a_b b2mid_a_b
+ b1out_b_b b2out_b_b b1pos_b_b b1neg_b_b b1mid_b_b b2pos_b_b b2neg_b_b b2mid_b_b
+ bin_a_b ph1 ph1b mdac_switches

* Output load of the calibration point cycle
xload vdd vss outp outn vcm ph1 ph1b load_b point_load

.ends mdac_core

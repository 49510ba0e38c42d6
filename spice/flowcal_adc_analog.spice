* flowcal_adc analog

.subckt flowcal_adc_analog vdd vss vinp vinn refp refn clk pd speed
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 hi lo

* Bias and references
xbias ibias vcms speed pd vdd vss bias_gen
xladder vss refp refn vtp vcm vtn ref_ladder

* Input switches, bank A
xbootp vdd vss vinp vinap boot_en bootstrap_switch
xbootn vdd vss vinn vinan boot_en bootstrap_switch

* Stage; the OTA's outputs join the core's outputs here
xcore vdd vss outp outn outp outn vinap vinan refp refn vcm vcms ibias pd
+ top_a sum_a top_b sum_b
+ b1out_a_b b2out_a_b b1pos_a_b b1neg_a_b b1mid_a_b b2pos_a_b b2neg_a_b b2mid_a_b
+ b1out_b_b b2out_b_b b1pos_b_b b1neg_b_b b1mid_b_b b2pos_b_b b2neg_b_b b2mid_b_b
+ bin_a_b ph1 ph1b ph2 ph2b load_b mdac_core

* Sub-ADC
xsub vdd vss vinp vinn outp outn selvin selvinb strobe vtp vtn hi lo subadc

* Phases, word latch and switch drivers
xphase vdd vss clk pd w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 hi lo
+ top_a sum_a b1out_a_b b2out_a_b b1pos_a_b b1neg_a_b b1mid_a_b b2pos_a_b b2neg_a_b b2mid_a_b
+ top_b sum_b b1out_b_b b2out_b_b b1pos_b_b b1neg_b_b b1mid_b_b b2pos_b_b b2neg_b_b b2mid_b_b
+ bin_a_b boot_en strobe selvin selvinb ph1 ph1b ph2 ph2b load_b phase_gen

* Wire estimates, nets that run between blocks
xwire_outp outp vss cparasitic C=30f
xwire_outn outn vss cparasitic C=30f
xwire_vinap vinap vss cparasitic C=15f
xwire_vinan vinan vss cparasitic C=15f

.ends flowcal_adc_analog

* flowcal_logic through d_cosim

* The deck defines the library model flowcal_logic_sim, for example
* .model flowcal_logic_sim d_cosim simulation="$ROOT/build/cosim/flowcal_conv.so" delay=100p
.subckt flowcal_logic vdd vss clk rst_n pd speed cal hi lo
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ dvalid cal_done

* Input bridges, threshold at half supply
ain [cal speed pd rst_n lo hi clk]
+ [dig_cal dig_speed dig_pd dig_rst_n dig_lo dig_hi dig_clk] flowcal_logic_in
.model flowcal_logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)

* Logic, most significant bit of each vector first
alogic [dig_cal dig_speed dig_pd dig_rst_n dig_lo dig_hi dig_clk]
+ [dig_cal_done dig_dvalid dig_d9 dig_d8 dig_d7 dig_d6 dig_d5 dig_d4 dig_d3 dig_d2 dig_d1 dig_d0
+ dig_w11 dig_w10 dig_w9 dig_w8 dig_w7 dig_w6 dig_w5 dig_w4 dig_w3 dig_w2 dig_w1 dig_w0] flowcal_logic_sim

* Output bridges, edges of the kit flip-flops
aout [dig_cal_done dig_dvalid dig_d9 dig_d8 dig_d7 dig_d6 dig_d5 dig_d4 dig_d3 dig_d2 dig_d1 dig_d0
+ dig_w11 dig_w10 dig_w9 dig_w8 dig_w7 dig_w6 dig_w5 dig_w4 dig_w3 dig_w2 dig_w1 dig_w0]
+ [cal_done dvalid d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0] flowcal_logic_out
.model flowcal_logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

.ends flowcal_logic

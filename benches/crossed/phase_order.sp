phase_order: phase_gen edge order and DAC drives on their real loads
.include $ROOT/spice/subadc.spice

* Supply ramped in 10 ns, pd released at 30 ns
vdd vdd 0 pwl(0 0 10n {vdd})
vpd pd 0 pwl(0 0 10n {vdd} 30n {vdd} 30.2n 0)

* Clock: 20 MHz with 0.2 ns edges through the pin's source impedance
.param t0=100n tr=0.2n
vclk clk_source 0 pulse(0 {vdd} {t0-100n} {tr} {tr} {25n-tr} 50n)
rclk clk_source clk 50

* Control word 0.2 ns after each rising edge: track, then bank A, B, A amplifying
.param tw=0.2n te=0.1n
vtrk w0 0 pwl(0 0 {t0+tw} 0 {t0+tw+te} {vdd} {t0+50n+tw} {vdd} {t0+50n+tw+te} 0)
vsel w11 0 pwl(0 0 {t0+tw} 0 {t0+tw+te} {vdd} {t0+50n+tw} {vdd} {t0+50n+tw+te} 0)
vamp w4 0 pwl(0 0 {t0+50n+tw} 0 {t0+50n+tw+te} {vdd})
vres w6 0 pwl(0 0 {t0+50n+tw} 0 {t0+50n+tw+te} {vdd})
vbank w5 0 pwl(0 0 {t0+100n+tw} 0 {t0+100n+tw+te} {vdd} {t0+150n+tw} {vdd} {t0+150n+tw+te} 0)
vzero wz 0 0

* Bench reference and ladder
vrefp refp_source 0 {vcm+vref/2}
rrefp refp_source refp 50
crefp refp 0 2p
vrefn refn_source 0 {vcm-vref/2}
rrefn refn_source refn 50
crefn refn 0 2p
xladder 0 refp refn vtp vcm vtn ref_ladder

* Input at +Vref/2, so the first decision is hi
vinp inp_source 0 {vcm+vref/4}
rinp inp_source vinp 100
cinp vinp 0 2p
vinn inn_source 0 {vcm-vref/4}
rinn inn_source vinn 100
cinn vinn 0 2p

* Residue as the OTA would leave it: -Vref/2 in cycle 1, zero in cycle 2
vresp resp_source 0 pwl(0 {vcm} {t0+75n} {vcm} {t0+76n} {vcm-vref/4} {t0+125n} {vcm-vref/4} {t0+126n} {vcm})
rresp resp_source outp 200
vresn resn_source 0 pwl(0 {vcm} {t0+75n} {vcm} {t0+76n} {vcm+vref/4} {t0+125n} {vcm+vref/4} {t0+126n} {vcm})
rresn resn_source outn 200

* Summing nodes at the OTA input capacitance, vcms from its divider level
vcms vcms_source 0 0.24
rcms vcms_source vcms 1k
ccms vcms 0 1p
csump sump 0 200f
csumn sumn 0 200f
rsump sump vcms 100k
rsumn sumn vcms 100k

* Loads of phase_gen: switches with both banks, bootstrapped switches, CMFB switches, sub-ADC
xbootp vdd 0 vinp vinap boot_en bootstrap_switch
xbootn vdd 0 vinn vinan boot_en bootstrap_switch
xcap tap tan b1ap b1an b2ap b2an tbp tbn b1bp b1bn b2bp b2bn 0 cap_array
xsw vdd 0 tap tan b1ap b1an b2ap b2an tbp tbn b1bp b1bn b2bp b2bn sump sumn outp outn
+ vinap vinan refp refn vcm vcms
+ top_a sum_a top_b sum_b
+ b1out_a_b b2out_a_b b1pos_a_b b1neg_a_b b1mid_a_b b2pos_a_b b2neg_a_b b2mid_a_b
+ b1out_b_b b2out_b_b b1pos_b_b b1neg_b_b b1mid_b_b b2pos_b_b b2neg_b_b b2mid_b_b
+ bin_a_b ph1 ph1b mdac_switches
vcmref cmref_source 0 0.5
rcmref cmref_source vcmref 1k
cctrl ctrl 0 100f
rctrl ctrl vcmref 100k
xcmfb outp outn ctrl vcm vcmref refn ph1 ph1b ph2 ph2b pd vdd 0 cmfb
xsub vdd 0 vinp vinn outp outn selvin selvinb strobe vtp vtn hi lo subadc
xwire_vinap vinap 0 cparasitic C=15f
xwire_vinan vinan 0 cparasitic C=15f

xphase vdd 0 clk pd w0 wz wz wz w4 w5 w6 wz wz wz wz w11 hi lo
+ top_a sum_a b1out_a_b b2out_a_b b1pos_a_b b1neg_a_b b1mid_a_b b2pos_a_b b2neg_a_b b2mid_a_b
+ top_b sum_b b1out_b_b b2out_b_b b1pos_b_b b1neg_b_b b1mid_b_b b2pos_b_b b2neg_b_b b2mid_b_b
+ bin_a_b boot_en strobe selvin selvinb ph1 ph1b ph2 ph2b phase_gen

.control
set num_threads=1
save v(clk) v(vdd) v(top_a) v(top_b) v(strobe) v(ph1) v(ph2) v(bin_a_b) v(boot_en) v(hi) v(lo)
save v(b1out_a_b) v(b2pos_a_b) v(b2neg_a_b) v(b2mid_a_b) v(b2pos_b_b) v(b2neg_b_b) v(b2mid_b_b) v(sum_a) v(sum_b)
tran 0.1n 296n

meas tran supply find v(vdd) at=290n
let half = supply / 2

* Time the rising edge that ends tracking (cycle 0 to 1) and the one that ends bank B's sample (1 to 2)
meas tran clk_a when v(clk)=$&half rise=4
meas tran top_a when v(top_a)=$&half fall=1 from=$&clk_a
meas tran strobe_a when v(strobe)=$&half rise=1 from=$&clk_a
meas tran ph2end_a when v(ph2)=$&half fall=1 from=$&clk_a
meas tran ph1_a when v(ph1)=$&half rise=1 from=$&clk_a
meas tran bin_a when v(bin_a_b)=$&half rise=1 from=$&clk_a
meas tran boot_a when v(boot_en)=$&half fall=1 from=$&clk_a
meas tran hi_a when v(hi)=$&half rise=1 from=$&strobe_a
meas tran clk_b when v(clk)=$&half rise=5
meas tran top_b when v(top_b)=$&half fall=1 from=$&clk_b
meas tran strobe_b when v(strobe)=$&half rise=1 from=$&clk_b
meas tran ph2end_b when v(ph2)=$&half fall=1 from=$&clk_b
meas tran ph1_b when v(ph1)=$&half rise=1 from=$&clk_b
meas tran loop_b when v(b1out_a_b)=$&half rise=1 from=$&clk_b
meas tran sum_b when v(sum_a)=$&half fall=1 from=$&clk_b
meas tran lo_b when v(lo)=$&half rise=1 from=$&strobe_b

* Time the falling edge that starts bank A's amplifying phase
meas tran clkf_a when v(clk)=$&half fall=4
meas tran ph1end_f when v(ph1)=$&half fall=1 from=$&clkf_a
meas tran ph2_f when v(ph2)=$&half rise=1 from=$&clkf_a
meas tran dac_f when v(b2pos_a_b)=$&half fall=1 from=$&clkf_a

* Read the DAC drives in the middle of each amplifying phase
let t1 = clk_a + 40n
let t2 = clk_a + 90n
let t3 = clk_a + 140n
meas tran pos_1 find v(b2pos_a_b) at=$&t1
meas tran neg_1 find v(b2neg_a_b) at=$&t1
meas tran mid_1 find v(b2mid_a_b) at=$&t1
meas tran pos_2 find v(b2pos_b_b) at=$&t2
meas tran neg_2 find v(b2neg_b_b) at=$&t2
meas tran mid_2 find v(b2mid_b_b) at=$&t2
meas tran pos_3 find v(b2pos_a_b) at=$&t3
meas tran neg_3 find v(b2neg_a_b) at=$&t3
meas tran mid_3 find v(b2mid_a_b) at=$&t3
let code_ok = (pos_1 lt half) & (neg_1 gt half) & (mid_1 gt half)
let code_ok = code_ok & (pos_2 gt half) & (neg_2 lt half) & (mid_2 gt half)
let code_ok = code_ok & (pos_3 gt half) & (neg_3 gt half) & (mid_3 lt half)

* Print figures when the three codes reached the DAC
if code_ok
  let top_to_strobe_ns = 1e9 * min(strobe_a - top_a, strobe_b - top_b)
  let strobe_to_ph2end_ns = 1e9 * min(ph2end_a - strobe_a, ph2end_b - strobe_b)
  let strobe_to_loop_open_ns = 1e9 * (min(loop_b, sum_b) - strobe_b)
  let gap_rise_ns = 1e9 * min(ph1_a - ph2end_a, ph1_b - ph2end_b)
  let gap_fall_ns = 1e9 * (ph2_f - ph1end_f)
  let bottom_after_top_ns = 1e9 * min(bin_a - top_a, boot_a - top_a)
  let decision_ns = 1e9 * max(hi_a - strobe_a, lo_b - strobe_b)
  let top_open_ns = 1e9 * max(top_a - clk_a, top_b - clk_b)
  let dac_ns = 1e9 * (dac_f - clkf_a)
  echo "top_open_ns = $&top_open_ns"
  echo "top_to_strobe_ns = $&top_to_strobe_ns"
  echo "strobe_to_ph2end_ns = $&strobe_to_ph2end_ns"
  echo "strobe_to_loop_open_ns = $&strobe_to_loop_open_ns"
  echo "gap_rise_ns = $&gap_rise_ns"
  echo "gap_fall_ns = $&gap_fall_ns"
  echo "bottom_after_top_ns = $&bottom_after_top_ns"
  echo "decision_ns = $&decision_ns"
  echo "dac_ns = $&dac_ns"
else
  echo "no timing figure, a DAC code did not follow the decisions"
end
.endc
.end

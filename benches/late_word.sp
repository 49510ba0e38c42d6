flowcal_adc residue with the control word late in phase 1
.include $ROOT/spice/flowcal_adc_analog.spice
.include $ROOT/spice/mdac_core.spice
.include $ROOT/spice/subadc.spice

* Supplies and bench reference, ramped from zero in 10 ns
vdd vdd 0 pwl(0 0 10n {vdd})
vrefp refp_src 0 pwl(0 0 10n {vcm + vref/2})
vrefn refn_src 0 pwl(0 0 10n {vcm - vref/2})
rrefp refp_src refp 10
rrefn refn_src refn 10

* Input at +Vref/2 through the source impedance, so code 0 gives a +Vref residue
vinp vinp_src 0 pwl(0 0 10n {vcm + vref/4})
vinn vinn_src 0 pwl(0 0 10n {vcm - vref/4})
rinp vinp_src vinp 100
rinn vinn_src vinn 100
cinp vinp 0 2p
cinn vinn 0 2p

* Clock: 20 MHz with 0.2 ns edges through the pin's 50 ohm source impedance
.param t0=400n tr=0.2n
vclk clk_source 0 pulse(0 {vdd} {t0-100n} {tr} {tr} {25n-tr} 50n)
rclk clk_source clk 50
* Power up with pd asserted and release it at 30 ns; the run starts from zero (uic)
* because the whole-circuit operating point does not converge at slow_cold
vpd pd 0 pwl(0 0 10n {vdd} 30n {vdd} 30.2n 0)
vspeed speed 0 {vdd}

* Control word tw after each rising edge: 0.2 ns as the bridges give it, then late in phase 1
.param tw=0.2n
vtrk w0 0 pwl(0 0 {t0+tw} 0 {t0+tw+0.1n} {vdd} {t0+50n+tw} {vdd} {t0+50n+tw+0.1n} 0)
vamp w4 0 pwl(0 0 {t0+50n+tw} 0 {t0+50n+tw+0.1n} {vdd})
vres w6 0 pwl(0 0 {t0+50n+tw} 0 {t0+50n+tw+0.1n} {vdd})
vforce w8 0 pwl(0 0 {t0+50n+tw} 0 {t0+50n+tw+0.1n} {vdd})
vsel w11 0 pwl(0 0 {t0+tw} 0 {t0+tw+0.1n} {vdd} {t0+50n+tw} {vdd} {t0+50n+tw+0.1n} 0)
vzero wz 0 0

xdut vdd 0 vinp vinn refp refn clk pd speed
+ w0 wz wz wz w4 wz w6 wz w8 wz wz w11 hi lo flowcal_adc_analog

.control
set num_threads=1
save v(xdut.outp) v(xdut.outn)

* Word 0.2 ns after the edge
tran 1n 510n uic
let residue = v(xdut.outp) - v(xdut.outn)
meas tran on_time find residue at=499n

* Word 10 ns after the edge, halfway through phase 1
alterparam tw = 10n
reset
tran 1n 510n uic
let residue = v(xdut.outp) - v(xdut.outn)
meas tran late find residue at=499n

let on_time_mv = 1000 * tran1.on_time
let late_mv = 1000 * late
let error_uv = 1000 * abs(late_mv - on_time_mv)
echo "on_time_mv = $&on_time_mv"
echo "late_mv = $&late_mv"
echo "error_uv = $&error_uv"
.endc
.end

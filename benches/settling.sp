flowcal_adc residue settling after a full-scale step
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

* Clock: 20 MHz idle cycles from the power-down release as in the wake count,
* then one amplifying phase stretched to 200 ns for the final value, 0.2 ns edges
* through the pin's 50 ohm source impedance
.param t0=400n tr=0.2n
vclk clk_source 0 pwl(0 0
+ {t0-350n} 0 {t0-350n+tr} {vdd} {t0-325n} {vdd} {t0-325n+tr} 0
+ {t0-300n} 0 {t0-300n+tr} {vdd} {t0-275n} {vdd} {t0-275n+tr} 0
+ {t0-250n} 0 {t0-250n+tr} {vdd} {t0-225n} {vdd} {t0-225n+tr} 0
+ {t0-200n} 0 {t0-200n+tr} {vdd} {t0-175n} {vdd} {t0-175n+tr} 0
+ {t0-150n} 0 {t0-150n+tr} {vdd} {t0-125n} {vdd} {t0-125n+tr} 0
+ {t0-100n} 0 {t0-100n+tr} {vdd} {t0-75n} {vdd} {t0-75n+tr} 0
+ {t0-50n} 0 {t0-50n+tr} {vdd} {t0-25n} {vdd} {t0-25n+tr} 0
+ {t0} 0 {t0+tr} {vdd} {t0+25n} {vdd} {t0+25n+tr} 0
+ {t0+50n} 0 {t0+50n+tr} {vdd} {t0+75n} {vdd} {t0+75n+tr} 0
+ {t0+275n} 0 {t0+275n+tr} {vdd} {t0+300n} {vdd})
rclk clk_source clk 50

* Power up with pd asserted and release it at 30 ns
vpd pd 0 pwl(0 0 10n {vdd} 30n {vdd} 30.2n 0)
vspeed speed 0 {vdd}

* Control word as the logic drives it, 0.2 ns after each rising edge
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
save v(xdut.outp) v(xdut.outn) v(xdut.sum_a) v(vdd)
* Start from the discharged circuit. The whole-circuit operating point does not converge at
* slow_cold, and a power-up from zero is the state the product starts from anyway.
tran 1n 700n uic
let half = 0.5 * vecmax(v(vdd))
meas tran tamp when v(xdut.sum_a)=$&half rise=1 from=420n
let t24 = tamp + 24n
let tfinal = tamp + 190n
let residue = v(xdut.outp) - v(xdut.outn)
meas tran v24 find residue at=$&t24
meas tran vfinal find residue at=$&tfinal
let error_mv = 1000 * abs(v24 - vfinal)
let residue_mv = 1000 * vfinal
echo "residue_mv = $&residue_mv"
echo "error_mv = $&error_mv"
.endc
.end

flowcal_adc residue settling over the stage's excitations
.include $ROOT/spice/flowcal_adc_analog.spice
.include $ROOT/spice/mdac_core.spice
.include $ROOT/spice/subadc.spice

* Supplies and bench reference, ramped from zero in 10 ns
vdd vdd 0 pwl(0 0 10n {vdd})
vrefp refp_src 0 pwl(0 0 10n {vcm + vref/2})
vrefn refn_src 0 pwl(0 0 10n {vcm - vref/2})
rrefp refp_src refp 10
rrefn refn_src refn 10

* Excitation k takes cycle t0 + (k-1)*tx to track or hold, then amplifies bank A from
* the next rising edge with its phase 2 stretched, so each residue reaches its final value.
* Residues, in order: +Vref (the full-scale step), -Vref/2, +Vref/2, -Vref, +Vref, and the
* point cycles b (-alpha*Vref) and f (+alpha*Vref). None lies beyond +-Vref.
.param t0=400n tr=0.2n tx=200n tw=0.2n ts=0.1n
.param ta1={t0} ta2={t0+tx} ta3={t0+2*tx} ta4={t0+3*tx} ta5={t0+4*tx} ta6={t0+5*tx} ta7={t0+6*tx}

* Input as differential fractions of Vref, changed while bank A amplifies
vlevel level 0 pwl(0 0.5
+ {ta2-100n} 0.5 {ta2-99n} 0.25 {ta3-100n} 0.25 {ta3-99n} -0.25 {ta4-100n} -0.25 {ta4-99n} 0)
einp vinp_src 0 vol='vcm + v(level)*vref/2'
einn vinn_src 0 vol='vcm - v(level)*vref/2'
rinp vinp_src vinp 100
rinn vinn_src vinn 100
cinp vinp 0 2p
cinn vinn 0 2p

* Clock: seven 20 MHz idle cycles from the power-down release as in the wake count,
* then per excitation one 50 ns cycle and one with phase 2 stretched to 125 ns;
* 0.2 ns edges through the pin's 50 ohm source impedance
vclk clk_source 0 pwl(0 0
+ {t0-350n} 0 {t0-350n+tr} {vdd} {t0-325n} {vdd} {t0-325n+tr} 0
+ {t0-300n} 0 {t0-300n+tr} {vdd} {t0-275n} {vdd} {t0-275n+tr} 0
+ {t0-250n} 0 {t0-250n+tr} {vdd} {t0-225n} {vdd} {t0-225n+tr} 0
+ {t0-200n} 0 {t0-200n+tr} {vdd} {t0-175n} {vdd} {t0-175n+tr} 0
+ {t0-150n} 0 {t0-150n+tr} {vdd} {t0-125n} {vdd} {t0-125n+tr} 0
+ {t0-100n} 0 {t0-100n+tr} {vdd} {t0-75n} {vdd} {t0-75n+tr} 0
+ {t0-50n} 0 {t0-50n+tr} {vdd} {t0-25n} {vdd} {t0-25n+tr} 0
+ {ta1} 0 {ta1+tr} {vdd} {ta1+25n} {vdd} {ta1+25n+tr} 0 {ta1+50n} 0 {ta1+50n+tr} {vdd} {ta1+75n} {vdd} {ta1+75n+tr} 0
+ {ta2} 0 {ta2+tr} {vdd} {ta2+25n} {vdd} {ta2+25n+tr} 0 {ta2+50n} 0 {ta2+50n+tr} {vdd} {ta2+75n} {vdd} {ta2+75n+tr} 0
+ {ta3} 0 {ta3+tr} {vdd} {ta3+25n} {vdd} {ta3+25n+tr} 0 {ta3+50n} 0 {ta3+50n+tr} {vdd} {ta3+75n} {vdd} {ta3+75n+tr} 0
+ {ta4} 0 {ta4+tr} {vdd} {ta4+25n} {vdd} {ta4+25n+tr} 0 {ta4+50n} 0 {ta4+50n+tr} {vdd} {ta4+75n} {vdd} {ta4+75n+tr} 0
+ {ta5} 0 {ta5+tr} {vdd} {ta5+25n} {vdd} {ta5+25n+tr} 0 {ta5+50n} 0 {ta5+50n+tr} {vdd} {ta5+75n} {vdd} {ta5+75n+tr} 0
+ {ta6} 0 {ta6+tr} {vdd} {ta6+25n} {vdd} {ta6+25n+tr} 0 {ta6+50n} 0 {ta6+50n+tr} {vdd} {ta6+75n} {vdd} {ta6+75n+tr} 0
+ {ta7} 0 {ta7+tr} {vdd} {ta7+25n} {vdd} {ta7+25n+tr} 0 {ta7+50n} 0 {ta7+50n+tr} {vdd} {ta7+75n} {vdd} {ta7+75n+tr} 0
+ {ta7+tx} 0 {ta7+tx+tr} {vdd})
rclk clk_source clk 50

* Power up with pd asserted and release it at 30 ns
vpd pd 0 pwl(0 0 10n {vdd} 30n {vdd} 30.2n 0)
vspeed speed 0 {vdd}

* Control word as the logic drives it, 0.2 ns after each rising edge. Bank A tracks in
* the first cycle of excitations 1 to 5 and holds a level on C1 in that of 6 and 7; every
* second cycle amplifies bank A with the code forced, on C1 alone after a held level.
vtrk w0 0 pwl(0 0
+ {ta1+tw} 0 {ta1+tw+ts} {vdd} {ta1+50n+tw} {vdd} {ta1+50n+tw+ts} 0
+ {ta2+tw} 0 {ta2+tw+ts} {vdd} {ta2+50n+tw} {vdd} {ta2+50n+tw+ts} 0
+ {ta3+tw} 0 {ta3+tw+ts} {vdd} {ta3+50n+tw} {vdd} {ta3+50n+tw+ts} 0
+ {ta4+tw} 0 {ta4+tw+ts} {vdd} {ta4+50n+tw} {vdd} {ta4+50n+tw+ts} 0
+ {ta5+tw} 0 {ta5+tw+ts} {vdd} {ta5+50n+tw} {vdd} {ta5+50n+tw+ts} 0)
vsel w11 0 pwl(0 0
+ {ta1+tw} 0 {ta1+tw+ts} {vdd} {ta1+50n+tw} {vdd} {ta1+50n+tw+ts} 0
+ {ta2+tw} 0 {ta2+tw+ts} {vdd} {ta2+50n+tw} {vdd} {ta2+50n+tw+ts} 0
+ {ta3+tw} 0 {ta3+tw+ts} {vdd} {ta3+50n+tw} {vdd} {ta3+50n+tw+ts} 0
+ {ta4+tw} 0 {ta4+tw+ts} {vdd} {ta4+50n+tw} {vdd} {ta4+50n+tw+ts} 0
+ {ta5+tw} 0 {ta5+tw+ts} {vdd} {ta5+50n+tw} {vdd} {ta5+50n+tw+ts} 0)
vcalin w1 0 pwl(0 0
+ {ta6+tw} 0 {ta6+tw+ts} {vdd} {ta6+50n+tw} {vdd} {ta6+50n+tw+ts} 0
+ {ta7+tw} 0 {ta7+tw+ts} {vdd} {ta7+50n+tw} {vdd} {ta7+50n+tw+ts} 0)
vlvlp w2 0 pwl(0 0 {ta7+tw} 0 {ta7+tw+ts} {vdd} {ta7+50n+tw} {vdd} {ta7+50n+tw+ts} 0)
vlvln w3 0 pwl(0 0 {ta6+tw} 0 {ta6+tw+ts} {vdd} {ta6+50n+tw} {vdd} {ta6+50n+tw+ts} 0)
vamp w4 0 pwl(0 0
+ {ta1+50n+tw} 0 {ta1+50n+tw+ts} {vdd} {ta2+tw} {vdd} {ta2+tw+ts} 0
+ {ta2+50n+tw} 0 {ta2+50n+tw+ts} {vdd} {ta3+tw} {vdd} {ta3+tw+ts} 0
+ {ta3+50n+tw} 0 {ta3+50n+tw+ts} {vdd} {ta4+tw} {vdd} {ta4+tw+ts} 0
+ {ta4+50n+tw} 0 {ta4+50n+tw+ts} {vdd} {ta5+tw} {vdd} {ta5+tw+ts} 0
+ {ta5+50n+tw} 0 {ta5+50n+tw+ts} {vdd} {ta6+tw} {vdd} {ta6+tw+ts} 0
+ {ta6+50n+tw} 0 {ta6+50n+tw+ts} {vdd} {ta7+tw} {vdd} {ta7+tw+ts} 0
+ {ta7+50n+tw} 0 {ta7+50n+tw+ts} {vdd})
vc1only w7 0 pwl(0 0
+ {ta6+50n+tw} 0 {ta6+50n+tw+ts} {vdd} {ta7+tw} {vdd} {ta7+tw+ts} 0
+ {ta7+50n+tw} 0 {ta7+50n+tw+ts} {vdd})
vfpos w9 0 pwl(0 0
+ {ta2+50n+tw} 0 {ta2+50n+tw+ts} {vdd} {ta3+tw} {vdd} {ta3+tw+ts} 0
+ {ta4+50n+tw} 0 {ta4+50n+tw+ts} {vdd} {ta5+tw} {vdd} {ta5+tw+ts} 0)
vfneg w10 0 pwl(0 0
+ {ta3+50n+tw} 0 {ta3+50n+tw+ts} {vdd} {ta4+tw} {vdd} {ta4+tw+ts} 0
+ {ta5+50n+tw} 0 {ta5+50n+tw+ts} {vdd} {ta6+tw} {vdd} {ta6+tw+ts} 0)
vzero wz 0 0

* Amplifying cycles take RES and FORCE with AMP; bank A amplifies with BANK low
xdut vdd 0 vinp vinn refp refn clk pd speed
+ w0 w1 w2 w3 w4 wz w4 w7 w4 w9 w10 w11 hi lo flowcal_adc_analog

.control
set num_threads=1
save v(xdut.outp) v(xdut.outn) v(xdut.sum_a) v(vdd)
* Start from the discharged circuit. The whole-circuit operating point does not converge at
* slow_cold, and a power-up from zero is the state the product starts from anyway.
tran 1n 1.8u uic
let half = 0.5 * vecmax(v(vdd))
let residue = v(xdut.outp) - v(xdut.outn)
let worst = 0
let missing = 0
let k = 1
while k <= 7
  * A failed meas keeps the old value, so a negative start marks a missing phase
  let tamp = -1
  meas tran tamp when v(xdut.sum_a)=$&half rise=$&k from=420n
  if tamp < 0
    let missing = missing + 1
  end
  let t24 = tamp + 24n
  let tfinal = tamp + 115n
  meas tran v24 find residue at=$&t24
  meas tran vfinal find residue at=$&tfinal
  let excitation_signed = 1000 * (v24 - vfinal)
  let excitation_error = abs(excitation_signed)
  let excitation_residue = 1000 * vfinal
  echo "excitation $&k residue_mv $&excitation_residue error_mv $&excitation_signed"
  if k = 1
    let error_mv = excitation_error
    let residue_mv = excitation_residue
  end
  if excitation_error > worst
    let worst = excitation_error
  end
  let k = k + 1
end

* Print the figures only when every amplifying phase was found
if missing = 0
  echo "residue_mv = $&residue_mv"
  echo "error_mv = $&error_mv"
  echo "worst_error_mv = $&worst"
else
  echo "settling: $&missing amplifying phases not found"
end
.endc
.end

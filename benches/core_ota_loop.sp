OTA loop gain of the MDAC core held in the amplifying phase

* The loop is opened between the OTA's outputs (ota_outp, ota_outn) and the core's outputs
* (outp, outn), which the level above joins. Everything in the loop is the core's own: bank A
* amplifies (C1 flipped around to the output, C2 on the DAC's mid level vcm), bank B samples
* the residue (both bottom plates on the outputs, top plates on vcms), the CMFB is in its
* amplifying-phase state, and the sub-ADC's residue mux loads the outputs.

* The switched capacitors' inner plates float in an operating point. 1 TOhm to ground
* gives each a DC level (1 pA per volt), so the operating point converges as a DC solution.
* Every operating point of the extracted core needed gmin stepping after the direct Newton
* iterations failed; noopiter goes to gmin stepping at once, 27% faster, same solution.
.option rshunt=1e12 noopiter

* Supply, power-down and speed
vsup vdd 0 {vdd}
vpd pd 0 0
vspeed speed 0 {fast*vdd}

* Bench reference through 10 Ohm, and the ladder that gives vcm (its threshold taps unloaded)
vrefp refp_src 0 {vcm + vref/2}
vrefn refn_src 0 {vcm - vref/2}
rrefp refp_src refp 10
rrefn refn_src refn 10
xladder 0 refp refn thp vcm thn ref_ladder

* Bias
xbias ibias vcms speed pd vdd 0 bias_gen

* Bank A's input switches are open in this phase; their far side sits at the input's common mode
vvinap vinap 0 {vcm}
vvinan vinan 0 {vcm}

* Amplifying-phase levels: phase 2, bank A amplifying with the mid code, bank B sampling.
* The bottom-plate drives are low-active.
vph1 ph1 0 0
vph1b ph1b 0 {vdd}
vph2 ph2 0 {vdd}
vph2b ph2b 0 0
vtopa top_a 0 0
vsuma sum_a 0 {vdd}
vtopb top_b 0 {vdd}
vsumb sum_b 0 0
von on 0 0
voff off 0 {vdd}

xcore vdd 0 outp outn ota_outp ota_outn vinap vinan refp refn vcm vcms ibias pd
+ top_a sum_a top_b sum_b
+ on off off off off off off on
+ on on off off off off off off
+ off ph1 ph1b ph2 ph2b vdd mdac_core

* Sub-ADC input as in the stage: the residue mux, its 216 fF hold capacitors and the
* comparator inputs behind it (lumped; the comparators' output latches would make the
* operating point ambiguous)
xsmpn outp vdd cmxp 0 sg13_lv_nmos w=2u l=0.13u ng=1
xsmpp outp 0 cmxp vdd sg13_lv_pmos w=4u l=0.13u ng=2
xsmnn outn vdd cmxn 0 sg13_lv_nmos w=2u l=0.13u ng=1
xsmnp outn 0 cmxn vdd sg13_lv_pmos w=4u l=0.13u ng=2
xchp cmxp 0 cap_cmim w=12u l=12u m=1
xchn cmxn 0 cap_cmim w=12u l=12u m=1
xcmp cmxp 0 cap_cmim w=2.6u l=2.6u m=1
xcmn cmxn 0 cap_cmim w=2.6u l=2.6u m=1

* Wire estimates of the level above, as it carries the outputs to the sub-ADC
xwire_outp outp 0 cparasitic C=30f
xwire_outn outn 0 cparasitic C=30f

* Loop break at each OTA output, Middlebrook voltage and current injection
vinjp ota_outp jp dc 0 ac 0.5
vinjn ota_outn jn dc 0 ac 0.5 180
iinjp 0 jp dc 0 ac 0
iinjn 0 jn dc 0 ac 0
vmxp jp outp dc 0
vmxn jn outn dc 0

* The reset switches set the summing nodes to vcms in phase 1; here 10 MOhm on each
* summing node inside the core does it for DC (the off switches leak about 50 pA into each,
* which moved it 50 mV through 1 GOhm; 10 MOhm with about 1.1 pF puts the pole at 15 kHz,
* far below the crossover). The trim cancels the OTA offset, found by bisection, so the
* outputs sit at the residue zero; tp drives sumn, the OTA's non-inverting input.
rsn xcore.sumn tp 10e6
rsp xcore.sump tn 10e6
vtp tp vcms dc 0
vtn tn vcms dc 0

* The SC CMFB has no DC path, so its control line inside the core is held through
* 10 MOhm at its charge-balance level, found by bisection
rhold xcore.ctrl hold 10e6
vhold hold 0 dc 0.5

* Start each operating point near the balanced state, away from the latched one
.nodeset v(outp)={vcm} v(outn)={vcm}

.csparam vcm={vcm}

.control
set num_threads=1
setplot const
let lo = 0
let hi = 0
let mid = 0.5
let trim = 0
let step = 0

* Find the operating point: ctrl at charge balance (20 steps over 0.9 V, 1 uV), offset
* trimmed (22 steps over 40 mV, 10 nV, so the outputs sit within 0.1 mV of each other)
echo "finding the operating point"
repeat 2
  let const.lo = 0.1
  let const.hi = 1.0
  repeat 20
    let const.mid = (const.lo + const.hi) / 2
    alter vhold dc = $&const.mid
    op
    let balance = const.mid - (v(outp) + v(outn)) / 2 - v(xcore.vcmref) + const.vcm
    if balance > 0
      let const.hi = const.mid
    else
      let const.lo = const.mid
    end
  end
  let const.lo = -0.02
  let const.hi = 0.02
  repeat 22
    let const.trim = (const.lo + const.hi) / 2
    let const.step = const.trim / 2
    alter vtp dc = $&const.step
    let const.step = -const.trim / 2
    alter vtn dc = $&const.step
    op
    if v(outp) - v(outn) > 0
      let const.hi = const.trim
    else
      let const.lo = const.trim
    end
  end
end
op
let vod = v(outp) - v(outn)
let vocm_out = (v(outp) + v(outn)) / 2
echo "ctrl $&const.mid V, trim $&const.trim V, vod $&vod V, output common mode $&vocm_out V"

* Voltage injection (plot ac1), then current injection (plot ac2)
ac dec 40 1k 2g
let tv = -(v(ota_outp) - v(ota_outn)) / (v(outp) - v(outn))
let feedback = abs((v(xcore.sumn) - v(xcore.sump)) / (v(outp) - v(outn)))
meas ac beta find feedback at = 10e6
set first = $curplot
alter vinjp acmag = 0
alter vinjn acmag = 0
alter iinjp acmag = 0.5
alter iinjn acmag = 0.5
alter iinjn acphase = 180
ac dec 40 1k 2g

* Combine the two injections
let ti = -(i(vinjp) - i(vinjn)) / (i(vmxp) - i(vmxn))
let tv = {$first}.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loopmag = abs(loop)
let loopdb = db(loop)
let loopphase = 180 / pi * cph(loop)
meas ac lowgain find loopdb at = 1e3
meas ac unity when loopmag = 1 fall = 1
meas ac phase_at find loopphase at = $&unity
let margin = 180 + phase_at
let unity_mhz = unity / 1e6
let beta = {$first}.beta
echo "feedback factor $&beta, loop gain at 1 kHz $&lowgain dB"
echo "unity_mhz = $&unity_mhz"
echo "phase_margin_deg = $&margin"
.endc
.end

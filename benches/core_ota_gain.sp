OTA DC gain over the output range, in the MDAC core held in the amplifying phase

* The OTA's outputs (ota_outp, ota_outn) are joined to the core's outputs (outp, outn) as the
* level above joins them. The core is in its amplifying-phase state: bank A amplifies, bank B
* samples the residue, the CMFB senses the outputs, and the sub-ADC's residue mux loads them.
* The feedback is capacitive, so at DC the loop is open: the summing nodes inside the core
* are driven from the bench and the differential input is swept.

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

* The OTA's outputs joined to the core's outputs
vjp ota_outp outp dc 0
vjn ota_outn outn dc 0

* The summing nodes inside the core, at vcms with a differential offset; they are the OTA's
* inputs (sumn on the non-inverting input)
vip xcore.sumn vcms dc 0
vin xcore.sump vcms dc 0

* The SC CMFB has no DC path, so its control line inside the core is held through
* 10 MOhm at its charge-balance level, found below by bisection (ctrl - vout_cm = vcmref - vocm;
* 20 steps over 0.9 V, 1 uV)
rhold xcore.ctrl hold 10e6
vhold hold 0 dc 0.45

.csparam vref={vref}
.csparam vcm={vcm}

.control
set num_threads=1
setplot const
let least = 0
let reached = 0
let lo = 0.1
let hi = 1.0
let mid = 0

* Bisect ctrl to the CMFB charge balance at zero input
echo "balancing the common-mode loop"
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
echo "ctrl settles at $&const.mid V"

* Sweep the differential input outward from zero in 1 uV steps, one side at a time, so each sweep
* starts from the balanced operating point. ctrl stays at its zero-input balance, and the
* common-mode range printed below shows how far the outputs drift from it. Each side stops at
* 1 mV, which carries the output past vref for any gain above 50 dB (a third of the points
* of 3 mV; each point costs the extracted core's solve).
echo "sweeping the differential input"
let least = 1e9
let reached = 0
foreach limit 1m -1m
  if $limit > 0
    dc vip 0 $limit 1u
  else
    dc vip 0 $limit -1u
  end
  let vid = v(xcore.sumn) - v(xcore.sump)
  let vod = v(outp) - v(outn)
  let cm = (v(outp) + v(outn)) / 2
  let gain = deriv(vod) / deriv(vid)

  * Least gain where the output lies within -vref to +vref
  let inside = (abs(vod) <= const.vref)
  let span = mean(inside) * length(inside)
  let side = vecmin(gain * inside + 1e9 * (1 - inside))
  let cmlow = vecmin(cm * inside + 9 * (1 - inside))
  let cmhigh = vecmax(cm * inside)
  echo "output common mode $&cmlow to $&cmhigh V over $&span points"
  if side < const.least
    let const.least = side
  end
  if vecmax(abs(vod)) > const.vref
    let const.reached = const.reached + 1
  end
end

* Report only when both sweeps crossed the edge of the output range
if const.reached = 2
  let least_db = db(const.least)
  echo "gain_min_db = $&least_db"
end
.endc
.end

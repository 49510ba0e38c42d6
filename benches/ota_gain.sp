OTA DC gain over the output range

* The switched capacitors' inner plates float in an operating point. 1 TOhm to ground
* gives each a DC level (1 pA per volt), so the operating point converges as a DC solution.
.option rshunt=1e12

* Supply, power-down and speed
vsup vdd 0 {vdd}
vpd pd 0 0
vspeed speed 0 {fast*vdd}

* Mid-tap reference, as the ladder leaves it
vmid mid 0 {vcm}
xrmid mid vocm 0 rppd w=1u l=7.5u m=1 b=0
xcmid vocm 0 cap_cmim w=36u l=36u m=1
vlo vlo 0 {vcm - vref/2}

* Bias, OTA and CMFB; bias_gen has its own supply source to split the power
vsupb vddb 0 {vdd}
xbias ibias vcms speed pd vddb 0 bias_gen
xota inp inn outp outn ctrl vcmref ibias pd ph1 ph1b vdd 0 ota
xcmfb outp outn ctrl vocm vcmref vlo ph1 ph1b ph2 ph2b pd vdd 0 cmfb

* Hold the CMFB in its amplifying-phase state
vph1 ph1 0 0
vph1b ph1b 0 {vdd}
vph2 ph2 0 {vdd}
vph2b ph2b 0 0

* Next-stage load, the sampling bank and the comparator inputs behind the mux
xclp outp vcms cap_cmim w=25.8u l=25.8u m=1
xcln outn vcms cap_cmim w=25.8u l=25.8u m=1
xcmp cmxp 0 cap_cmim w=2.6u l=2.6u m=1
xcmn cmxn 0 cap_cmim w=2.6u l=2.6u m=1

* Sub-ADC input: the residue mux and its 216 fF hold capacitors, and the top-level output wires
xsmpn outp vdd cmxp 0 sg13_lv_nmos w=2u l=0.13u ng=1
xsmpp outp 0 cmxp vdd sg13_lv_pmos w=4u l=0.13u ng=2
xsmnn outn vdd cmxn 0 sg13_lv_nmos w=2u l=0.13u ng=1
xsmnp outn 0 cmxn vdd sg13_lv_pmos w=4u l=0.13u ng=2
xchp cmxp 0 cap_cmim w=12u l=12u m=1
xchn cmxn 0 cap_cmim w=12u l=12u m=1
xcwp outp 0 cparasitic C=30f
xcwn outn 0 cparasitic C=30f

* The SC CMFB has no DC path, so ctrl is held through 10 MOhm at its charge-balance level,
* (10 MOhm, so the leakage of the power-down ties moves it by well under a millivolt)
* found below by bisection (ctrl - vout_cm = vcmref - vocm).
rhold ctrl hold 10e6
vhold hold 0 dc 0.45

* Inputs at vcms with a differential offset vid
vip inp vcms dc 0
vin inn vcms dc 0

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
repeat 30
  let const.mid = (const.lo + const.hi) / 2
  alter vhold dc = $&const.mid
  op
  let balance = const.mid - (v(outp) + v(outn)) / 2 - v(vcmref) + const.vcm
  if balance > 0
    let const.hi = const.mid
  else
    let const.lo = const.mid
  end
end
echo "ctrl settles at $&const.mid V"
let ota_power_mw = -i(vsup) * v(vdd) * 1e3
let bias_power_mw = -i(vsupb) * v(vddb) * 1e3
echo "ota_power_mw = $&ota_power_mw"
echo "bias_power_mw = $&bias_power_mw"

* Sweep the differential input outward from zero in 1 uV steps, one side at a time, so each sweep
* starts from the balanced operating point. ctrl stays at its zero-input balance, and the
* common-mode range printed below shows how far the outputs drift from it.
echo "sweeping the differential input"
let least = 1e9
let reached = 0
foreach limit 3m -3m
  if $limit > 0
    dc vip 0 $limit 1u
  else
    dc vip 0 $limit -1u
  end
  let vid = v(inp) - v(inn)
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

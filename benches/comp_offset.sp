comp_offset: upper sub-ADC comparator threshold
.include $ROOT/spice/subadc.spice

vdd vdd 0 {vdd}

* Bench reference with its source impedance and pin capacitance
vrefp refp_source 0 {vcm+vref/2}
rrefp refp_source refp 50
crefp refp 0 2p
vrefn refn_source 0 {vcm-vref/2}
rrefn refn_source refn 50
crefn refn 0 2p
xladder 0 refp refn vtp vcm vtn ref_ladder

* Residue as the OTA drives it, levels set by the search below
vresp resp_source 0 pulse({vcm} {vcm} 32n 2n 2n 48n 100n)
rresp resp_source resp 200
cresp resp 0 1p
vresn resn_source 0 pulse({vcm} {vcm} 32n 2n 2n 48n 100n)
rresn resn_source resn 200
cresn resn 0 1p

* Input pins, deselected but away from the residue so a leaking mux shows
vvinp vinp_source 0 {vcm+0.1}
rvinp vinp_source vinp 100
cvinp vinp 0 2p
vvinn vinn_source 0 {vcm-0.1}
rvinn vinn_source vinn 100
cvinn vinn 0 2p

* Mux select and strobe at 20 MHz
vsel selvin_source 0 0
rsel selvin_source selvin 100
vselb selvinb_source 0 {vdd}
rselb selvinb_source selvinb 100
vstrobe strobe_source 0 pulse(0 {vdd} 2n 100p 100p 24.8n 50n)
rstrobe strobe_source strobe 100

* Common-mode reference for the search
vcommon cm_sense 0 {vcm}
rcommon cm_sense 0 1meg

xsub vdd 0 vinp vinn resp resn selvin selvinb strobe vtp vtn hi lo subadc

* DAC switch logic on the decisions
chi hi 0 20f
clo lo 0 20f

.control
set num_threads=1
save v(hi) v(lo) v(strobe) v(vdd) v(cm_sense) v(xsub.hib) v(xsub.xhi.op) v(xsub.xhi.on) i(vdd)

* Keep the search state in the constant plot so each new run sees it
let low = 0
let high = 0.15
let valid = 1
let expect = 0
let supply = 0
let common = 0
let middle = 0
let flip = 0
let level_p = 0
let level_n = 0
let swing_p = 0
let swing_n = 0
let decision = -1
let decision_now = -1
let power = 0

* Read the supply and the common mode
tran 0.5n 2n
meas tran supply_now find v(vdd) at=1n
meas tran common_now find v(cm_sense) at=1n
let supply = supply_now
let common = common_now

* Check the bracket, 0 mV must give hi = 0 and 150 mV hi = 1 at both strobes.
* The residue levels are changed with alter, so the circuit and its mismatch
* draw are never parsed again.
foreach point 0 0.15
  let level_p = common + $point / 2
  let level_n = common - $point / 2
  alter @vresp[pulse] = [ $&level_p $&level_p 32n 2n 2n 48n 100n ]
  alter @vresn[pulse] = [ $&level_n $&level_n 32n 2n 2n 48n 100n ]
  tran 0.5n 60n
  meas tran first find v(hi) at=20n
  meas tran last find v(hi) at=59n
  meas tran last_b find v(xsub.hib) at=59n
  if abs(last - last_b) < 0.8 * supply
    let valid = 0
  end
  if (first > supply / 2) ne (last > supply / 2)
    let valid = 0
  end
  if (last > supply / 2) ne expect
    let valid = 0
  end
  let expect = 1
end
echo "bracket checked, valid = $&valid"

* Bisect the differential residue on the second strobe, 12 steps to 0.04 mV
repeat 12
  let middle = (low + high) / 2
  let level_p = common + middle / 2
  let level_n = common - middle / 2
  alter @vresp[pulse] = [ $&level_p $&level_p 32n 2n 2n 48n 100n ]
  alter @vresn[pulse] = [ $&level_n $&level_n 32n 2n 2n 48n 100n ]
  tran 0.5n 60n
  meas tran last find v(hi) at=59n
  meas tran last_b find v(xsub.hib) at=59n
  if abs(last - last_b) < 0.8 * supply
    let valid = 0
  end
  if last > supply / 2
    let high = middle
  else
    let low = middle
  end
  echo "step at $&middle V, hi = $&last"
end
let flip = (low + high) / 2
echo "flip point $&flip V, valid = $&valid"

* Time the decision 2 mV above the flip point, second strobe
let level_p = common + (flip + 2m) / 2
let level_n = common - (flip + 2m) / 2
alter @vresp[pulse] = [ $&level_p $&level_p 32n 2n 2n 48n 100n ]
alter @vresn[pulse] = [ $&level_n $&level_n 32n 2n 2n 48n 100n ]
tran 0.5n 60n
let gap = abs(v(xsub.xhi.op) - v(xsub.xhi.on))
meas tran decision_now trig v(strobe) val=0.5 rise=2 targ gap val=0.5 rise=2
meas tran last find v(hi) at=59n
if last > supply / 2
  let decision = decision_now
end

* Measure supply power with the residue at +-150 mV, both comparators flip every cycle
let swing_p = common + 0.075
let swing_n = common - 0.075
alter @vresp[pulse] = [ $&swing_p $&swing_n 32n 2n 2n 48n 100n ]
alter @vresn[pulse] = [ $&swing_n $&swing_p 32n 2n 2n 48n 100n ]
tran 0.5n 150n
meas tran current avg i(vdd) from=42n to=142n
let power = -current * supply

* Check both comparators, -150 mV at the second strobe and +150 mV at the third
meas tran hi_negative find v(hi) at=80n
meas tran lo_negative find v(lo) at=80n
meas tran hi_positive find v(hi) at=130n
meas tran lo_positive find v(lo) at=130n
if (hi_negative > supply / 2) | (lo_negative < supply / 2)
  let valid = 0
end
if (hi_positive < supply / 2) | (lo_positive > supply / 2)
  let valid = 0
end

* Print figures only for a complete search
if valid = 1
  let offset = flip * 1000 - 75
  echo "offset_mv = $&offset"
  if decision > 0
    let decision_ns = decision * 1e9
    echo "decision_ns = $&decision_ns"
  end
  let power_uw = power * 1e6
  echo "subadc_power_uw = $&power_uw"
else
  echo "no offset figure, a decision was missing or inconsistent"
end
.endc

.end

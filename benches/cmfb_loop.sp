Common-mode loop gain through the switched-capacitor CMFB

* The switched capacitors' inner plates float in an operating point. 1 TOhm to ground
* gives each a DC level (1 pA per volt), so the operating point converges as a DC solution.
.option rshunt=1e12

* Supply, power-down and speed
vsup vdd 0 {vdd}
vpd pd 0 0
vspeed speed 0 {fast*vdd}

* Mid-tap reference, as the ladder leaves it; it also stands for the DAC level
vmid mid 0 {vcm}
xrmid mid vocm 0 rppd w=1u l=7.5u m=1 b=0
xcmid vocm 0 cap_cmim w=36u l=36u m=1
vlo vlo 0 {vcm - vref/2}

* Bias, OTA and CMFB
xbias ibias vcms speed pd vdd 0 bias_gen
xota sump sumn outp outn ctrl vcmref ibias pd ph1 ph1b vdd 0 ota
xcmfb outp outn ctrlc vocm vcmref vlo ph1 ph1b ph2 ph2b pd vdd 0 cmfb

* Amplifying-phase clock levels
vph1 ph1 0 0
vph1b ph1b 0 {vdd}
vph2 ph2 0 {vdd}
vph2b ph2b 0 0

* Loop break between the CMFB and the OTA control input, Middlebrook voltage and current injection
vinj ctrlc jc dc 0 ac 1
iinj 0 jc dc 0 ac 0
vmx jc ctrl dc 0

* Flip-around feedback: C1 through its switch from the output, C2 to the DAC level
* C1 gate as in the stage (8u/16u, PMOS well on the plate)
xs1pn outp ph2 c1p 0 sg13_lv_nmos w=8u l=0.13u ng=2
xs1pp outp ph2b c1p c1p sg13_lv_pmos w=16u l=0.13u ng=4
xs1nn outn ph2 c1n 0 sg13_lv_nmos w=8u l=0.13u ng=2
xs1np outn ph2b c1n c1n sg13_lv_pmos w=16u l=0.13u ng=4
xc1p c1p sumn cap_cmim w=18.26u l=18.26u m=1
xc1n c1n sump cap_cmim w=18.26u l=18.26u m=1
* C2 to the DAC level through the mid gate as in the stage (6u/12u, PMOS well on the plate)
xs2pn vocm ph2 c2p 0 sg13_lv_nmos w=6u l=0.13u ng=2
xs2pp vocm ph2b c2p c2p sg13_lv_pmos w=12u l=0.13u ng=3
xs2nn vocm ph2 c2n 0 sg13_lv_nmos w=6u l=0.13u ng=2
xs2np vocm ph2b c2n c2n sg13_lv_pmos w=12u l=0.13u ng=3
xc2p c2p sumn cap_cmim w=18.26u l=18.26u m=1
xc2n c2n sump cap_cmim w=18.26u l=18.26u m=1

* Summing-node switches and wiring, estimated
xcsp sump 0 cparasitic C=40f
xcsn sumn 0 cparasitic C=40f

* The reset switches set the summing nodes to vcms in phase 1; here 1 GOhm does it for DC.
* vtrim cancels the OTA offset, found by bisection, so the outputs sit at the residue zero.
rsp sump tp 1e9
rsn sumn tn 1e9
vtp tp vcms dc 0
vtn tn vcms dc 0

* Next-stage load: the other bank sampling (C1 + C2) through its switches, and the comparator inputs behind the mux
* the sampling bank's C1 and C2 (500 fF each) through their own gates, PMOS wells on the plates
xsl1pn outp ph2 l1p 0 sg13_lv_nmos w=8u l=0.13u ng=2
xsl1pp outp ph2b l1p l1p sg13_lv_pmos w=16u l=0.13u ng=4
xsl1nn outn ph2 l1n 0 sg13_lv_nmos w=8u l=0.13u ng=2
xsl1np outn ph2b l1n l1n sg13_lv_pmos w=16u l=0.13u ng=4
xsl2pn outp ph2 l2p 0 sg13_lv_nmos w=4u l=0.13u ng=1
xsl2pp outp ph2b l2p l2p sg13_lv_pmos w=8u l=0.13u ng=2
xsl2nn outn ph2 l2n 0 sg13_lv_nmos w=4u l=0.13u ng=1
xsl2np outn ph2b l2n l2n sg13_lv_pmos w=8u l=0.13u ng=2
xcl1p l1p vcms cap_cmim w=18.26u l=18.26u m=1
xcl1n l1n vcms cap_cmim w=18.26u l=18.26u m=1
xcl2p l2p vcms cap_cmim w=18.26u l=18.26u m=1
xcl2n l2n vcms cap_cmim w=18.26u l=18.26u m=1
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

* The SC CMFB has no DC path, so its output is held through 10 MOhm at its charge-balance level
* (10 MOhm, so the leakage of the power-down ties moves it by well under a millivolt)
rhold ctrlc hold 10e6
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

* Find the operating point: ctrl at charge balance, offset trimmed
echo "finding the operating point"
repeat 2
  let const.lo = 0.1
  let const.hi = 1.0
  repeat 25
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
  let const.lo = -0.02
  let const.hi = 0.02
  repeat 25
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

* Voltage injection, then current injection
ac dec 40 1k 2g
let tv = -v(ctrlc) / v(ctrl)
set first = $curplot
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 1k 2g

* Combine the two injections
let ti = -i(vinj) / i(vmx)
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
echo "loop gain at 1 kHz $&lowgain dB"
echo "unity_mhz = $&unity_mhz"
echo "phase_margin_deg = $&margin"
.endc
.end

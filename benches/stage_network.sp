flowcal_adc stage amplifying-phase network: OTA gain, feedback factor, offset and noise

* The model bench puts the corner's header and the cells' netlist after this title line.

* The switched capacitors' inner plates float in an operating point. 1 TOhm to ground
* gives each a DC level (1 pA per volt), so the operating point converges as a DC solution.
.option rshunt=1e12

* Supply, power-down and speed
vsup vdd 0 {vdd}
vpd pd 0 0
vspeed speed 0 {fast*vdd}

* Mid-tap reference, as the ladder leaves it; it also stands for the DAC level of code 0
vmid mid 0 {vcm}
xrmid mid vocm 0 rppd w=1u l=7.5u m=1 b=0
xcmid vocm 0 cap_cmim w=36u l=36u m=1
vlo vlo 0 {vcm - vref/2}

* Bias, OTA and CMFB
xbias ibias vcms speed pd vdd 0 bias_gen
xota sump sumn outp outn ctrl vcmref ibias pd ph1 ph1b vdd 0 ota
xcmfb outp outn ctrl vocm vcmref vlo ph1 ph1b ph2 ph2b pd vdd 0 cmfb

* Amplifying-phase clock levels
vph1 ph1 0 0
vph1b ph1b 0 {vdd}
vph2 ph2 0 {vdd}
vph2b ph2b 0 0

* Loop break at each output for the gain and feedback factor, a short for the noise
vinjp outp fbp dc 0 ac 0.5
vinjn outn fbn dc 0 ac 0.5 180

* Both banks from the cap_array cell: bank A amplifies (top plates on the summing nodes),
* bank B samples the output (top plates at vcms)
xcap sumn sump a1p a1n a2p a2n vcms vcms b1p b1n b2p b2n 0 cap_array

* Bank A: C1 through its gate from the output, C2 through the mid gate to the DAC level,
* sizes and wells as in mdac_switches
xs1pn fbp ph2 a1p 0 sg13_lv_nmos w=8u l=0.13u ng=2
xs1pp fbp ph2b a1p a1p sg13_lv_pmos w=16u l=0.13u ng=4
xs1nn fbn ph2 a1n 0 sg13_lv_nmos w=8u l=0.13u ng=2
xs1np fbn ph2b a1n a1n sg13_lv_pmos w=16u l=0.13u ng=4
xs2pn vocm ph2 a2p 0 sg13_lv_nmos w=6u l=0.13u ng=2
xs2pp vocm ph2b a2p a2p sg13_lv_pmos w=12u l=0.13u ng=3
xs2nn vocm ph2 a2n 0 sg13_lv_nmos w=6u l=0.13u ng=2
xs2np vocm ph2b a2n a2n sg13_lv_pmos w=12u l=0.13u ng=3

* Summing-node switches and wiring, estimated
xcsp sump 0 cparasitic C=40f
xcsn sumn 0 cparasitic C=40f

* The reset switches set the summing nodes to vcms in phase 1; here 1 GOhm does it for DC.
* vtrim cancels the OTA offset, found by bisection, so the outputs sit at the residue zero.
rsp sump tp 1e9
rsn sumn tn 1e9
vtp tp vcms dc 0
vtn tn vcms dc 0

* Bank B sampling the output through its own gates, PMOS wells on the plates
xsl1pn outp ph2 b1p 0 sg13_lv_nmos w=8u l=0.13u ng=2
xsl1pp outp ph2b b1p b1p sg13_lv_pmos w=16u l=0.13u ng=4
xsl1nn outn ph2 b1n 0 sg13_lv_nmos w=8u l=0.13u ng=2
xsl1np outn ph2b b1n b1n sg13_lv_pmos w=16u l=0.13u ng=4
xsl2pn outp ph2 b2p 0 sg13_lv_nmos w=4u l=0.13u ng=1
xsl2pp outp ph2b b2p b2p sg13_lv_pmos w=8u l=0.13u ng=2
xsl2nn outn ph2 b2n 0 sg13_lv_nmos w=4u l=0.13u ng=1
xsl2np outn ph2b b2n b2n sg13_lv_pmos w=8u l=0.13u ng=2

* Sub-ADC input: the residue mux and its 216 fF hold capacitors, and the top-level output wires
xsmpn outp vdd cmxp 0 sg13_lv_nmos w=2u l=0.13u ng=1
xsmpp outp 0 cmxp vdd sg13_lv_pmos w=4u l=0.13u ng=2
xsmnn outn vdd cmxn 0 sg13_lv_nmos w=2u l=0.13u ng=1
xsmnp outn 0 cmxn vdd sg13_lv_pmos w=4u l=0.13u ng=2
xchp cmxp 0 cap_cmim w=12u l=12u m=1
xchn cmxn 0 cap_cmim w=12u l=12u m=1
xcmp cmxp 0 cap_cmim w=2.6u l=2.6u m=1
xcmn cmxn 0 cap_cmim w=2.6u l=2.6u m=1
xcwp outp 0 cparasitic C=30f
xcwn outn 0 cparasitic C=30f

* The SC CMFB has no DC path, so ctrl is held through 10 MOhm at its charge-balance level
rhold ctrl hold 10e6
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

* Find the operating point: ctrl at charge balance, then the offset trimmed
echo "finding the operating point"
repeat 2
  let const.lo = 0.1
  let const.hi = 1.0
  repeat 14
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
  let const.lo = -0.03
  let const.hi = 0.03
  repeat 16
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

* A trim at either end of its range is no offset figure
if abs(const.trim) < 0.029
  let offset_v = const.trim
  echo "ota_offset_v = $&offset_v"
end

* Gain at 1 kHz, below the OTA's first pole; feedback factor at 10 MHz, where the
* summing nodes' 1 GOhm bias resistors no longer load the divider
ac dec 1 1k 10meg
let gain = abs((v(outp) - v(outn)) / (v(sump) - v(sumn)))
let feedback = abs((v(sumn) - v(sump)) / (v(fbp) - v(fbn)))
meas ac ota_gain find gain at = 1e3
meas ac beta find feedback at = 1e7
echo "ota_gain = $&ota_gain"
echo "beta = $&beta"

* Noise held by the sampling bank's C1, integrated from 100 kHz, where the 1 GOhm bias
* resistors' share has fallen off
noise v(b1p, b1n) vinjp dec 20 100k 20g
let noise_rms_v = onoise_total
echo "noise_rms_v = $&noise_rms_v"
.endc
.end

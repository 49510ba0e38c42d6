OTA residue offset at mid-scale

* Supply, power-down and speed
vsup vdd 0 {vdd}
vpd pd 0 0
vspeed speed 0 {vdd}

* Mid-tap reference, as the ladder leaves it; it also stands for the input and the DAC level
vmid mid 0 {vcm}
xrmid mid vocm 0 rppd w=1u l=7.5u m=1 b=0
xcmid vocm 0 cap_cmim w=36u l=36u m=1
vlo vlo 0 {vcm - vref/2}

* Bias, OTA and CMFB
xbias ibias vcms speed pd vdd 0 bias_gen
xota sump sumn outp outn ctrl vcmref ibias pd ph1 ph1b vdd 0 ota
xcmfb outp outn ctrl vocm vcmref vlo ph1 ph1b ph2 ph2b pd vdd 0 cmfb

* Phases: reset until 1 ns, 1 ns gap, then one amplifying phase with 0.2 ns edges
.param tamp=2n tr=0.2n
vph1 ph1 0 pwl(0 {vdd} 1n {vdd} {1n+tr} 0)
vph1b ph1b 0 pwl(0 0 1n 0 {1n+tr} {vdd})
vph2 ph2 0 pwl(0 0 {tamp} 0 {tamp+tr} {vdd})
vph2b ph2b 0 pwl(0 {vdd} {tamp} {vdd} {tamp+tr} 0)

* Bottom plates at the input level in reset, so the bank holds a zero input
xb1pn vocm ph1 c1p 0 sg13_lv_nmos w=4u l=0.13u ng=2
xb1pp vocm ph1b c1p vdd sg13_lv_pmos w=8u l=0.13u ng=2
xb1nn vocm ph1 c1n 0 sg13_lv_nmos w=4u l=0.13u ng=2
xb1np vocm ph1b c1n vdd sg13_lv_pmos w=8u l=0.13u ng=2

* Flip-around feedback: C1 through its switch from the output, C2 to the mid DAC level (code 0)
* C1 gate as in the stage (8u/16u, PMOS well on the plate)
xs1pn outp ph2 c1p 0 sg13_lv_nmos w=8u l=0.13u ng=2
xs1pp outp ph2b c1p c1p sg13_lv_pmos w=16u l=0.13u ng=4
xs1nn outn ph2 c1n 0 sg13_lv_nmos w=8u l=0.13u ng=2
xs1np outn ph2b c1n c1n sg13_lv_pmos w=16u l=0.13u ng=4
xc1p c1p sumn cap_cmim w=18.26u l=18.26u m=1
xc1n c1n sump cap_cmim w=18.26u l=18.26u m=1
* C2 to the DAC level through the mid gate as in the stage (6u/12u, PMOS well on the plate)
xs2pn vocm vdd c2p 0 sg13_lv_nmos w=6u l=0.13u ng=2
xs2pp vocm 0 c2p c2p sg13_lv_pmos w=12u l=0.13u ng=3
xs2nn vocm vdd c2n 0 sg13_lv_nmos w=6u l=0.13u ng=2
xs2np vocm 0 c2n c2n sg13_lv_pmos w=12u l=0.13u ng=3
xc2p c2p sumn cap_cmim w=18.26u l=18.26u m=1
xc2n c2n sump cap_cmim w=18.26u l=18.26u m=1

* Summing-node switches and wiring, estimated
xcsp sump 0 cparasitic C=40f
xcsn sumn 0 cparasitic C=40f

* Reset: summing nodes to vcms and the outputs shorted, as in the stage's phase 1
xrsp sump ph1 vcms 0 sg13_lv_nmos w=2u l=0.13u ng=1
xrsn sumn ph1 vcms 0 sg13_lv_nmos w=2u l=0.13u ng=1
xron outp ph1 outn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xrop outp ph1b outn vdd sg13_lv_pmos w=8u l=0.13u ng=1

* Next-stage load: the other bank sampling (C1 + C2) through its switches, and a comparator input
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
xcmp outp 0 cap_cmim w=2.6u l=2.6u m=1
xcmn outn 0 cap_cmim w=2.6u l=2.6u m=1

* The SC CMFB has no DC path. For the operating point ctrl is pulled to the level at which
* the sense and refresh capacitors balance (ctrl - vcmref = output common mode - vocm).
* Through 100 MOhm this takes more than 10 us to act, so it is inert in the 30 ns transient.
bhold hold 0 v = (v(outp) + v(outn)) / 2 + v(vcmref) - v(vocm)
rhold ctrl hold 1e8

.csparam vdd_level={vdd}

.control
set num_threads=1
save v(outp) v(outn) v(ctrl)

* Amplify a zero input with code 0 and read the residue 24 ns into phase 2
tran 0.1n 30n
let residue = v(outp) - v(outn)
meas tran residue_24 find residue at=26.2n
meas tran high_24 find v(outp) at=26.2n
meas tran low_24 find v(outn) at=26.2n
meas tran out_reset find v(outp) at=0.5n
meas tran ctrl_reset find v(ctrl) at=0.5n
echo "reset: outputs at $&out_reset V, ctrl at $&ctrl_reset V"

* Print the offset only while both outputs stay in the amplifier's range
let top = vdd_level - 0.15
if (abs(residue_24) lt 0.15) & (min(high_24, low_24) gt 0.15) & (max(high_24, low_24) lt top)
  let offset_mv = 1000 * residue_24
  let output_cm_v = (high_24 + low_24) / 2
  echo "offset_mv = $&offset_mv"
  echo "output_cm_v = $&output_cm_v"
else
  echo "no offset figure, outputs at $&high_24 V and $&low_24 V"
end
.endc
.end

Bias start-up after the supply ramp and after power-down

* Supply ramps in 1 us with pd low; pd is then asserted at 3 us and released at 4 us
vsup vdd 0 pwl(0 0 1u {vdd})
vpd pd 0 pwl(0 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0)
vspeed speed 0 {vdd}

* Mid-tap reference, as the ladder leaves it
vmid mid 0 {vcm}
xrmid mid vocm 0 rppd w=1u l=7.5u m=1 b=0
xcmid vocm 0 cap_cmim w=36u l=36u m=1
vlo vlo 0 {vcm - vref/2}

* Bias with the OTA and CMFB as its load; vmeas reads the OTA bias current
xbias ibg vcms speed pd vdd 0 bias_gen
vmeas ibo ibg dc 0
xota vcms vcms outp outn ctrl vcmref ibo pd ph1 ph1b vdd 0 ota
xcmfb outp outn ctrl vocm vcmref vlo ph1 ph1b ph2 ph2b pd vdd 0 cmfb

* Non-overlapping phases, 20 MHz, 1 ns gaps and 0.2 ns edges
vph1 ph1 0 pulse(0 {vdd} 0.5n 0.2n 0.2n 23.3n 50n)
vph1b ph1b 0 pulse({vdd} 0 0.5n 0.2n 0.2n 23.3n 50n)
vph2 ph2 0 pulse(0 {vdd} 25.5n 0.2n 0.2n 23.3n 50n)
vph2b ph2b 0 pulse({vdd} 0 25.5n 0.2n 0.2n 23.3n 50n)

* Output load, the sampling bank
xclp outp vcms cap_cmim w=25.8u l=25.8u m=1
xcln outn vcms cap_cmim w=25.8u l=25.8u m=1

.save i(vmeas) v(outp) v(outn) v(vcms)
.tran 0.2n 6u

.control
set num_threads=1
run

* Design window of the OTA bias current: 10.7 uA nominal, 4 to 20 uA over the corners
let window_low = 4e-6
let window_high = 20e-6
let current = i(vmeas)
meas tran ramp_ua avg current from = 2.8u to = 3u
meas tran off_ua avg current from = 3.8u to = 4u
meas tran final_ua avg current from = 5.8u to = 6u
echo "current after the supply ramp $&ramp_ua A, in power-down $&off_ua A, final $&final_ua A"

* Release to the last entry into the 10% band around the final current
let error = abs(current - final_ua) / final_ua
meas tran settled when error = 0.1 cross = last from = 4u
let start_ns = (settled - 4u) * 1e9

* Output common mode settles within 5 mV of its final value
let cm = (v(outp) + v(outn)) / 2
meas tran cm_final avg cm from = 5.8u to = 6u
let cm_error = abs(cm - cm_final)
meas tran cm_settled when cm_error = 5m cross = last from = 4u
let cm_ns = (cm_settled - 4u) * 1e9

* Report only for a current inside the window after both start-ups and near zero in power-down
if (ramp_ua > window_low) & (ramp_ua < window_high) & (final_ua > window_low) & (final_ua < window_high) & (off_ua < 0.1 * final_ua)
  echo "start_ns = $&start_ns"
  echo "ota_cm_ns = $&cm_ns"
end
.endc
.end

boot_track: bootstrapped switch tracking into bank A

* Tighten reltol, the tracking figure is a few microvolts on 0.75 V
.option reltol=1e-5

vdd vdd 0 {vdd}

* Enable from phase_gen, one 50 ns sampling cycle every 500 ns
ven en_source 0 pulse(0 {vdd} 100n 100p 100p 49.8n 500n)
ren en_source en 100

* Input pins, full-scale step between samples, 100 ohm and 3 pF per side
vinp inp_source 0 pulse({vcm-vref/2} {vcm+vref/2} 300n 1n 1n 499n 1000n)
rinp inp_source inp 100
cinp inp 0 3p
vinn inn_source 0 pulse({vcm+vref/2} {vcm-vref/2} 300n 1n 1n 499n 1000n)
rinn inn_source inn 100
cinn inn 0 3p

xbp vdd 0 inp outp en bootstrap_switch
xbn vdd 0 inn outn en bootstrap_switch

* Bank A bottom plates, C1 and C2 through input switches sized as in mdac_switches
xsp1 outp vdd bottomp1 0 sg13_lv_nmos w=8u l=0.13u ng=1 m=1
xsp1p outp 0 bottomp1 vdd sg13_lv_pmos w=16u l=0.13u ng=1 m=1
xsp2 outp vdd bottomp2 0 sg13_lv_nmos w=8u l=0.13u ng=1 m=1
xsp2p outp 0 bottomp2 vdd sg13_lv_pmos w=16u l=0.13u ng=1 m=1
xc1p bottomp1 topp cap_cmim w=18.2u l=18.2u m=1
xc2p bottomp2 topp cap_cmim w=18.2u l=18.2u m=1
xsn1 outn vdd bottomn1 0 sg13_lv_nmos w=8u l=0.13u ng=1 m=1
xsn1p outn 0 bottomn1 vdd sg13_lv_pmos w=16u l=0.13u ng=1 m=1
xsn2 outn vdd bottomn2 0 sg13_lv_nmos w=8u l=0.13u ng=1 m=1
xsn2p outn 0 bottomn2 vdd sg13_lv_pmos w=16u l=0.13u ng=1 m=1
xc1n bottomn1 topn cap_cmim w=18.2u l=18.2u m=1
xc2n bottomn2 topn cap_cmim w=18.2u l=18.2u m=1

* DAC levels on the bottom plates while en is low, the far end of the range from the next sample
vamp amp_source 0 pulse({vdd} 0 99n 100p 100p 51.8n 500n)
ramp amp_source amp 100
vampb ampb_source 0 pulse(0 {vdd} 99n 100p 100p 51.8n 500n)
rampb ampb_source ampb 100
vdacp dacp_source 0 pulse({vcm+vref/2} {vcm-vref/2} 300n 1n 1n 499n 1000n)
rdacp dacp_source dacp 50
vdacn dacn_source 0 pulse({vcm-vref/2} {vcm+vref/2} 300n 1n 1n 499n 1000n)
rdacn dacn_source dacn 50
xdp1 dacp amp bottomp1 0 sg13_lv_nmos w=8u l=0.13u ng=1 m=1
xdp1p dacp ampb bottomp1 vdd sg13_lv_pmos w=16u l=0.13u ng=1 m=1
xdp2 dacp amp bottomp2 0 sg13_lv_nmos w=8u l=0.13u ng=1 m=1
xdp2p dacp ampb bottomp2 vdd sg13_lv_pmos w=16u l=0.13u ng=1 m=1
xdn1 dacn amp bottomn1 0 sg13_lv_nmos w=8u l=0.13u ng=1 m=1
xdn1p dacn ampb bottomn1 vdd sg13_lv_pmos w=16u l=0.13u ng=1 m=1
xdn2 dacn amp bottomn2 0 sg13_lv_nmos w=8u l=0.13u ng=1 m=1
xdn2p dacn ampb bottomn2 vdd sg13_lv_pmos w=16u l=0.13u ng=1 m=1

* Top plates held at the summing-node common mode by the closed top-plate switches
vtop top_source 0 {vcm}
rtopp top_source topp 200
rtopn top_source topn 200

.control
set num_threads=1
save v(inp_source) v(inn_source) v(inp) v(inn) v(outp) v(outn) v(bottomp1) v(bottomn1) v(en) v(vdd) i(vdd)
save v(xbp.gate) v(xbp.ct) v(xbp.xg) v(xbp.mid) v(xbn.gate) v(xbn.ct) v(xbn.xg) v(xbn.mid)
tran 0.5n 1200n

* Track error 49 ns into the window, rising and falling full-scale steps
meas tran supply find v(vdd) at=1190n
let gap_p = v(bottomp1) - v(inp_source)
let gap_n = v(bottomn1) - v(inn_source)
meas tran rise_p find gap_p at=649n
meas tran rise_n find gap_n at=649n
meas tran fall_p find gap_p at=1149n
meas tran fall_n find gap_n at=1149n
let error = max(max(abs(rise_p), abs(rise_n)), max(abs(fall_p), abs(fall_n)))
let error_differential = max(abs(rise_p - rise_n), abs(fall_p - fall_n))

* Gate boost at the end of the window
let lift = v(xbp.gate) - v(inp)
meas tran boost find lift at=649n

* Largest gate voltage across the oxide of the boosted devices
let oxide_switch = max(v(xbp.gate) - v(inp), v(xbn.gate) - v(inn))
let oxide_output = max(v(xbp.gate) - v(outp), v(xbn.gate) - v(outn))
let oxide_top = max(v(xbp.ct) - v(xbp.xg), v(xbn.ct) - v(xbn.xg))
let oxide = max(max(vecmax(oxide_switch), vecmax(oxide_output)), vecmax(oxide_top))

* Largest drain-source voltage, the guard device and the top switch
let drain_guard = max(v(xbp.gate) - v(xbp.mid), v(xbn.gate) - v(xbn.mid))
let drain_top = max(v(xbp.ct) - v(xbp.gate), v(xbn.ct) - v(xbn.gate))
let drain = max(vecmax(drain_guard), vecmax(drain_top))

* Supply power of both switches over one conversion
meas tran current avg i(vdd) from=600n to=1100n
let power = -current * supply

* Print figures when the output really moved to the new input
let sampled = v(bottomp1) - v(bottomn1)
meas tran swing_rise find sampled at=649n
meas tran swing_fall find sampled at=1149n
if (swing_rise > 0.29) & (swing_fall < -0.29)
  let track_error_uv = error * 1e6
  let track_error_diff_uv = error_differential * 1e6
  let boost_v = boost
  let stress_gate_v = oxide
  let stress_drain_v = drain
  let boot_power_uw = power * 1e6
  echo "track_error_uv = $&track_error_uv"
  echo "track_error_diff_uv = $&track_error_diff_uv"
  echo "boost_v = $&boost_v"
  echo "stress_gate_v = $&stress_gate_v"
  echo "stress_drain_v = $&stress_drain_v"
  echo "boot_power_uw = $&boot_power_uw"
else
  echo "no tracking figure, the output did not follow the step"
end
.endc

.end

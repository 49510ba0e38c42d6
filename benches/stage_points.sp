flowcal_adc stage transient: parameter chains and the seven calibration points of both banks

* The model bench puts the corner's header, the cells' netlist, the SPICE levels above them
* and the generated clock, input and control-word sources (stage_sources.sp) after this title.

* Supplies and bench reference, ramped from zero in 10 ns, the reference through 10 ohm per side
vdd vdd 0 pwl(0 0 10n {vdd})
vrefp refp_src 0 pwl(0 0 10n {vcm + vref/2})
vrefn refn_src 0 pwl(0 0 10n {vcm - vref/2})
rrefp refp_src refp 10
rrefn refn_src refn 10

* Input: the generated source level gives the differential input in volts
einp vinp_src 0 vol='vcm + v(level)/2'
einn vinn_src 0 vol='vcm - v(level)/2'
rinp vinp_src vinp 100
rinn vinn_src vinn 100
cinp vinp 0 2p
cinn vinn 0 2p

* Clock through the pin's 50 ohm source impedance
rclk clk_source clk 50

* Power up with pd asserted and release it at 30 ns
vpd pd 0 pwl(0 0 10n {vdd} 30n {vdd} 30.2n 0)
vspeed speed 0 {fast*vdd}

xdut vdd 0 vinp vinn refp refn clk pd speed
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 hi lo flowcal_adc_analog

.control
set num_threads=1
save v(xdut.outp) v(xdut.outn) v(refp) v(refn) v(clk)
* Start from the discharged circuit, as the whole-circuit benches do
tran 1n $&tstop uic
let residue = v(xdut.outp) - v(xdut.outn)
let reference = v(refp) - v(refn)
set wr_singlescale
set wr_vecnames
wrdata stage_points.txt residue reference
echo "stage transient done"
.endc
.end

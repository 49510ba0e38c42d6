flowcal_adc whole circuit, one calibration pass and ten levels at fast speed
.include $ROOT/spice/flowcal_adc_analog.spice
.include $ROOT/spice/mdac_core.spice
.include $ROOT/spice/subadc.spice
.include $ROOT/spice/flowcal_logic.spice
.model flowcal_logic_sim d_cosim simulation="$ROOT/build/cosim/flowcal_conv.so" delay=100p

* Whole-circuit runs take the default tolerance, checked against 1e-4 on the residue
.option reltol=1e-3

* Supply ramp and bench reference. The run starts from zero (uic) because the
* whole-circuit operating point does not converge at slow_cold.
vdd vdd 0 pwl(0 0 20n {vdd})
vrefp refp_src 0 {vcm + vref/2}
vrefn refn_src 0 {vcm - vref/2}
rrefp refp_src refp 10
rrefn refn_src refn 10

* Input levels in units of Vref, each held for one conversion. Each pair near
* -0.25 and +0.25 lies 0.1 mV on either side of the first decision's threshold as
* found at typ (75.10 to 75.15 mV), so the first stage takes its +-1 DAC step on
* one level of the pair and none on the other.
vlevel level 0 pwl(
+ 0 -0.95 10.475u -0.95 10.485u -0.667 10.975u -0.667 10.985u -0.25075 11.475u -0.25075
+ 11.485u -0.2500833 11.975u -0.2500833 11.985u -0.067 12.475u -0.067 12.485u 0.05 12.975u 0.05
+ 12.985u 0.2500833 13.475u 0.2500833 13.485u 0.25075 13.975u 0.25075 13.985u 0.7 14.475u 0.7 14.485u 0.933)
einp vinp_src 0 vol='vcm + v(level)*vref/2'
einn vinn_src 0 vol='vcm - v(level)*vref/2'
rinp vinp_src vinp 100
rinn vinn_src vinn 100
cinp vinp 0 2p
cinn vinn 0 2p

* Clock: 20 MHz with 0.2 ns edges through the pin's 50 ohm source impedance
vclk clk_source 0 pulse(0 {vdd} 25n 0.2n 0.2n 24.8n 50n)
rclk clk_source clk 50

* Reset and modes
vrst rst_n 0 pwl(0 0 100n 0 100.2n {vdd})
vpd pd 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
vspeed speed 0 {vdd}
vcal cal 0 0

xdut vdd 0 vinp vinn refp refn clk pd speed
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 hi lo flowcal_adc_analog
xlogic vdd 0 clk rst_n pd speed cal hi lo
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dvalid cal_done flowcal_logic

.control
set num_threads=1
save v(vinp) v(vinn) v(clk) v(xdut.top_a) v(xdut.boot_en) v(dvalid) v(cal_done) v(d0) v(d1) v(d2) v(d3) v(d4)
+ v(d5) v(d6) v(d7) v(d8) v(d9) i(vdd) v(vdd) v(refp) v(refn) v(xdut.outp) v(xdut.outn)
tran 2n 15.8u uic

* Supply power while converting
let half = 0.5 * vecmax(v(vdd))
meas tran tcal when v(cal_done)=$&half rise=1
meas tran idd avg i(vdd) from=$&tcal to=15.8u
let supply_mw = -1000 * idd * vecmax(v(vdd))
echo "supply_mw = $&supply_mw"

* Record for the code measurement
let vin = v(vinp) - v(vinn)
let vref_pins = v(refp) - v(refn)
let residue = v(xdut.outp) - v(xdut.outn)
let clk = v(clk)
let top_a = v(xdut.top_a)
let boot_en = v(xdut.boot_en)
let dvalid = v(dvalid)
let d0 = v(d0)
let d1 = v(d1)
let d2 = v(d2)
let d3 = v(d3)
let d4 = v(d4)
let d5 = v(d5)
let d6 = v(d6)
let d7 = v(d7)
let d8 = v(d8)
let d9 = v(d9)
set wr_singlescale
set wr_vecnames
wrdata codes.txt vin vref_pins residue clk top_a boot_en dvalid d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
.endc
.end

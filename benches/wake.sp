flowcal_adc whole circuit, release from power-down to the first valid conversion
.include $ROOT/spice/flowcal_adc_analog.spice
.include $ROOT/spice/mdac_core.spice
.include $ROOT/spice/subadc.spice
.include $ROOT/spice/flowcal_logic.spice
.model flowcal_logic_sim d_cosim simulation="$ROOT/build/cosim/flowcal_wake.so" delay=100p

* Whole-circuit runs take the default tolerance, checked against 1e-4 on the residue
.option reltol=1e-3

* Fast speed, power-down released between clock edges
.param tck=50n
.param trel=310.3n

* Supply ramp and bench reference. The run starts from zero (uic) because the
* whole-circuit operating point does not converge at slow_cold.
vdd vdd 0 pwl(0 0 20n {vdd})
vrefp refp_src 0 {vcm + vref/2}
vrefn refn_src 0 {vcm - vref/2}
rrefp refp_src refp 10
rrefn refn_src refn 10

* Steady input at 0.37 Vref through the source impedance
vinp vinp_src 0 {vcm + 0.37*vref/2}
vinn vinn_src 0 {vcm - 0.37*vref/2}
rinp vinp_src vinp 100
rinn vinn_src vinn 100
cinp vinp 0 2p
cinn vinn 0 2p

* Clock runs through the sleep, 0.2 ns edges through the pin's 50 ohm source impedance
vclk clk_source 0 pulse(0 {vdd} {tck/2} 0.2n 0.2n {tck/2-0.2n} {tck})
rclk clk_source clk 50
vrst rst_n 0 pwl(0 0 100n 0 100.2n {vdd})
vpd pd 0 pwl(0 {vdd} {trel} {vdd} {trel+0.2n} 0)
vspeed speed 0 {vdd}
vcal cal 0 0

xdut vdd 0 vinp vinn refp refn clk pd speed
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 hi lo flowcal_adc_analog
xlogic vdd 0 clk rst_n pd speed cal hi lo
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dvalid cal_done flowcal_logic

.control
set num_threads=1
save v(vinp) v(vinn) v(clk) v(pd) v(xdut.top_a) v(xdut.boot_en) v(dvalid) v(d0) v(d1) v(d2) v(d3) v(d4)
+ v(d5) v(d6) v(d7) v(d8) v(d9) v(vdd) v(refp) v(refn) v(xdut.outp) v(xdut.outn)

* Wake count, three conversions and the last code's latency: the third code's dvalid
* rises about 47 cycles after release, so the run ends 55 cycles after release
let tstop = 310n + 55 * @vclk[pulse][6]
tran 2n $&tstop uic

* Record for the code measurement
let vin = v(vinp) - v(vinn)
let vref_pins = v(refp) - v(refn)
let residue = v(xdut.outp) - v(xdut.outn)
let clk = v(clk)
let pd = v(pd)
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
wrdata codes.txt vin vref_pins residue clk pd top_a boot_en dvalid d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
.endc
.end

# Logic in the transistor benches

The sequencer, the calibration and the reconstruction are one SystemVerilog module, `flowcal_logic`. Transistor benches run it inside ngspice through `d_cosim`, built with Verilator by `make cosim`.

## Libraries

| library | PASSES | DISCARD | AVERAGE | use |
|---|---|---|---|---|
| build/cosim/flowcal_conv.so | 1 | 0 | 1 | convert benches |
| build/cosim/flowcal_wake.so | 0 | 0 | 1 | wake bench, starts with ideal words and `cal_done` set |

Both use WAKE_FAST = 7 and WAKE_LP = 3.

## Subcircuit

`spice/flowcal_logic.spice` holds the subcircuit `flowcal_logic`. You choose the library in your deck by defining the model `flowcal_logic_sim`:

```
.include $ROOT/spice/flowcal_logic.spice
.model flowcal_logic_sim d_cosim simulation="$ROOT/build/cosim/flowcal_conv.so" delay=100p
```

`signoff` replaces `$ROOT` with the project root in the deck text before ngspice reads it. ngspice does not expand it, and it does not expand it inside an included file, so the `.model` line must stay in the deck. When you run a deck by hand, put the absolute path in its place.

Note that ngspice carries on when `d_cosim` cannot load its library. It prints `d_cosim failed to load simulation binary` and leaves every logic output at 0, so a bench must take its figures only from events that the logic produces (for example `cal_done` rising).

| port | direction | level | function |
|---|---|---|---|
| vdd | supply | {vdd} | not drawn from, sets the bridge levels through the parameter |
| vss | supply | 0 | not drawn from, the bridges are referred to ground |
| clk | in | 0 / vdd | clock, 20 MHz fast, 5 MHz low power |
| rst_n | in | 0 / vdd | asynchronous reset, low active |
| pd | in | 0 / vdd | power-down, 1 sleeps |
| speed | in | 0 / vdd | 1 fast, 0 low power |
| cal | in | 0 / vdd | a rising edge starts a calibration |
| hi, lo | in | 0 / vdd | latched comparator decisions |
| w0 to w11 | out | 0 / vdd | control word to `phase_gen` |
| d0 to d9 | out | 0 / vdd | offset-binary code |
| dvalid | out | 0 / vdd | one clock high when the code is new and calibrated |
| cal_done | out | 0 / vdd | calibration words valid |

Inputs switch at vdd/2 after 50 ps. The outputs leave 100 ps after the clock crosses vdd/2 and ramp in 100 ps, so the word crosses vdd/2 about 0.2 ns after the clock edge, as the kit flip-flops would (0.17 to 0.19 ns at light load, typical corner).

The wrapper `flowcal_cosim` has one input vector, `{cal, speed, pd, rst_n, lo, hi, clk}`, and one output vector, `{cal_done, dvalid, dout[9:0], word[11:0]}`. `d_cosim` maps the first node of each list to the most significant bit.

## Timing

| event | cycle |
|---|---|
| release of `pd` or `rst_n` | the word stays idle for W cycles, counted from the first rising edge after release |
| first sampling edge | W + 1 rising edges after the first edge, 400 to 450 ns at fast speed with W = 7 |
| `dout` of a conversion | updated at the rising edge that ends the next conversion |
| first valid code after calibration | the second conversion after the last calibration conversion |

The sleep flag is set by `pd` or by reset without a clock, holds the word idle at once, and is released through two flip-flops. The two synchroniser cycles are part of W, so W must be 3 or more. WAKE_LP is 3 because three 200 ns cycles cover the 250 ns bias start-up and the OTA and CMFB settling at a quarter of the bias current.

A change of `speed` aborts the work in progress, clears `cal_done` and holds the wake count of the new speed before the calibration restarts. A rising `cal` aborts and restarts the calibration at the next cycle. `pd` keeps the words. A pass interrupted by `pd` restarts from its first point after the wake count.

## Arithmetic

Residues and words are signed 24-bit values with 18 fractional bits, in units of Vref. One multiplier runs the backward reconstruction one stage per clock, so a conversion needs 9 steps and a calibration residue 11. The reciprocals of G/2 and of α are formed by three Newton-Raphson iterations from the tangent at 1, which converges for values within about 30% of nominal. AVERAGE must be a power of two.

The new words of a bank are committed only between reconstruction steps. Point a comes first in each bank because its residue is near zero, so its reconstruction hardly depends on the other bank's words, which are still being committed at that time.

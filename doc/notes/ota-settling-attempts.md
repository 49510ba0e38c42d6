# Residue settling at the slow corners, three attempts

The residue settling row (0.4 mV, 24 ns into the amplifying phase, fast speed) is met at typ and fast and missed at slow and slow_cold. Three attempts are recorded here. Every figure is from `signoff sim` of the settling bench on the schematic.

| attempt | change | typ | slow | slow_cold | fast |
|---|---|---|---|---|---|
| 1 | first cut, Cc = 1.5 pF, the bench started from a DC solve with the clock stopped | 0.050 | 17.9 | no value (operating point) | 0.058 |
| 2 | bench starts from a supply ramp with `pd` asserted, `ctrl` pulled low in power-down, CMFB switches four times wider, Cc = 1.0 pF | 0.116 | 0.918 | 30.1 | 0.005 |
| 3 | bias resistor R1 of `bias_gen` as rsil (+3100 ppm/K) instead of rppd, so the current holds at -40 C | 0.025 | 0.887 | 1.05 | 0.021 |

Attempt 2 is the design in the project. Attempt 3 was not taken, because it leaves ota_loop and cmfb_loop without a value at slow_cold and fast speed (their operating-point search finds both outputs at vdd) and raises the OTA power at typ to 0.90 mW.

## What limits the slow corners

At slow_cold the beta multiplier gives 5.6 µA against 10.7 µA at typ, so the OTA currents halve and the 300 mV step slews for about 20 ns. With rsil the error falls steeply with current (1.66 mV at 8.6 µA, 1.05 mV at 9.1 µA, 0.16 mV at 11.1 µA), but the slow corner cannot take more current without losing the 66 dB gain row.

At slow the output common mode sits at 0.645 V in phase 1 and 0.67 V while amplifying instead of 0.6 V, so the high output (0.82 V on 1.08 V) is close to the triode edge of the output PMOS. That costs gain as the current rises and leaves a tail of about 0.6 to 0.9 mV at 24 ns. The first stage can also source only 20 µA into the gate of each output transistor against 130 µA that it sinks, so the class-AB PMOS barely helps while the output slews.

The next changes are the common-mode error of the CMFB and a class-AB drive in the first stage, before the bias current is raised.

## With the power-down phase hold

`phase_gen` now holds phase 2 high and phase 1 low while `pd` is high, so that a stage that was converting keeps its CMFB charge through a sleep. The settling bench starts from power-up in power-down, where the refresh capacitors never held a working charge, and in the `signoff run` of the configuration it gave 0.158 mV at typ, 6.38 mV at slow, 64.1 mV at slow_cold and 0.284 mV at fast. The hold made the slow corners worse in this bench, so the bench start and the hold must be revisited together with the slow-corner settling.

## After the first-stage rework

The fold branches, cascodes, class-AB drive and vcms follower of the first-stage note took slow_cold from 64 mV to about 1 to 2 mV. What is left at the slow corners is a large-signal ring: the residue overshoots by about 10% some 13 ns into the phase and the output common mode swings by up to 0.18 V while the CMFB recovers, so at 24 ns the residue is still 1 to 2 mV above its final value. The rows pull against each other: a longer output stage gives DC gain and costs the second pole. Every figure below is from `signoff sim` of the schematic, settling bench at fast speed, and ota_gain at slow.

| attempt | change | gain at slow (dB) | settling typ / slow / slow_cold (mV) | phase margin |
|---|---|---|---|---|
| 4 | Cc 0.8 pF, nulling device 2 µm, output NMOS 27/1.2 µm | 65.1 | 0.127 / 0.236 / 0.865 | 73 to 87 degrees, met |
| 5 | attempt 4 with Cc 0.65 pF | 67.6 (with the longer output PMOS of attempt 6) | 0.140 / 0.091 / 1.30 | 45 degrees at slow, CMFB 31 degrees at slow_cold, missed |
| 6 | attempt 4 with the output PMOS at L = 1 µm (taken) | 66.3 | 0.111 / 1.44 / see the README | 68 to 80 degrees, met |
| 7 | longer fold cascode, sink and output NMOS (L 1, 1.5 and 2 µm) | 68.0 | 0.87 / 3.47 / 4.72 | not run |

Attempt 6 is the design in the project, because attempt 4 leaves the gain row, met in the first cut, 0.9 dB short at slow. The residue settling row stays pending at slow and slow_cold with the figures of the README. The next step is the common-mode swing at the start of the phase, which a faster CMFB path (a continuous-time sense in parallel with the switched one) would address without touching the differential loop.

## Compensation into the fold nodes

The phase margin at slow_cold and fast speed was 37.8 degrees with the triode nulling device. An operating-point table of the ota_loop deck at slow_cold (run by hand from the deck that `signoff sim` wrote) showed why: the bias stack of the nulling device (MR2 on MR1) needs 1.03 V, so its current source MPZ had 45 mV across it and sat in triode. The nulling device then had 0.61 V of gate drive instead of 0.63 V and 7.1 kΩ against 1/gm2 = 0.97 kΩ, so the zero fell to about 30 MHz. The stack needs the output NMOS's gate-source voltage plus a 0.15 µm device's threshold at -40 C (0.43 + 0.56 V), which a 1.08 V supply cannot carry with a current source on top, so no sizing of the stack fixes it.

Cc now runs from each output to its fold node (fp, fn), the low-impedance source of the NMOS cascode (indirect compensation). The feed-forward current through Cc lands in a node of impedance 1/gm of the cascode instead of the first-stage output, so the right-half-plane zero moves far above the crossover and no nulling device is needed. The nulling devices, their bias stack and its power-down switch are gone. Every figure below is from `signoff sim` of the ota_loop deck (four corners, both speeds) and of the settling deck at slow_cold, on the schematic with Cc moved, before the fold-sink change of the offset note unless stated.

| attempt | change | phase margin, least over corners and speeds | settling at slow_cold (mV) |
|---|---|---|---|
| 8a | Cc 0.8 pF into the fold nodes | 52.7 (fast, fast speed) | not run |
| 8b | Cc 0.5 pF | 38.0 | not run |
| 8c | Cc 1.2 pF | 64.2 | 0.83 (slow 0.019) |
| 8d | Cc 1.5 pF | 69.7 | 2.22 (slow 0.19) |
| 8e | 8c with the class-AB capacitors at 17 µm | 64.0 | 0.81 |
| 8f | Cc 1.0 pF | 60.5 | 0.50 |
| 8g | 8f with 1 kΩ rppd in series with Cc | 71.8 | 1.35 |
| 8h | 8c with 1 kΩ in series | 79.2 | 2.34 |
| 8i | Cc 1.1 pF, fold sinks 112/2 µm | 62.0 | 0.44 |
| 8j | Cc 1.05 pF, fold sinks 112/2 µm (taken) | 60.9 | 0.36 |

The series resistor of 8g and 8h raises the small-signal margin but adds a slow pole-zero pair, so the large-signal settling gets worse; it was dropped. In 8c the settling bench at slow_cold, with the inner nodes saved, showed the first stage slewing for about 10 ns (xp down to 0.23 V, MN2P off) and then an exponential tail of about 4.6 ns, the closed-loop pole of a loop that crosses at 50 MHz. A smaller Cc moves that pole up and costs phase margin at the fast corner, where the loop crosses at 100 MHz against the output pole. Attempt 8j meets both rows at every corner: settling 0.059 / 0.011 / 0.362 / 0.011 mV at typ / slow / slow_cold / fast, phase margin 60.9 to 71.8 degrees. The margins are small at slow_cold (settling) and at fast (phase margin); the drawn layout's wiring at the fold nodes will take some of them.

After the fold sinks moved to L = 2 µm, the crossed corner X1 (slow process, 1.08 V, 85 C, res and cap at bcs) gave 59.85 degrees with attempt 8j, and the least gain was 66.3 dB at slow, low power. The output NMOS and a series resistor with Cc were tried next, with the same benches (X1 from `benches/crossed/crossed.toml`):

| attempt | change from 8j | least phase margin, locked corners (X1) | settling at slow_cold (mV) | least gain (dB) |
|---|---|---|---|---|
| 8k | 250 Ω rppd in series with Cc | 67.3 (64.7) | 0.57 | not run |
| 8l | output NMOS 36/1.6 µm | 53.9 at fast | 0.024 | 66.7 |
| 8m | 8l with Cc 1.15 pF | 58.7 at fast | 0.32 | not run |
| 8n | 8l with 250 Ω in series with Cc | 59.1 at fast | 0.18 | not run |
| 8o | output NMOS 32/1.4 µm, 250 Ω | 63.3 (61.9) | 0.39 | 66.4 |
| 8p | output NMOS 36/1.6 µm, 450 Ω (taken) | 61.8 (61.2) | 0.345 | 66.7 |

The larger output NMOS speeds the step at slow_cold, because its gate swings less for the same pull-down current, but its gate capacitance at the first-stage output costs phase margin at the fast corner; the resistor in series with Cc puts a left-half-plane zero near 340 MHz that gives it back. Attempt 8p meets the settling and phase-margin rows at the four locked corners and at X1. The gain row keeps only 0.7 dB of margin at slow, low power, against the 2 dB asked of the corners; a longer output NMOS or fold cascode would take it at the cost of the margins above.

## After the crossed corners

Attempt 8p missed the gain and phase-margin rows at the crossed corners X2 and X4. The note OTA gain and phase margin at the crossed corners records attempts 9a to 9n and their figures: the output NMOS is now 15/1.2 µm, Cc 0.86 pF with the same 450 Ω, the cascode bias diode 0.4/0.5 µm, and the common-mode mirror MC2, MC3P and MC3N at L = 0.4 µm. The settling at slow_cold, fast speed, stays the tightest row (0.35 mV against 0.4), and the phase margin at X4 and that settling still trade against each other.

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

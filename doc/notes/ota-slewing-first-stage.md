# OTA first stage starving while slewing

## What failed

In the settling bench at slow_cold the first-stage output `xp` fell from 0.40 V to about 0.05 V at the start of the amplifying phase and stayed there for 25 to 30 ns. The output NMOS was off, and `outp` rose on the fixed PMOS current alone. The residue missed 0.4 mV by 64 mV at slow_cold and 6.4 mV at slow.

## Cause

Each folding branch carried 20 µA against 110 µA per input device. Once the input pair was steered, the fold node of one side took more current than its sink, the cascode cut off, and that side's `xp` had only the 20 µA top source. The cross-coupled class-AB PMOS was driven from the other side's first-stage output, which the Miller capacitor holds nearly still while slewing, so it added little.

A second cause showed once the first was fixed. With `xp` at its floor the output could rise only on the PMOS current, and the rising side slewed at about 18 V/µs at slow_cold while the falling side, pulled by the NMOS, moved three times faster. The output common mode then dropped by 0.1 to 0.2 V in the first nanoseconds of the phase.

## Fix

- The fold sinks carry about 245 µA at typical, so each branch keeps 130 µA, more than half the 220 µA tail, and no branch cuts off when the tail is fully steered.
- Both sides of the first-stage output are cascoded (NMOS fold cascode below, PMOS cascode over the top sources), so the first-stage gain no longer comes from a low branch current.
- The output PMOS is split into a fixed part and a class-AB part whose gate follows `xp` through a 216 fF capacitor. The capacitor is recharged to a bias level in phase 1, when `xp` sits at its quiescent level, and a 150 kΩ rhigh resistor gives the gate a DC path for operating points.
- The sink diode is fed with 40 µA, because 0.7 pF of sink gates charged by 10 µA (5 µA at slow_cold) kept the fold sinks off for about 400 ns after release at slow_cold.

Figures, from `signoff sim` of the settling bench on the schematic:

| corner | first cut (mV) | now (mV) |
|---|---|---|
| typ | 0.158 | 0.111 |
| slow | 6.38 | 1.44 |
| slow_cold | 64.1 | see the README |
| fast | 0.284 | see the README |

The slow corners still miss 0.4 mV. What limits them, and the attempts made, are in the note on the gain and settling trade.

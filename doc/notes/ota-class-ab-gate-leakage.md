# Class-AB gate pulled to the supply by switch leakage

## What failed

With the AC-coupled class-AB output, ota_loop at typ gave 36 degrees of phase margin and ota_gain 58.8 dB, against 70 degrees and 68 dB with a fixed PMOS load.

## Cause

The class-AB gate is refreshed through a transmission gate in phase 1 and had only two series off PMOS devices as a DC path to its bias. In an operating point the junction leakage of the refresh gate's PMOS to vdd was larger than the leakage through the off devices, so the gate sat at 1.13 V, the class-AB PMOS was off, and the output NMOS ran at a third of its design current.

## Fix

The DC path is a 150 kΩ rhigh resistor to the bias node. It holds the gate at the bias level in operating points, and its 45 ns time constant with the coupling capacitor is long against the 20 ns in which the coupling does its work. The refresh in phase 1 still sets the charge each cycle.

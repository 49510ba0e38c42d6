# Summing-node common mode walking in phase 2

## What failed

In the settling bench the summing-node common mode rose from vcms (0.22 V) to about 0.35 V in the amplifying phase at typ and slow_cold, taking that much headroom from the tail of the PMOS input pair at 1.08 V.

## Cause

vcms itself moved. It came from a 40 kΩ over 10 kΩ rppd divider with 2.4 pF of decoupling, about 8 kΩ and 20 ns. Every phase 1 the summing-node reset switches and the sampling bank's top-plate switches dump the summing nodes' common-mode charge into it, and the divider could not restore it within a phase. Saved nodes at typ showed vcms between 0.27 V and 0.38 V during a conversion.

## Fix

vcms is now driven by a flipped-voltage follower in `bias_gen`. A replica follower at a quarter of the current takes the divider tap to the follower's gate, so vcms copies the tap, and the shunt device sinks the reset charge with a loop output resistance of a few ohms. The follower can source up to its 10 µA bias, which the 2.4 pF decoupling covers for the phase-1 charge of a conversion.

In the settling bench at slow (saved nodes, `signoff sim` on the schematic) vcms is kicked by up to 45 mV at the phase edges and is back within 5 mV about 5 ns later, and the summing-node common mode stays within 40 mV of vcms through the amplifying phase, against 130 mV before. Note that vcms sits at about 0.30 V at typ and 0.26 V at slow_cold, not at vdd/5, because the follower's replica current flows into the divider tap. The input pair keeps its tail above saturation at slow and slow_cold with that level.

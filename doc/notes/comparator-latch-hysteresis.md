# Comparator output latch hysteresis

## What failed

With the first output latch, two NAND gates driven directly by the StrongARM outputs op and on, comp_offset at the typical corner gave a nominal threshold error of -5.8 mV. The decision also depended on the previous one. At 70.2 mV the first strobe gave hi = 1 and the second gave hi = 0, while 69.7 mV gave hi = 1 at both.

## Cause

The gate capacitance that a NAND input presents depends on the state of its output through the Miller effect. The held decision therefore loaded op and on unequally during the next evaluation, which is a systematic offset with memory.

## Fix

Each StrongARM output now drives a small inverter (MIVPP/MIVPN, MIVNP/MIVNN), and the latch is built from two NOR gates on the inverter outputs. Both inverters are in the same state during reset, so op and on see the same load whatever the last decision was. The nominal error at the typical corner fell to -0.79 mV, which is the reference ladder's own error from the 50 ohm bench source impedance (vtp - vtn = 74.07 mV).

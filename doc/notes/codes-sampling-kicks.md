# Code measurement and the sampling kicks

The first `.ci/run` of the whole circuit gave no code figure for the convert benches: `scripts/codes.py` found 3 of 10 conversions on a steady input at typ and none of 4 at the other corners. It counted a conversion only when the input pins moved by less than 0.05 LSB over the 20 ns before the sampling edge, but closing the top plates of bank A kicks the pins by 1.4 to 2.7 mV for a few nanoseconds through the 100 ohm source impedance.

The script now takes the level as the median of the pins 200 ns before the edge, where they have settled, and leaves a conversion out only when the median of the last 20 ns differs from it by more than 1 LSB. A bench level step (30 LSB or more here) is still caught, and a test with a 2 mV kick inside the last 20 ns keeps every conversion. Read from the records of that run, the ten levels at typ then gave 0.60 LSB at most.

# MDAC feedback polarity

The first settling run railed the residue at ±1.2 V within 30 ns of the amplifying phase. The summing node of the p-side capacitors was wired to the OTA's non-inverting input, so the flip-around capacitor closed a positive loop.

The p-side summing node now drives the OTA's inverting input (`inn`) and the n-side summing node its non-inverting input, in `mdac_core`. The settling bench at the typical corner then gave a 299.9 mV residue for a +Vref/2 input with code 0.

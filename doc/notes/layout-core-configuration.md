# The drawn core in a configuration of its own

`signoff/mdac_core.toml` (kind analog) judges the drawn MDAC core alone: the kit's KLayout DRC, LVS against `spice/mdac_core.spice` with the leaves' netlists without their wire loads, Magic's capacitance-only extraction, and the core's rows on that extraction at the four corners of the specification's limits. The blocks around the core in the benches (bias_gen, ref_ladder, bootstrap_switch, strongarm, phase_gen, and the sub-ADC's SPICE level) come from their schematics through the configuration's `[spice] include`.

## Residue settling at slow_cold on the extracted core

The settling deck (the models configuration's own, unchanged) on the extracted core of the present OTA gave 0.3366, 0.2219, 0.4282 and 0.199 mV at typ, slow, slow_cold and fast (`signoff sim signoff/mdac_core.toml settling --corner C`, one corner a run, before the OTA's outputs had pins of their own), and 0.3355, 0.2212, 0.4292 and 0.1986 mV in `signoff run signoff/mdac_core.toml` after, against 0.053, 0.089, 0.347 and 0.003 mV from the schematic. slow_cold misses the 0.4 mV bound.

Inner nodes at slow_cold, saved in a run by hand of the same deck on the extracted core and on the schematic (outputs, summing nodes, xp, xn, fp, fn, ctrl, tail, gcp, gcn): no node is pinned at a rail; xp dips to 0.215 V while slewing and settles at 0.40 V, fp stays between 0.106 and 0.138 V, as on the schematic. The schematic's error decays monotonically after the slewing (-0.61 mV at 22 ns, -0.35 at 24, -0.11 at 30). The extracted core's error rings: it crosses zero at 22 ns, peaks at +0.43 mV at 24 ns, crosses again at 30 ns, reaches -0.25 mV at 35 to 40 ns and is within 0.01 mV from 50 ns on, a period of about 25 ns. The outputs' common mode rings in step (0.637 V at 14 ns, 0.599 V at 28 ns, 0.608 V final), as on the schematic (0.635, 0.5995, 0.6055 V).

Runs by hand with capacitors added to the extraction, to balance the two sides: 3.19 fF from sumn to the OTA's tail and 8.59 fF from sumn to vcasp (so that both summing nodes couple alike to them) gave 0.4849 mV; 25.4 fF from outn to vss (both outputs with the same wiring) gave 0.4455 mV. Neither imbalance is the cause. The loop bench on the extracted core (core_ota_loop, in `signoff run signoff/mdac_core.toml`) gives a phase margin of 55.6 / 56.7, 58.3 / 58.8, 60.9 / 65.3 and 53.4 / 55.1 degrees (fast / low-power speed) at typ, slow, slow_cold and fast, against 64.4 / 64.3 at typ in the ota_loop deck on the schematic: the drawn wiring lowers the margin, and the lightly damped differential loop rings through 24 ns. Closing that is a change of the OTA's compensation or of its routing, not of the core's bus.

## OTA rows on the extracted core

The core brings the OTA's outputs out on pins of their own (ota_outp, ota_outn), on Metal4 tracks of the bus beside the core's outputs over the same length; `spice/flowcal_adc_analog.spice` joins each pair. The core_ota_loop deck holds the core in the amplifying phase with static levels (bank A amplifying at the mid code, bank B sampling, the CMFB in its amplifying-phase state) and opens the loop between the pins, so the feedback network, the next bank's load and all the core's wiring are the drawn ones; the sub-ADC's mux and hold capacitors and the level above's 30 fF per output are the only loads added, as in the ota_loop deck. The core_ota_gain deck joins the pins and drives the summing nodes inside the core.

Three things differ from the schematic benches and are in the decks' comments:
- The summing nodes are reached inside the core (`xcore.sump`), as they are not ports. Through 1 GOhm, as in ota_loop, the off switches' leakage (about 50 pA) held them 50 mV above vcms, and the operating points converged only through ngspice's transient fallback; 10 MOhm holds them within 0.7 mV and the operating points converge as DC solutions.
- The sub-ADC is lumped (mux, hold and comparator-input capacitors) as in ota_loop: with the comparators' output latches in the deck, every operating point near the balance needed the transient fallback.
- sumn is the OTA's non-inverting input in the core, so the trim drives sumn positive (a first run with ota_loop's polarity railed the outputs at the trim's end).

## Run time

`signoff run signoff/mdac_core.toml -j 3` took 51.9 CPU-minutes (19.8 minutes of wall time). Every operating point of the loop deck on the extracted core needs ngspice's gmin stepping after its direct Newton iterations fail (about 2.3 s each, 85 in each run); `.option noopiter` goes to gmin stepping at once and gives the same solution 27% faster, which took the run from 65.4 to 51.9 CPU-minutes. The operating points do not start from the previous one, so the loop deck's two bisections (ctrl, then the trim, twice) cost most of its time; the settling deck alone costs about 15 CPU-minutes for the four corners.

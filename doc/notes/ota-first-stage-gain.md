# OTA first-stage gain

## What failed

The first cut of the OTA had a PMOS input pair loaded directly by NMOS current sources. The ota_gain bench gave 54 dB at the typical corner, against the 66 dB row. The first stage gave a gain of only about 17, because the input pair (L = 0.4 um) and the loads together left about 15 kOhm at the first-stage output.

After the first stage was folded into NMOS cascodes, the slow corner still gave 62 dB. The fold node sat at 0.31 V with the cascode at 0.09 V of drain-source voltage, so the cascode was in triode, and the fold sinks had a saturation voltage of 0.27 V.

## Cause

The first-stage output (xp, xn) drives the gate of the output NMOS directly, so its level is pinned near one gate-source voltage (0.39 V typical, 0.45 V slow). The fold sink and the cascode must both stay saturated below that level, and at the slow corner they did not.

## Fix

- The pair is folded into NMOS cascodes (MCAP, MCAN) above wide fold sinks (MLP, MLN at 2 um per finger), so the pair drain no longer sets the first-stage output resistance.
- The top sources (MC3P, MC3N) use L = 1 um and carry only 20 uA.
- The cascodes run at low current density (16 um for 20 uA), and their bias diode MRK (0.5/1.2 um) leaves about 0.2 to 0.25 V across the fold sinks.
- The output NMOS uses L = 0.8 um, which raises the first-stage output level and the output resistance of the second stage.

The typical corner went to 74.7 dB and the slow corner to 66.0 dB at fast speed, which leaves no margin at the slow corner.

## Replica finger width

A related fault showed up as a common-mode balance that needed ctrl 100 mV away from vcmref. The sink replica (one 1 um finger) and the sinks (two 5 um fingers) differed by 10% in current at the same bias, because the kit models depend on the finger width. Every mirror in the OTA now uses the finger width of its reference device.

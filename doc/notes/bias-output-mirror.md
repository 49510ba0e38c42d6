# bias_gen output mirror

## What failed

In the first ota_gain run the OTA bias node `ibias` sat at 0.17 V and the OTA had no usable operating point.

## Cause

The speed-switched output mirror (MO1, MO2) was drawn at four times the width of the beta-multiplier diode MN1 instead of equal to it, and the core itself ran at 27 uA. The mirror asked about 100 uA of the OTA bias diode, which is sized for 10 uA.

## Fix

MN1 is 4/1 um, MO1 is one 1/1 um unit and MO2 three more units behind the speed switch, so the OTA receives 10 uA at fast speed and 2.5 uA at low power. R1 was lengthened to 30 um, which brings the core current to about 10.7 uA at the typical corner.

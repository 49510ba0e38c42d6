# OTA Miller-zero nulling device

This device is no longer in the OTA: its bias stack ran out of headroom at 1.08 V and -40 C, and the compensation capacitors now go into the fold nodes instead (see the settling-attempts note, section on compensation into the fold nodes). The history below is kept for the reason.

## What failed

With the triode nulling devices MZP and MZN at 4/0.15 um and the bias stack MR1, MR2 at the channel length of the output NMOS (0.8 um), ota_loop at the typical corner showed a loop gain that flattened at about 5 dB from 20 MHz to 100 MHz. The crossover moved to 248 MHz, far above the Miller crossover of about 45 MHz. Widening the nulling devices to 12 um fixed fast speed, but at low power the fast corner then gave 17 degrees and slow_cold gave -11 degrees, with the crossover again pushed above 140 MHz by a shelf.

## Cause

The nulling resistance was several times 1/gm2, so the left-half-plane zero fell far below the crossover and formed a pole-zero doublet with the output pole. At low power the devices run near weak inversion, where the triode conductance depends exponentially on the threshold voltage. The stack device had a 0.8 um channel and the nulling device a 0.15 um channel, so their thresholds differed and the nulling resistance did not follow 1/gm2 when the bias dropped by four.

## Fix

The stack top device MR2 now has the channel length of the nulling device (0.5/0.15 um), and its source sits at the first-stage output level through MR1. The nulling device then sees the same gate-source voltage, source voltage and threshold as MR2, so its conductance scales with the bias current in weak and in strong inversion. MZP and MZN are 4/0.15 um. At the typical corner the loop crosses at 45 MHz with 79 degrees at fast speed and at 18 MHz with 82 degrees at low power, and every corner lies between 76 and 103 degrees.

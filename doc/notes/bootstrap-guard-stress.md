# Bootstrapped switch guard device stress

## What failed

In boot_track at the typical corner the guard device MPROT saw 1.53 V from drain to source at the end of a window that tracked 0.75 V. The limit is about vdd + 10%.

## Cause

At turn-off MOFF pulled the mid node to ground within a few tens of picoseconds. The boosted gate could not follow, because MTOP still tied it to the 380 fF boot capacitor, and MCB (1 um) lowered the capacitor bottom too slowly.

## Fix

MCB was widened to 2 um so the capacitor and the gate fall together, MOFF was narrowed to 0.5 um and MPROT was widened to 2 um. The peak drain-source voltage of MPROT fell to 1.28 V at the typical corner. The largest gate-oxide voltage on any boosted device is 1.17 V at the typical corner.

## Load switch sizing

The tracking error at slow_cold is set by the bank A input switches rather than by the bootstrapped switch. With 2/4 um transmission gates in place of the 8/16 um gates of mdac_switches, the error at the end of the 49 ns window was 0.050 mV at slow_cold. With the real sizes it is below 0.001 mV at every corner, so those gates must not be made smaller.

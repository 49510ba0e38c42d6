# Capacitor array: systematic C1 to C2 ratio

## What failed

The first drawn array joined the top plates of each row with TopMetal1 bridges between the units, in the pattern C1 C2 C2 C1 C1 C2 C2 C1. Its extraction (`signoff extract layout/leaves.toml cap_array`, capacitance only) gave 4.90 fF of wiring between the bank A p-side top plate and C1's bottom plates, and 5.26 fF to C2's: 0.36 fF on 500 fF, a systematic ratio error of about 720 ppm, as large as the random mismatch of the ratio (780 ppm, 1 sigma).

## Cause

The top plate couples to the Metal5 rim of the bottom plates that lies around each MIM. A TopMetal1 bridge lies over the rims of both units beside it, so a unit with two bridges couples more than an end unit with one. In that pattern both end units are C1, so C2 had eight bridged rims against C1's six. With the bridges replaced by a TopMetal2 strip along each row, lifted from every unit through one TopVia2, the extraction still gave 4.14 fF against 4.25 fF, and the cap_ratio bench measured C1 = 504.63 fF and C2 = 504.74 fF, 220 ppm apart (`signoff sim layout/leaves.toml cap_ratio --corner typ`, extracted layout). Each top plate still fringes onto its neighbours' rims, and both row ends still faced a dummy with a C1 unit.

## Fix

The rows now hold C1 C2 C2 C1 C2 C1 C1 C2: both capacitors keep the row's centre as their centroid, each has one unit at a row end, and each meets the other capacitor's rims in seven gaps alike. The two free bus tracks next to the dummy rows carry grounded Metal5 lines, so that every bus has a neighbouring line like the buses of the middle channels. The cap_ratio bench then measures C1 = C2 = 504.69 fF for every bank and side at typ, and a worst ratio error of 1.85 ppm over the four corners (`signoff run layout/leaves.toml`, extracted layout).

In the core frame the top plate's TopMetal2 run across the switches first came within reach of the next bottom-plate row line, beside a 5 um TopMetal1 shield, and gave C1 0.06 fF more than C2 (120 ppm). The shield under each run is now 12 um wide, which covers the neighbouring row lines, and the difference is 0.02 fF (40 ppm) in `build/extracted/mdac_core.spice`.

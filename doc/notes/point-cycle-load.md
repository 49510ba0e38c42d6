# Load of the calibration point cycle

In a calibration point cycle the bank that samples the residue holds C1 alone, because its charge on C2 would double the first backend cycle's gain and lose the ±2Vref range. The OTA then drives half the sampling load of a conversion cycle, so the calibration would measure the stage settling differently from how it is used. The point cycle now loads each output with a capacitor of C2's size through a gate like C2's.

## Circuit

`point_load` is a leaf of its own (`xschem/point_load.sch`, `layout/point_load.tcl`) inside `mdac_core`. Per side it holds a 500 fF cap_cmim (one 18.2 µm plate, with its bottom plate on the output side as C2's), a 4/8 µm transmission gate to the output as C2's sampling gate, and a 2/4 µm gate that resets the plate to vcm in phase 1. Both PMOS sit on an n-well island tied to the plate, as in the switch matrix. `phase_gen` drives the gate with `load_b`, a three-input NAND of phase 2, RES and C1ONLY, sized as the C2 sampling drives; C1ONLY is set only in the point cycle, so no other cycle sees the load. The drawn core places the leaf under the switches and joins it to the bus (DRC and LVS clean in `signoff run signoff/mdac_core.toml --only drc,lvs,pex`).

## Runs

A copy of the settling deck ran point f twice at slow_cold: once with the sampling bank on C1 and C2 as in a conversion (C1ONLY low), and once as the point cycle (C1ONLY high). Schematic, `signoff sim` of the copy, error at 24 ns in mV.

| Cc | point load | conversion loading | point cycle | difference |
|---|---|---|---|---|
| 0.86 pF | no | +0.050 | +0.058 | 8 µV |
| 0.86 pF | yes | +0.050 | +0.043 | 7 µV |
| 1.43 pF | no | −0.054 | −0.051 | 3 µV |
| 1.43 pF | yes | −0.053 | −0.016 | 38 µV |

The point cycle and the conversion cycle settle within the 60 µV asked at both values, with and without the load. These runs do not reproduce the −742 µV against −152 µV that a forced-word copy of the deck had given for point f at 1.43 pF; what that copy held differently (the previous cycle, or the word in the sampling phase) was not found. The load is kept, because it makes the point cycle's load the conversion's by construction.

## Memory of the previous cycle

The same copies show that a held point remembers the residue before it. Point f read +299.46 mV after another point f, and +298.81 mV after point b (the main deck's order), at slow_cold with Cc at 0.86 pF. The pin reference is back within 1 µV of its final value 5 ns before the sampling edge, so the reference is not the cause. Doubling C1's reference gates to 6/12 µm moved the reading by 72 µV only, so it is not the RC of the held-level sampling either. The rest of the 0.65 mV is not traced. In a calibration the residue before each held point is the last backend residue of the previous calibration conversion, which repeats from pass to pass, so this error does not average out. It is a candidate for the gain error left after calibration at slow_cold.

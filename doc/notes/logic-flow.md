# Logic flow run time and power

The logic synthesises to about 19,500 IHP cells, 797 of them flip-flops, with 228,000 um2 of cell area. Most of the combinational cells are the three 24 by 24 multipliers of the reconstruction and the two reciprocal units.

## Run time

In the first run, Yosys's generic ABC pass inside `synth` took 11 CPU-minutes before the kit's own ABC mapping. `SYNTH_ARGS = -noabc` skips it, and synthesis then takes about 2.5 CPU-minutes.

With the tracks on the cell grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5), the detailed router's pin access took 4.6 to 5.4 CPU-minutes in the global-route step and again in the detailed-route step. Synthesis through global routing took 19 CPU-minutes on 2 cores. The detailed router's first iteration then took 32 CPU-minutes and left 6,805 violations, most of them shorts and spacing on Metal2 (2,647 and 1,934), while global routing had used 32% of Metal2, 26% of Metal3 and about 2% of Metal4 and Metal5. The second iteration had brought them to about 4,300 at 80% of its area when the run was stopped. The flow as configured does not fit the 10 CPU-minutes that the plan gives it, and no routed result exists yet.

To fix this, the routing must spread onto Metal4 and Metal5 and the cells must be less dense locally (lower `PLACE_DENSITY`, a larger core), and the cell count must come down. Each change needs a run of its own to measure.

## Power

On the globally routed design of the first run, with placement parasitics, the typical-corner report at 20 MHz with every net and input at 0.1 toggles per cycle gives 2.20 mW. Of that, 0.90 mW is in the flip-flops and 0.82 mW in the clock tree, which do not depend on the stated activity, and 0.48 mW is in the combinational cells. The plan budgets 0.4 mW for the logic. Most registers load only a few times per calibration (the point sums, the words and the reciprocal units), so clock gating of those registers is the lever.

## Second try: the platform's tracks

A scratch copy of the flow ran with the platform's own routing tracks and global-routing adjustment (without `flow/make_tracks.tcl` and `flow/fastroute.tcl`), `CORE_UTILIZATION = 30` and `PLACE_DENSITY = 0.5`, on 3 cores of a loaded machine. Synthesis to clock tree took about 8 minutes of wall time, global routing 29 CPU-minutes (23 minutes of wall time), and the detailed router's first iteration reported 8,354 violations at 80% of its area after 12 minutes. The run was stopped there. So neither track set routes this design within a usable time, and the cell count is the next lever.

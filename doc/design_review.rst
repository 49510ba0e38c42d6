Design review
=============

The plan was read against the specification by reviewers who took no part in it. Each row below is a case that failed on the plan, worked through by hand, with the change that was made and the run that now covers it. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Typical corner, 66 dB OTA gain, 2 mV residue offset: calibration point f lands at 301.7 mV, beyond the 298.3 mV that the same stage can digitise, so K1, K2 and G read 0.66% low (53.5 dB).
     - serious
     - The bank that takes a calibration residue samples it on C1 alone, so the first backend cycle has gain G − K and resolves ±2 Vref. Calibration conversions run 13 cycles. The model carries each sample's residue offset.
     - ``c1only`` word bit in ``phase_gen`` and ``mdac_switches``; convert bench at typical; model sndr row under mismatch, each sample with its own OTA offset from the stage network's trim; logic bench cases with ±5 mV residue offsets
   * - 2
     - Slow corner, fast speed, 300 mV step with the second pole at 1.73·β·ωu (60 degrees): the two-pole loop leaves 1.08 mV at 24 ns against 0.4 mV.
     - serious
     - The OTA is designed for a second pole at 2.3·β·ωu or above at the slow corner. The 60 degree row is a floor, not the target.
     - settling and ota_loop benches at every corner
   * - 3
     - Fast speed, conversion starting at the first edge after ``pd`` falls: the first conversions are amplified while the bias is still rising, so the release-to-valid time is about 580 ns.
     - serious
     - The sequencer holds for a wake count W (7 at fast speed) with an idle word, then samples, so the first sampling edge falls 400 to 450 ns after release. The bias is designed to settle in 250 ns.
     - wake and bias_startup benches at every corner
   * - 4
     - vin = +0.28 V: the word for cycle 1 arrives 0.2 ns after the edge that ends cycle 0, before the strobe, so the comparators already see the residue and the code is about 220 LSB off.
     - serious
     - ``phase_gen`` latches the word while phase 1 is high, after the strobe. The bridges of the logic run with 0.2 ns, not the 1 ns default.
     - convert bench, with a level near +full scale
   * - 5
     - A 30 ns ``pd`` pulse between clock edges during point f, or ``pd`` with the clock stopped: the logic never sees it and keeps a calibration word that is off by 0.016 in G.
     - serious
     - ``pd`` sets an asynchronous flag that aborts the conversion or calibration pass, cleared after the synchronised release. An aborted pass restarts from its first point.
     - logic bench cases for ``pd`` pulses between edges (during calibration and during a conversion) and for a stopped clock
   * - 6
     - Slow cold corner with a start-up branch that does not fire: the bias current stays at leakage and "within 10% of final" is true at once.
     - serious
     - The start-up figure is printed only when the final current lies in a design window stated by the bench, which also ramps the supply with ``pd`` low.
     - bias_startup bench at every corner
   * - 7
     - Three calibration passes of 14 points at 12 cycles make 25 µs before any level, so a whole-circuit run is about 31 µs and CI about 300 CPU-minutes.
     - serious
     - The pass count is a parameter (three in the product, one in transistor runs, none in the wake bench). Whole-circuit benches set their minutes and CI is budgeted at 200 CPU-minutes.
     - CPU time recorded with the results table of the README
   * - 8
     - A fixed nulling resistor set to 1/gm2 at fast speed: at low power the 4:1 bias step moves the zero into the right half-plane and the phase margin falls to 25 to 54 degrees.
     - serious
     - The nulling device was a triode transistor biased from the speed-scaled current. It has since been replaced (row 20): Cc goes into the fold nodes, which has no right-half-plane zero to null at either speed.
     - ota_loop bench at both speeds and every corner; model sndr with noise from .noise (not built yet)
   * - 9
     - An input at +Vref reconstructs to 1024.06 and wraps to code 0.
     - minor
     - The code is clamped to 0 and 1023.
     - logic bench over-range cases at ±0.33 V, ±0.45 V and the pin reference (within 1 LSB of 0 or 1023, never wrapped)
   * - 10
     - The logic runs in d_cosim and draws no simulated current, so the supply row misses its share.
     - minor
     - The supply row covers the transistor circuit. The datasheet adds the flow's power report.
     - the flow script's power report (2.20 mW at typ on the globally routed logic, doc/notes/logic-flow.md) in the datasheet; pending list (logic_power)
   * - 11
     - Drawing C2 smaller than C1 to keep the edge points in range clips all four of them.
     - minor
     - That fallback was removed, because the C1-only sampling of row 1 keeps the edge points in range.
     - none needed
   * - 12
     - The routed logic's clock-to-output at 1.08 V slow can exceed 1 ns, so the word latch first passes the old word in phase 1 and bank A's top plates close again after its sampling edge.
     - serious
     - Every sampling top plate is driven by the early phase 2 alone, never in phase 1, so a word that arrives late in phase 1 cannot close a top plate. The latest arrival of the word is the start of phase 2, to be constrained from the clock pin in the logic's flow.
     - convert bench; ``flow/flowcal_logic.sdc`` constrains the word to arrive 10 ns after the clock pin, clock tree included, the late_word row's case; no routed figure yet (pending list, flow)

Review of the first cut
-----------------------

The first cut was read whole and rerun at typ and slow_cold with the first-stage and summing nodes saved. Each row below is a case that it failed, with the change made and the run that covers it. The figures are from ``signoff sim`` on the schematic unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Slow_cold, 300 mV step: the first-stage output falls to 0.05 V for 25 to 30 ns, because each folding branch carries 20 µA against 110 µA per input device, and the output rises on the fixed PMOS current. The residue misses by 64 mV.
     - serious
     - Fold sinks carry more than the whole tail, so each branch keeps 130 µA. Both sides of the first-stage output are cascoded. The output PMOS has a class-AB part driven from its own side through a capacitor refreshed in phase 1. Cc (0.86 pF with 450 Ω in series) now goes from each output into its fold node instead of the first-stage output, and the output NMOS is 15/1.2 µm. With the switches' gates conducting at mid-rail (row 26) the settling bench gives 0.051 / 0.195 / 0.259 / 0.008 mV at typ / slow / slow_cold / fast in the clean-clone run.
     - settling bench at every corner
   * - 14
     - The beta multiplier gives 5.6 µA at slow_cold against 10.7 µA at typ, so every slewing current halves.
     - serious
     - The branch and sink currents are sized so the branch still carries half the tail at slow_cold. The sink diode is fed with 40 µA, because 5 µA left the 0.7 pF of sink gates uncharged for 400 ns after release at slow_cold.
     - settling and bias_startup benches at slow_cold
   * - 15
     - The summing-node common mode rises from vcms to 0.35 V in phase 2.
     - serious
     - vcms itself moved under the summing-node reset charge (a 8 kΩ divider). A flipped-voltage follower now drives vcms, and the summing-node common mode stays within 40 mV of it at slow.
     - settling bench with saved nodes at slow
   * - 16
     - The output common mode sits 20 to 70 mV above vcm.
     - serious
     - The controlled top source carries a larger share, the control device is wider, and the fold-sink mirror ratio was trimmed for the model's finger-count effect. The balance lies within 12 mV of vcm at every corner and both speeds.
     - ota_gain at every corner and both speeds
   * - 17
     - The wake figure relies on CMFB charge held through power-down, which leakage removes in a long sleep.
     - serious
     - The CMFB ties the outputs to vocm and ``ctrl`` to refn while ``pd`` is high, so the state at release is the same after any sleep. The wake bench starts from the supply ramp and ends 55 cycles after release, three conversions. Its three codes read 702 at every corner and wake_time is 415.1 / 415.3 / 415.3 / 415.0 ns in the clean-clone run; the 698, 700 and 708 that it read at slow_cold before came from the switches' dead zone (row 26).
     - wake bench from the supply ramp at every corner
   * - 18
     - Whole-circuit benches drive ``clk`` from an ideal pulse.
     - minor
     - Every whole-circuit and stage bench (convert, convert_corners, wake, settling, late_word) drives ``clk`` from a 0.2 ns-edge source through 50 Ω.
     - the benches named
   * - 19
     - At slow_cold the stage gives 307.8 mV where typ gives 299.5 mV for the same input.
     - minor
     - Saved nodes show that the slow_cold stage settles to 300.0 mV after 190 ns. The 307.7 mV is the residue late_word reads before it has settled, so it is the settling fault of row 13, not a gain error.
     - settling bench final value at slow_cold; late_word at every corner
   * - 20
     - The residue overshoots its final value by about 15% early in phase 2 at typ.
     - serious
     - The triode nulling device could not follow 1/gm2 at slow_cold, because its bias stack needs 1.03 V of the 1.08 V supply. Cc now goes into the fold nodes (no right-half-plane zero, no nulling device), with 450 Ω in series for the fast corner. At slow_cold the step slews for about 10 ns and then settles with a time constant of about 4.6 ns, without the ring.
     - settling bench with saved nodes at slow_cold; ota_loop at every corner, both speeds
   * - 21
     - CI takes 460 CPU-minutes and 85 minutes on 8 cores.
     - serious
     - The wake bench ends 55 cycles after release instead of 90, and each non-overlap delay of phase_gen is one long-channel inverter. A whole-circuit cycle still costs about 12 CPU-seconds (about 250 of its 280 time points fall within 3 ns of the clock edges); reltol 2e-3 and 5e-3 cut it by 21 and 43% but move the first residue by up to 125 µV against a run at 1e-4, and trtol and itl4 change nothing (``doc/notes/whole-circuit-run-time.md``). CI stays above 170 CPU-minutes: the clean-clone run of commit 04fdcd6, with the drawn core's configuration added, took 437 CPU-minutes and 96 minutes on 8 cores.
     - pending list (ci_time, whole_circuit_tolerance)
   * - 22
     - The OTA benches load each output with about 1.45 pF, the stage with about 1.8 pF.
     - serious
     - ota_gain, ota_loop and cmfb_loop now load each output with the sub-ADC mux, its 216 fF hold capacitor and the 30 fF output wire, and ota_loop, cmfb_loop and ota_offset reach C1, C2 and the sampling bank through gates sized and tied as the stage's (row 26).
     - ota_gain, ota_loop, cmfb_loop at every corner and both speeds
   * - 23
     - Two calibration inputs 0.2 mV apart around the −Vref/4 threshold give codes 382 and 384.
     - serious
     - Not reproduced: at typ the first decision's thresholds sit at ±75.10 to ±75.15 mV, so the ±75.0 ± 0.1 mV pair did not straddle them on this design, and with the calibration words of these runs the step across either threshold is 0.2 LSB or less (``doc/notes/convert-threshold-straddle.md``). The convert bench now takes a pair 0.2 mV apart across each measured threshold, and convert_corners the outer level of each pair.
     - convert and convert_corners
   * - 24
     - ota_gain, ota_loop and cmfb_loop find their operating point through ngspice's transient fallback, up to 86 times a run at slow_cold.
     - serious
     - The benches set a 1 TΩ shunt on every node, so the floating inner plates of the switched capacitors have a DC level and the operating point converges as a DC solution. ``ctrl`` is held through 10 MΩ, because the power-down ties leak.
     - ota_gain, ota_loop, cmfb_loop logs at slow_cold
   * - 25
     - Crossed corners (slow process at 1.08 V and 85 C with bcs passives; fast at 1.08 V and 85 C; fast at 1.32 V and −40 C with wcs passives; typical at 1.32 V and 85 C).
     - minor
     - bias_gen, the comparator with the ladder, the bootstrapped switch and phase_gen were run at each crossing and work there. At X2 the NMOS fold cascode had sat in triode (60.1 dB); the output NMOS is now 15/1.2 µm and the cascode bias diode shorter, so it keeps 21 mV above saturation and the gain is at least 67.0 dB at every crossing. With the stage's own gates on the outputs (row 26) the OTA's phase margin misses at X1 low power (59.98 degrees), X2 (58.4 / 59.8) and X4 fast speed (58.0), and the CMFB's at X1 fast speed (42.3 against 45); settling is met at every crossing (0.10 mV most). The whole circuit has not been run at the crossings.
     - benches/crossed, one run each outside CI; pending list (crossed_corners)
   * - 26
     - Wake and the four levels miss at slow_cold only (698, 700, 708; 5.38 LSB next to the thresholds).
     - serious
     - Found by saving the stage's inner nodes in the wake deck at slow_cold: bank B's C2 bottom plate ended its sampling phase 11 mV short of the output, because the bottom-plate transmission gates were nearly off at mid-rail (19.4 kΩ at 0.55 V for a 4/8 µm gate, ss, 1.08 V, −40 C), so each sample carried the previous cycle's level and the calibration words moved (K1 0.9954 for bank A). Each gate's PMOS now has its n-well on its own bottom plate (5.2 kΩ), and C1's mid-level gates are 6/12 µm; the layout draws a well island per gate tied to its plate. ``doc/notes/switch-dead-zone.md``.
     - wake and convert_corners at slow_cold; layout/leaves.toml and signoff/mdac_core.toml LVS
   * - 27
     - The MDAC core is drawn but no configuration signs it off extracted.
     - serious
     - ``signoff/mdac_core.toml`` (kind analog) checks the core's DRC and LVS, extracts it (capacitance only) and runs settling, core_ota_gain and core_ota_loop on the extraction, with the OTA's outputs brought out on pins of their own. Its planted fault (a C1 unit wired to the C2 bus) is caught by LVS. The models configuration still simulates the schematic core, because the extracted core doubles the whole-circuit cost.
     - make check (both configurations); pending list (drawn_core)
   * - 28
     - On the extracted core the OTA loop has 52 to 57 degrees of phase margin at typ, slow and fast, and the settling step misses at slow (1.14 mV) and slow_cold (1.96 mV).
     - serious
     - Open. With every wiring capacitor of the extraction set to zero the loop deck gives the schematic's 62.9 degrees at typ; the first-stage outputs' wiring takes about half of the loss and the rest is spread over the fold nodes, bias nets and output stage. Cc at 1.43 pF met the phase margin extracted (73.4 degrees least), the settling extracted at typ, slow and fast, and every OTA and CMFB row at the crossings, but took the whole circuit's four-level error at slow_cold from 1.62 to 2.30 LSB, so it was not kept. Three attempts on the extracted settling (Cc, its series resistor, the class-AB gate resistor) leave slow_cold at 0.825 mV at best. ``doc/notes/core-extracted-loop.md``.
     - signoff/mdac_core.toml; ota_loop, cmfb_loop, settling and convert_corners by hand with each value; pending list (mdac_core:spec:ota_phase_margin, mdac_core:spec:residue_settling)

Review of the drawn core
------------------------

The corners work and the drawn core were read whole, and the settling, convert and wake decks were rerun with inner nodes saved, with the control word forced to each calibration cycle, and under a dozen simulator settings. Each row below is a case found there, with the change made and the run that covers it. Figures are from ``signoff sim`` on the schematic, Cc at 0.86 pF, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - convert_corners at typ and fast: −1.30 and +1.30 LSB at ±0.28 V. The ladder draws 34 to 42 µA through the bench's 10 Ω per side, so refp − refn at the pins is 0.25% below 0.3 V, and the codes were compared with the bench's 0.3 V.
     - serious
     - Every whole-circuit deck records v(refp) − v(refn) at the pins, and ``scripts/codes.py`` takes the ideal codes from the pin reference over the cycle before each sampling edge. A pin reference more than 2% from the bench's fails the measurement.
     - ``tests/test_codes.py`` (a record with the pins 0.3% low, which the old measurement misses by 1.4 LSB); function and function_typ rows
   * - 30
     - In a calibration point cycle the sampling bank holds C1 alone, so the OTA drives half the load of a conversion cycle and the calibration measures a differently settled stage.
     - serious
     - ``point_load`` (schematic and layout) loads each output with 500 fF through a gate like C2's in the point cycle only, driven by a NAND of phase 2, RES and C1ONLY in ``phase_gen``, and reset to vcm in phase 1. Point f with conversion loading and as a point cycle settle within 7 µV of each other at slow_cold at 0.86 pF and within 38 µV at 1.43 pF; without the load they were within 8 and 3 µV in the same copies, so the −742 against −152 µV that led to the change was not reproduced. ``doc/notes/point-cycle-load.md``.
     - settling bench, excitation 7 (point f as a point cycle); signoff/mdac_core.toml DRC and LVS
   * - 31
     - One settling step does not bound the residue error of a conversion: at slow_cold +Vref/4 with code +1 gives +0.90 mV and −Vref/4 with code −1 gives −0.77 mV at 24 ns, against +0.26 mV for the full-scale step.
     - serious
     - Open. The settling bench runs seven excitations in one deck (the full-scale step, ±Vref/4 with code ±1, zero with code ±1, points b and f), none beyond ±Vref, and prints the worst as ``worst_error_mv``, held at 0.4 mV by a row of the project's own in both configurations. The saved nodes show a ring of about 30 ns period in the differential residue that the reference and the output common mode do not explain. ``doc/notes/settling-excitations.md``.
     - settling bench at every corner, schematic and extracted; pending list (settling_worst)
   * - 32
     - A held calibration point remembers the residue before it: point f read +299.46 mV after point f and +298.81 mV after point b at slow_cold.
     - minor
     - Open. The pin reference had settled within 1 µV, and doubling C1's reference gates moved the reading by 72 µV only. ``doc/notes/point-cycle-load.md``.
     - copies of the settling deck at slow_cold
   * - 33
     - ``pd`` rises and the clock stops right after a ``dvalid`` edge, so ``dvalid`` stays high through the whole sleep.
     - minor
     - ``dvalid`` is the registered flag ANDed with the sleep flag, as the word is held idle, so it falls with ``pd`` without a clock. ``doc/notes/logic-dvalid-sleep.md``.
     - logic bench, case "dvalid cleared in sleep"
   * - 34
     - With XSPICE devices present ngspice sets the truncation tolerance to 1, so ``.option trtol`` never acted on the whole-circuit decks.
     - serious
     - Open. ``set xtrtol=7`` with KLU took 57% of the wake deck's CPU time with identical codes, but stopped convert_corners at 1.4 to 1.7 µs at typ and slow_cold ('Timestep too small'); without KLU it stopped slow_cold at 12.4 µs. A missing whole-circuit figure fails its row, so the decks keep ngspice's setting. ``doc/notes/whole-circuit-run-time.md``.
     - convert_corners and wake at typ and slow_cold, copies outside CI; pending list (ci_time)
   * - 35
     - A dummy load in the first backend cycle of a calibration, where the bank under calibration already samples on C1 and C2, would load 2.3 pF against 1.8 pF.
     - minor
     - The load's drive takes C1ONLY, which the logic sets in the point cycle only.
     - ``rtl/flowcal_logic.sv`` control word; settling bench excitations 6 and 7
   * - 36
     - With the codes and the point cycle repaired, which Cc meets both the extracted phase margin and the function rows? 0.86 pF leaves the extracted loop at 52 to 57 degrees, and 1.43 pF had read 2.30 LSB at slow_cold against the bench's reference.
     - serious
     - convert_corners at slow_cold with the pin-reference codes and the point load: 0.319 LSB at 0.86 pF, 1.200 LSB at 1.17 pF, 0.319 LSB at 1.43 pF. Cc is now 1.43 pF: four levels 0.896 / 0.787 / 0.319 / 1.025 LSB at typ / slow / slow_cold / fast, wake 415.1 / 415.3 / 415.3 / 415.0 ns, extracted loop 73.3 degrees least (slow, low power), in the clean-clone run of 8c71c24. The Miller fault now takes 31 µm to 15.5 µm. ``doc/notes/core-extracted-loop.md``.
     - convert_corners, wake, core_ota_loop at every corner; fault ota_miller_quarter
   * - 37
     - The model's agreement at the seven points could not tell a model that takes the held points through the normal input path, or swaps the banks, from the right one, and depended on which Vref it took.
     - serious
     - The model bench compares the seven points of both banks also on a netlist with bank A's C2 2% large and bank B's C1 2% small (agreement_mismatch, a row of the project's own), and takes Vref from the pins of its stage transient, which loads them with the ladder and the bench's 10 Ω (``vref_v`` printed). Both agreement rows miss (0.68 to 4.90 mV, 1.08 mV) on the stage's memory of the previous cycle (row 32). ``doc/notes/model-agreement.md``.
     - model bench, nominal runs; pending list (model_agreement, agreement_mismatch)
   * - 38
     - The model with the stage's noise from ``.noise`` gives 55.2 to 55.5 dB against the 56 dB row at Cc = 0.86 pF: the OTA's residue noise is ten times the budget's OTA line (a noise factor of about 7 against 1.5).
     - serious
     - Open. Cc = 1.43 pF (row 36) took the worst of the 40 runs to 55.73 dB, at slow and fast speed. A lower noise factor in the OTA's folding sinks and cascode sources is the next step. ``doc/notes/model-noise.md``.
     - model bench, 40 runs; pending list (sndr)
   * - 39
     - The logic, about 19,500 cells with three 24 by 24 multipliers and 797 flip-flops, does not route in the stock flow within a usable time, and takes 2.20 mW at typ and 20 MHz against the 0.4 mW budgeted.
     - serious
     - Open. The flow script and its constraints are built (``make flow``) but not a bench of the configuration. ``doc/notes/logic-flow.md``.
     - pending list (flow, flow rows, logic_power)

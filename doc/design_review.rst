Design review
=============

The plan of the memory cell was reviewed before any design work by reviewers who had no part in it. Each row gives the case that failed, its severity, the fix taken into the design, and the test or run that covers it. Where no test covers a row yet, the row says so, and the part that will carry the test is listed in ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - Into a cascade load the cell node moves about 2i/gm plus the output switch drop between phases (83 mV at 8 uA from the first term). On a plain nfet memory the gate-drain overlap and the drain conductance turn this into a gain near 0.885.
     - Cascoded memory device with one memory gate, long-channel cascoded bias source, gain-error budget of 2 gds/gm and 2(Cc + Cwire)/CG, drain and gate straps kept apart.
     - No covering test yet. The transfer bench ``gain`` at every corner and the hand-analysis test against a held-gate drain step come with the benches and the sizing study.
   * - 2
     - high
     - An ideal input source left open while the input switch is off drives the input node tens of volts below ground and dumps charge onto the cell at the next sample phase.
     - Every bench steers the source through make-before-break ideal switches into a dump source near the node voltage.
     - No covering test yet. Each memory-cell bench will print the input node's extremes, with a test at tt that they stay within the rails.
   * - 3
     - high
     - Switch conduction was probed only at 28 uA. At 12 uA and 1.3 V the body effect leaves a 1/0.35 pfet switch at hundreds of kOhm, a time constant of 4 ns to 18 ns. A pfet memory with nfet switches reaches MOhm at ff, 85 C, 1.1 V.
     - The pfet-memory candidate is ruled out. The sizing study tabulates on-resistance and time constant at 12 uA and 28 uA, both supplies and all 13 corners, and sizes the gate switch from the worst entry. The settle bench steps both ways.
     - No covering test yet (sizing study headroom table, settle bench).
   * - 4
     - high
     - With the kit's threshold mismatch a 1/0.35 switch and 0.5/0.35 dummy on a 24 fF gate give an offset sigma of 355 nA to 420 nA against 150 nA.
     - Offset sigma gm sigma(Q)/CG in the hand analysis and as an optimiser constraint, CG raised to 100 fF to 150 fF together with settling.
     - No covering test yet (offset_sigma row with 30 samples at every corner, hand formula against a tt Monte Carlo within a factor of 1.5).
   * - 5
     - medium
     - THD judged on the noisy FFT run fails at random, because trnoise does not repeat and the noise in nine harmonic bins sums near the limit.
     - ``thd_dbc`` from the noiseless run only. Noisy figures are printed under names that no row reads.
     - No covering test yet (FFT post-script tests with synthetic records with and without noise).
   * - 6
     - medium
     - A load cell on the bench supply doubles ``supply_ua``.
     - Load cell, dump source and steering run from their own supply.
     - No covering test yet (``supply_ua`` against the hand sum at tt).
   * - 7
     - medium
     - A 5 uA sink into an nfet diode pulls ``ibias`` below ground and leaves no bias.
     - nfet memory with a pfet bias source; the reference is drawn out of the pin through a pfet diode from the supply.
     - No covering test yet (LVS of the bias mirror, ``supply_ua``).
   * - 8
     - medium
     - A ring check on the merged tap with one hole refuses a double ring and an n-well tap, and merging li1 into the tap hides a gap cut in the tap alone.
     - Closure on the tap layer alone, split by implant, one ring for each declared ring, with li1, metal 1 and contact pitch as separate conditions.
     - No covering test yet. The ring checker and its tests (tap-only gap, gap in every layer, double ring, device outside, missing file) come with the checker. The mirror's ring is drawn closed but no project check proves it.
   * - 9
     - medium
     - signoff builds nothing, so a fault patch to a generator would leave the copy's GDS unchanged.
     - Every fault has a build step that remakes the views the patch touches.
     - ``finger_ratio`` and ``finger_lvs`` rebuild the GDS with ``make gds`` and are caught by ``spec:mirror_ratio`` and ``lvs`` in ``signoff run``.
   * - 10
     - medium
     - Half bias does not clip: at 10 uA the memory device still carries 2 uA to 18 uA. The likely mechanism is switch starvation.
     - The hand analysis predicts THD at 10 uA and names the mechanism before the fault is written; if the cell still meets the limit there, the fault stays a listed miss.
     - No covering test yet (half_bias fault, hand-analysis report).
   * - 11
     - high
     - A gate switch in the supply well cannot follow the node at ss and -40 C; the input switch then cannot pass 8 uA and the step error reaches 18% to 33%.
     - Gate switch and dummy gates boosted below ground.
     - No covering test yet (settle bench at ss, -40 C, both supplies).
   * - 12
     - high
     - A well on the memory node does not cure the input and output switches, whose only gate drive at 12 uA is the node voltage; step error stays near 3.4% at -40 C.
     - All four switch gates boosted and every switch in the supply well.
     - No covering test yet (settle and transfer benches at -40 C).
   * - 13
     - medium
     - A node well adds about 28 fF of sidewall capacitance that Magic's extraction of the kit does not model, so extracted figures would flatter the design.
     - No node well. Schematic netlists carry junction areas and perimeters from the drawn geometry.
     - Partly. There is no node well. The schematic netlister does not yet write junction areas; the test that compares them with the drawn device is in the suite as a listed miss.
   * - 14
     - high
     - A longer bias source alone does not close the gain row at 1.1 V and 85 C (0.978 to 0.980 at 160/6) and is larger than the cell.
     - Lower memory node with a wide memory device in moderate inversion, cascoded bias source, proved in the sizing study or recorded at risk with its best figure.
     - No covering test yet (transfer bench ``gain`` at the 1.1 V corners, sizing report).

Second review of the plan
-------------------------

A second reading of the plan raised four cases about the clock booster, the rings and the supply budget. Each was worked through with the shortest simulation that shows it (the booster probe in ``doc/probes/booster``) or by the budget arithmetic, and each held.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 15
     - high
     - The boosted level scales with the supply and the discharge level moves with the corner. A capacitor that reaches -0.40 V at ss, 1.1 V, -40 C reaches -0.84 V at ff, 1.3 V, 85 C in the probe, 2.14 V from gate to well against the 1.8 V rating. No row would show it, because the models do not break down.
     - The low level is bounded on both sides at every corner, transients included: at most -0.3 V, and at most 1.8 V below the well. The discharge device is gated by a boosted level, which narrowed the spread to -0.40 V to -0.54 V in the probe, still 1.84 V at the fast corner, so the capacitor is to be sized nearer -0.3 V at the slow corner.
     - Still open. The booster's goals at every corner come with the booster bench; the row for the booster on the pending list names both bounds.
   * - 16
     - high
     - From a gate held at vdd, a single kick ends at vdd Cg/(C + Cg), above ground for any capacitor: +0.07 V to +0.11 V with 100 fF in the probe.
     - Two-step turn-on, a pfet discharge of the gate followed by a delayed fall of the far plate.
     - Not built yet (booster bench; booster row on the pending list).
   * - 17
     - medium
     - A closed ring in every primitive keeps the MIM capacitors off the devices. Placed beside them, four capacitors of 100 fF take 200 um^2 and the cell cannot meet 650 um^2.
     - Primitives are drawn as ringless cores and a ring is a wrapper for stand-alone sign-off. The booster and the memory cell are placed from cores inside one outer ring.
     - The mirror generator draws a core and wraps it (``mirror.core`` and ``mirror.wrap``); ``mirror_10to7`` is signed off in its wrapper. The area row stays on the pending list until the memory cell is drawn.
   * - 18
     - medium
     - A boost capacitor hung on a clock pin is charged by the bench's ideal clock source, so ``supply_ua`` misses the booster current. At 2.4 uA to 2.6 uA for each of four boosted gates the budget reaches 39.6 uA at 1.2 V and 40.4 uA at 1.3 V, and a 182 fF capacitor would draw close to 20 uA.
     - Buffers inside the cell on its own ``vdd`` drive every boost capacitor and discharge gate. The budget counts about 4 (C + Cnode) vdd f at 1.3 V, which leaves about 96 fF for each boosted gate.
     - Not built yet (transfer bench ``supply_ua``; the supply row on the pending list names the buffers).

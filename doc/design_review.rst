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
     - The gain row on the schematic in ``signoff run`` at all 13 corners, with the clock booster (least 0.99368), and the hand-analysis test against a held-gate drain step (``tests/test_hand.py``).
   * - 2
     - high
     - An ideal input source left open while the input switch is off drives the input node tens of volts below ground and dumps charge onto the cell at the next sample phase.
     - Every bench steers the source through make-before-break ideal switches into a dump source near the node voltage.
     - Every memory-cell bench prints ``iin_min`` and ``iin_max``, and ``tests/test_benches.py`` holds them inside the rails at tt in the transfer and settle benches. Since commit f306d6e the pin stays inside the rails at all 13 corners (at most 0.931 V, at ss, 1.1 V, -40 C, in the settle bench), and the lowest-level search with the drive judges it at every corner.
   * - 3
     - high
     - Switch conduction was probed only at 28 uA. At 12 uA and 1.3 V the body effect leaves a 1/0.35 pfet switch at hundreds of kOhm, a time constant of 4 ns to 18 ns. A pfet memory with nfet switches reaches MOhm at ff, 85 C, 1.1 V.
     - The pfet-memory candidate is ruled out. The sizing study tabulates on-resistance and time constant at 12 uA and 28 uA, both supplies and all 13 corners, and sizes the gate switch from the worst entry. The settle bench steps both ways.
     - No covering test yet (sizing study headroom table, settle bench).
   * - 4
     - high
     - With the kit's threshold mismatch a 1/0.35 switch and 0.5/0.35 dummy on a 24 fF gate give an offset sigma of 355 nA to 420 nA against 150 nA.
     - Offset sigma gm sigma(Q)/CG in the hand analysis and as an optimiser constraint, CG raised to 100 fF to 150 fF together with settling.
     - The offset_sigma row on the schematic in ``signoff run``, 30 samples at each of the 13 corners with the clock booster (at most 42.5 nA on commit f306d6e), and the hand formula against a 30-sample Monte Carlo at tt in ``tests/test_hand.py``.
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
     - ``alkmirrorkit ringcheck`` and ``tests/test_ringcheck.py``: a gap one grid step wide in the tap alone, a gap through every layer, a gap in li1 alone and in metal 1 alone over a closed tap, a double ring and an inner ring declared as the outer one, a device and a tap island outside the ring, contacts at the maximum pitch and one step past it on each contact layer, the worst side in both orders, a ring with two holes, a cell with no ring, a missing and a garbled file. ``make ringcheck`` runs it on every committed cell and ``make cellsweep`` on every sweep cell, and the ``ring_gap`` fault (one side left out of the ring generator) is caught by ``make ringcheck`` in ``signoff run``.
   * - 9
     - medium
     - signoff builds nothing, so a fault patch to a generator would leave the copy's GDS unchanged.
     - Every fault has a build step that remakes the views the patch touches.
     - ``finger_ratio`` and ``finger_lvs`` rebuild the GDS with ``make gds`` and are caught by ``spec:mirror_ratio`` and ``lvs`` in ``signoff run``.
   * - 10
     - medium
     - Half bias does not clip: at 10 uA the memory device still carries 2 uA to 18 uA. The likely mechanism is switch starvation.
     - The hand analysis predicts THD at 10 uA and names the mechanism before the fault is written; if the cell still meets the limit there, the fault stays a listed miss.
     - The ``half_bias`` fault of ``signoff run``, caught by the THD row on the schematic in the short FFT bench (-38.60 dBc at ss, 1.1 V, 85 C and -39.35 dBc at ss, 1.3 V, 85 C on commit 18fbd1d), with a second entry on the gain row, which fails at the same two corners. The hand analysis predicts -46.4 dBc at ss, 1.1 V, 85 C from slow settling alone, 7.8 dB below the simulation, so the mechanism is still not named (Results, Planted faults).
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
     - There is no node well. The schematic netlister writes ``ad``, ``as``, ``pd`` and ``ps`` on every device. ``tests/test_netlist.py`` checks a unit device against a hand calculation and every committed cell for the four values, and ``tests/test_mirror_layout.py`` compares the junction area of ``mirror_10to7`` with its planned row within 5%.
   * - 14
     - high
     - A longer bias source alone does not close the gain row at 1.1 V and 85 C (0.978 to 0.980 at 160/6) and is larger than the cell.
     - Lower memory node with a wide memory device in moderate inversion, cascoded bias source, proved in the sizing study or recorded at risk with its best figure.
     - No covering test yet (transfer bench ``gain`` at the 1.1 V corners, sizing report).

Second review of the plan
-------------------------

Rows 15 to 24 were found on an earlier plan whose pfet switches were boosted below ground, and they are superseded by the nfet switch change below, although the fixes of rows 17, 18, 22 and 24 (rings around cores, clock buffers on the cell's own ``vdd``, leakage in the supply budget and well taps in shared wells) carry over to it.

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
     - ``mirror.core`` draws the mirror without a ring and ``ring.wrap`` adds one, and ``mirror_10to7`` is signed off in that ring. The area row stays on the pending list until the memory cell is drawn.
   * - 18
     - medium
     - A boost capacitor hung on a clock pin is charged by the bench's ideal clock source, so ``supply_ua`` misses the booster current. At 2.4 uA to 2.6 uA for each of four boosted gates the budget reaches 39.6 uA at 1.2 V and 40.4 uA at 1.3 V, and a 182 fF capacitor would draw close to 20 uA.
     - Buffers inside the cell on its own ``vdd`` drive every boost capacitor and discharge gate. The budget counts about 4 (C + Cnode) vdd f at 1.3 V, which leaves about 96 fF for each boosted gate.
     - Not built yet (transfer bench ``supply_ua``; the supply row on the pending list names the buffers).

Review of the changes
---------------------

The changes that answer rows 15 to 18 (two-step booster turn-on, level bounds, clock buffers inside the cell, rings around cores) were put to a reviewer who had no part in them, who worked the cases below with short probes at the corners named. That review did not look at layout, extraction or MIM parasitics, at Monte Carlo of the booster level, at a whole memory cell (the 0.45 V node at 12 uA is the first review's figure), at the length of the advance of phi1a, or at any charge-pump or delay-line circuit. The faults below hold. Each fix is now a requirement of the plan, written into the project's changes to the plan, and the booster and the affected rows stay on the pending list until a bench shows them met.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 19
     - high
     - The negative level that gates the discharge device has no generator within the rules. A first booster driving the next one's discharge gate never goes below -0.37 V at ss, 1.1 V, -40 C, so the second reaches at best -0.30 V, while the same capacitor puts 2.12 V across the discharge gate at ff, 1.3 V, 85 C. From power-on such a chain settles near -0.15 V.
     - The level comes from a circuit of its own, for example one clamped negative rail from a clocked pfet charge pump, with a bench from power-on at every corner, both bounds on every node it drives, and its current and area in the budgets.
     - Still open (booster row on the pending list).
   * - 20
     - high
     - At 12 uA, ss and -40 C the memory node is near 0.45 V. An 8/0.35 switch gated at -0.3 V needs 0.32 V (1.1 V) to 0.65 V (1.3 V) of drop to pass 8 uA; at a 0.40 V node it cannot pass 8 uA at all.
     - The gate is bounded against the node as well, about 0.85 V below the 12 uA node, with a floor on that node or wider switches set in the sizing study, and the window shown against -0.5 V.
     - Still open (sizing study, booster row on the pending list).
   * - 21
     - high
     - A 1/0.35 pull-up leaks 359 nA at ff, 1.3 V, 85 C and raises the low level from -0.40 V to -0.22 V in 22 ns. On a dummy gate the same leak moves the held gate by 8 mV to 21 mV, with a mismatch spread of 0.35 uA to 0.9 uA of output current against the 150 nA offset row.
     - Long pull-up (1/1 leaks 5.8 nA; rise 4 mV to 6 mV), with its slower turn-off checked against the advance of phi1a.
     - Still open (booster bench rise over the phase, offset_sigma and droop rows).
   * - 22
     - medium
     - The supply budget leaves out leakage. One boosted gate drew 2.46 uA at ff, 1.3 V, 85 C against about 1.0 uA of switching current, mostly a 16/0.35 discharge device leaking 2.27 uA with gate and source at vdd. Four gates and the discharge gate drive come to 11.2 uA against the 10 uA left.
     - Leakage of every booster device and logic gate at ff, 1.3 V, 85 C is budgeted, the pump's current is added, and leaking devices are stacked or lengthened.
     - Still open (supply row on the pending list).
   * - 23
     - medium
     - In the probe timing a boosted switch is fully on 4.2 ns after its phase starts, which leaves 17.8 ns and a time constant of 3.4 ns for 0.5% settling, or 2.7 ns with a second booster stage, and the gate switch loses the advance of phi1a.
     - The discharge starts inside the non-overlap, the booster bench reports the turn-on time at every corner, and the settling budget uses the time left.
     - Still open (settle bench, booster bench).
   * - 24
     - low
     - Cores carry no well taps. Inside one p-tap outer ring every pfet of a shared n-well fails the 15 um n-tap distance, which the stand-alone sign-off of a wrapped core does not show.
     - Each core gives its well-tap positions, and a block places an n-tap in every shared well and p-taps within 15 um of every nfet.
     - The memory cell's DRC in Magic's full rules when the cell is drawn; not built yet.

Review of the nfet switch change
--------------------------------

The pfet switches of rows 15 to 24 had no generator for their negative level. A study of the switch drive at ss and -40 C found that a boosted nfet switch reaches the same on-resistance with four to five times less channel charge, and a first schematic with nfet switches and ideal clock drivers met every row at all 13 corners. The plan was changed to nfet switches whose gates are boosted to a bounded positive level VH. One reviewer who had no part in the change worked it through with short probes on copies of the study's decks.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 25
     - high
     - A capacitive booster for each gate breaks the supply row. A two-phase probe drew 10.55 uA to 10.70 uA at ff, 1.3 V, 85 C for switch widths from 0.42 um to 8 um, 3.53 uA of it leakage with the clocks stopped. Four gates then come to 16 uA to 21 uA and ``supply_ua`` to 44 uA to 49 uA against 40 uA.
     - Gates that turn on together share a boosted node and its delay logic, every pfet on a boosted node is at least 0.5 um long, and the booster has a budget of 10 uA inside the supply row.
     - ``benches/booster.sp`` prints the booster's current (8.2 uA to 13.6 uA over the 13 corners on commit f306d6e, over its 10 uA line), ``make booster`` checks it against a hand sum of charging, logic and leakage at ff, 1.3 V, 85 C, and the supply row holds the whole cell, booster included, in ``signoff run`` (39.85 uA at ff, 1.3 V, 85 C). On the drawn booster's own extracted netlist the current rose by about 7 uA, so the row is not expected to hold after extraction with the present layout.
   * - 26
     - high
     - The first probe's devices at three times their 155 um^2 of gate, a ring of about 75 um^2 and four boosters of about 174 um^2 come to about 715 um^2 against 650 um^2. The bias pfets alone take about 330 um^2.
     - A line-by-line area budget of 540 um^2 with the ring, one shared booster well, and a bias mirror of at most 220 um^2 that the sizing study must reach without losing gain.
     - No covering test yet. The area row covers it once the cell is drawn, and the sizing study's optimiser reports the area with every row met.
   * - 27
     - medium
     - A capacitive boost scales with the supply. A gate boosted to 1.5 V at 1.1 V reaches 1.77 V at 1.3 V, and one boosted to 1.55 V breaks 1.8 V. A bootstrap from the cell node reaches 2.05 V to 2.12 V, because the node is at 1.01 V at the start of a phase at ss, 1.3 V, -40 C.
     - The node bootstrap is set aside. The capacitive boost is precharged exactly to ``vdd`` and sized inside its measured window, which is widened by lowering the level that the cell needs.
     - Not covered. ``benches/booster.sp`` prints the highest node over ground, which a ``[[goal]]`` of ``signoff run`` holds to 1.8 V on the schematic, but the level shifters' pfets exceed 1.8 V at the 1.3 V, -40 C corners and on return from a power-down (Architecture, Booster goals).
   * - 28
     - medium
     - A short pfet leaks off a boosted dummy gate. A 0.42/0.35 pfet leaks 64 nA at ff, 1.3 V, 85 C, which lowers an 8 fF node by about 0.23 V over the dummy's 29 ns on-time. Even the earlier 50 mV bound would move the held current by an estimated 110 nA, far past the droop row.
     - Ripple and drift on the dummy gate are bounded at 7 mV over its whole on-time, and pfets on boosted nodes are at least 0.5 um long.
     - The booster bench's ripple figure, and ``benches/droop.sp``, a ``[[bench]]`` of ``signoff run``. In project runs at all 13 corners the dummy gate fell 8.7 mV over a 50 ns hold at ff, 1.1 V, 85 C, and the held output drifted by about 12 nA every 25 ns there. The droop row is missed at four corners (Sizing study, Noise and droop benches).
   * - 29
     - low
     - A real reference sink loses bias at ss, 1.1 V, -40 C. The ``ibias`` pin sat at 0.147 V there, where an nfet 4/1 mirror sinks 4.37 uA instead of 5 uA and the bias falls to about 17.5 uA. The ideal sink of the benches hides it.
     - The pin stays at 0.3 V or more at every corner, and every bench prints its voltage.
     - Partly. ``benches/transfer.sp`` and ``benches/settle.sp`` print ``ibias_min`` and run in ``signoff run``, but no row judges it against 0.3 V, and ``benches/fft.sp`` does not print it. Its lowest value with the booster was 0.351 V at ss, 1.1 V, -40 C in project runs.
   * - 30
     - low
     - The half-bias fault's mechanism was misstated. Halving the output mirror on the probe gave -38.0 dBc to -38.8 dBc at 85 C and -47.8 dBc to -51.0 dBc elsewhere, so it is caught only when hot and only by 1.2 dB to 2.0 dB.
     - The mechanism is slow settling at 2 uA of memory current when hot. If later sizing removes the margin the fault becomes a listed miss, and the design is never weakened to catch it.
     - The ``half_bias`` fault of ``signoff run``, caught by the THD row at ss, 1.1 V, 85 C and ss, 1.3 V, 85 C, by 1.40 dB and 0.65 dB, and by the gain row at the same two corners (Results, Planted faults). At the other hot corners THD at half bias stays 0.76 dB to 2.42 dB inside the row.

The reviewer did not check extracted parasitics, layout rules, the regulated rail's own design, booster start-up, mismatch with the booster in place, or the ring checker.

Review of the booster and bias revision
---------------------------------------

The booster and the bias source were then revised after probes of both. One reviewer who had no part in the revision drove the second schematic probe of the cell with copies of the real gate waveforms of the single-gate booster probe.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 31
     - high
     - The boosted gate stayed on 1.9 ns (ff, 1.3 V, -40 C) to 4.2 ns (ss, 1.1 V, -40 C) after its pin fell, so the gate switch sampled the input after it had been steered away. The gain was -0.18 at ss, 1.1 V, -40 C and -0.20 at tt. VH arrived 3.1 ns to 7.9 ns after the rising edge, and the input pin reached 6.7 V to 22.6 V at tt.
     - Every switch opens on its own pin's edge with no delay in the turn-off path, the precharge ends before the rising edge, and the lowest VH is found again with the booster's real waveforms.
     - The gain and settling rows on the schematic with the clock booster in ``signoff run`` at all 13 corners. The lowest VH was found again with the booster's own waveforms at every corner (``make level-drive``), and ``[[goal]]`` entries of ``signoff run`` hold the drive's level to it at each corner on the schematic.
   * - 32
     - high
     - A dummy on a booster of its own reached ``vdd`` before the gate switch opened and was kicked by 0.36 V to 0.42 V after it, during the hold. The gain fell to 0.968 at ff, 1.3 V, 85 C and at tt, and the 7 mV ripple goal, measured from the kick's peak, did not see it. Driving the dummy as the exact complement of the real gate restored 0.993 to 0.998.
     - The dummy is the exact complement of the gate switch's real boosted gate, with its boost finished before the hold. Its ripple is measured from the gate switch's real opening, and the switch-to-dummy ratio sweep is redone with this drive.
     - The booster bench's ripple from the real opening, held by a ``[[goal]]`` of ``signoff run`` on the schematic (at most 4.51 mV on commit f306d6e; 29 mV to 80 mV on the drawn booster's extracted netlist at three corners), the gain row with the booster in ``signoff run``, and the ratio sweep with the booster (``alkmirrorkit sweep --drive booster``, optimum 1.75:1 again).
   * - 33
     - medium
     - The 0.1 V junction goal failed at every corner. A p+ diffusion rose 0.30 V to 0.72 V over its well at power-on (X starts at 0 V), 0.13 V to 0.17 V at the precharge gate's driver when the kick fell, 0.07 V to 0.14 V at the rising edge, and 0.105 V to 0.142 V in the Miller overshoot of plain logic.
     - The goal bounds only what harms. No p+ diffusion rises more than 0.1 V over its well for longer than 1 ns in a period once ``vdd`` is in range, or more than 0.5 V during the ramp. The lag of the precharge gate is fixed by a stronger driver or a slower fall of the bottom plate.
     - ``benches/booster.sp`` prints the junction figures, and ``[[goal]]`` entries of ``signoff run`` hold them on the schematic at all 13 corners (at most 0.877 ns a period over 0.1 V and 0.480 V during the ramp on commit f306d6e). On the drawn booster's extracted netlist the time a period reached 1.34 ns to 1.57 ns at three corners, so the goals are not yet held after extraction.

The reviewer did not check the booster's current once gates share a boosted node, the regulated rail, start-up of the bias branches, the mismatch of the ``ibias`` pin margin (estimated at 0.309 V for the lowest of 30 samples), extracted parasitics, layout or area. The whole-cell booster probes that followed, and the goals that still fail in them, are described in Changes to the plan, section Clock booster.

Review of the drawn blocks
--------------------------

The change that draws ``clock_booster`` and ``si_memory`` with the channel generator, and judges the drawn blocks in the sweep's configuration while their rows stay on the schematic (Changes to the plan, section Drawn blocks and their sign-off), was reviewed by one reviewer who had no part in it, with transfer runs of its own on the memory cell's extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 34
     - high
     - CI never simulates the drawn cells. On the drawn memory cell's extracted netlist, with an extracted load, the gain was 0.128 at ss, 1.1 V, -40 C (0.096 in one mismatch sample) and 0.689 at ff, 1.3 V, 85 C, where the supply was 49.23 uA, while ``signoff/pending`` quoted tt alone. The drive's p+ forward time, a latch-up risk, is held only on the schematic.
     - ``make booster-drawn`` runs the drive's bench on its extracted netlist at every corner, and ``make memory-drawn`` the memory cell's transfer and settle benches at the corners given. The pending rows carry their figures at tt, ss, 1.1 V, -40 C and ff, 1.3 V, 85 C after the held gate was given a bank of its own. Neither target runs in CI.
     - ``signoff/pending`` (rows of gain, supply current, the memory cell and the clock booster). No test or CI run covers the drawn cells' behaviour.
   * - 35
     - high
     - The area row cannot be met while the drive is drawn finger by finger. The drawn drive alone is 731.9 um^2, over the 650 um^2 row before any memory or bias device.
     - None yet. The drive and the memory and bias parts must be drawn from shared-diffusion rows.
     - ``si_memory:spec:area`` in ``signoff/pending``.
   * - 36
     - medium
     - The rule for moving a block into ``signoff/si_memory.toml`` cannot be met within CI's hour. A transfer run took 1.35 to 2.5 times as long on the extracted netlist as on the schematic (26.1 s against 12.7 s at tt), and the offset row's 390 runs already take most of CI's time.
     - None yet. Where the offset row's runs on the extracted netlist are judged is still to be planned.
     - Not covered.
   * - 37
     - medium
     - In ``signoff/sweep.toml`` a drawn block's DRC, LVS or extraction failure can be made OPEN by narrowing a locked ``sweep:drc:*`` row to that block, and the lock check still passes.
     - A test refuses any ``sweep:`` pending row that names ``clock_booster`` or ``si_memory``.
     - ``tests/test_pending.py``.
   * - 38
     - low
     - The generator does not take any netlist. It refuses ``pfet_01v8`` and ``m`` above 1, and a memory of 16 um fingers builds but breaks LU.2 in six places, which only the sign-off DRC finds.
     - Changes to the plan now names what the generator refuses and that the latch-up distances are left to the sign-off DRC.
     - The sign-off DRC of every drawn block in CI.
   * - 39
     - low
     - The schematic that stands in for the drawn memory cell has about 11.35 um^2 and 7.6 um of junction on the cell node ``nd``, the drawn cell 21.48 um^2 and 176.4 um, about 17 fF more at zero bias.
     - None yet. The rows held on the schematic do not see it.
     - Not covered.

The reviewer found no fault in the latch-up taps (both drawn cells pass LU.2, LU.3 and nwell.4 of Magic's full rules), in the spacing of the boosted n-wells (1.38 um at the closest against 1.27 um), or in matching for the offset row, which rests on the single-finger gate switch and dummy. The reviewer did not check the fft, droop and offset benches on the extracted netlist, its other nine corners, ``make booster-drawn``, or real gradients.

CI time
-------

The plan's design review also bounds CI's time. Its row was taken in when the THD row entered the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 40
     - medium
     - CI must end within 60 minutes on a two-core machine, 120 CPU minutes in all. The schematic sign-off run took 81.6 CPU minutes, transfer runs on an extracted netlist are 1.35 to 2.5 times slower, and the full fft bench took 338 s to 1146 s a corner, so the THD row could not enter the run as it stood.
     - CI is budgeted in CPU minutes. An extracted transfer run and a short fft run are timed before THD enters the run, the short form is checked again on the extracted netlist at ss, 1.1 V, -40 C, and the load cell runs on fixed levels where that changes no figure beyond its tolerance.
     - Sizing study, sections The FFT bench in the sign-off run and On the drawn cell's extracted netlist: the short form within 0.30 dB of the full one in THD at three corners in 98 s to 109 s of CPU, the load on fixed levels moving THD by at most 0.12 dB, and the extracted transfer (2.26 times) and short fft (1.90 times) runs, where the short form does not hold to the full one. ``signoff run signoff/si_memory.toml -j 5`` on commit 18fbd1d took 151.0 CPU minutes on the shared machine, of which the 26 FFT runs took about 47, so the budget is not shown to be met (Results, THD in the sign-off run).


Review of the bench loads, the noise hold, the floorplan and the library split
------------------------------------------------------------------------------

One reviewer who had no part in them read the transfer bench's held load, the short FFT bench, the noise bench's hold at the drive's own level, the floorplan with its planned wiring and the split of the library into two packages, against the specification and CI's budget, and ran probes in a clone of commit 6a811f0 with ``signoff sim ... -j 1``, two at a time.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 41
     - medium
     - The held load matches the real one only where the drive reaches its level. With the planned wiring the drive falls short at ss, 1.1 V, -40 C (1.344 V against 1.401 V), and there the old bench, whose load had its own drive, gives a gain of 0.9175 and an offset of -108.09 nA where the new one gives 0.9084 and -123.77 nA, 18 times the 5e-4 gain tolerance. ``si_memory_load`` also comes from ``build/spice`` under ``-D wiring=planned``, so the cell under test carries the planned wiring and its load does not, and the floorplan's tables no longer come out of the command they name.
     - None yet. Before the planned wiring is judged in the sign-off run, the load must follow ``$wiring`` and the held load must be compared with the real one again at a corner where the drive is short.
     - ``signoff sim signoff/si_memory.toml transfer --schematic --corner ss_1v1_m40 --samples 0 -j 1 -D wiring=planned`` against the same run of the bench of commit 34e1ced; not in CI.
   * - 42
     - medium
     - ``alkmirrorkit/blocks/wiring.py`` kept a ``deck()`` that still imported the cell's decks from ``alkmirrorkit.sizing`` after the split, so a call raised ``ImportError`` before its own missing-file error. Nothing called it.
     - The function was left out (commit 34cfa98), with two unused locals of the router and an unused import.
     - pyflakes over ``alkmirrorkit/blocks`` reports nothing; ``tests/test_wiring.py`` and ``tests/test_floorplan.py``.
   * - 43
     - medium
     - CI's 120 CPU minutes were not shown on a tree with both the held transfer load and the THD row. The run of commit 18fbd1d took 151.0 CPU minutes with the old load, and the held load's estimate of 48 CPU minutes left out the 26 short FFT runs of the THD row and its fault.
     - The whole ``.ci/run`` timed on a clean clone of main.
     - The clean-clone CI runs named in the closing note of this work, with their CPU minutes.
   * - 44
     - low
     - The transfer bench's 1 ns maximum step saves no time (6.29 s against 6.34 s at ss, 1.1 V, -40 C), and the old bench at 0.25 ns, the reference of the comparison, is 5.9e-4 in gain from its own 0.1 ns run (0.99457 against 0.99516). Against the 0.1 ns old bench the new one is 4.2e-4, 4.5 nA and 0.038 uA away, inside its tolerances, and at 0.1 ns it is 1.3e-4, 0.8 nA and 0.009 uA away.
     - None yet. The step stays at 1 ns because the committed model card was fitted to the bench with it; a step of 0.25 ns costs nothing and takes the bench closer to a converged reference, so it goes in with the next fit of the model.
     - The reviewer's four runs of the transfer bench at ss, 1.1 V, -40 C with the maximum step at 1 ns, 0.25 ns and 0.1 ns; not in CI.
   * - 45
     - low
     - The load subcircuit written into ``benches/fft_short.sp`` is never simulated. signoff drops the deck's copy and supplies ``si_memory_load`` from ``build/spice``, so the test that holds the copy equal to the cell guards text that does not run. The two are equal today.
     - None yet. The copy is still read by ``make sndr``, whose runner decks take the bench as written; it goes when the runner supplies the load as it does for the transfer bench.
     - ``tests/test_benches.py`` holds the copy equal to the cell's netlist without its drive, which is the netlist signoff supplies.
   * - 46
     - low
     - Figures left stale by the changes: ``signoff/pending`` quoted the old bench's gains (0.99457 to 1.00796, where the new bench gives 0.99474 to 1.00765), and the half-bias note's 0.97998 at ss, 1.3 V, 85 C is 0.97992 in the new bench, still under 0.98.
     - The pending rows take the figures of this work's clean-clone CI run. The half-bias note names the commit and bench of its figures, and older commands in the results stand as they were run.
     - ``signoff/pending``; ``tests/faults/half_bias.patch``.

The reviewer found no fault in the half-bias fault's catch on THD (the full bench gives -39.30 dBc at ss, 1.3 V, 85 C against the short bench's -39.35 dBc), in the noise bench's hold (``gdum`` and ``gout`` stay at 0.13 uV and 0.62 uV at tt, and its figures reproduce the results), in whether the held load can hide a fault of the cell under test (the outputs are read 0.2 ns before the old load's gate switch opened, and the cell under test keeps its own drive), in the direction of imports between the two packages, or in the floorplan's hand figures and region areas. The reviewer did not check the held load with mismatch samples or at other corners where the drive is short, the short FFT bench at ss, 1.1 V, 85 C, the noise bench away from tt, the floorplan's rule checks, or the extracted-netlist paths.

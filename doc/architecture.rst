Changes to the plan
===================

The three switches and the dummy of the memory cell are nfet_01v8_lvt devices in the substrate. Their gates swing between ground and a boosted level VH that the cell makes from its own ``vdd``. Gated at the rails, no switch conducts at the memory node at 1.1 V and -40 C. With 8 uA through an 8/0.35 nfet at ss and -40 C, a gate at 1.1 V gives 9.7 kOhm at a 0.45 V node and does not conduct at 0.75 V, while a gate at 1.52 V gives 0.30 kOhm and 2.1 kOhm (the plan, section Polarity and headroom). A boosted node carries only n+ diffusions, MIM plates and pfets whose n-well sits on that node, because all of these stay reverse-biased to the substrate at any positive voltage.

Switch timing
-------------

The timing of the boosted gates follows four rules, each taken from a probe that failed without it.

* Every switch opens on the falling edge of its own clock pin, with no delay in the turn-off path. In the single-gate booster probe the boosted gate stayed on for 1.9 ns to 4.2 ns after its pin fell, and the gate switch sampled the input after it had been steered away, which gave a gain of -0.18 at ss, 1.1 V, -40 C (the design review, row 31).
* The kick starts with the rising edge and the precharge ends before it, so that VH is reached early in the phase. In the same probe VH arrived 3.1 ns to 7.9 ns after the edge.
* The dummy gate is the exact complement of the gate switch's real boosted gate, and its level is fixed before the hold starts. A dummy on a booster of its own was kicked by 0.36 V to 0.42 V after the gate switch had opened, and the gain fell to 0.968 (the design review, row 32).
* The gate switch and the input switch close at the start of the non-overlap gap before the sample phase, and each still opens on its own pin's edge. With every switch open in the gap, the difference between the bias and the held current drives the cell node toward a rail, and the node sits near 0.96 V when the phase starts. Closing the two switches early took the input pin from 4.24 V to 0.71 V at ss, 1.1 V, -40 C with ideal drivers (the plan, section Clock booster).

Clock booster
-------------

The first choice is a capacitive boost. A node X, which never falls below ``vdd``, is precharged to exactly ``vdd`` through a long pfet whose n-well sits on X and whose gate is pulled to ground for the precharge and to X for the boost. A MIM capacitor from X to a bottom plate driven by a ``vdd`` inverter then kicks X to about vdd (1 + r), and an inverter powered from X drives the switch gate. Gates that switch together share a node and its delay logic, and the output switch has a node of its own. The node X1 of the input switch and the gate switch rests at ``vdd``, is precharged again over the output phase and is kicked at the start of the gap. A precharge confined to the 3 ns gap cannot refill the node, which in the first whole-cell booster probe sat 0.08 V to 0.22 V below ``vdd`` at the kick and 0.26 V to 0.48 V below it for 2.3 ns to 3.9 ns after each fall of the bottom plate, forward-biasing its precharge pfet into the well. The dummy has a small node of its own, charged from X1 while the gate switch is on and isolated when the dummy turns on.

The single-gate probe of this circuit, with a 5.25 um MIM square (r = 0.30 at tt), gave the figures below (the plan, section Clock booster).

.. list-table::
   :header-rows: 1

   * - Figure
     - Single-gate probe
   * - VH at ss, 1.1 V, -40 C
     - 1.468 V
   * - largest gate-to-terminal voltage at ss, 1.3 V, -40 C
     - 1.776 V
   * - MIM side that gives at least 1.45 V at 1.1 V and -40 C and stays under 1.8 V at every 1.3 V corner
     - 5.07 um to 5.45 um
   * - current from ``vdd`` at 20 MHz with its own delay chain, leakage included
     - 3.0 uA to 5.3 uA
   * - droop of VH over a 28.5 ns on-time
     - at most 0.5 mV
   * - start-up from power-on
     - 3 to 4 periods
   * - devices and area
     - 41 transistors and two MIM capacitors, about 65 um^2

A VH of about vdd (1 + r) cannot reach 1.6 V at 1.1 V and stay under 1.8 V at 1.3 V. With 2 um input switches, 1.6 V is about what the input pin needs at ss, 1.1 V, -40 C, because below it the switch cannot carry full scale in saturation. The level that the cell needs is therefore lowered rather than the boost raised. With the gate and input switches closed early, a 4/0.35 input switch needs at least 1.43 V at that corner (the plan, section Clock booster).

The second whole-cell booster probe, built to these rules, met the gain, settling and THD rows at all 13 corners (gain 0.982 to 0.992, settling error at most 0.12%, THD -59 dBc to -64 dBc at the four worst corners), and the input pin stayed below ``vdd`` + 0.1 V. It still misses the supply row and three of the booster's goals.

.. list-table::
   :header-rows: 1

   * - Row or goal
     - Second whole-cell booster probe
     - Next step
   * - supply
     - 43.5 uA at ff, 1.3 V, 85 C and 40.3 uA at ff, 1.1 V, 85 C, of which the booster drew 9.3 uA to 17.0 uA with about 3.4 uA of leakage at ff and 85 C
     - less leakage in off lvt logic and pfets, smaller capacitors, fewer logic stages
   * - gate voltage
     - 1.818 V at ss, 1.3 V, -40 C and 1.803 V at ss, 1.3 V, 85 C, on the output switch gate
     - an output switch boost about 3% lower, inside a window of 1.30 vdd to 1.385 vdd against a measured spread of 1.22 vdd to 1.34 vdd
   * - junctions
     - p+ more than 0.1 V over its well for 1.1 ns to 2.4 ns a period at every corner, in the dummy node's isolation pfet and the precharge pfet of X1
     - the isolation pfet turned off at the fall of ``phi1`` through a small level shifter, and a slower drop of X1
   * - dummy ripple
     - 13 mV to 86 mV at 85 C and at ss, 1.1 V, -40 C, with the dummy 95 mV to 230 mV below the gate switch's level
     - the dummy node isolated later, made larger or given less leakage

The reserve choice is one regulated boosted rail ``vpp`` shared by four level-shifting drivers and regulated against a replica of the switch need. In its probe the replica's trip point cleared the target at every corner by 41 mV to 200 mV at DC, and a dummy driver on its own isolated rail held 0.7 mV to 3.8 mV of ripple. It took 122 devices, 5.2 pF of MIM (about 2,570 um^2) and 9 uA to 16 uA, and it did not start within 20 periods at 9 of 13 corners, so it needs a much leaner design before it can compete (the plan, section Clock booster).

A bootstrap referred to the cell node was set aside, because the node is at 1.01 V at the start of a phase at ss, 1.3 V, -40 C and the gate would reach 2.05 V to 2.12 V. No simple diode limiter holds a rail inside the bounds. An nfet diode to ``vdd`` gave 1.66 V to 2.02 V at 1 uA and a pfet diode 1.22 V to 1.83 V.

The sizing study chooses between the two with the booster bench ``benches/booster.sp``, which starts from every node at 0 V, and draws the chosen one into the schematic. The booster stays on the pending list until that bench meets the goals below at all 13 corners.

Booster goals
-------------

VH and the booster are bounded at every corner, transients and power-on included, except for the gate voltage, whose bound the drive does not meet (below).

.. list-table::
   :header-rows: 1

   * - Goal
     - Bound
     - Reason
   * - VH, lower
     - the level at which the cell meets every row at that corner with its input pin inside the rails
     - below it the input switch cannot carry full scale, and settling, gain and the input pin fail (with 2 um input switches at ss, 1.1 V, -40 C, VH of 1.40 V drove the pin to 11.8 V with a gain of 0.929, and 1.50 V drove it to 4.2 V)
   * - gate voltage
     - at most 1.8 V between the gate of any device and any other terminal, well and substrate included
     - the rating of the 1.8 V devices. The models do not break down, so no row of the specification would show an overstress. Not met: the booster bench's ``gate_terminal_max`` is the highest node over ground, not the largest voltage across a device. The drive's two level shifters (``xspd`` and ``xsdum``, ``booster_shifter``) pull their inner node ``outb`` below ground on each switching edge while their well ``xd`` stands boosted, so their pfets see more than 1.8 V, ``xp2`` from gate to source and well and ``xp1`` from drain to source: in every period at the three 1.3 V, -40 C corners, and on return from a power-down. The drive therefore does not meet all its goals on the schematic
   * - junctions
     - no p+ diffusion more than 0.1 V above its n-well for longer than 1 ns in any period once ``vdd`` is in its range, and no forward bias above 0.5 V during the power-on ramp
     - a forward-biased well injects into the substrate and drains the boosted node, while the short Miller overshoots of ordinary logic (0.1 V to 0.14 V) and the ramp of a well on X do no harm
   * - dummy gate ripple and drift
     - at most 7 mV from the gate switch's real opening to the end of the hold (about 29 ns)
     - about 1.6 fF of dummy gate couples to about 285 fF on the memory gate, so 7 mV moves the held current by about 16 nA, the droop row's 0.2% of full scale
   * - start-up
     - VH inside its bounds within 20 clock periods of power-on
     - the first samples after power-on

The booster's current is not a goal of its own. The booster bench prints it and ``supply_ua`` counts it. Every pfet on X, on ``vpp`` or on a boosted gate is at least 0.5 um long, because a 0.35 um pfet with 0.48 V across it leaks 0.15 uA per um of width at ff and 85 C, against 0.05 uA at 0.5 um and 0.005 uA at 1 um (the plan, section Clock booster).

Pfet switches dropped
---------------------

An earlier form of the plan used pfet switches whose gates were discharged below ground. Rows 15 to 24 of the design review were found on that scheme and are kept there as history. No generator of the negative level was found within the rules. A discharge through a pfet stops about 0.3 V above ground, and the kick that follows took a 32/0.35 pfet switch only to -0.12 V, where it was at 90 kOhm at a 0.45 V node at ss and -40 C. A boosted driver of the discharge gate reached at best -0.30 V at ss, 1.1 V, -40 C and put 2.12 V across the discharge gate at ff, 1.3 V, 85 C (the design review, row 19). A positive node, by contrast, can be precharged exactly to ``vdd``.

For the same on-resistance of about 1 kOhm, an nfet 2/0.35 at 1.6 V releases 2.6 fC of channel charge and a pfet 32/0.35 at -0.42 V releases 14.6 fC, so injection and its mismatch are four to five times smaller with nfet switches (the plan, section Polarity and headroom). A lower memory node, which the cascodes need for headroom, also helps an nfet switch and starves a pfet switch.

Clock buffers inside the cell
-----------------------------

Every bottom plate, precharge gate and boosted inverter is driven by logic inside ``si_memory`` that runs from the cell's own ``vdd``, so that the booster's switching current and leakage are part of ``supply_ua``. The clock ports see only buffer inputs. The supply row is budgeted at ff, 1.3 V, 85 C, where leakage is largest, and every booster device and logic gate counts its leakage at that corner.

.. list-table::
   :header-rows: 1

   * - Part
     - Budget
   * - bias source
     - 20 uA
   * - reference
     - 2.5 uA
   * - cascode gate biases
     - about 4 uA
   * - booster of four boosted gates, switching and leakage
     - at most 10 uA
   * - total, against the 40 uA row
     - 36.5 uA

The second schematic probe drew 26.5 uA without a booster at that corner (the plan, section Schematic probes with nfet switches). The boosters probed so far exceed the 10 uA, as the tables above show. The switch gates alone set a floor of about 100 fC of gate charge a period (about 2 uA) for wider input switches, and no lvt pfet is placed in a boosted domain whose gate only reaches ``vdd``, because a gate at ``vdd`` leaves it partly on while its source is boosted.

Guard rings around cores
------------------------

Every primitive is drawn as a core without a ring. A ring is a wrapper, added when a primitive is signed off alone. ``clock_booster`` and ``si_memory`` are placed from ringless cores in shared wells inside one outer ring, so that the MIM capacitors of the memory gate and of the booster (metal 3 and above) lie over the devices. The area budget of the plan is 540 um^2 with the ring, against the 650 um^2 row, and the best whole-cell booster probe used 338 um^2 of MIM, which the cell cannot carry beside its devices (the plan, section Budgets at 20 uA bias and +/-8 uA full scale). The same probe used about 115 um^2 of boosted n-wells, so these wells must shrink or merge.

Cores carry no well taps of their own. A block that places cores in shared wells puts an n-tap in every n-well and keeps every nfet within 15 um of a p-tap along a path that does not cross a well, because the stand-alone sign-off of a wrapped core says nothing about the latch-up distances inside the block. The n-tap of a well that sits on a boosted node connects to that node.

Drawn blocks and their sign-off
-------------------------------

``clock_booster`` and ``si_memory`` are drawn by the channel generator rather than from the primitives' cores. It reads the block's schematic, flattened, and draws every transistor finger, in banks stacked one over another, one bank for each boosted n-well with the MIM capacitors of that node over it. Each bank has an nfet row over a p-tap strip, pfet rows in n-wells split by their bulk net with an n-tap strip each, and one channel of metal 1 tracks with metal 2 columns to every pin. ``si_memory`` is drawn the same way inside one p-tap ring. A change to the drive's or the cell's schematic is drawn again without new layout code as long as it keeps to what the generator takes: subcircuit instances of the kit's nfet_01v8_lvt and pfet_01v8_lvt and of square MIM capacitors, one substrate net, and in a hand-written netlist one finger a line. It refuses other devices, ``nf`` and, in a hand-written netlist, ``m`` above 1, while a block's ``m`` is drawn finger by finger. Its spacings come from the kit's Magic deck, but it does not check the latch-up distances itself, so a wide finger can break LU.2, which the sign-off DRC finds. In the drive every finger keeps its own island. In the memory cell the fingers of the memory, the bias mirror and the bias cascode abut on shared diffusion, but not in the primitives' common-centroid patterns. The drawn drive covers 731.9 um^2 against the plan's 80 um^2 of devices, and the drawn memory cell 2885.5 um^2 against the 650 um^2 row, its width set by the drive's banks.

While a drawn block misses its rows or goals on its extracted netlist, ``signoff/si_memory.toml`` keeps it without a layout, so that its rows and goals are held on the schematic there (``-D wiring=planned`` adds the wiring that the floorplan plans for it, see Floorplan), and ``signoff/sweep.toml`` lists its drawn layout, so that every CI run judges it in DRC, LVS with sizes and extraction. A rule of the kit that a drawn block breaks therefore still fails CI. Its figures on the extracted netlist come from project runs (``make booster-drawn`` for the drive, ``make memory-drawn`` for the memory cell) and stand in ``signoff/pending``. The offset row's 390 transfer runs already take most of CI's time on the schematic, and their time on the extracted netlist was not measured. A block moves into ``signoff/si_memory.toml`` with its layout once its extracted netlist meets its rows.

Library packages
----------------

The plan keeps the hand analysis, the batch runs, the ratio sweep and the optimiser in one package. They are split in two, because the sizing study and the characterisation of a sized cell are used apart and changed apart. ``alkmirrorkit.characterisation`` runs benches and reads their figures: the batch runner and the cell's bench decks, the worst corner of a row, signoff's output files, the FFT, noise and droop studies, the mismatch run, the behavioural model, the drawn cell's extracted netlist and the runner's cross-check with signoff. ``alkmirrorkit.sizing`` holds the study that chooses the sizes: the hand analysis and its second simulations, the lowest switch level, the drive's hand figures, the ratio sweep and the optimiser. Sizing imports characterisation and never the reverse. The datasheet, which reads both, is ``alkmirrorkit.datasheet``. The stored noise against kT/C is a check of the hand analysis, so it moved from ``make stretch``'s report to ``build/sizing/noise.md``, which the same target writes.

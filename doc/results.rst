Results
=======

mirror_10to7
------------

The figures below come from ``signoff run signoff/si_memory.toml`` on commit 7245eb2 (the same figures as on commit 43115c3), on the netlist that Magic extracted from the layout (capacitance only, no wire resistance). The run ended ``SIGNOFF OPEN``, with every memory-cell row still on the pending list.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - ``mirror.ratio`` at tt, 1.2 V, 27 C, 10 uA in, output held at the input voltage
     - 0.7
     - 0.693 to 0.707
   * - input node voltage at 10 uA
     - 0.480 V
     -
   * - cell area including the ring
     - 204.2 um^2
     -
   * - extracted wiring capacitance
     - 29.8 fF
     -
   * - DRC (KLayout deck and Magic's full rules), LVS with sizes
     - clean
     -

The ratio equals the planned gate widths (14 output fingers over 20 reference fingers of 2 um, 28 um over 40 um) to the printed precision. The extracted devices carry no shallow-trench stress parameters, so the ratio shows no edge effect of the row.

Planted faults
--------------

One planted fault, the finger-drop patch, leaves out one finger of the middle output unit of ``mirror_10to7``. It is listed twice in ``signoff/si_memory.toml`` and caught twice: by the ratio row (0.65, 26 um of output gate over 40 um) and by LVS (output device 26 um wide in the layout against 28 um in the schematic). A second patch drops a finger of the first output unit instead. That moves the drawn centroid of the output device 0.51 of a unit pitch from the reference device's, and ``make gds`` refuses the description, as ``check`` does. Both results are from the run named above.

Primitives
----------

``signoff run signoff/si_memory.toml`` on commit 26f03ba signed off every primitive drawn so far alone in its ring: clean in DRC (KLayout deck and Magic's full rules), LVS with sizes and extraction. No bench measures the cells other than ``mirror_10to7`` yet. The figures of ``nfet_unit``, ``pfet_unit`` and ``mirror_1to4`` were the same on commit 7cc6fc7.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area including the rings
     - Extracted wiring capacitance
   * - ``nfet_unit`` (four 2/0.5 um fingers, ptap ring)
     - 27.9 um^2
     - 2.5 fF
   * - ``pfet_unit`` (four 2/0.5 um fingers, ntap ring)
     - 29.7 um^2
     - 7.1 fF
   * - ``mirror_1to4`` (1:4 pfet, 2/1 um cascode row, double ring)
     - 201.0 um^2
     - 54.1 fF
   * - ``pair_matched`` (``ABBA``, units of two 2/0.5 um fingers)
     - 48.8 um^2
     - 6.6 fF
   * - ``array_centroid`` (``ABBA`` over ``BAAB``)
     - 106.0 um^2
     - 19.7 fF
   * - ``switch_dummy`` (0.84/0.35 um switch, 0.48/0.35 um dummy)
     - 25.7 um^2
     - 1.6 fF

``mirror_10to7`` kept its figures in the same run (0.7, 204.2 um^2, 29.8 fF). In the LVS of ``switch_dummy`` the charge dummy, whose drain and source are both on the held node, is kept and compared, while the row-end dummies, with every terminal on the supply, are dropped.

MIM capacitor
-------------

``cap_mim`` is a 2 by 2 array of 8.5 um units, each the size of the memory cell's hold capacitor. Two by two rather than one unit puts the shared metal 3 bottom sheet and the metal 4 straps between top plates in front of DRC and LVS, which a single unit would not. ``signoff run signoff/si_memory.toml --only drc,lvs,pex`` on commit 33c734d found it clean in DRC (KLayout deck and Magic's full rules), matched in LVS with sizes (four 8.5 by 8.5 um units against ``m=4``) and extracted it. The run ended ``SIGNOFF PARTIAL``, as every run with ``--only`` does.

The hand value takes the kit's MIM densities at tt from ``res_typical__cap_typical__lin.spice`` (2.0 fF/um^2 of area, 0.19 fF/um of perimeter) through ``booster.mim``. The extracted figures come from ``signoff extract signoff/si_memory.toml cap_mim`` on the same commit, whose netlist is kept as ``tests/fixtures/cap_mim.extracted.spice``. Its four devices are valued with the same densities.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - hand, four units of 8.5 by 8.5 um
     - 603.8 fF
   * - extracted devices
     - 603.8 fF
   * - extracted wiring from top to bottom
     - 28.8 fF
   * - extracted top to bottom in all
     - 632.6 fF, 4.8% over the hand value
   * - extracted wiring from bottom and from top to the substrate
     - 7.3 fF and 2.5 fF
   * - cell area
     - 344.1 um^2

The wiring between the plates is where the two nets face each other outside the capm, at the edges of the metal 4 plates and under the straps. ``tests/test_cap_extraction.py`` reads the fixture and holds the extracted total within 10% of the hand value. The capacitor has not been simulated, and it is not yet placed in a block.

Clock booster layout
--------------------

``clock_booster`` is drawn from its hand-written netlist by ``alkmirrorkit/primitives/channel.py``. Each of the 58 transistors is one finger on its own diffusion island. The 28 nfets form one row over a p-tap strip on ``vss``, and the 30 pfets form one row of n-wells under their n-tap strips. Three wells on ``vdd`` hold the logic pfets, and the wells on ``x1``, ``xd`` and ``x2`` each hold the pfets whose bulk is that node, tied to it by its own strip. Between the rows runs a channel of 13 metal 1 tracks, and every pin reaches its track on a metal 2 column. The six MIM capacitors are drawn from the unit plan of ``cap.py`` in three pairs, one a boosted node, over the pfets and the channel. The top plates of a pair are strapped on metal 4 and dropped to their node's n-tap strip, a kick plate's bottom lands on its net's track, and a reservoir's bottom drops to the p-tap strip.

``signoff run signoff/si_memory.toml --only drc,lvs,pex`` on commit bccc6f2 found the cell clean in DRC (KLayout deck and Magic's full rules), matched 64 devices and 9 ports in LVS with sizes, and extracted 208.4 fF of wiring. The run ended ``SIGNOFF PARTIAL``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - cell area, 50.34 by 14.45 um
     - 727.4 um^2, against the plan's 80 um^2 for the booster's devices
   * - drawn diffusion
     - 62.5 um^2
   * - n-wells on ``x1``, ``xd`` and ``x2``
     - 23.5, 41.3 and 15.3 um^2
   * - MIM plates, all over the rows
     - 238.0 um^2

The cell is set by the six capacitors in a single row and by the channel, not by the devices. It is about nine times the plan's line, so the drive has to be packed more densely, or its capacitors spread over the memory cell, before ``si_memory`` can meet its 540 um^2.

The table compares each boosted node's and switch gate's capacitance in the schematic with the wiring capacitance that Magic extracted on it. The schematic's values are the tt figures of ``alkmirrorkit/sizing/booster.py``. They give the MIM pair for a node, and for a gate the switch that the bench hangs on it with the booster's own gates on that pin. The wiring is the sum of the capacitors on each net in ``build/extracted/clock_booster.spice`` from ``signoff extract signoff/si_memory.toml clock_booster`` on the same commit. The extracted MIM devices have the schematic's sizes.

.. list-table::
   :header-rows: 1

   * - Node
     - Schematic, gate and MIM
     - Extracted wiring
   * - ``x1``
     - 177.4 fF (74.1 fF kick, 103.3 fF reservoir)
     - 14.8 fF, 9.2 fF of it to ``vss`` and 3.3 fF to ``k1``
   * - ``xd``
     - 196.5 fF (62.4 fF kick, 134.1 fF reservoir)
     - 19.4 fF, 12.7 fF of it to ``vss``
   * - ``x2``
     - 130.4 fF (53.8 fF kick, 76.6 fF reservoir)
     - 10.9 fF, 6.8 fF of it to ``vss``
   * - ``gin``
     - 14.9 fF
     - 6.0 fF
   * - ``gsw``
     - 8.5 fF
     - 5.7 fF, 1.7 fF of it to ``swb``
   * - ``gdum``
     - 7.4 fF
     - 5.3 fF, 1.2 fF of it to ``xsdum_outb``
   * - ``gout``
     - 22.9 fF
     - 7.6 fF, 1.8 fF of it to ``xk2_mid``

``signoff sim signoff/si_memory.toml booster --corner tt,ss_1v3_m40,ff_1v3_85`` ran the booster bench on the extracted netlist, and the same command with ``--schematic`` on the schematic, both on commit 3964a9a, whose layout is the one judged above.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, extracted
     - tt, schematic
     - ss, 1.3 V, -40 C, extracted
     - ss, 1.3 V, -40 C, schematic
     - ff, 1.3 V, 85 C, extracted
     - ff, 1.3 V, 85 C, schematic
   * - ``vh_ratio_min``
     - 1.211
     - 1.262
     - 1.233
     - 1.284
     - 1.182
     - 1.227
   * - ``gate_terminal_max`` (V, at most 1.8)
     - 1.559
     - 1.614
     - 1.711
     - 1.772
     - 1.630
     - 1.683
   * - ``forward_ns`` (at most 1.0)
     - 1.478
     - 0.592
     - 1.335
     - 0.307
     - 1.570
     - 0.877
   * - ``forward_ramp`` (V, at most 0.5)
     - 0.314
     - 0.271
     - 0.507
     - 0.480
     - 0.176
     - 0.162
   * - ``ripple_mv`` (at most 7)
     - 67.0
     - 0.2
     - 79.5
     - 0.2
     - 29.1
     - 4.5
   * - ``current_ua``
     - 17.03
     - 9.77
     - 18.03
     - 10.25
     - 21.71
     - 13.59
   * - ``startup_periods`` (at most 20)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

On the extracted netlist the drive meets the overstress and start-up bounds at these three corners, and misses the ripple, the p+ forward time, and at ss, 1.3 V, -40 C the forward ramp. The wiring lowers the switch levels by 49 mV to 67 mV and the dummy's by 127 mV to 142 mV. It also slows the gate switch's edges. The wiring on ``gsw`` nearly doubles its load, and 1.7 fF of it couples ``gsw`` to its own driver's input ``swb``. At tt ``gsw`` had reached 0.90 V 2.5 ns into its rise, where the schematic had reached 1.53 V, and it was still at 0.42 V 2.5 ns into its fall, where the schematic was at 0 V. The dummy rises with the gate switch's fall, so it is still settling when the ripple window opens 1 ns after that edge, and the row measures the tail of that rise. The other ten corners were not simulated on the extracted netlist, and the layout has not been placed in ``si_memory`` or simulated in the transfer, settle or fft benches.

Generator sweep
---------------

``signoff run signoff/sweep.toml`` on commit 26f03ba judged 52 cells: 48 written by ``tests/cases/sweep/generate.py`` (seed 130) and four written by hand with a single-contact output rail. The first 24 generated cells are nfet mirrors of two and three devices (ratios up to 8, one to four fingers, W from 0.42 um to 4 um, L from 0.35 um to 2 um). The next 12 are pfet mirrors in ntap and double rings, cascoded mirrors of both polarities with a gate pin of their own and self-biased, and unit devices in every ring type. The last 12 are pairs, arrays of two and three rows, switches with their charge dummies of both polarities, and automatic patterns for a mirror, a cascoded mirror, a three-device mirror and a pair. All 52 are clean in DRC, LVS with sizes and extraction, the ring checker passes on each, and the run ended ``SIGNOFF PASS``. The sweep's one binding row measures ``sweep_06`` (8:3), whose ratio stayed within 1% of 0.375 at tt, ss and ff. The first 28 cells were also clean on commit 7245eb2, and the first 40 on commit 7cc6fc7. The same 24 generated nfet mirrors on the drawer of commit dac59c5 had 8 refused at build (fingers too narrow for their rails) and one failing the metal 1 minimum area.

Generation time
---------------

``make bench`` on commit 7cc6fc7, on an 8-core machine with other runs going on, took 1.4 s in all to draw the 44 layouts (median of five runs each, 6 ms to 107 ms a cell) and under 1 ms for the 44 netlists. The GDS files hold 46,038 shapes in all, ``mirror_10to7`` 1,034 and ``mirror_1to4`` 1,029.

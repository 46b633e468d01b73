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

Generator sweep
---------------

``signoff run signoff/sweep.toml`` on commit 26f03ba judged 52 cells: 48 written by ``tests/cases/sweep/generate.py`` (seed 130) and four written by hand with a single-contact output rail. The first 24 generated cells are nfet mirrors of two and three devices (ratios up to 8, one to four fingers, W from 0.42 um to 4 um, L from 0.35 um to 2 um). The next 12 are pfet mirrors in ntap and double rings, cascoded mirrors of both polarities with a gate pin of their own and self-biased, and unit devices in every ring type. The last 12 are pairs, arrays of two and three rows, switches with their charge dummies of both polarities, and automatic patterns for a mirror, a cascoded mirror, a three-device mirror and a pair. All 52 are clean in DRC, LVS with sizes and extraction, the ring checker passes on each, and the run ended ``SIGNOFF PASS``. The sweep's one binding row measures ``sweep_06`` (8:3), whose ratio stayed within 1% of 0.375 at tt, ss and ff. The first 28 cells were also clean on commit 7245eb2, and the first 40 on commit 7cc6fc7. The same 24 generated nfet mirrors on the drawer of commit dac59c5 had 8 refused at build (fingers too narrow for their rails) and one failing the metal 1 minimum area.

Generation time
---------------

``make bench`` on commit 7cc6fc7, on an 8-core machine with other runs going on, took 1.4 s in all to draw the 44 layouts (median of five runs each, 6 ms to 107 ms a cell) and under 1 ms for the 44 netlists. The GDS files hold 46,038 shapes in all, ``mirror_10to7`` 1,034 and ``mirror_1to4`` 1,029.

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

Generator sweep
---------------

``signoff run signoff/sweep.toml`` on commit 7245eb2 judged 28 mirrors: 24 written by ``tests/cases/sweep/generate.py`` (seed 130; two and three devices, ratios up to 8, one to four fingers, W from 0.42 um to 4 um, L from 0.35 um to 2 um) and four written by hand with a single-contact output rail. All 28 are clean in DRC (KLayout deck and Magic's full rules), LVS with sizes and extraction, and the run ended ``SIGNOFF PASS``. The sweep's one binding row measures ``sweep_06`` (8:3), whose ratio stayed within 1% of 0.375 at tt, ss and ff. The same sweep on the drawer of commit dac59c5 had 8 of the 24 generated cells refused at build (fingers too narrow for their rails) and one failing the metal 1 minimum area.

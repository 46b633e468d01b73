Results
=======

mirror_10to7
------------

The figures below come from ``signoff run signoff/si_memory.toml`` on commit 43115c3, on the netlist that Magic extracted from the layout (capacitance only, no wire resistance). The run ended ``SIGNOFF OPEN``, with every memory-cell row still on the pending list.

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

The ratio matches the drawn gate widths of the layout (28 um of output gate over 40 um of reference gate, counted by the KLayout extraction in the test suite) to the printed precision. The extracted devices carry no shallow-trench stress parameters, so the ratio shows no edge effect of the row. The two planted faults, each dropping one output finger, were caught by the ratio row (0.65, 26 um of output gate over 40 um) and by LVS (output device 26 um wide in the layout against 28 um in the schematic).

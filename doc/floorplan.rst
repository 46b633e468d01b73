Floorplan
=========

The memory cell is planned before any device is drawn. ``alkmirrorkit/blocks/floorplan.py`` sizes each part's core from the rows that the layout generator plans for it, places the cores in three regions inside one p-tap ring, routes each net between the cores on planned tracks, and tiles the MIM capacitors over the cell under the kit's capm rules. ``make floorplan`` writes the regions, the area that each lever gives and a plot to ``build/floorplan/``. ``make planned`` turns the plan into capacitors (``alkmirrorkit/blocks/wiring.py``) and writes the schematics of ``si_memory`` and ``clock_booster`` with them, and ``signoff/si_memory.toml`` simulates those two netlists in every memory-cell bench and in the booster bench.

Regions
-------

The memory region holds the memory and its cascode as one two-row core, the gate switch with its dummy, the input and output switches, the ncg diode and tail, and the nfet of the pcg branch. The gate switch stands turned beside the memory, so that the point between its dummy and its switch, where both of its held regions meet, lies level with the memory's gate strap. The bias region is one n-well with the bias mirror row, the bias cascode row and the pcg diode, and its n-tap strip along the top. The drive region holds the clock booster as its netlist estimates it (below). Memory and drive lie side by side under the bias region, and every region is a rectangle as wide or as tall as its band. Each core is the size that ``mirror.planned`` gives its rows, as ``optimise.planned_area`` counts them, with the metal 2 columns that join the rows of a two-row core. The cores of a region are packed bottom left, the largest first, in either orientation.

The drive is estimated from the netlist that the cell's booster part names, so a new drive is planned from its own devices. Fingers of one instance that share a source or drain net stand on one piece of diffusion, and a device wider than 2 um (pfet) or 1 um (nfet) is folded into fingers. Each instance is a column with its pfets over its nfets, and the columns fill pairs of rows no wider than the region. A pair is as tall as its two rows with the gate contacts between them, or as its nets' metal 2 tracks need at 0.28 um pitch, whichever is more. Each boosted node has an n-well of its own with its pfets and its n-tap, 1.27 um (nwell.2a) from every other well. The plan keeps the drive width that gives the least cell area.

``make floorplan`` on commit 57d9079 gave these regions for the present sizes.

.. list-table::
   :header-rows: 1

   * - Region
     - Rectangle
     - Area
     - Cores inside
   * - memory
     - 20.81 by 12.96 um
     - 269.7 um^2
     - 203.8 um^2
   * - bias
     - 54.37 by 6.04 um
     - 328.4 um^2
     - 180.0 um^2
   * - drive
     - 33.04 by 12.96 um
     - 428.2 um^2
     - 325.5 um^2 (one pair of logic rows and three boosted wells)
   * - ring and space between regions
     -
     - 137.4 um^2
     -
   * - cell
     - 55.73 by 20.88 um
     - 1163.6 um^2
     -

The plan is 1163.6 um^2 against the 650 um^2 area row. The bias mirror's row of 40 fingers is 54.01 um long and sets the cell's width, and the drive's 58 transistors (64.78 um of gate width) plan to 325.5 um^2 of rows, twice the drive's 160 um^2 budget. The cores alone come to 709 um^2.

.. figure:: floorplan.png

   Written by ``make floorplan`` on commit 57d9079. The hatched squares are the MIM plates, with their top and bottom nets.

Rules of the plan
-----------------

``floorplan.check`` refuses a plan that breaks any of these rules, and ``make floorplan`` and ``make planned`` run it.

* Every shape of ``ng`` lies inside the memory region, and its route is at most 15 um long. The present route is 6.04 um: 4.69 um of metal 2 from the memory's last gate to the gate switch's held node, and the hold plate's metal 4 arm, capm.11 (1.34 um) plus half a wire past its plate, to the via stack onto that route.
* No shape of a net of the drive crosses the memory region, except the four switch gates. The drive's plates lie right of the memory region.
* Only ``vss`` runs beside ``ng``: no clock or boosted net faces a long side of ``ng`` within magic's side halo (8 um) on any layer without metal at ``vss`` between. Metal 2 shields run on both sides of ``ng``'s metal 2, a spacing past each of its ends, and a metal 4 guard at ``vss`` surrounds the hold plate and its arm 1 um away.
* ``gsw`` and ``gdum`` inside the memory region are each other's mirror image about the line of ``ng``. They leave the turned gate switch from its two gates, one each side of the held node, on metal 2.
* Two plates on one ``vss`` sheet keep capm.2a (0.84 um) apart, and a plate keeps capm.11 (1.34 um) from the metal 3 sheet of any other bottom net, whose sheet runs capm.3 (0.14 um) around its plate and on past its left edge as a landing. Every plate keeps 0.6 um more than this, room for a metal 4 arm between plates.
* No two nets overlap on metal 2, 3 or 4. Metal 1 carries only the straight stubs from pins to trunks, which the estimate counts by length but which are not placed wires.

Levers
------

Each lever below is the present description with one change, planned again by ``make floorplan`` on commit 57d9079. None of them is in ``cells/si_memory.yaml``.

.. list-table::
   :header-rows: 1

   * - Lever
     - Cell
     - Against the present sizes
   * - present sizes
     - 1163.6 um^2
     -
   * - bias mirror in units of one 1.87 um finger (20 fingers, the widest that the centroid rule accepts for 2:16:2)
     - 1081.7 um^2
     - -82.0 um^2
   * - bias cascode in 8 fingers of 3.95 um
     - 1273.7 um^2
     - +110.1 um^2
   * - no row-end dummies on the parts that match nothing (input and output switches, pcg and ncg branches, bias cascode)
     - 1140.8 um^2
     - -22.8 um^2
   * - bias mirror and dummies together
     - 938.5 um^2
     - -225.1 um^2
   * - bias mirror, cascode and dummies together
     - 1013.0 um^2
     - -150.6 um^2

The bias mirror in one-finger units shortens its row from 54.01 um to 31.53 um and its planned rows from 99.65 um^2 to 87.65 um^2, with the same W/L per device. The bias cascode in 8 fingers is shorter but 4.86 um tall, and the packing of the bias region loses more than the row saves. The dummies change no electrical figure, because every terminal of a row-end dummy is on the supply, but the layout loses the edge shielding of those rows. No lever brings the cell under 650 um^2 while the drive plans to 325.5 um^2. The optimiser with the floorplan's area in place of its planned rows, and a drive with fewer devices, were not run.

The bias mirror in one-finger units was simulated without any wiring. ``signoff sim signoff/si_memory.toml transfer --schematic --corner C -j 1`` and the same for the settle bench ran on commit f9c9a32 at tt, ss, 1.1 V, -40 C and ff, 1.3 V, 85 C, and again on the same commit with the schematic written from a description whose bias mirror had ``w: 1.87`` and ``fingers: 1`` (a copy of the configuration pointing at that netlist, not kept). The transfer runs include the offset row's 30 mismatch samples. Each cell below gives two fingers of 0.935 um against one finger of 1.87 um.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss, 1.1 V, -40 C
     - ff, 1.3 V, 85 C
   * - gain
     - 1.00298 / 1.00294
     - 0.99457 / 0.99446
     - 1.00622 / 1.00628
   * - offset without mismatch (nA)
     - -163.9 / -163.4
     - -81.7 / -82.4
     - -242.5 / -240.1
   * - offset sigma, 30 samples (nA)
     - 37.65 / 36.16
     - 29.19 / 28.79
     - 44.43 / 41.41
   * - supply current (uA)
     - 33.941 / 33.881
     - 29.502 / 29.533
     - 39.375 / 39.148
   * - input pin in the transfer bench (V)
     - 0.248 to 0.624 / 0.248 to 0.624
     - 0.351 to 0.729 / 0.351 to 0.729
     - 0.176 to 0.524 / 0.175 to 0.523
   * - settling error (%)
     - 0.1145 / 0.1186
     - 0.0650 / 0.0644
     - 0.1855 / 0.1879

The gain moves by at most 0.0001 and the offset without mismatch by at most 2.4 nA. The offset sigma falls by 0.4 to 3.0 nA, inside the 13 % that a sigma of 30 samples spreads. The junction perimeter that the schematic gives each finger (``pd``) halves with the finger count, and the supply current and settling move by at most 0.23 uA and 0.004 %. The description was not changed, because the drawn memory cell in the sweep's sign-off run, the half-bias fault's patch and the channel generator's tests all follow the bias mirror's fingers, and none of them was run with the change.

Planned wiring
--------------

``alkmirrorkit/capacitance.py`` reads the kit's wiring capacitance from the extract section of the Magic technology file, in the nominal variant that the sign-off extraction uses: each metal's area capacitance to the substrate (aF/um^2), its perimeter capacitance (aF/um), its sidewall capacitance with magic's offset, the overlap and side overlap between metals, and the side halo. A missing or garbled value is refused with the file and line. ``alkmirrorkit/blocks/wiring.py`` then treats each planned shape as magic would extract it.

* Each wire has its area and its perimeter to the substrate. Where a neighbour faces an edge at spacing s, magic's share 1 - (2/pi) atan(0.02 C_area s) of that edge's fringe goes to the neighbour instead.
* Two facing edges of different nets on one layer couple by C_sidewall L / (s + offset), each stretch of an edge only to its nearest neighbour.
* Two shapes of different nets on different layers couple by their common area times the overlap value, unless a shape on a layer between covers it.
* A MIM's bottom plate whose net is not ``vss`` has its sheet's area over device rows at the metal 3 to metal 1 overlap, the rest at the metal 3 area value, and its perimeter at the metal 3 perimeter value. The kit's MIM model leaves this out. A top plate lies over its own capacitor and adds nothing to the ground.

Each capacitor goes into the subcircuit that holds both of its nets, at the home of the more deeply held one. A net inside a subcircuit used twice, such as ``xsdum/outb`` in the booster's shifters, is reached through a copy of that subcircuit with the net brought out as a port. The capacitors whose shapes all lie in the drive go inside the drive, in ``si_memory``'s drive and in ``clock_booster`` alone, and the rest inside ``si_memory``. Neither netlist changes a device.

``make planned`` on commit 57d9079 planned 375 capacitors, 78.7 fF of them inside the drive and 30.1 fF in the rest of the cell, against the 187 fF that Magic extracted from the channel generator's drawing of the drive alone (Results, The drawn drive in the schematic cell). The table gives each net of the cell and the drive's boosted and kick nodes. The whole table is in ``build/planned/wiring.md``.

.. list-table::
   :header-rows: 1

   * - Net
     - Planned route
     - Wiring in all
     - Of it to ``vss``
   * - ``ng``
     - 6.04 um
     - 2.66 fF
     - 2.66 fF
   * - ``nd``
     - 56.94 um
     - 6.41 fF
     - 2.96 fF
   * - ``ncg``
     - 65.69 um
     - 8.08 fF
     - 2.42 fF
   * - ``pcg``
     - 35.22 um
     - 3.96 fF
     - 1.33 fF
   * - ``ns``
     - 6.11 um
     - 0.55 fF
     - 0.38 fF
   * - ``xo``
     - 52.11 um
     - 6.54 fF
     - 1.55 fF
   * - ``ibias``
     - 53.99 um
     - 6.49 fF
     - 1.35 fF
   * - ``iin``, ``iout``
     - 23.64 um, 27.65 um
     - 3.33 fF, 3.01 fF
     - 0.66 fF, 1.25 fF
   * - ``gin``
     - 33.13 um
     - 4.18 fF
     - 1.43 fF
   * - ``gsw``
     - 28.88 um
     - 4.79 fF, 2.08 fF of it to ``gdum``
     - 0.56 fF
   * - ``gdum``
     - 39.77 um
     - 6.14 fF, 1.64 fF of it to ``phi1``
     - 0.89 fF
   * - ``gout``
     - 52.74 um
     - 9.49 fF
     - 1.30 fF
   * - ``x1``, ``xd``, ``x2``
     - 30.17 um, 28.72 um, 30.69 um
     - 5.27 fF, 4.40 fF, 5.72 fF
     - 1.33 fF, 1.69 fF, 1.06 fF
   * - ``k1``, ``kd``, ``k2``
     - 27.58 um, 35.52 um, 37.19 um
     - 7.26 fF, 7.82 fF, 6.92 fF
     - 2.56 fF, 2.43 fF, 3.09 fF, with bottom plates of 1.76 fF, 1.52 fF and 1.08 fF

Onto ``ng`` the plan puts 2.66 fF, all of it to ``vss``: 0.65 fF to the metal 2 shields, 1.84 fF from the hold plate and its arm to the metal 4 guard, 0.03 fF under the hold capacitor's own sheet, and 0.14 fF to the substrate. The only other net is ``nd``, 0.003 fF where its stub from the gate switch's drain crosses under the end of ``ng``'s metal 2. ``gsw`` and ``gdum`` put nothing on ``ng``, because the shields and the switch core lie between them, so their couplings are equal at zero.

Comparison with a hand calculation
----------------------------------

``tests/test_wiring.py`` holds the estimate to a hand calculation at two points. For two metal 1 wires 10 um long and 0.14 um wide, 0.5 um apart, the coupling is 44 x 10 / (0.5 + 0.25) = 586.67 aF, and each wire's ground is 36.09 aF of area and 822.76 aF of perimeter less 0.839 of the facing edge's 405.70 aF, 518.32 aF. The same two wires drawn in Magic 8.3.629 and extracted with the kit's ``sky130A.magicrc`` in style ``ngspice()``, by hand and outside the repository, gave 0.58667 fF and 0.51831 fF. For ``ng``'s metal 2 run in the plan, 4.69 um between the two shields 0.42 um away, the coupling is 2 x 50 x 4.69 / (0.42 + 0.3) = 651.4 aF, and the estimate gives 651.4 aF. Both comparisons hold within 0.1 %.

Benches with the planned wiring
-------------------------------

The transfer, settle and booster benches ran through ``signoff sim signoff/si_memory.toml BENCH --schematic --corner C -j 1``, without the wiring on commit f9c9a32, whose configuration simulates the plain schematics, and with it on commit 57d9079 after ``make planned``, where the configuration simulated the planned netlists (now ``-D wiring=planned``). The transfer runs include the offset row's 30 mismatch samples. Each cell gives the figure without and then with the planned wiring.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss, 1.1 V, -40 C
     - ff, 1.3 V, 85 C
   * - gain
     - 1.00298 / 0.98890
     - 0.99457 / 0.91750
     - 1.00622 / 0.99608
   * - offset without mismatch (nA)
     - -163.9 / -56.9
     - -81.7 / -108.1
     - -242.5 / -78.9
   * - offset sigma, 30 samples (nA)
     - 37.65 / 32.17
     - 29.19 / 151.79
     - 44.43 / 36.53
   * - supply current (uA)
     - 33.941 / 37.279
     - 29.502 / 32.326
     - 39.375 / 43.106
   * - input pin in the transfer bench (V)
     - 0.248 to 0.624 / 0.292 to 0.641
     - 0.351 to 0.729 / 0.389 to 0.759
     - 0.176 to 0.524 / 0.221 to 0.536
   * - settling error (%)
     - 0.1145 / 0.1323
     - 0.0650 / 0.7305
     - 0.1855 / 0.1980

.. list-table::
   :header-rows: 1

   * - Booster bench figure
     - tt
     - ss, 1.1 V, -40 C
     - ff, 1.3 V, 85 C
   * - lowest switch level vh_min (V)
     - 1.5063 / 1.4306
     - 1.4162 / 1.3443
     - 1.5856 / 1.5076
   * - highest node over ground (V)
     - 1.6064 / 1.5384
     - 1.5052 / 1.4540
     - 1.6738 / 1.6027
   * - p+ over its well, longest a period (ns)
     - 0.634 / 1.339
     - 0.069 / 1.615
     - 0.878 / 1.331
   * - forward voltage in the ramp (V)
     - 0.2711 / 0.2907
     - 0.4730 / 0.4892
     - 0.1617 / 0.1935
   * - dummy ripple (mV)
     - 0.188 / 83.937
     - 0.670 / 242.800
     - 4.491 / 36.918
   * - drive current (uA)
     - 9.688 / 12.930
     - 8.163 / 11.006
     - 13.496 / 17.116

With its planned wiring the drive misses its goals. A p+ diffusion stays more than 0.1 V over its n-well for 1.33 ns to 1.62 ns a period against the 1 ns goal, the dummy's gate ripples by 37 mV to 243 mV against 7 mV, and at ss, 1.1 V, -40 C the lowest switch level falls to 1.344 V against the 1.401 V that this corner needs. Below that level the input switch cannot carry full scale, and the input pin reaches 1.72 V in the settle bench, the gain falls to 0.9175, the settling error rises to 0.73 % and the offset sigma to 151.8 nA. The drive draws 2.8 uA to 3.6 uA more at these three corners, and the cell 32.33 uA to 43.11 uA in all, over the 40 uA row at ff, 1.3 V, 85 C. The plan puts 2.08 fF from ``gsw`` and 1.64 fF from ``phi1`` onto ``gdum``, where their tracks run side by side in the drive, and it shields ``gdum`` nowhere. Which of its couplings sets the ripple was not simulated.

The same benches at the other ten corners, with ``--samples 0`` on commit 57d9079, gave the following over all 13 corners with the planned wiring.

.. list-table::
   :header-rows: 1

   * - Row or goal
     - With the planned wiring, 13 corners
     - Limit
   * - gain
     - 0.9175 (ss, 1.1 V, -40 C) to 0.99608; outside the row at ss, 1.1 V, -40 C and at ss, 1.1 V, 85 C (0.97129)
     - 0.98 to 1.02
   * - supply current
     - at most 43.106 uA (ff, 1.3 V, 85 C); over the row there and at tt, 1.3 V, 85 C (40.471 uA)
     - 40 uA
   * - settling error
     - at most 0.730 % (ss, 1.1 V, -40 C); every other corner at most 0.187 %
     - 0.5 %
   * - lowest switch level against each corner's need
     - short only at ss, 1.1 V, -40 C (1.344 V against 1.401 V); 0.005 V over it at tt, 1.1 V, -40 C
     - each corner's own
   * - p+ over its well, longest a period
     - 1.003 ns to 1.615 ns, over the goal at all 13 corners
     - 1 ns
   * - dummy ripple
     - 20.3 mV to 329.0 mV, over the goal at all 13 corners
     - 7 mV
   * - forward voltage in the ramp
     - at most 0.5014 V (ss, 1.3 V, -40 C), over the goal there alone
     - 0.5 V
   * - highest node over ground, start-up
     - at most 1.698 V, 0 periods
     - 1.8 V, 20 periods

A sign-off run with the planned wiring (``signoff run signoff/si_memory.toml -D wiring=planned``) would therefore fail the booster goals, which ``signoff/pending`` does not list. The sign-off run of CI keeps the plain schematics until a drive meets its goals with the planned wiring, and the pending rows of gain, settling, offset and supply current describe the schematic without its wiring.

Not done
--------

The plan is not drawn, and no layout follows it yet. The wiring inside the cores is the generators' and is not in the estimate, and neither are the vias, the fringe of a top plate beyond its capm, the n-wells of the boosted nodes or any resistance. The drive's metal 1 stubs are counted by length but not placed, so their shorts are not looked for. The optimiser was not run with the floorplan's area, and no drive with fewer devices was planned.

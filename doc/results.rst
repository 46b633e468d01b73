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

The ``gate_open`` patch leaves out the via1 that joins the gate switch's source pin to the ``ng`` track in the channel drawer. The switch's metal 2 stub still runs up to the track, but its held-side terminal is left on a net of its own and the memory gate is never written. The fault is listed in ``signoff/sweep.toml``, where the drawn memory cell is judged, and ``make gds`` rebuilds the layouts in the fault's copy. Compared layer by layer in KLayout, the patched ``si_memory`` lacks that one 0.15 um via and differs in no other shape, and ``clock_booster`` and the other cells of ``cells/`` are unchanged. ``signoff run signoff/sweep.toml --only faults`` on commit 639c9df, with the patch and entry of commit 3258aef in the working tree, caught it in the LVS of ``si_memory``, with 46 nets in the layout against 45 in the schematic and ``ng`` unmatched.

The ``half_bias`` patch gives the bias mirror's branch to the bias cascode 8 output units in place of 16 in the memory cell's description, which halves the 20 uA bias, and ``make spice`` rebuilds the schematic in the fault's copy. It is listed twice in ``signoff/si_memory.toml``, on the THD row that the specification names for it and on the gain row, both held on the schematic. The figures below come from ``signoff sim signoff/si_memory.toml fft --schematic`` and ``signoff sim signoff/si_memory.toml transfer --schematic --samples 0`` at all 13 corners, run in a copy of the project with the patch applied and ``make spice`` run, whose cell, benches and configuration are those of commit ad60e7d. The clean THD is that of the sign-off run below, and the hand figure is the half-bias THD of ``build/sizing/hand.md``, written by ``python -m alkmirrorkit size --workers 2`` (the command of ``make size``) on commit ad60e7d with only the sizing study's text uncommitted.

.. list-table::
   :header-rows: 1

   * - Corner
     - THD (dBc), 20 uA
     - THD (dBc), 10 uA
     - THD (dBc), 10 uA by hand
     - ``transfer.gain``, 10 uA
   * - tt
     - -59.85
     - -57.25
     -
     - 1.0047
   * - tt, 1.1 V, -40 C
     - -57.34
     - -54.04
     -
     - 1.0047
   * - tt, 1.1 V, 85 C
     - -59.45
     - -40.76
     - -53.2
     - 0.98315
   * - tt, 1.3 V, -40 C
     - -61.12
     - -60.02
     -
     - 1.01
   * - tt, 1.3 V, 85 C
     - -64.71
     - -40.88
     - -56.6
     - 0.98549
   * - ss, 1.1 V, -40 C
     - -53.42
     - -45.79
     -
     - 0.9916
   * - ss, 1.1 V, 85 C
     - -56.89
     - -38.60
     - -46.4
     - 0.97573
   * - ss, 1.3 V, -40 C
     - -61.64
     - -53.66
     -
     - 1.0042
   * - ss, 1.3 V, 85 C
     - -67.43
     - -39.35
     - -50.9
     - 0.97998
   * - ff, 1.1 V, -40 C
     - -56.81
     - -54.36
     -
     - 1.0099
   * - ff, 1.1 V, 85 C
     - -58.06
     - -42.42
     - -61.5
     - 0.98758
   * - ff, 1.3 V, -40 C
     - -59.46
     - -58.99
     -
     - 1.0133
   * - ff, 1.3 V, 85 C
     - -62.54
     - -41.88
     - -64.4
     - 0.98934

At half bias THD misses its -40 dBc row at ss, 1.1 V, 85 C by 1.40 dB and at ss, 1.3 V, 85 C by 0.65 dB, and comes within 0.76 dB and 0.88 dB of it at tt, 1.1 V, 85 C and tt, 1.3 V, 85 C. The gain falls below its 0.98 limit at the same two ss corners, by 0.0043 and by 0.00002, so the THD row is the firmer catch. The supply current only falls, to at most 29.86 uA. The hand analysis counts only the slower settling at the lower bias and predicts -46.4 dBc to -64.4 dBc at the 85 C corners, 7.8 dB to 22.5 dB below the simulation, so slow settling is not what fails the row, and what does was not found. With the sizes before the local search, the gain row failed at all six 85 C corners (0.9706 at ss, 1.1 V, 85 C, on commit 639c9df).

``signoff run signoff/si_memory.toml -j 5`` on commit 18fbd1d caught both entries in the planted copy, the THD row with ``thd/schematic: -38.5981 dBc (at most -40) at ss_1v1_85; 13 values from -60.018 to -38.598, 2 outside`` and the gain row with ``gain/schematic: 0.975728 A/A (at least 0.98, at most 1.02) at ss_1v1_85; 13 values from 0.97573 to 1.0133, 2 outside``. Its planted copy gave the THD of the table at every corner, to the printed digits. Its faults check took 1134 s for its six faults, most of it the THD row's 13 FFT runs in the planted copy.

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

``clock_booster`` is drawn from its hand-written netlist by ``alkmirrorkit/primitives/channel.py``, in three banks stacked one over the other, one for each boosted node. A bank is an nfet row over its own p-tap strip, a channel of metal 1 tracks, and a pfet row under n-tap strips, with the node's MIM pair side by side over the pfets and the channel. Each top-level instance stays whole in one bank. The instances with a pfet in a boosted well go to that well's bank, and the others follow their connections, so the latch and the output driver share the ``x2`` bank, the switch and dummy shifters the ``xd`` bank, and the input drivers the ``x1`` bank. Every transistor is still one finger on its own diffusion island. The four nets that two or three banks need (``phi1``, ``swb``, ``t`` and ``vdd``) run on metal 2 columns outside all other columns, and the p-tap strips are joined by a metal 1 bar at the left edge.

``signoff run signoff/si_memory.toml --only drc,lvs,pex`` on commit 80c6301 passed DRC (KLayout deck and Magic's full rules), LVS with sizes and extraction, and the run ended ``SIGNOFF PARTIAL``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Banks, commit 80c6301
     - Single channel, commit bccc6f2
   * - cell
     - 21.50 by 34.05 um, 731.9 um^2
     - 50.34 by 14.45 um, 727.4 um^2
   * - wiring capacitance, all nets
     - 186.6 fF
     - 208.4 fF
   * - MIM plates, all over the banks
     - 238.0 um^2
     - 238.0 um^2

The banks did not make the cell smaller. The ``xd`` bank sets the width, because its n-well holds five pfets beside the supply pfets, and each bank is about 11.5 um tall, of which the seven tracks of its channel take 3.4 um and the 4 um precharge pfet most of the rest. The plan's 80 um^2 line for the booster's devices is still far off.

The table gives the wiring that Magic extracted on each boosted node and switch gate, the sum of the capacitors on the net in ``build/extracted/clock_booster.spice`` from ``signoff extract signoff/si_memory.toml clock_booster`` on commit 80c6301, against the same sum on commit bccc6f2.

.. list-table::
   :header-rows: 1

   * - Node
     - Banks
     - Single channel
   * - ``x1``
     - 15.0 fF, 9.5 fF of it to ``vss`` and 3.3 fF to ``k1``
     - 14.8 fF
   * - ``xd``
     - 19.7 fF, 12.8 fF of it to ``vss`` and 2.9 fF to ``kd``
     - 19.4 fF
   * - ``x2``
     - 10.8 fF, 6.6 fF of it to ``vss``
     - 10.9 fF
   * - ``gin``
     - 4.0 fF
     - 6.0 fF
   * - ``gsw``
     - 3.7 fF, 0.9 fF of it to ``swb``
     - 5.7 fF, 1.7 fF of it to ``swb``
   * - ``gdum``
     - 4.7 fF, 1.3 fF of it to ``xsdum_outb``
     - 5.3 fF, 1.2 fF of it to ``xsdum_outb``
   * - ``gout``
     - 6.7 fF, 2.3 fF of it to ``outb``
     - 7.6 fF

The boosted nodes keep their wiring, because most of it is the fringe of the top plates to the bottom sheets and the n-well, which the banks do not change. The shared nets grew, ``swb`` from 14.5 fF to 16.1 fF and ``t`` from 16.9 fF to 21.0 fF, since they reach the outer columns across the whole bank.

The booster bench ran on that extracted netlist and on the schematic at three corners on commit 80c6301, through a script outside the repository that built the same decks as ``make booster-drawn`` does now (below).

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
     - 1.215
     - 1.262
     - 1.237
     - 1.284
     - 1.185
     - 1.227
   * - ``gate_terminal_max``, highest node over ground (V, goal at most 1.8)
     - 1.555
     - 1.614
     - 1.707
     - 1.772
     - 1.624
     - 1.683
   * - ``forward_ns`` (at most 1.0)
     - 1.455
     - 0.592
     - 1.390
     - 0.307
     - 1.403
     - 0.877
   * - ``forward_ramp`` (V, at most 0.5)
     - 0.298
     - 0.271
     - 0.502
     - 0.480
     - 0.193
     - 0.162
   * - ``ripple_mv`` (at most 7)
     - 33.9
     - 0.2
     - 37.7
     - 0.2
     - 12.4
     - 4.5
   * - ``current_ua``
     - 15.92
     - 9.77
     - 16.85
     - 10.25
     - 20.45
     - 13.59
   * - ``startup_periods`` (at most 20)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

On the extracted netlist the drive still misses the p+ forward time at all three corners, the ripple at all three, and the forward ramp at ss, 1.3 V, -40 C by 2 mV. The ripple is half that of the single channel and the current is 1.1 uA lower at tt. The forward time is junction 2, ``xd`` under ``vdd``. With the extracted capacitors on ``gdum`` and ``xsdum_outb`` taken out of that netlist, a tt run of the bench with each junction's time printed gave 0.94 ns and 0.5 mV, and with those on the ``xspd`` nodes (``pd``, ``xspd_outb``, ``tb``, ``xkd_mid``) taken out it gave 1.03 ns and 23 mV. The dummy shifter draws its charge from ``xd``, so its output pair is what the layout must keep lightest. Of the 4.7 fF on ``gdum``, 1.3 fF is to ``xsdum_outb``, and the cross-coupled pfets put the pins of those two nets one column apart. The other ten corners were not simulated on the extracted netlist, and the layout has not been placed in ``si_memory`` or simulated in the transfer, settle or fft benches.


``make booster-drawn`` extracts the drawn drive through the sweep's configuration and runs the booster bench on that netlist and on the schematic at all 13 corners, judged by the same rows and bounds as the goals of the sign-off run. On commit fac6172, with the banked drawing, the schematic met all 78 items and the drawn drive missed 27. The table is in ``build/sizing/booster_drawn.md``.

.. list-table::
   :header-rows: 1

   * - Goal
     - Drawn, worst corner
     - Schematic, worst corner
     - Bound
     - Corners missed, drawn
   * - switch level against each corner's need
     - 1.369 V at ss, 1.1 V, -40 C, against 1.401 V
     - 1.424 V there
     - the corner's need
     - 1
   * - p+ over its well, time a period
     - 1.899 ns (ss, 1.1 V, -40 C)
     - 0.877 ns (ff, 1.3 V, 85 C)
     - 1 ns
     - 13
   * - p+ over its well during the ramp
     - 0.502 V (ss, 1.3 V, -40 C)
     - 0.481 V
     - 0.5 V
     - 1
   * - dummy ripple
     - 276 mV (ss, 1.1 V, 85 C)
     - 4.51 mV (ff, 1.3 V, 85 C)
     - 7 mV
     - 12
   * - highest node over ground
     - 1.707 V (ss, 1.3 V, -40 C)
     - 1.772 V
     - 1.8 V
     - 0
   * - start-up
     - 0 periods
     - 0 periods
     - 20 periods
     - 0

Three changes to the circuit were tried on the banked drawing, each extracted again with ``signoff extract signoff/sweep.toml clock_booster`` and run at tt, ss, 1.3 V, -40 C and ff, 1.3 V, 85 C in a scratch copy of commit b312347. None was kept.

.. list-table::
   :header-rows: 1

   * - Change
     - p+ time a period, drawn
     - Dummy ripple, drawn
     - Why it was not kept
   * - the dummy's level shifter with a 0.84 um pull-up in place of 0.42 um
     - 1.68 ns to 1.92 ns
     - 1.5 mV to 3.4 mV
     - the faster dummy draws ``xd`` down further in the gap
   * - and ``xd``'s precharge pfet 6 um wide in place of 4 um
     - 1.12 ns to 1.20 ns
     - 2.3 mV to 3.4 mV
     - still over 1 ns
   * - and that pfet 8 um wide
     - 0.58 ns to 0.83 ns, at most 0.83 ns at all 13 corners
     - 3.7 mV to 5.8 mV at the three corners, but 10 mV to 41 mV at six other corners, the 1.1 V and the hot ones
     - the schematic's supply reached 40.76 uA at ff, 1.3 V, 85 C, over the 40 uA row, and the drawn level at ss, 1.1 V, -40 C stayed 32 mV under its need

Two more were tried on the schematic alone. Making every logic pfet 0.5 um long cut the supply by 1.0 uA but dropped the gain at ss, 1.1 V, -40 C to 0.907, and 0.5 um kick-driver pfets with a 6 um precharge pfet and both shifters' 0.84 um pull-ups raised it to 40.61 uA. The drawn drive's wiring raised its current by 6.2 uA to 6.9 uA at the three corners run, and the schematic leaves 0.15 uA of the supply row, so the drive cannot meet its goals after extraction without a lower-power design. That is left open in the clock booster's pending row.

Memory cell layout
------------------

``si_memory`` is drawn whole by the channel generator, from its own schematic opened part by part and finger by finger, in three banks, one for each boosted well of the clock booster. The memory, switch and bias fingers are shared out among the banks by their connections, the 8.5 um hold MIM lies over the pfets and channel of its bank with its top plate dropped onto the ``ng`` track, and one ptap ring closes the cell. The 138 drawn transistors merge into 91 devices in LVS. Row-end dummies of the schematic, with every terminal on one net, are not drawn.

``signoff run signoff/sweep.toml --only drc,lvs,pex`` on commit 7418520 judged the 58 sweep cells, ``clock_booster`` and ``si_memory``, all 60 clean, and ended ``SIGNOFF PARTIAL``. ``make ringcheck`` passed on the cell's ring.

.. list-table::
   :header-rows: 1

   * - Check
     - ``si_memory``
   * - drc (KLayout deck and Magic's full rules)
     - pass, no violation
   * - lvs with sizes
     - pass, 91 devices and 8 ports match, ports in the configuration's order
   * - pex
     - pass, 531.4 fF of wiring
   * - area including the ring
     - 3411.8 um^2 (68.4 by 49.9 um)

The area misses the specification's 650 um^2 by 2761.8 um^2, more than five times over. Each transistor stands on its own diffusion island, so the 40 bias mirror and 16 bias cascode fingers alone fill most of a row, and the booster alone was 731.9 um^2.

The wiring on the held gate is the sum of the capacitors on ``ng`` in ``build/extracted/si_memory.spice`` from ``signoff extract signoff/sweep.toml si_memory`` on commit 7418520. The hand analysis has no wiring term of its own. It takes CG as the hold capacitor and the memory gate only, 233 fF at tt and 10.5 uA in ``build/sizing/hand.md`` from ``make size`` on commit cdef177, and the gain-error budget of the design review counts 2(Cc + Cwire)/CG on top of it.

.. list-table::
   :header-rows: 1

   * - Wiring on ``ng``
     - Extracted
   * - in all
     - 39.9 fF, 17% of the hand CG
   * - to ``vss``
     - 16.2 fF
   * - to the memory's own ``mid_a``
     - 5.4 fF
   * - to ``nd`` (Cc)
     - 2.3 fF
   * - to the switch gates ``gsw`` and ``gdum``
     - 2.0 fF and 0.8 fF
   * - to booster nets
     - 10.5 fF, 5.7 fF of it to the kick node ``k1``

The transfer and settle benches ran at tt with the project runner on commit cdef177, from a scratch script that is not kept in the repository. It takes the bench part of ``cell.deck`` for each bench, puts the extracted netlist in front of it in place of the schematic, and runs both decks with ``runner.run_many`` and one worker.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Extracted
     - Schematic
     - Limit
   * - ``transfer.gain``
     - 0.6531
     - 0.9964
     - 0.98 to 1.02
   * - ``transfer.offset_na``
     - 8674.7
     - -15.9
     -
   * - ``transfer.supply_ua``
     - 42.71
     - 34.36
     - at most 40
   * - ``settle.error_pct``
     - 0.415
     - 0.106
     - at most 0.5
   * - input pin, transfer bench
     - 0.274 to 0.740 V
     - 0.244 to 0.619 V
     -

The drawn cell does not work as a memory. Two more transfer runs at tt on the same extracted netlist show why. With the capacitors from ``ng`` to booster nets taken out, the gain was 0.8675 and the offset 4.44 uA, and with every capacitor on ``ng`` taken out, 0.9987 and 2.08 uA. The switch drive's edges reach the held gate through the wiring, most of all from ``k1``. The memory fingers went to the ``x1`` bank and the hold capacitor to the ``xd`` bank, so ``ng`` runs on an outer metal 2 column between them and on a track 61 um long in the ``x1`` bank, beside the 52 um track of ``k1``. The supply rises by 8.4 uA, as the booster's own extraction showed.

Held gate in a bank of its own
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On commit 07a4606 the memory fingers and their cascodes, the gate switch with its dummy and the hold capacitor are drawn in a bank of their own at the foot of the cell, as the manual's section on blocks describes. The eight memory fingers stand under the hold MIM's plate, the dummy and the gate switch follow them, and the cascodes come last, so the ``ng`` track is 13.9 um long and ends at the gate switch. No booster net has a track in that bank, and ``nd``, ``gsw``, ``gdum`` and ``ncg`` leave it on the side away from ``ng``. The booster's three banks are cut as before, and ``clock_booster`` drawn alone is the same shape for shape as on commit 7a4146e.

``signoff run signoff/sweep.toml --only drc,lvs,pex`` on commit 07a4606 judged the 58 sweep cells, ``clock_booster`` and ``si_memory``, all 60 clean, and ended ``SIGNOFF PARTIAL``. ``make ringcheck`` passed on the cell's ring.

.. list-table::
   :header-rows: 1

   * - Check
     - ``si_memory``
     - ``clock_booster``
   * - drc (KLayout deck and Magic's full rules)
     - pass, no violation
     - pass, no violation
   * - lvs with sizes
     - pass, 91 devices and 8 ports match
     - pass, 64 devices and 9 ports match
   * - pex
     - pass, 499.2 fF of wiring
     - pass, 186.6 fF of wiring
   * - area
     - 3594.7 um^2 (64.3 by 55.9 um)
     - 731.9 um^2

The area grew by 182.9 um^2 with the fourth bank and misses the specification's 650 um^2 by 2944.7 um^2. Every transistor still stands on its own diffusion island. The shared-diffusion rows for the memory, bias mirror and bias cascode fingers were not drawn in this pass.

The figures below come from ``signoff extract signoff/sweep.toml si_memory`` and ``python -m alkmirrorkit.sizing.drawn`` on commit 07a4606, the two steps of ``make memory-drawn``. The script puts ``build/extracted/si_memory.spice`` in place of the schematic in the decks of ``alkmirrorkit.sizing.cell.deck``, runs the transfer and settle benches on both with ``runner.run_many`` and two workers, and sums the extracted capacitors on ``ng``. The two other corners were run with ``CORNERS=ss_1v1_m40,ff_1v3_85``.

.. list-table::
   :header-rows: 1

   * - Wiring on ``ng``
     - First drawing
     - Own bank
   * - in all
     - 39.9 fF
     - 22.3 fF, 10% of the hand CG
   * - to ``vss``
     - 16.2 fF
     - 14.0 fF
   * - to the memory's own ``mid_a``
     - 5.4 fF
     - 5.9 fF
   * - to ``nd`` (Cc)
     - 2.3 fF
     - 0.22 fF
   * - to the switch gates ``gsw`` and ``gdum``
     - 2.0 fF and 0.8 fF
     - 0.63 fF and 1.53 fF
   * - to ``ncg``
     - not listed
     - 0.03 fF
   * - to booster nets
     - 10.5 fF
     - none

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Extracted
     - Schematic
     - Limit
   * - ``transfer.gain``
     - tt
     - 0.9987
     - 0.9964
     - 0.98 to 1.02
   * - ``transfer.offset_na``
     - tt
     - -1196.4
     - -15.9
     -
   * - ``transfer.supply_ua``
     - tt
     - 42.85
     - 34.36
     - at most 40
   * - ``settle.error_pct``
     - tt
     - 0.287
     - 0.106
     - at most 0.5
   * - ``transfer.gain``
     - ss, 1.1 V, -40 C
     - 0.6059
     - 0.9897
     - 0.98 to 1.02
   * - ``transfer.offset_na``
     - ss, 1.1 V, -40 C
     - -2432.7
     - 6.8
     -
   * - ``transfer.supply_ua``
     - ss, 1.1 V, -40 C
     - 36.82
     - 29.82
     - at most 40
   * - ``settle.error_pct``
     - ss, 1.1 V, -40 C
     - 28.92
     - 0.058
     - at most 0.5
   * - ``transfer.gain``
     - ff, 1.3 V, 85 C
     - 1.0169
     - 0.9980
     - 0.98 to 1.02
   * - ``transfer.offset_na``
     - ff, 1.3 V, 85 C
     - -1552.4
     - -46.0
     -
   * - ``transfer.supply_ua``
     - ff, 1.3 V, 85 C
     - 49.40
     - 39.85
     - at most 40
   * - ``settle.error_pct``
     - ff, 1.3 V, 85 C
     - 0.219
     - 0.171
     - at most 0.5

At tt and at ff, 1.3 V, 85 C the drawn cell now works as a memory, with its gain inside the row. Its offset is about 1.2 uA at tt, 80 times the schematic's, and the supply is over its limit at both corners by the booster's wiring. At ss, 1.1 V, -40 C the cell does not settle. One more pair of runs at that corner, from a scratch script on the same extracted netlist with every capacitor on ``ng`` taken out, gave a gain of 0.7837 and a settling error of 20.85 %, with the input pin reaching 2.77 V in the transfer bench. The held gate's wiring is therefore not what fails there. The input pin rising far above the supply points at the input switch not closing, and the section on the clock booster layout already shows the drawn drive short of its switch level at this corner, but the switch gate levels were not measured in these runs.

Before the memory's parts were put in order along the bank, a drawing with the same bank but the fingers in schematic order gave a gain of 0.9652 and an offset of -0.92 uA at tt, with 23.9 fF on ``ng``, 1.23 fF of it to ``nd`` and 2.92 fF to ``ncg``. Taking the ``nd`` capacitors alone out of that netlist raised the gain to 0.9770, and taking the ``gsw`` and ``gdum`` capacitors out lowered it to 0.9422, so the dummy's wiring partly offsets the switch's. Those runs were from scratch scripts on uncommitted code and are not kept.

The other ten corners, the droop, fft and offset benches, and mismatch were not run on the extracted netlist, and ``signoff run signoff/si_memory.toml`` still judges the cell's rows on its schematic.

Fingers on shared diffusion
~~~~~~~~~~~~~~~~~~~~~~~~~~~

From commit 247f7d0 the channel generator lets neighbouring fingers of one part abut on a shared source or drain contact column, as the manual's section on the channel generator describes. In ``si_memory`` the bias mirror's 40 fingers join in three rows, one a booster bank, and the bias cascode's 16 fingers in one row. From commit 3225e93 the memory's eight fingers and its eight cascodes also join, each set in one row of the held bank, and the dummy and the gate switch start past the hold plate's contact, so the ``ng`` track still ends at the gate switch. The booster's fingers, in its own cell and inside ``si_memory``, keep their own islands, and ``clock_booster`` drawn alone is unchanged. The device sizes and nets that LVS sees are unchanged.

Each step was judged with ``signoff run signoff/sweep.toml --only drc,lvs,pex``, which judged the 58 sweep cells, ``clock_booster`` and ``si_memory``, all 60 clean, and ended ``SIGNOFF PARTIAL`` each time. ``make ringcheck`` was not run on these commits. ``signoff run signoff/sweep.toml --only faults`` on commit e64b728 still caught the ``gate_open`` fault in LVS, with ``ng`` split into two nets in the layout, and its patch applies unchanged.

.. list-table::
   :header-rows: 1

   * - Commit
     - Change
     - ``si_memory`` area
     - Wiring in pex
   * - 07a4606, above
     - every finger on its own island
     - 3594.7 um^2
     - 499.2 fF
   * - 247f7d0
     - bias mirror and bias cascode fingers abut
     - 3158.9 um^2
     - 450.6 fF
   * - 3225e93
     - memory and cascode fingers abut
     - 3158.9 um^2
     - 441.8 fF
   * - e64b728
     - banks held within 2% of an even share
     - 2885.5 um^2 (54.0 by 53.4 um)
     - 425.9 fF

On commit e64b728 ``si_memory`` passes LVS with 91 devices and 8 ports matching, and ``clock_booster`` with 64 devices and 9 ports and 186.6 fF of wiring, as before. Joining the memory's fingers narrowed the held bank but not the cell, whose width is set by the three booster banks, where the bias fingers share their rows with the booster's islands. The cell still misses the specification's 650 um^2, by 2235.5 um^2.

``make memory-drawn`` on commit e64b728 ran the transfer and settle benches at tt only. The other corners were not run.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Extracted
     - Schematic
     - Limit
   * - ``transfer.gain``
     - 1.012
     - 0.9964
     - 0.98 to 1.02
   * - ``transfer.offset_na``
     - -1684.7
     - -15.9
     -
   * - ``transfer.supply_ua``
     - 42.35
     - 34.36
     - at most 40
   * - ``settle.error_pct``
     - 0.320
     - 0.106
     - at most 0.5
   * - wiring on ``ng``
     - 21.24 fF, 14.13 fF of it to ``vss`` and 4.70 fF to ``mid_a``
     -
     -

The gain is inside its row at tt and settling within its limit. The offset grew from -1.20 uA to -1.68 uA against the held bank of commit 07a4606, and the supply is still over its limit by the booster's wiring.

``make memory-drawn CORNERS=tt,ss_1v1_m40,ff_1v3_85`` on commit 4aaf338, which merges this drawing into main, repeated the tt figures and added the two other corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.1 V, -40 C, extracted / schematic
     - ff, 1.3 V, 85 C, extracted / schematic
   * - ``transfer.gain``
     - 0.7907 / 0.98972
     - 1.0447 / 0.99798
   * - ``transfer.offset_na``
     - -2152.6 / 6.8
     - -1914.1 / -46.0
   * - ``transfer.supply_ua``
     - 36.62 / 29.82
     - 48.82 / 39.85
   * - ``settle.error_pct``
     - 17.08 / 0.058
     - 0.361 / 0.171

The gain at ff, 1.3 V, 85 C is now over its 1.02 limit, where the held bank of commit 07a4606 gave 1.0169, and the slow cold 1.1 V corner still fails, as the drawn drive's level there is short of its need.

The drawn drive in the schematic cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make memory-drawn CORNERS=tt,ss_1v1_m40,ff_1v3_85`` on commit 3791de6 also ran the schematic memory cell with the drawn ``clock_booster``'s extracted netlist in place of its drive subcircuit. The drive alone takes most of the schematic's margin away:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt: drawn cell / schematic / schematic with the drawn drive
     - ss, 1.1 V, -40 C
     - ff, 1.3 V, 85 C
   * - ``transfer.gain``
     - 1.012 / 0.99643 / 0.93397
     - 0.7907 / 0.98972 / 0.69591
     - 1.0447 / 0.99798 / 0.97674
   * - ``transfer.offset_na``
     - -1684.7 / -15.9 / 65.6
     - -2152.6 / 6.8 / 428.4
     - -1914.1 / -46.0 / 47.2
   * - ``transfer.supply_ua``
     - 42.35 / 34.36 / 40.47
     - 36.62 / 29.82 / 35.34
     - 48.82 / 39.85 / 46.67
   * - ``settle.error_pct``
     - 0.320 / 0.106 / 0.160
     - 17.08 / 0.058 / 0.432

The drawn drive adds 6 to 7 uA of supply current at each of the three corners, and with it the gain falls to 0.934 at tt. The booster bench, run on the same extracted drive with waveforms written out (a scratch script, not kept), shows why at tt. The boosted node ``xd``, from which the dummy's gate is driven, holds 19.7 fF of wiring, 12.8 fF of it to ground. It sits at 1.35 V in the hold where the schematic's sits at 1.45 V, and the dummy gate follows it. The dummy gate rises about 0.6 ns later than on the schematic and takes 1.5 ns to settle, which the ripple goal reads as 34 mV. The p+ forward time that misses its goal is the precharge pfet's p+ at ``vdd`` over the ``xd`` well, 1.455 ns over 0.1 V in a period (0.58 ns on the schematic), while ``kd`` falls in the gap. Slowing that fall (the gap driver's pull-down from 0.5 um to 1 um long, a scratch variant) gave 1.263 ns at tt but 2.325 ns at ss, 1.1 V, -40 C, and it was not kept. The drawn drive's own current in the booster bench is 15.92 uA at tt against 9.77 uA on its schematic. The extracted netlist holds 187 fF of wiring, most of it on nets that switch each period (``t`` 21 fF, ``swb`` 16 fF, the kick plates 12 to 13 fF each), so the drive as drawn cannot meet the 40 uA supply row with the memory cell's 26 uA. A drive with fewer switching nodes, or shorter routes than the channel generator's, is needed before its goals can hold after extraction.

The cell with the local search's sizes, at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the sizes of the local search's trial 34 (Sizing study, Local search around the present sizes), ``signoff run signoff/si_memory.toml`` on commit d79584f held every binding row on the schematic, clock booster included, at all 13 corners, and ended ``SIGNOFF OPEN`` with only the pending rows open (faults 5 of 5, goals 18 of 18):

.. list-table::
   :header-rows: 1

   * - Row
     - Least
     - Greatest (worst)
     - Limit
   * - gain
     - 0.99457 (ss, 1.1 V, -40 C)
     - 1.00796 (ff, 1.3 V, -40 C)
     - 0.98 to 1.02
   * - settling
     - 0.0446 %
     - 0.1855 % (ff, 1.3 V, 85 C)
     - 0.5 %
   * - offset sigma, 30 samples a corner
     - 27.08 nA
     - 57.46 nA (ff, 1.3 V, -40 C)
     - 150 nA
   * - supply current
     - 29.50 uA
     - 39.375 uA (ff, 1.3 V, 85 C)
     - 40 uA
   * - THD (``make thd``, not in the sign-off run)
     - -67.46 dBc (ss, 1.3 V, 85 C)
     - -53.12 dBc (ss, 1.1 V, -40 C)
     - -40 dBc

The THD figures are from ``make thd`` on commit 991d49f, with only pending rows and results uncommitted, which ran the FFT bench at every corner in 6 to 19 minutes a corner; its -59.68 dBc at tt equals the datasheet's own run of that bench. The offset sigma rose from at most 42.5 nA with the earlier sizes to 57.46 nA; the search does not bind that row, whose 390 runs a trial would not carry. The mean offset moved too: the ratio of 1.6 over-corrects the switch's charge, and the transfer bench's offset at tt is -163.9 nA where it was -15.9 nA.

The same commands as ``make memory-drawn``, at all 13 corners (``python -m alkmirrorkit.sizing.drawn`` with every corner and ``--drive build/extracted/clock_booster.spice``, on commit 6243133 with the new model card not yet committed), ran the transfer and settle benches on the drawn cell's extracted netlist, on the schematic, and on the schematic with the drawn drive. The table is ``build/sizing/memory_drawn.md``; in short:

.. list-table::
   :header-rows: 1

   * - Figure
     - Drawn cell, extracted
     - Schematic
     - Schematic with the drawn drive
   * - gain, least to greatest
     - 0.795 (ss, 1.1 V, -40 C) to 1.076 (ff, 1.3 V, -40 C); outside the row at 10 corners
     - 0.9946 to 1.0080
     - 0.726 to 0.992; outside at 11 corners
   * - settling error, greatest
     - 20.6 % (ss, 1.1 V, -40 C); over 0.5 % at 4 corners (every 1.1 V, -40 C corner and tt, 1.1 V, 85 C)
     - 0.185 %
     - 0.400 %
   * - supply current, greatest
     - 48.3 uA (ff, 1.3 V, 85 C); over 40 uA at 10 corners
     - 39.4 uA
     - 46.2 uA; over 40 uA at 7 corners
   * - offset without mismatch
     - -1.05 to -2.41 uA
     - -0.07 to -0.28 uA
     - -0.22 to 0.32 uA

The wiring on ``ng`` is 21.83 fF (14.35 fF of it to ground, 5.06 fF to the memory's own cascode node). No binding row holds on the drawn cell at every corner: the drawn drive alone costs the gain row 11 corners and the supply row 7, and the whole drawn cell's offset lies 1.2 to 2.3 uA below that of the schematic with the drawn drive at each corner. The offset sigma and THD were not run on the extracted netlist.

Dynamic range at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The noise bench runs in ``signoff run`` with the input and gate switches held at the level that the cell's own drive reaches at each corner (Sizing study, Noise and droop benches). ``signoff run signoff/si_memory.toml --only spec -j 3`` on commit 950574f ended ``SIGNOFF PARTIAL``, as every run with ``--only`` does, with only pending rows open in the spec group. It took 1828 s on three cores and 5126 s of CPU for the whole spec group, on a machine shared with other runs. The dynamic range misses its 54 dB stretch row at all 13 corners, by 17.6 dB to 19.5 dB. The booster bench's input switch level is from the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Held level, ``vh_held_in``
     - Booster bench, ``in_level``
     - Stored noise, ``noise_na``
     - ``dynamic_range_db``
   * - tt
     - 1.5252 V (1.271 vdd)
     - 1.5230 V
     - 101.0 nA
     - 34.96 dB
   * - tt, 1.1 V, -40 C
     - 1.4163 V (1.288 vdd)
     - 1.4118 V
     - 92.0 nA
     - 35.77 dB
   * - tt, 1.1 V, 85 C
     - 1.3910 V (1.265 vdd)
     - 1.3911 V
     - 97.5 nA
     - 35.27 dB
   * - tt, 1.3 V, -40 C
     - 1.6596 V (1.277 vdd)
     - 1.6544 V
     - 97.9 nA
     - 35.23 dB
   * - tt, 1.3 V, 85 C
     - 1.6318 V (1.255 vdd)
     - 1.6317 V
     - 102.2 nA
     - 34.87 dB
   * - ss, 1.1 V, -40 C
     - 1.4379 V (1.307 vdd)
     - 1.4328 V
     - 85.2 nA
     - 36.44 dB
   * - ss, 1.1 V, 85 C
     - 1.4161 V (1.287 vdd)
     - 1.4151 V
     - 92.3 nA
     - 35.74 dB
   * - ss, 1.3 V, -40 C
     - 1.6864 V (1.297 vdd)
     - 1.6805 V
     - 93.5 nA
     - 35.64 dB
   * - ss, 1.3 V, 85 C
     - 1.6645 V (1.280 vdd)
     - 1.6631 V
     - 97.7 nA
     - 35.25 dB
   * - ff, 1.1 V, -40 C
     - 1.3900 V (1.264 vdd)
     - 1.3864 V
     - 97.7 nA
     - 35.25 dB
   * - ff, 1.1 V, 85 C
     - 1.3520 V (1.229 vdd)
     - 1.3538 V
     - 102.6 nA
     - 34.83 dB
   * - ff, 1.3 V, -40 C
     - 1.6275 V (1.252 vdd)
     - 1.6234 V
     - 102.4 nA
     - 34.84 dB
   * - ff, 1.3 V, 85 C
     - 1.5868 V (1.221 vdd)
     - 1.5878 V
     - 106.9 nA
     - 34.47 dB

The gate switch was held at the input switch's level at every corner, within 0.01 mV. The cell's own level lies between 1.8 mV under the booster bench's (ff, 1.1 V, 85 C) and 5.9 mV over it (ss, 1.3 V, -40 C), and 3.5 mV to 5.9 mV over it at every -40 C corner. The booster bench loads each switch gate with a single device whose channel sits at a fixed 0.5 V, where the noise bench has the cell's own switches. ``tests/test_noise.py`` runs both benches at tt and holds the two levels within 8 mV of each other. In the booster bench at tt the output switch's level lies 16.7 mV and the dummy's 82.8 mV under the input switch's, so the comparison fails if the noise bench reads another gate, and it fails for a level read in units of vdd. The same test runs the bench with ``benches/held_drive.spice`` at the level that the cell's own drive reached, and holds its noise and transconductance within 0.1% of the bench with the drive.

``make stretch`` on commit 4f15f11, with the switches held at 1.32 vdd, gave 0.01 dB to 0.09 dB less dynamic range at each corner than the drive's own level, 34.44 dB at ff, 1.3 V, 85 C. ``signoff sim signoff/si_memory.toml noise --schematic -j 1`` on the tree of commit 4f15f11, whose bench is that of commit 950574f, took 41.0 s of CPU for the 13 corners, 3.2 s a corner.

THD in the sign-off run
~~~~~~~~~~~~~~~~~~~~~~~

From commit c8745c3 the THD row is judged in ``signoff run signoff/si_memory.toml`` by the short FFT bench, ``benches/fft_short.sp``, on the schematic with the cell's own drive (Sizing study, The FFT bench in the sign-off run). ``signoff run signoff/si_memory.toml -j 5`` on commit 18fbd1d met it at all 13 corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - THD (dBc)
     - SFDR (dB)
   * - tt
     - -59.85
     - 60.26
   * - tt, 1.1 V, -40 C
     - -57.34
     - 57.84
   * - tt, 1.1 V, 85 C
     - -59.45
     - 60.66
   * - tt, 1.3 V, -40 C
     - -61.12
     - 61.35
   * - tt, 1.3 V, 85 C
     - -64.71
     - 66.22
   * - ss, 1.1 V, -40 C
     - -53.42
     - 53.99
   * - ss, 1.1 V, 85 C
     - -56.89
     - 57.80
   * - ss, 1.3 V, -40 C
     - -61.64
     - 61.93
   * - ss, 1.3 V, 85 C
     - -67.43
     - 70.40
   * - ff, 1.1 V, -40 C
     - -56.81
     - 57.21
   * - ff, 1.1 V, 85 C
     - -58.06
     - 58.80
   * - ff, 1.3 V, -40 C
     - -59.46
     - 59.67
   * - ff, 1.3 V, 85 C
     - -62.54
     - 63.40

The worst corner is ss, 1.1 V, -40 C, at -53.42 dBc, 13.42 dB inside the -40 dBc row, and the least THD is -67.43 dBc at ss, 1.3 V, 85 C. ``make thd``'s full bench on commit 991d49f gave -53.12 dBc and -67.46 dBc at the same two corners. With each corner's stored noise added at the input, ``make sndr`` on commit ad60e7d gave an SNDR of 35.07 dB at tt, 36.36 dB at ss, 1.1 V, -40 C and 34.59 dB at ff, 1.3 V, 85 C (Sizing study, Noisy FFT run).

The run ended ``SIGNOFF OPEN si_memory (not signed off): 6 passed; open: spec; not applicable: lock, rebuilt``, with spec at 7 of 13 items (the six that fail are the memory cell's rows on its layout and its area, all on the pending list), goals 18 of 18 and faults 6 of 6. It took 58 min 38 s on the 8-core machine shared with other work (load average 5 to 13) and 151.0 minutes of CPU (8941.5 s user and 120.9 s system, from ``/usr/bin/time -v``). The 13 FFT runs of the spec check and the 13 of the half-bias fault took about 47 of those minutes, judged by their share of the runs' summed wall time.

Views of every cell
-------------------

``make views`` on commit 14ea0c9 wrote an xschem symbol (``build/sym/CELL.sym``) and a LEF abstract (``build/lef/CELL.lef``) for each of the ten cells of ``cells/``, and ``make cellsweep`` wrote the LEF of each of the 60 cells it judges. ``signoff run signoff/si_memory.toml --only lef`` passed 24 of 24 items (size, pins and metal cover of the eight library cells; the memory cell and the clock booster have no layout in that configuration), and the sweep's ``signoff run signoff/sweep.toml`` on the same commit passed 180 of 180 lef items, the drawn ``si_memory`` (54.02 by 53.435 um) and ``clock_booster`` (21.5 by 34.055 um) among them. Magic writes each abstract from the cell's GDS after reading the port order from its netlist; the abstracts keep every shape, so each port's pin carries all of its metal and the rest of the metal is obstruction. ``tests/test_views.py`` has xschem 3.4.7 netlist a schematic that places each of the ten symbols with a labelled wire on every pin, and the instance line gives the nets in the subcircuit's port order.

Behavioural model
-----------------

``make model`` extracts the drawn ``si_memory`` with ``signoff extract signoff/sweep.toml si_memory``, runs the transfer and settle benches on that netlist at tt and the noise bench at tt on the schematic with the drive held, and fits the parameters of ``models/si_memory.va`` round by round, each round running the model in the same two benches, until every figure is within half its tolerance. The card is ``models/si_memory.model.spice``, and ``models/si_memory.fit.json`` holds the figures beside it. The figures below are from the run on commit 4a84307, whose transfer bench holds its load in the sample phase (Sizing study, Transfer bench load and run time), which fitted in three rounds. The runs on commit 6243133, the cell with the local search's sizes (Sizing study, Local search around the present sizes), and on commit 4a9f2f9 with the earlier sizes also took three.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Drawn cell, extracted
     - Model
     - Tolerance
   * - ``transfer.gain``
     - 1.0210
     - 1.0210
     - 0.001
   * - ``transfer.offset_na``
     - -1742.42
     - -1742.45
     - 5 nA
   * - ``transfer.supply_ua``
     - 41.8621
     - 41.8620
     - 0.2 uA
   * - ``transfer.iin_min`` / ``iin_max``
     - 0.3265 / 0.6601 V
     - 0.3265 / 0.6601 V
     - 5 mV
   * - ``transfer.ibias_min``
     - 0.6245 V
     - 0.6245 V
     - 5 mV
   * - ``settle.error_pct``
     - 0.3340
     - 0.3337
     - 5 % of itself

The fitted time constant is 3.66 ns, the input resistance 20.4 kOhm about 0.493 V, and the cell draws 16.0 times its reference current besides the reference itself. The stored noise, 77.3 nA at zero input, is the schematic's with the input and gate switches held at 1.32 vdd, as ``make model`` still runs the noise bench; with the level of the cell's own drive the bench gives 76.75 nA at tt in the sign-off run (Dynamic range at every corner). The model is fitted to the drawn cell, whose gain (1.0210, over the 1.02 row), offset (-1.74 uA) and supply current (41.9 uA) miss their rows at tt; it describes the cell as drawn, not the specification. ``make model-check``, part of ``make test``, extracts the cell again and holds the committed card to these tolerances. ``tests/test_model.py`` runs the committed card against the recorded figures, and a plain card (gain 1, no offset, 1 ns) against the hand figures of the bench: gain 1 within 0.001, offset under 1 nA, and a supply of 13 times the bench's reference within 1 %.

Offset over 300 samples
-----------------------

``make mc WORKERS=3``, started on commit 85ddeb1 with the earlier sizes (its report names 3791de6, the commit when it ended; no cell, bench or configuration changed between the two), ran the transfer bench on the schematic at tt with 300 mismatch samples through ``signoff sim``. The offset's mean was -14.23 nA and its sigma 29.79 nA (3 sigma 89.38 nA), from -128.09 nA to 77.67 nA.

With the local search's sizes, ``python -m alkmirrorkit.sizing.mc --workers 3`` (the command of ``make mc``) on commit 6243133, with only the model card uncommitted, gave a mean of -162.17 nA and a sigma of 32.72 nA (3 sigma 98.16 nA), from -297.94 nA to -84.47 nA, against the 150 nA sigma row. The mean is the systematic offset of the 1.6:1 ratio (Sizing study, Local search around the present sizes). In both runs the sigma that ``make mc`` takes from the 300 logs equals the one signoff wrote in its own values for the same run, to the printed digits. The 300-sample sigma at tt (32.72 nA) is 13 % below the 30-sample one of the sign-off run at tt (37.65 nA), about the spread that a sigma of 30 samples has (13 %). The histogram is ``build/mc/offset.png``.

Datasheet
---------

``python -m alkmirrorkit.sizing.datasheet --workers 3`` (the command of ``make datasheet``) on commit 68ba374, with only pending rows and results uncommitted, wrote ``build/datasheet/si_memory.md`` from the sign-off run of commit d79584f, whose inputs it found unchanged. Its own runs on the schematic gave the same gains as signoff's values to the printed digits (1.00298 at tt, 0.99457 at ss, 1.1 V, -40 C and 1.00622 at ff, 1.3 V, 85 C), a settling error of 0.1145 % at tt (signoff: 0.114519 %), and THD -59.68 dBc and SFDR 60.13 dB at tt from the FFT bench. Its sweep of the switch-to-dummy ratio at tt with the cell's own drive still finds 1.75:1 the ratio of least error at that one corner (0.459 % of full scale); the search chose 1.6:1 for least area over all 13 corners.

Generator sweep
---------------

``signoff run signoff/sweep.toml`` on commit 26f03ba judged 52 cells: 48 written by ``tests/cases/sweep/generate.py`` (seed 130) and four written by hand with a single-contact output rail. The first 24 generated cells are nfet mirrors of two and three devices (ratios up to 8, one to four fingers, W from 0.42 um to 4 um, L from 0.35 um to 2 um). The next 12 are pfet mirrors in ntap and double rings, cascoded mirrors of both polarities with a gate pin of their own and self-biased, and unit devices in every ring type. The last 12 are pairs, arrays of two and three rows, switches with their charge dummies of both polarities, and automatic patterns for a mirror, a cascoded mirror, a three-device mirror and a pair. All 52 are clean in DRC, LVS with sizes and extraction, the ring checker passes on each, and the run ended ``SIGNOFF PASS``. The sweep's one binding row measures ``sweep_06`` (8:3), whose ratio stayed within 1% of 0.375 at tt, ss and ff. The first 28 cells were also clean on commit 7245eb2, and the first 40 on commit 7cc6fc7. The same 24 generated nfet mirrors on the drawer of commit dac59c5 had 8 refused at build (fingers too narrow for their rails) and one failing the metal 1 minimum area.

Generation time
---------------

``make bench`` on commit 7cc6fc7, on an 8-core machine with other runs going on, took 1.4 s in all to draw the 44 layouts (median of five runs each, 6 ms to 107 ms a cell) and under 1 ms for the 44 netlists. The GDS files hold 46,038 shapes in all, ``mirror_10to7`` 1,034 and ``mirror_1to4`` 1,029.

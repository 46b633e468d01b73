Changes to the plan
===================

The memory cell follows the plan of the project, with the changes below. Each was taken because a case from the second review of the plan held when it was worked through. The changes were then put to a reviewer who had no part in them, and the faults that reviewer found are written below as requirements (see the design review).

Clock booster turn-on
---------------------

A boosted switch gate is pulled to vdd while its switch is off. A single kick from there cannot take the gate below ground: a capacitor whose far plate falls by vdd leaves the gate at vdd Cg/(C + Cg), which is above ground for any capacitor. The booster therefore turns a switch on in two steps. The gate is first discharged through a pfet_01v8_lvt to near ground, and the far plate of the boost capacitor then falls on a later edge that the cell derives from the same clock. The discharge device, like every device on the boosted node, is a pfet or a gate, because an n+ diffusion on the node would forward-bias to the substrate.

The booster probe (``doc/probes/booster``, decks run by ``run_all.sh``; pfet_01v8_lvt 8/0.35 switch, 1/0.35 pull-up, MIM boost capacitor, ideal clocks) gave the following.

.. list-table::
   :header-rows: 1

   * - Scheme
     - ss, 1.1 V, -40 C
     - tt, 1.2 V, 27 C
     - ff, 1.3 V, 85 C
   * - single kick from vdd, 100 fF
     - +0.071 V
     - +0.080 V
     - +0.105 V
   * - discharge through a 16/0.35 pfet gated at 0 V, then kick, 182 fF
     - -0.40 V (1.50 V below the well)
     - -0.63 V (1.83 V)
     - -0.84 V (2.14 V)
   * - discharge through a pfet gated at -0.4 V, then kick, 22 fF
     - -0.40 V (1.50 V)
     - -0.50 V (1.69 V)
     - -0.54 V (1.84 V)

The second step scales with the supply and the first ends one threshold above ground, which moves with process and temperature. A capacitor large enough to conduct at the slow corner therefore overstresses the gate at the fast one. A diode clamp from the node to ground did not help in the probe, because it cannot follow a 0.2 ns edge and it costs low level at the slow corner.

Booster level bounds
--------------------

The boosted low level is bounded on both sides at every corner, transients included.

.. list-table::
   :header-rows: 1

   * - Goal
     - Bound
     - Reason
   * - low level
     - at most -0.3 V, and about 0.85 V below the 12 uA memory node
     - the input and output switches must pass 8 uA at 12 uA of memory current at ss and -40 C, which -0.3 V alone does not give (see below)
   * - gate to well
     - at most 1.8 V at every instant
     - the rating of pfet_01v8_lvt; the models do not break down, so no other row would show an overstress
   * - rise of the low level over a 22 ns phase at 85 C
     - at most 50 mV
     - the off pull-up leaks 0.36 uA into the node at ff, 1.3 V, 85 C in the probe

The probe shows that the discharge device must be gated by a boosted level itself for both bounds to hold. The review of this change (rows 19 to 24 of the design review, probes in ``doc/probes/review``) showed that no generator of that level has been found that keeps to the same rules, so the booster circuit is not settled. The following requirements were added, and the booster stays on the pending list until its bench meets all of them at all 13 corners, starting from power-on with every node at 0 V.

* The negative level that gates the discharge devices comes from a circuit of its own, for example one clamped negative rail from a clocked pfet charge pump, with its supply current and MIM area in the budgets.
* The low level is also bounded against the memory node. At 12 uA, ss and -40 C the memory node is near 0.45 V, and an 8/0.35 switch gated at -0.3 V needs 0.32 V to 0.65 V of drop to pass 8 uA. The gate must sit about 0.85 V below the 12 uA node, so the sizing study sets a floor on that node or widens the input and output switches, and shows the window against -0.5 V, the 1.8 V bound at 1.3 V.
* The pull-up is a long device (1/1 leaks 5.8 nA at ff, 1.3 V, 85 C against 359 nA for 1/0.35), because the leakage of a short one raises the low level by 180 mV in 22 ns and moves a dummy gate by enough to break the offset row.
* The discharge starts inside the non-overlap before the phase, and the booster bench reports the turn-on time at every corner. The settling budget is then a time constant of at most (22 ns less the turn-on time and the advance of phi1a) / 5.3.

Clock buffers inside the cell
-----------------------------

Every boost capacitor and every discharge gate is driven by a buffer inside ``si_memory`` that runs from the cell's own ``vdd``, so that the booster's switching current is part of ``supply_ua``. The clock ports see only buffer inputs. With four boosted gates, the booster's switching current is about 4 (C + Cnode) vdd f, where Cnode is the switch gate and wiring on the boosted node. At 1.3 V and 20 MHz, and after 20 uA of bias, 5 uA of reference and up to 5 uA of cascode bias, 10 uA are left, so C + Cnode must stay under about 96 fF for each boosted gate. The 182 fF capacitor of the probe would draw close to 20 uA and is ruled out by the supply row as well.

Leakage is of the same size as the switching current. At ff, 1.3 V and 85 C one boosted gate with inverter drivers drew 2.46 uA in the review probe (``doc/probes/review/supply.sp``, run by ``run.sh`` at that corner) against about 1.0 uA of switching current, most of it through a 16/0.35 discharge device with its gate and source at vdd. The supply budget therefore counts the leakage of every booster device and logic gate at that corner, and the charge pump's current, and the discharge and pull-up devices are stacked or lengthened to fit.

Guard rings around cores
------------------------

Every primitive is drawn as a core without a ring. A ring is a wrapper, added when a primitive is signed off alone. ``clock_booster`` and ``si_memory`` are placed from ringless cores in shared wells inside one outer ring, so that the MIM boost capacitors (metal 3 and above) can lie over the devices. Four boost capacitors of 22 fF take about 44 um^2 of MIM at 2 fF/um^2; placed beside the devices instead, capacitors of 100 fF would take 200 um^2 and the cell could not meet 650 um^2.

Cores carry no well taps of their own. A block that places cores in shared wells puts an n-tap in every n-well and keeps every nfet within 15 um of a p-tap along a path that does not cross a well, because the stand-alone sign-off of a wrapped core says nothing about the latch-up distances inside the block.

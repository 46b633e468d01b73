Sizing study
============

The memory cell is sized on its schematic, ``cells/si_memory.yaml``, first with ideal gate levels standing in for the switch drive and then with the cell's own drive, described under Switch drive. The study starts from the plan's second schematic probe and changes it where its own runs showed a reason. Every figure below names the command that made it and the commit it ran on. The runs use the kit's model files directly, one ngspice thread each, through ``alkmirrorkit.sizing.runner``.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Change from the second probe, and why
   * - memory, and its cascode
     - 8 fingers of 5/0.5 um each
     - none
   * - gate switch and dummy
     - 1.05/0.35 um and 0.6/0.35 um
     - 1.75:1, the ratio sweep's optimum, on a 0.6 um dummy so that the gate switch conducts soon enough to keep the input pin inside the rails (see Input pin in the sample phase); 0.735/0.42 um before, 0.84/0.48 um in the probe
   * - input and output switches
     - 4/0.35 um
     - a lower switch level at the slow cold corner and more THD margin (2/0.35 um before)
   * - held-gate capacitor
     - MIM, 8.5 by 8.5 um
     - none
   * - bias mirror
     - pfet units of two 1/1 um fingers, 2 reference, 16 output and 2 for the cascode bias
     - 8:1 as the plan's budget (10:1 in the probe)
   * - bias cascode
     - 16 fingers of 2/1 um
     - none
   * - cascode gate biases
     - as the probe
     - none

Hand analysis
-------------

``make size`` on commit 9760b84, with uncommitted changes to the README and the pending list only, wrote ``build/sizing/hand.md``. Its operating points are ngspice ``op`` runs of the cell held in its sample phase at VH = 1.32 vdd, at every corner and at 12 uA and 28 uA of memory current. The bias comes out at 16.2 uA to 19.8 uA instead of 20 uA, because the mirror's output has less drain-source voltage than its diode.

.. list-table::
   :header-rows: 1

   * - Figure
     - Range over the 13 corners
   * - memory gate voltage
     - 0.420 V (ff, 1.1 V, 85 C, 11.6 uA) to 0.592 V (ss, 1.3 V, -40 C, 25.3 uA)
   * - smallest saturation margin
     - 55 mV for the bias source at ss, 1.1 V, -40 C, and 58 mV for the memory cascode at ff, 1.3 V, 85 C
   * - ``ibias`` pin
     - 0.352 V (ss, 1.1 V, -40 C) to 0.932 V
   * - sample-phase time constant
     - 0.42 ns to 1.51 ns
   * - kick on the memory cascode gate at full scale
     - 8.6 mV to 24.9 mV, recovering in a few ns
   * - offset sigma, gm sigma(Q)/CG
     - 10.0 nA to 36.7 nA
   * - conductance gain error
     - 0.29% to 1.01% (ff, 1.1 V, 85 C)
   * - supply without the switch drive
     - 21.7 uA to 26.3 uA
   * - dynamic range from kT/C
     - 37.3 dB to 47.0 dB

The time constant that the step response shows is CG/gm of the diode-connected memory, plus the gate switch resistance times the cell node's own capacitance. The plan's CG(1/gm + Ron), which puts the switch in series with the held gate, came out twice the simulated value. A step on the cell node with the gate held also kicks the memory cascode's gate through the cascode's drain overlap, and the memory's drain follows. That kick accounts for half the current change a few ns after the step, and it recovers before the end of a phase, so the gain error is counted once the cascode gates have recovered.

Each hand figure was compared with a second simulation at tt in the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand
     - Simulation
     - Hand over simulation
   * - held gate step as the gate switch opens, dummy held off
     - -2.41 mV
     - -2.61 mV
     - 0.92
   * - sample-phase time constant
     - 0.735 ns
     - 0.729 ns
     - 1.01
   * - current change per volt on the cell node with the gate held
     - 0.746 uS
     - 0.682 uS
     - 1.09
   * - offset sigma, 30 mismatch samples
     - 21.5 nA
     - 28.6 nA
     - 0.75

The injection comparison holds the dummy off, because with the dummy working the net step is a small difference of two charges that the hand formula cannot resolve. The hand offset counts only the threshold spread of the gate switch and the dummy. The remaining 18 nA rms of the Monte Carlo is not accounted for.

The dummy's term, the kicks, the recovery and the gain terms were compared at tt on commit 11ab744 by the tests of ``tests/test_hand.py`` named below, each of which fails outside 1/1.5 to 1.5 and on a sign that differs from the hand's. ``python -m alkmirrorkit size --workers 3`` (``make size`` with three workers) on the same commit printed the same rows in the last table of ``build/sizing/hand.md``. Three hand formulas were corrected first. ngspice's cgg is the intrinsic gate capacitance alone (an ac run of the gate switch device gives cgg plus both overlaps), so the channel charge no longer takes the overlaps out of it and the held gate now includes the memory's 18.8 fF of overlap (commit 3816289). The node's movement between the phases counts the next cell's input switch as well as the cell's output switch (commit 77dbb7b). The ncg recovery takes the diode stack's tail as driven from ncg, 71.5 kOhm against 103.5 kOhm before (commit 47e3ae0). On commit 11ab744 the four comparisons in the table above gave 0.95, 1.09, 0.96 and 0.66.

``test_dummy_term_against_its_gate_edge_alone`` holds the cell node at its operating point through the input switch, opens the gate switch at 5 ns and closes the dummy alone at 10 ns (``checks.dummy_deck``). The simulated term is the held current's step across the dummy's edge, less the same step in a run with the dummy held off, and the hand term is gm times the dummy's channel and overlap charge over the held gate. The hand gives +1671 nA against +1873 nA simulated, a ratio of 0.89.

``test_kick_on_the_memory_cascode_gate_against_a_node_fall``, ``test_kick_on_the_bias_cascode_gate_against_a_node_fall`` and ``test_kick_on_the_bias_mirror_gate_against_a_node_fall`` force the cell node down by the hand's full-scale movement of 52.3 mV in 20 ps with the memory gate held (``checks.kick_deck``), and read each gate's larger excursion in the next 2 ns. The hand gives -15.49 mV on ncg against -10.02 mV (1.55), -6.00 mV on pcg against -1.75 mV (3.42) and -5.2 uV on the bias mirror gate against -16.4 uV (0.32). Every sign agrees, and all three are listed misses. The hand takes each cascode's whole gate capacitance as bootstrapped by its source, but the gate-bulk part (12.7 fF on the memory cascode, 32 fF on the bias cascode) is not. With it and 3.9 fF of junctions and overlaps on ncg, the formula gives 10.5 mV. The pcg node carries only its diode's 4.9 fF, so the bias cascode's 80 fF of gate-source capacitance ties it to xo, which moves 2.13 mV against the hand's 1.36 mV. Later than 2 ns the ncg kick drives pcg up by 1.8 mV through pcg_source, which the hand does not count.

``test_recovery_of_the_memory_cascode_gate_against_a_charge_on_it`` and ``test_recovery_of_the_bias_cascode_gate_against_a_charge_on_it`` put 0.5 fC on one bias gate in 0.5 ns with the cell node and the memory gate held (``checks.charge_deck``), and take the time constant of its return from its excursion 2 ns and 6 ns later. The hand gives 2.50 ns for ncg against 3.96 ns (0.63) and 0.98 ns for pcg against 8.57 ns (0.11), and both are listed misses. The stack resistances agree with op probes (71.5 kOhm against 68.9 kOhm on ncg, 178 kOhm against 157 kOhm on pcg), so the capacitance is what the hand lacks. With the gate-bulk, junction and overlap capacitance of the kick, the ncg figure becomes 3.69 ns, and the charge shows about 62 fF on pcg against the hand's 5.5 fF. Before the stack's correction the ncg figure was 3.62 ns, inside the tolerance only because its resistance was 1.5 times too high.

``test_node_fall_between_the_phases_against_a_handover`` and ``test_gain_error_from_the_node_movement_against_a_handover`` let the cell sample +8 uA and hand it over at 6 ns to a second cell in its sample phase, and in a second run to a source at the node's +8 uA operating voltage (``checks.handover_deck``). The first run gives the node's fall between the phases. The two runs give the output current's slope against the node, 0.704 uS beside the hand's 0.683 uS, and its product with the fall over 8 uA is the gain error. The hand gives a fall of 52.3 mV against 57.4 mV (0.91) and a gain error of 0.447 % against 0.505 % (0.88). The gain terms hold this one term, made of the two cascode stacks and the memory drain's coupling to the held gate, and the hand has no wiring term of its own (Results).

The area at three times the gate area is 363 um^2 for the memory, switches, bias and cascode biases against 384 um^2 budgeted for those lines. The switches exceed their 6 um^2 line at 10 um^2 with the 4 um input and output switches, and the bias lines have the slack. The switch drive and the ring are not drawn.

With the bias mirror at half its ratio, the settling of each sample at the gm of its own current predicts a THD of -46.0 dBc at ss, 1.1 V, 85 C and -64.6 dBc at ff, 1.3 V, 85 C. If the simulation agrees, the cell meets the -40 dBc row at half bias, and the half-bias fault would not be caught by that row. With the present sizes the short FFT bench gives -38.60 dBc at ss, 1.1 V, 85 C at half bias, where ``make size`` now predicts -46.4 dBc, so the THD row does catch the fault (Results, Planted faults).

The stretch row for dynamic range asks for 54 dB. kT/C noise alone would need about 11 pF on the held gate at the largest gm, and CG/gm would then be tens of ns against the 22 ns phase.

Switch-to-dummy ratio
---------------------

``make sweep`` (``alkmirrorkit sweep --workers 7``) at tt on commit 9760b84 ran the transfer bench over dummy widths from 0.42 um to 1.2 um and ratios from 1 to 3. The error is the largest deviation of the held output from the input over the five levels, as a share of the 8 uA full scale.

.. list-table::
   :header-rows: 1

   * - Point
     - Switch
     - Dummy
     - Error
   * - optimum, 1.75:1
     - 0.735 um
     - 0.42 um
     - 0.84%
   * - best at 2:1
     - 0.84 um
     - 0.42 um
     - 1.61%
   * - dummy gate held at 0, 2:1
     - 0.84 um
     - 0.42 um
     - 21.6%
   * - first reference's optimum, 0.8 um process, compared only
     - 2.9 um
     - 1.45 um, 2:1
     -

At every dummy width 1.75:1 was best and 2:1 next, and the error grew with the dummy width. The offset changes sign between the two, near 1.88:1 by interpolation, which was not simulated. The sweep's error at the second probe's sizes agreed within 0.002 percentage points with the same measure from the settle bench's settled outputs.

Lowest switch level
-------------------

``make level`` bisected VH seven times at every corner, for 2 um and 4 um input and output switches, with ideal gate drivers, until the transfer, settle and fft benches met the gain, settling and THD rows with the input pin inside the rails and the ``ibias`` pin at 0.3 V or more. It ran on the code of commit d2f0e65, which was committed while the run went on; its report names commit 9760b84 with uncommitted changes. The levels below are the lowest that passed, within the last bisection step of about 6 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - 2 um switches
     - 4 um switches
   * - tt
     - 1.308 V (1.090 vdd)
     - 1.266 V (1.055 vdd)
   * - tt, 1.1 V, -40 C
     - 1.363 V (1.239 vdd)
     - 1.330 V (1.209 vdd)
   * - ss, 1.1 V, -40 C
     - 1.433 V (1.303 vdd)
     - 1.401 V (1.273 vdd)
   * - ss, 1.1 V, 85 C
     - 1.308 V (1.189 vdd)
     - 1.286 V (1.169 vdd)
   * - ff, 1.1 V, -40 C
     - 1.313 V (1.194 vdd)
     - 1.270 V (1.154 vdd)
   * - every 1.3 V corner
     - 1.304 V to 1.437 V
     - 1.304 V to 1.398 V

With 4 um switches a level that scales with the supply must lie between 1.273 vdd, for ss, 1.1 V, -40 C, and 1.385 vdd, where it reaches 1.8 V at 1.3 V. The 4 um switches were kept for that wider window. A first run that judged gain and settling only found the same level at ss, 1.1 V, -40 C, but its level at ff, 1.1 V, -40 C gave -35.5 dBc of THD, so the search now judges THD too.

Switch drive
------------

The cell's own switch drive, ``cells/clock_booster.spice``, is a schematic written by hand and taken into ``cells/si_memory.yaml`` as a part. The cell's ports are now the plan's, and the benches drive ``phi1``, ``phi1a`` and ``phi2`` at vdd from ideal sources. The studies above still drive the switch gates directly, through the same benches with the drive left out.

The input and gate switches share a node x1 and the output switch has its own node x2. Each node rests at vdd, precharged through a pfet whose well is the node and whose gate is the switch gate it serves. The switch gates are driven by inverters that run from the node, so they rise to vdd at once. Node x1 is kicked through a MIM capacitor whose bottom plate is driven from the input switch driver's own input through three stages, so the kick arrives while the gates are still rising; x2's bottom plate rises two stages after the output switch gate. Each bottom plate falls slowly, over about 10 ns, so the precharge pfet, which turns on as the gates fall, holds the node at vdd as the kick is withdrawn. A latch set by ``phi2`` and cleared by ``phi1`` closes the input and gate switches when ``phi2`` falls, at the start of the gap before the sample phase, and each opens on its own pin's falling edge through one gate and its driver. The dummy has a node xd of its own, precharged in that gap and kicked when ``phi1`` rises, so it is already at its level when the gate switch opens. A level shifter on xd, switched by ``swb`` and ``swa``, drives the dummy as the complement of the gate switch's drive, a second one on xd, switched by ``t`` and ``tb``, drives xd's precharge pfet, and a MOS capacitor loads ``gsw`` (the lean drive of Drive redesign, which is not in the cell, drives the dummy with an inverter from xd instead).

``benches/booster.sp`` runs the drive with the four switches as loads, from a 1 us supply ramp with every node at 0 V, and is now a ``[[bench]]`` of ``signoff run`` (see below). The transfer, settle and fft benches run the whole cell. The runs below were made with ``alkmirrorkit.sizing.runner`` at every corner on the tree of commit f306d6e, with the shortened transfer, settle and booster benches of the sign-off run and the full fft bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst over the 13 corners
     - Bound
   * - switch level, lowest over the input, gate and output switches
     - 1.227 vdd (ff, 1.3 V, 85 C); 1.294 vdd at ss, 1.1 V, -40 C
     - what the corner needs (see Lowest level with the drive)
   * - highest node or gate over ground, which is not the largest voltage across a device: the level shifters' pfets exceed 1.8 V at the 1.3 V, -40 C corners (Architecture, Booster goals)
     - 1.772 V (ss, 1.3 V, -40 C), the gate switch's gate
     - 1.8 V
   * - p+ over its n-well for more than 0.1 V, per period
     - 0.877 ns (ff, 1.3 V, 85 C)
     - 1 ns
   * - p+ over its n-well during the ramp
     - 0.481 V (ss, 1.3 V, -40 C)
     - 0.5 V
   * - dummy gate ripple in the hold
     - 4.51 mV (ff, 1.3 V, 85 C)
     - 7 mV
   * - periods after the ramp to the final level
     - 0
     - 20
   * - drive current
     - 8.2 uA to 13.6 uA
     -
   * - gain
     - 0.9897 (ss, 1.1 V, -40 C)
     - 0.98 to 1.02
   * - settling error
     - 0.171% (ff, 1.3 V, 85 C)
     - 0.5%
   * - THD, full fft bench
     - -53.3 dBc (ss, 1.1 V, -40 C); -70.4 dBc to -53.3 dBc, SFDR at least 53.8 dB
     - -40 dBc
   * - supply current, drive included
     - 39.85 uA (ff, 1.3 V, 85 C)
     - 40 uA
   * - input pin, highest
     - 0.931 V (ss, 1.1 V, -40 C, settle bench)
     - vdd
   * - ``ibias`` pin, lowest
     - 0.351 V (ss, 1.1 V, -40 C)
     - 0.3 V

The shortened booster bench stops 20 periods after the ramp in place of 30 and runs at ``reltol=1e-3``. At ss, 1.3 V, -40 C and ff, 1.3 V, 85 C it was compared with the long bench on the same netlist: the highest node over ground was 1.772 V and 1.683 V against 1.778 V and 1.685 V, the p+ time over its well 0.307 ns and 0.877 ns against 0.262 ns and 0.849 ns, and the current 10.25 uA and 13.59 uA against 10.29 uA and 13.64 uA. It takes about 20 s a corner where the long one took 80 s to 90 s.

The transfer bench reads the output current 1.2 ns before the end of the output phase, just before the load cell's gate switch opens. After that the load holds what it sampled, and the current through the probe is the load's, with the load's own injection in it; read at the end of the phase, the cell with a real drive in its load showed a gain of 0.977 where the same cell into an ideally driven load showed 0.9997 at tt.

With the drive in place, the transfer bench was run once through ``signoff sim signoff/si_memory.toml transfer --corner tt --schematic``, in a scratch copy of the configuration with ``si_memory`` and its transfer bench added, on commit 427bcd5. It gave a gain of 0.99708, an offset of -17.9 nA and 34.37 uA of supply. Its 30 mismatch samples gave an offset sigma of 24.6 nA, but a supply current of 30.1 uA to 41.7 uA (sigma 2.9 uA), so some samples exceed 40 uA at tt, which the supply row, judged at nominal, does not see. The 31 runs took 70 minutes of CPU, about 135 s a run.

The project's runner loads the kit's model files itself, and signoff loads its own. ``make crosscheck``, part of ``make test``, runs the transfer bench at tt both ways on the schematic, through the runner and through ``signoff sim signoff/si_memory.toml transfer --schematic --corner tt --samples 0``, and fails unless the gain agrees within 2e-5 and the supply current within 2 nA. On commit c031672 both gave a gain of 1.00298 and 33.9412 uA, equal to the printed digits, and the runner's run took 12.5 s.

Input pin in the sample phase
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the drive of commit 6f47069 the input pin rose to 1.827 V at ss, 1.1 V, -40 C and 1.154 V at tt, 1.1 V, -40 C in the long settle bench (1.807 V and 1.146 V in the short one). When ``phi2`` falls and the output switch opens, the node holds the previous sample's current against the bias current, so after a -8 uA sample 8 uA flows into it. The gate switch does not conduct until its gate is kicked, because at that corner the held gate sits at 0.55 V and vdd alone leaves too little overdrive. The node therefore climbed to 0.96 V, where the bias cascode leaves saturation, and the input switch, whose gate then stood at 1.41 V, could not carry the +8 uA when it arrived, so the pin charged until the bias cascode's drain junction clamped it at vdd plus 0.7 V.

The attempts, each run in the short settle bench at ss, 1.1 V, -40 C, with the supply at ff, 1.3 V, 85 C:

.. list-table::
   :header-rows: 1

   * - Change
     - Pin, highest
     - Supply
   * - gate switch driver pull-up 0.42 um to 1 um
     - 1.797 V
     - not run
   * - x1's kick driven from the input switch driver's input through an added inverter, in place of from the input switch gate
     - 1.303 V
     - not run
   * - both of the above
     - 1.228 V
     - 39.92 uA
   * - and the gate switch widened to 1.05 um on a 0.6 um dummy (1.75:1, so the dummy still absorbs its share)
     - 1.074 V
     - 39.95 uA
   * - and the MOS capacitor on the gate switch's gate halved to 0.5 by 1 um (taken)
     - 0.931 V
     - 39.85 uA

The kick taken from the driver's input directly, with a single-stage bottom-plate driver, gave 1.307 V, because the kick then arrived while x1's precharge pfet still conducted. Halving the cascode-gate branch to 1.25 uA (a 2:16:1 mirror, a 2.5 um diode and a 4 um long tail) saved 1.3 uA of supply but raised the settling error to 0.60% at ss, 1.1 V, 85 C, so it was not kept. The wider gate switch moved the offset at tt from -10 nA to about -50 nA, and the gain at ss, 1.1 V, -40 C from 0.9937 to 0.9897. The larger MOS capacitor had kept the gate switch's gate lower at ss, 1.3 V, -40 C (1.745 V against 1.778 V with the halved one, both in the long booster bench), so the overstress bound now has 28 mV of margin in the short bench and 22 mV in the long one.


Benches in the sign-off run
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The transfer and settle benches are now ``[[bench]]`` entries of ``signoff/si_memory.toml``, with ``si_memory`` as a cell whose layout is not drawn yet, so ``signoff run`` holds the gain, settling, offset and supply rows to the schematic, drive included. To fit the offset row's 390 runs into CI, both benches run with ``reltol=1e-3``, ``abstol=1e-12`` and ``chgtol=1e-15`` in place of ``1e-4``, ``1e-13`` and ``1e-17``, and the transfer bench holds each level for one period after a start-up of two, 350 ns in all in place of 1 us. The transfer bench then took 11 s to 14 s a run. Each input level now follows the previous one by a single period, as it does in use, so the settling of a 4 uA step is in the transfer figures.

The shortened benches were compared with the long ones, both from the same commit's netlist (long: the 13-corner runs above; short: ``alkmirrorkit.sizing.runner`` on the working tree of this change).

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, short / long
     - Offset (nA), short / long
     - Supply (uA), short / long
     - Settling (%), short / long
   * - tt
     - 0.99677 / 0.99708
     - -10.0 / -17.9
     - 34.30 / 34.37
     - 0.1186 / 0.1175
   * - ss, 1.1 V, -40 C
     - 0.99368 / 0.99138
     - 21.2 / 27.7
     - 29.72 / 29.89
     - 0.4434 / 0.4600
   * - ss, 1.1 V, 85 C
     - 0.99462 / 0.99465
     - 33.7 / 32.4
     - 33.00 / 33.11
     - 0.1441 / 0.1450
   * - ff, 1.3 V, 85 C
     - 0.99599 / 0.99604
     - -3.1 / -5.2
     - 39.36 / 39.46
     - 0.1601 / 0.1599
   * - ff, 1.1 V, -40 C
     - 0.99677 / 0.99697
     - -44.5 / -52.0
     - 32.09 / 32.18
     - not run
   * - tt, 1.3 V, -40 C
     - 0.99769 / 0.99789
     - -35.6 / -44.0
     - 34.00 / 34.09
     - not run

The offset moves by up to 8 nA, the same way at most corners, and the sigma over mismatch samples is taken about their mean. The gain moves by at most 0.0023, at ss, 1.1 V, -40 C, where the input pin leaves the rails on the full-scale step.

``signoff run signoff/si_memory.toml --only spec`` with these benches, in a scratch clone of commit 427bcd5 with the two benches and the configuration of this change copied in, met every row that it could judge on the schematic:

.. list-table::
   :header-rows: 1

   * - Row
     - Worst of 13 corners
     - Limit
   * - gain
     - 0.99368 (ss, 1.1 V, -40 C); 0.99368 to 0.99874
     - 0.98 to 1.02
   * - settling
     - 0.443% (ss, 1.1 V, -40 C)
     - 0.5%
   * - offset sigma, 30 samples a corner
     - 32.0 nA (ff, 1.3 V, -40 C); 21.4 nA to 32.0 nA
     - 150 nA
   * - supply current
     - 39.36 uA (ff, 1.3 V, 85 C)
     - 40 uA

That run took 690 s on 8 cores and 81.6 minutes of CPU, about 41 minutes on two cores. The FFT bench, at several minutes a corner with the drive in place, was not in that run, so the THD row was judged only by the project runs above until its short form entered the run (see The FFT bench in the sign-off run).

With the drive of commit f306d6e (the kick moved, the wider gate switch), ``signoff run signoff/si_memory.toml --only spec,goals`` in a clean clone of that commit, with the booster bench, its stretch rows and the goals above added, gave the figures below. It took 28 minutes on 8 cores shared with two other studies, so its 97.5 minutes of CPU are no measure of CI.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst of 13 corners
     - Limit
   * - gain
     - 0.98972 (ss, 1.1 V, -40 C); 0.98972 to 0.99892
     - 0.98 to 1.02
   * - settling
     - 0.171% (ff, 1.3 V, 85 C)
     - 0.5%
   * - offset sigma, 30 samples a corner
     - 42.5 nA (ff, 1.3 V, -40 C); 28.5 nA to 42.5 nA
     - 150 nA
   * - supply current
     - 39.85 uA (ff, 1.3 V, 85 C)
     - 40 uA
   * - booster highest node over ground (goal; not the largest voltage across a device)
     - 1.772 V (ss, 1.3 V, -40 C)
     - 1.8 V
   * - booster p+ forward time a period (goal)
     - 0.877 ns (ff, 1.3 V, 85 C)
     - 1 ns
   * - booster p+ forward during the ramp (goal)
     - 0.480 V (ss, 1.3 V, -40 C)
     - 0.5 V
   * - booster dummy ripple (goal)
     - 4.51 mV (ff, 1.3 V, 85 C)
     - 7 mV
   * - booster start-up (goal)
     - 0 periods
     - 20 periods

The wider gate switch raised the offset sigma from 32.0 nA, because its own charge and its mismatch grow with its width. The THD row is judged by project runs of the full fft bench on the same commit (see Switch drive), which took 338 s to 1146 s a corner with three at a time on the shared machine.

Transfer bench load and run time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The offset row runs the transfer bench 31 times at each of the 13 corners, so the transfer bench is most of the CPU time of ``signoff run``. Its load is now ``si_memory_load``, the memory cell without its drive, with the switch gates as pins. ``make spice`` and ``make views`` write it from ``cells/si_memory.yaml`` (``alkmirrorkit load``), and ``signoff/si_memory.toml`` lists it as a cell without layout. Its input and gate switches are always on and its dummy and output switch always off, so it stays in its sample phase. The switches are held at the level that the cell's own drive gave its input switch in the last sample phase: an ideal sample-and-hold in the bench tracks ``xdut.gin`` while ``phi1a`` is high, from the second period on. Before that the level is 1.28 vdd, because the first sample phase comes before ``phi2`` has set the drive's latch and is not boosted. The bench's maximum time step is 1 ns in place of 0.25 ns. The load's drive was 58 of the bench's 168 transistors, and a run now takes about 7,000 Newton iterations where it took about 11,000. The settle, droop, noise and booster benches are unchanged.

The tolerances were set before the comparison: gain 5e-4, offset 10 nA, supply current 0.05 uA, each pin 10 mV, settling error 0.02 points, droop 0.01 points and the offset sigma of 30 samples 5 nA. The table gives ``signoff sim signoff/si_memory.toml transfer --schematic --corner C --samples 0`` on commit 34e1ced (old) and on the working tree of this change (new), the two run side by side at each corner on a shared 8-core machine. The CPU time is that of the whole ``signoff sim`` of one corner, of which about 1.8 s is signoff's own (its time for the mirror bench, whose ngspice run takes 0.4 s).

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, old / new
     - Offset (nA)
     - Supply (uA)
     - Input pin, lowest (V)
     - Input pin, highest (V)
     - ``ibias`` pin, lowest (V)
     - CPU (s)
   * - tt
     - 1.00298 / 1.00278
     - -163.9 / -164.4
     - 33.941 / 33.956
     - 0.2479 / 0.2469
     - 0.6245 / 0.6253
     - 0.6446 / 0.6446
     - 14.0 / 6.4
   * - tt, 1.1 V, -40 C
     - 1.00039 / 0.99997
     - -147.3 / -141.6
     - 30.765 / 30.771
     - 0.3235 / 0.3219
     - 0.7249 / 0.7306
     - 0.4350 / 0.4350
     - 15.6 / 6.2
   * - tt, 1.1 V, 85 C
     - 0.99948 / 0.99929
     - -119.6 / -122.4
     - 33.981 / 33.977
     - 0.2403 / 0.2399
     - 0.6061 / 0.6092
     - 0.6383 / 0.6382
     - 11.6 / 6.4
   * - tt, 1.3 V, -40 C
     - 1.00614 / 1.00640
     - -232.0 / -230.5
     - 33.650 / 33.672
     - 0.2727 / 0.2719
     - 0.6452 / 0.6467
     - 0.6353 / 0.6353
     - 14.1 / 7.0
   * - tt, 1.3 V, 85 C
     - 1.00411 / 1.00390
     - -173.5 / -174.6
     - 36.789 / 36.802
     - 0.2027 / 0.2023
     - 0.5600 / 0.5660
     - 0.8385 / 0.8385
     - 12.3 / 4.9
   * - ss, 1.1 V, -40 C
     - 0.99457 / 0.99474
     - -81.7 / -80.4
     - 29.502 / 29.497
     - 0.3506 / 0.3497
     - 0.7289 / 0.7290
     - 0.3441 / 0.3441
     - 13.9 / 6.7
   * - ss, 1.1 V, 85 C
     - 0.99548 / 0.99569
     - -67.8 / -64.2
     - 32.704 / 32.701
     - 0.2671 / 0.2664
     - 0.6598 / 0.6596
     - 0.5465 / 0.5465
     - 12.6 / 5.6
   * - ss, 1.3 V, -40 C
     - 1.00323 / 1.00347
     - -162.6 / -163.8
     - 33.139 / 33.159
     - 0.3051 / 0.3036
     - 0.7079 / 0.7127
     - 0.5445 / 0.5445
     - 15.5 / 7.2
   * - ss, 1.3 V, 85 C
     - 1.00259 / 1.00219
     - -123.3 / -124.4
     - 35.898 / 35.927
     - 0.2324 / 0.2320
     - 0.6025 / 0.6079
     - 0.7468 / 0.7468
     - 14.2 / 7.2
   * - ff, 1.1 V, -40 C
     - 1.00255 / 1.00254
     - -190.8 / -189.6
     - 31.761 / 31.765
     - 0.2938 / 0.2930
     - 0.6595 / 0.6605
     - 0.5246 / 0.5246
     - 14.9 / 7.3
   * - ff, 1.1 V, 85 C
     - 1.00137 / 1.00126
     - -165.6 / -169.4
     - 36.608 / 36.603
     - 0.2157 / 0.2152
     - 0.5591 / 0.5617
     - 0.7279 / 0.7279
     - 12.9 / 6.9
   * - ff, 1.3 V, -40 C
     - 1.00796 / 1.00765
     - -280.0 / -278.7
     - 34.186 / 34.188
     - 0.2397 / 0.2394
     - 0.6094 / 0.6133
     - 0.7249 / 0.7249
     - 14.2 / 6.8
   * - ff, 1.3 V, 85 C
     - 1.00622 / 1.00611
     - -242.5 / -244.3
     - 39.375 / 39.355
     - 0.1759 / 0.1757
     - 0.5235 / 0.5293
     - 0.9281 / 0.9281
     - 12.3 / 6.4

The largest changes are 4.2e-4 in gain (tt, 1.1 V, -40 C), 5.7 nA in offset (the same corner), 0.029 uA in supply current (ss, 1.3 V, 85 C) and 6.0 mV on the input pin (tt, 1.3 V, 85 C). ``signoff sim signoff/si_memory.toml transfer --schematic --corner C -j 3`` (``-j 2`` for the old bench at ff, 1.3 V, 85 C), 30 mismatch samples and the nominal run, gave these offsets.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset sigma (nA), old / new
     - Offset range (nA), old
     - Offset range (nA), new
     - CPU of the 31 runs (s), old / new
   * - tt
     - 37.65 / 37.54
     - -259.5 to -84.8
     - -258.8 to -85.0
     - 264 / 158
   * - ff, 1.3 V, 85 C
     - 44.43 / 44.10
     - -344.9 to -148.8
     - -346.8 to -152.2
     - 392 / 143

The batches ran at different times on the shared machine, so their CPU times compare less well than the table above. By the side-by-side runs a transfer run takes 0.48 of its former CPU time with signoff's own share, and about 0.40 without it. The spec check's estimate below takes each corner's transfer time from that table less signoff's 1.8 s, 31 runs a corner, and the other benches at their tt time (ngspice alone) 13 times, all measured on the same machine within the hour, when the old transfer bench took 11 s a run at tt.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU a corner (s)
     - Runs
     - Before (min)
     - After (min)
   * - transfer
     - 11.9 / 4.7 on average
     - 403
     - 79.9
     - 31.9
   * - settle
     - 23.8
     - 13
     - 5.2
     - 5.2
   * - droop
     - 29.3
     - 13
     - 6.3
     - 6.3
   * - booster
     - 17.4
     - 13
     - 3.8
     - 3.8
   * - noise
     - 3.3
     - 13
     - 0.7
     - 0.7
   * - mirror
     - 0.4
     - 13
     - 0.1
     - 0.1
   * - all
     -
     -
     - 96
     - 48

Other changes were tried and not kept. Unless the table says otherwise, each was run by hand in ngspice on the decks that ``signoff sim`` wrote, with signoff's ``.spiceinit``, and compared with the same deck unchanged.

.. list-table::
   :header-rows: 1

   * - Change
     - Work saved
     - Figure moved
   * - transfer load at one level for every corner, 1.28 vdd
     - as the kept load
     - gain +0.0010 at ss, 1.1 V, -40 C
   * - settle bench with the held load, at the level each corner's own drive reached
     - 16% to 22% of the iterations, on 110 of 168 transistors
     - settling error +0.023 points at tt, 1.3 V, 85 C (at 1.28 vdd, +0.027 there and -0.030 at ff, 1.3 V, -40 C)
   * - droop bench with the held load, the same way
     - 28% of the iterations, on the same transistors
     - droop +0.013 points at ss, 1.1 V, -40 C (+0.21 at 1.28 vdd)
   * - load switches clocked by ideal pulses at 1.28 vdd, in place of held on
     - as the kept load
     - input pin -19 mV at tt
   * - load switches driven by the cell's own gate waveforms half a period later, through ideal delay lines
     - none: 57% more iterations
     - gain +8.6e-4, input pin +56 mV at tt
   * - the load as the cell itself, phi pins held and gate nodes forced
     - the kept load's iterations, but the load's drive is still evaluated, so about 18% of the CPU time against the held load's 42% (both at 0.25 ns, at tt)
     - the same figures as the load without its drive at the same level
   * - transfer bench with one start-up period in place of two (300 ns)
     - 14% of the iterations
     - supply current +0.23 uA at ss, 1.1 V, -40 C
   * - settle maximum step 0.5 ns
     - 8% to 10% of the iterations
     - settling error -0.027 points at ff, 1.3 V, -40 C and +0.026 at tt, 1.3 V, 85 C
   * - droop maximum step 0.5 ns
     - 4% of the iterations
     - droop +0.015 points at ss, 1.1 V, -40 C
   * - ``method=trap``
     - 19% fewer time points
     - gain +0.0105 at tt
   * - ``trtol=10``, on the held load
     - 7% of the iterations
     - offset +4.4 nA, input pin -4.6 mV at tt
   * - ``bypass=1``
     - about 20% of the CPU time in one pair of runs
     - offset +49 nA at tt
   * - ``klu``, or ``.save`` of the four vectors the measures read
     - none beyond the spread of repeated runs, about 15%
     - none
   * - ``noopiter``
     - 80 to 100 of about 7,500 iterations, all in the operating point
     - none

On the drawn cell's extracted netlist at tt, in ``make model-check`` on commit 34e1ced and on the working tree of this change, the new bench gives a gain of 1.02101 against 1.0212, an offset of -1742.4 nA against -1754.8 nA and 41.862 uA against 41.898 uA of supply. There the old bench's load was extracted too, drawn drive included, while the new load stays a schematic. The offset moves by more than the 5 nA that the model check allows, so the model is fitted again to the new bench (Results, Behavioural model).

The held load's figures depend on its level because at ss, 1.1 V, -40 C the cell's output rings with the load for most of the output phase, so the level sets what is left of that ringing when the output is read. The old bench itself moves the gain at ss, 1.1 V, -40 C by 5.9e-4 when its maximum step is cut from 0.25 ns to 0.1 ns.

The FFT bench in the sign-off run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The THD row is judged in ``signoff run`` by ``benches/fft_short.sp``, the ``[[bench]]`` named ``fft``, with ``benches/fft.py`` as its post script. The post script imports numpy, which only the project's environment is sure to hold, so signoff runs it with ``.venv/bin/python``. The full bench, ``benches/fft.sp``, is unchanged and is what ``make thd`` runs. The short form keeps the 64-sample coherent record at 20 MS/s, the tone in bin 3, the sampling instant and the 0.25 ns maximum step, and the cell under test keeps its own drive. It differs from the full bench in three ways:

- ``reltol=1e-3`` in place of ``1e-4``, with ``abstol`` and ``chgtol`` unchanged;
- two settling periods in place of four;
- the load is the cell's own parts with their switch gates at 1.32 vdd on the timing of the study's ideal drive, in place of a second cell with its own drive. ``tests/test_benches.py`` holds the load's subcircuit equal to the cell's netlist without its drive.

Both forms were run through ``signoff sim`` on the schematic, one corner a command and three commands at a time, on the 8-core machine shared with other work (load average 6 to 15). The full form ran as ``signoff sim CONFIG fft --schematic --corner C -j 1`` on commit 7c5b32f, where CONFIG is a scratch copy of ``signoff/si_memory.toml`` whose ``fft`` bench is ``benches/fft.sp`` with the same post script. The short form ran as ``signoff sim signoff/si_memory.toml fft --schematic --corner C -j 1`` on commit f8db6d3. The cell's netlist and ``benches/fft.sp`` are the same on both commits. The CPU time is the user time of the command from ``/usr/bin/time -v``.

.. list-table::
   :header-rows: 1

   * - Corner
     - THD (dBc), full / short
     - SFDR (dB), full / short
     - CPU (s), full / short
     - Wall (s), full / short
   * - tt
     - -59.68 / -59.85
     - 60.13 / 60.26
     - 392 / 109
     - 405 / 262
   * - ss, 1.1 V, -40 C
     - -53.12 / -53.42
     - 53.68 / 53.99
     - 352 / 103
     - 364 / 256
   * - ff, 1.3 V, 85 C
     - -62.62 / -62.54
     - 63.42 / 63.40
     - 362 / 98
     - 376 / 245

The short form is within 0.30 dB of the full one in THD and 0.32 dB in SFDR, against the 0.5 dB and 1 dB allowed, and it takes between a quarter and a third of the CPU time. The CPU time of one deck varies by about a quarter with the machine's load, so the times are good to that.

The tolerances and the load were chosen at ss, 1.1 V, -40 C, the corner of highest THD, by the same command on scratch decks that change the full bench as listed. All but the last row keep the load with its own drive.

.. list-table::
   :header-rows: 1

   * - Change from the full bench
     - THD (dBc)
     - SFDR (dB)
     - CPU (s)
   * - none
     - -53.12
     - 53.68
     - 352
   * - ``reltol=1e-3 abstol=1e-12 chgtol=1e-15``, the transfer bench's
     - -54.17
     - 54.84
     - 91
   * - ``reltol=1e-4 abstol=1e-12 chgtol=1e-15``
     - -53.32
     - 53.88
     - 196
   * - ``reltol=3e-4``
     - -53.16
     - 53.71
     - 264
   * - ``reltol=1e-3``
     - -53.31
     - 53.86
     - 172
   * - ``reltol=2e-3``
     - -53.59
     - 54.17
     - 174
   * - ``reltol=1e-3 abstol=1e-12``
     - -53.37
     - 53.93
     - 175
   * - ``reltol=1e-3 chgtol=1e-16``
     - -53.71
     - 54.32
     - 147
   * - ``reltol=1e-3``, two settling periods
     - -53.31
     - 53.87
     - 212
   * - ``reltol=1e-3``, maximum step 0.5 ns
     - -52.56
     - 53.15
     - 178
   * - ``reltol=1e-3``, maximum step 1 ns
     - -51.35
     - 51.65
     - 171
   * - maximum step 0.5 ns
     - -52.57
     - 53.14
     - 378
   * - ``reltol=1e-3``, trapezoidal integration
     - -46.06
     - 47.51
     - 141
   * - ``reltol=1e-3``, KLU solver
     - -53.35
     - 53.92
     - 175
   * - ``reltol=1e-3``, two settling periods, load on fixed levels (the short form)
     - -53.42
     - 53.99
     - 103

The charge tolerance and the maximum step move THD, and a looser ``reltol`` alone saves little, because the steps are set by the edges of the drive. The load on fixed levels takes the second drive out of the simulated circuit and saves about 40 % of the time. It moved no figure beyond its tolerance: against the ``reltol=1e-3`` deck with the load on its own drive, run at all three corners, the short form's THD moved by at most 0.12 dB and its SFDR by at most 0.13 dB (that deck gave -59.91 dBc and 60.35 dB at tt and -62.57 dBc and 63.28 dB at ff, 1.3 V, 85 C, in 166 s and 154 s).

The noise source of the noisy run (see Noisy FFT run) holds zero through the clean run. A 400 ns run of the short deck with that source and with none stopped at the same 6,858 time points with the same output current.

On the drawn cell's extracted netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff extract signoff/sweep.toml si_memory clock_booster`` wrote ``build/extracted/``, and a scratch script, not kept, built the decks as ``make memory-drawn`` does, with ``drawn.deck`` putting the extracted netlist in place of the schematic's. For the short FFT deck it added the schematic's part subcircuits, which the load on fixed levels is built from and which the flat extracted netlist lacks. Each run went through ``alkmirrorkit.sizing.runner`` in a process of its own, whose child CPU time is given. The full FFT deck on the extracted netlist puts the extracted cell, with its drawn drive, in the load as well.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU (s), schematic / extracted
     - Figures, schematic / extracted
   * - transfer at tt, commit 7c5b32f
     - 12.1 / 27.4 (2.26 times)
     - gain 1.00298 / 1.0212, supply 33.94 / 41.90 uA
   * - short FFT at tt, commit f8db6d3
     - 93.7 / 177.9 (1.90 times)
     - THD -59.85 / -38.56 dBc, SFDR 60.26 / 38.65 dB
   * - short FFT at ss, 1.1 V, -40 C, commit f8db6d3
     - 103 (``signoff sim``) / 181.0
     - THD -53.42 / -12.07 dBc, SFDR 53.99 / 15.11 dB
   * - full FFT at tt, commit 7c5b32f
     - 392 (``signoff sim``) / 1095
     - THD -59.68 / -37.99 dBc, SFDR 60.13 / 38.07 dB
   * - full FFT at ss, 1.1 V, -40 C, commit 7c5b32f
     - 352 (``signoff sim``) / 867
     - THD -53.12 / -10.98 dBc, SFDR 53.68 / 12.59 dB
   * - ``reltol=1e-3`` deck with the load on its own drive, at tt
     - 183.2 / 445.5 (2.43 times)
     - THD -59.85 / -38.16 dBc, SFDR 60.26 / 38.24 dB

The drawn cell misses the THD row on its extracted netlist at tt, by 2 dB, and at ss, 1.1 V, -40 C, where it does not work as a memory. There the short form does not hold to the full one: at tt it reads THD 0.58 dB and SFDR 0.58 dB lower, and at ss, 1.1 V, -40 C 1.1 dB and 2.5 dB. The tolerances alone hold at tt (the ``reltol=1e-3`` deck with the load on its own drive is 0.17 dB from the full one), so most of the difference is the load. On the extracted netlist the full form's load is the drawn cell with its drawn drive, whose switch level falls short at ss, 1.1 V, -40 C (Results, Clock booster layout), and the load on fixed levels does not reproduce it. The short form is therefore held to the schematic, as the row is, and its load must be settled again before the THD row moves to the extracted netlist.

Once every row is on an extracted netlist, the sign-off run will cost about twice what it does now. The schematic run is mostly the offset row's 390 transfer runs, which at 1.35 to 2.5 times (Design review, row 36) would take about 185 CPU minutes instead of 81.6. The THD row and its half-bias fault, 26 short FFT runs at about 1.9 times, would add about 80, so that the run alone would need about 265 CPU minutes, against CI's 120. The load on fixed levels would also lose its parts, because signoff supplies the extracted cell only, so the deck would need a netlist of its own for the load.

CPU time of the sign-off run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/si_memory.toml -j 5`` on commit 18fbd1d, with the fft bench at 13 corners and both half-bias faults, took 58 min 38 s and 151.0 minutes of CPU (8941.5 s user and 120.9 s system, from ``/usr/bin/time -v``) on the 8-core machine shared with other work, at a load average of 5 to 13. signoff gives no CPU time for each run, so the FFT bench's share is taken from the runs' summed wall time, each run holding one core. The 13 FFT runs of the spec check and the 13 of the half-bias fault took 31 % of it, about 47 CPU minutes or 108 s a run, the 403 transfer runs 60 %, and the settle, droop, booster and mirror runs the rest.

CI took about 85 CPU minutes before this change. The FFT bench's 47 minutes bring it to about 132 by this run's measure, over the 120 minutes of CI's budget, so the budget is not shown to be met. The CPU time of one deck varies by about a quarter with the machine's load, and the run has not been timed on an unloaded two-core machine. The half-bias fault's entry on the gain row costs 13 transfer runs, about 3 CPU minutes. The trials above found no looser setting of the short form that saves time within the tolerances: ``reltol=2e-3`` saved nothing, and a looser ``chgtol`` or a longer maximum step moved THD by more than 0.5 dB.

Noisy FFT run
~~~~~~~~~~~~~

``make sndr`` runs the noise bench with the drive held at 1.32 vdd at tt, ss, 1.1 V, -40 C and ff, 1.3 V, 85 C, and then the short FFT deck with the cell's own drive, once clean and once with a gaussian current of the stored noise's rms added to the input. The noisy source holds each value through a period and steps 1 ps after the period's clock edges, so the cell samples the value itself. A trnoise source, which steps on the clock edges, stopped every noisy run on a timestep too small at the first edge that met one of its steps, and it takes no delay. That is why the noise bench's ``trnoise_na``, the amplitude that an interpolating trnoise source would need, is shown beside the stored noise and not used. ``benches/fft.py`` prints ``sndr_noisy_db`` from the noisy record, and ``thd_dbc`` only from the clean one.

``make sndr`` on commit ad60e7d, with only this study's text uncommitted:

.. list-table::
   :header-rows: 1

   * - Corner
     - Stored noise (nA)
     - Noise bench's ``trnoise_na`` (nA)
     - Noisy less clean record, rms (nA)
     - THD (dBc), clean
     - SNDR (dB), noisy
     - SNDR by hand (dB)
   * - tt
     - 101.3
     - 143.2
     - 100.7
     - -59.85
     - 35.07
     - 35.13
   * - ss, 1.1 V, -40 C
     - 85.7
     - 121.0
     - 84.5
     - -53.42
     - 36.36
     - 36.51
   * - ff, 1.3 V, 85 C
     - 107.3
     - 151.6
     - 106.9
     - -62.54
     - 34.59
     - 34.64

The rms of the noisy record less the clean one lies within 1.5 % of the stored noise at each corner, where 64 samples leave a spread of about 9 %. The hand figure adds the stored noise, white over the 61 bins that are neither DC nor the tone, to the clean record's SNDR. The clean figures equal those of ``signoff sim`` above to the printed digits. The SNDR is set by the stored noise, 17 dB to 28 dB below the THD. An earlier run of ``make sndr`` on commit e593208, with the reltol 3e-4, four-period form of the deck, gave 35.12 dB, 36.42 dB and 34.65 dB. ``make sndr`` fails if the added noise lies outside 0.75 to 1.33 of the stored noise or the SNDR is more than 2 dB from the hand figure.

Lowest level with the drive
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``alkmirrorkit level --drive booster --workers 3`` (now ``make level-drive``) on commit f306d6e shrank the area of the three kick capacitors together, in the cell and in the load, and bisected that factor six times at each corner between 0.1 and 1, judging the transfer and settle benches for gain, settling and both pins. The level of a size is the lowest switch gate in the settle bench's last period. THD was not judged, because the fft bench takes many minutes a corner with the drive. The level each corner needs is the level at the lowest size that passed, and it became that corner's ``[[goal]]`` for the booster bench's ``vh_min``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Level needed
     - Level drawn
     - Margin
   * - tt
     - 1.242 V
     - 1.514 V
     - 272 mV
   * - tt, 1.1 V, -40 C
     - 1.312 V
     - 1.403 V
     - 91 mV
   * - tt, 1.1 V, 85 C
     - 1.189 V
     - 1.387 V
     - 198 mV
   * - tt, 1.3 V, -40 C
     - 1.316 V
     - 1.643 V
     - 327 mV
   * - tt, 1.3 V, 85 C
     - 1.208 V
     - 1.629 V
     - 421 mV
   * - ss, 1.1 V, -40 C
     - 1.401 V
     - 1.428 V
     - 27 mV
   * - ss, 1.1 V, 85 C
     - 1.246 V
     - 1.412 V
     - 166 mV
   * - ss, 1.3 V, -40 C
     - 1.376 V
     - 1.672 V
     - 296 mV
   * - ss, 1.3 V, 85 C
     - 1.247 V
     - 1.658 V
     - 411 mV
   * - ff, 1.1 V, -40 C
     - 1.247 V
     - 1.375 V
     - 128 mV
   * - ff, 1.1 V, 85 C
     - 1.121 V
     - 1.355 V
     - 234 mV
   * - ff, 1.3 V, -40 C
     - 1.239 V
     - 1.609 V
     - 370 mV
   * - ff, 1.3 V, 85 C
     - 1.202 V
     - 1.591 V
     - 389 mV

The slow cold 1.1 V corner sets the drive. There the input pin limits the level, at 1.081 V against the 1.1 V rail at the lowest passing size, and a kick 10% smaller already fails. The need there is the 1.401 V that the search with ideal levels found for 4 um switches. At the other corners it is lower than that search's, which also judged THD. The table is in ``build/sizing/level_drive.md``.

Hand figures for the drive
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make booster`` compares two of the drive's figures with a hand calculation (``alkmirrorkit/sizing/booster.py``), and fails if the simulated figure is not within 0.67 to 1.5 times the hand one. The gate and MIM capacitances are computed from the kit's oxide thickness, overlap and MIM area and perimeter densities at the corner's cap setting.

The boost of a node is the capacitive divider of the kick capacitor against the reservoir capacitor, the node's well and the gates it charges, with the gates already at vdd when the kick starts: :math:`\Delta V = V_{DD} C_k / (C_k + C_r + C_p + C_g)`. This is an upper bound, because part of the gate charge is taken from the node before its precharge pfet turns off. The lower bound takes all of it from the node. The current is the charge drawn each period by each node, :math:`C_k (2 V_{DD} - V_H) + C_g V_H`, plus every logic node charged once to vdd, at 20 MHz, plus the drive's leakage. The leakage is the mean supply current of two operating points of the booster bench with the supply steady and the clocks held in the sample and in the output phase, because lvt leakage at ff, 85 C is not small enough to leave out. Crowbar current in the slow bottom-plate drivers is left out.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand
     - Simulated
     - Ratio
   * - boost of the output switch gate over vdd at tt
     - 0.413 V (bounds 0.238 V to 0.413 V)
     - 0.314 V
     - 0.760
   * - drive current at ff, 1.3 V, 85 C, at the simulated levels
     - 12.02 uA, of which 2.75 uA leakage
     - 13.59 uA
     - 1.13

The figures are from ``make booster`` on commit f306d6e, with the shortened booster bench. On commit 427bcd5, before the kick was moved and the gate switch widened, they were 0.413 V against 0.314 V and 9.25 uA against 13.18 uA, with the leakage left out of the hand sum, which put the current near the top of the window.

Ratio sweep with the drive
~~~~~~~~~~~~~~~~~~~~~~~~~~

``alkmirrorkit sweep --drive booster --workers 2`` repeats the switch-to-dummy sweep at tt with the cell's own clock booster driving every switch, through the shortened transfer bench, on commit b94c247. The dummy is always clocked, so the points with the dummy held at 0 are left out. The optimum is again 1.75:1 on the 0.42 um dummy, with a largest transfer error of 0.388% of full scale, a gain of 0.99677 and an offset of -10.0 nA. At 1.5:1 and 2:1 on the same dummy the error is 2.29% and 2.80%, and the offset -162 nA and +141 nA, so the ratio is as sharp with the real drive as with ideal levels. The full table is in ``build/sizing/sweep_drive.md``. The same sweep put 1.75:1 on the 0.6 um dummy, the size taken later to keep the input pin inside the rails, at 0.504% of full scale with an offset of -23.6 nA, against 0.388% on the 0.42 um dummy. Run again with the drive of commit f306d6e (on commit 8ecc1c3, whose cell and drive are those of f306d6e), the sweep again put the optimum at 1.75:1 on every dummy width, with 0.468% on the 0.42 um dummy and 0.498% with an offset of -15.9 nA on the 0.6 um dummy that the cell uses; 1.5:1 and 2:1 on that dummy gave 3.63% and 4.14%.

Sizing search
~~~~~~~~~~~~~

``python -m alkmirrorkit.sizing.optimise --trials 12 --seed 20 --workers 3`` (``make optimise`` runs 40 trials) draws a seeded Latin hypercube over the memory width and length, the input and output switch width, the dummy width and the switch-to-dummy ratio, the bias source and cascode widths and the reference current. It runs the transfer and settle benches at all 13 corners with ideal gate levels. A trial is feasible when its worst corner meets gain, settling, the input pin inside the rails and supply current with a margin. The supply margin is 13.5 uA, which holds back the drive's own current, and the area is an estimate from the generator's planned rows (441 um^2 for the present sizes, without ring, routing or drive).

On commit 5785478, 3 of 12 trials were feasible, and the least area estimate among them was 424 um^2, with a 2.87/0.54 um memory, 4.4 um switches, a 1.095 um gate switch on a 0.54 um dummy (2.03:1), a 0.55 um bias source, a 2.795 um cascode and a 2.54 uA reference. These sizes were not taken into ``cells/si_memory.yaml``. The search does not judge THD or offset, its ratio of 2.03:1 would give an offset of the order of 150 nA with the real drive (see the sweep above), and the 4% of estimated area it saves does not pay for a new run of the drive's goals at every corner. The full table is in ``build/sizing/optimise.md``.

Noise and droop benches
~~~~~~~~~~~~~~~~~~~~~~~

``benches/noise.sp`` holds the cell in its sample phase at DC, with ``phi1`` and ``phi1a`` at vdd and ``phi2`` at 0, and integrates ngspice's noise at the memory gate from 1 kHz to 100 GHz at -8 uA, 0 and +8 uA of input. In a probe of the deck at tt, flicker noise was 0.4% of that noise power, the band from 1 Hz to 1 kHz would have added 0.12%, and the band above 10 GHz held 0.6%. The transconductance at each level is a 100 nA step of a DC sweep of the input current over the gate voltage step that it causes, so the deck reads no device name. The stored current noise is the gate noise times that transconductance. ``noise_na`` is the largest of the three levels, and ``dynamic_range_db`` sets the 5.657 uA rms of the 8 uA sine against it. ``trnoise_na`` is the amplitude that a trnoise current source with 50 ns steps needs to put the same rms into each sample. ngspice interpolates trnoise linearly between its steps, and the cell keeps the value 24 ns into a step, where the variance is 0.52^2 + 0.48^2 = 0.50 of the source's own. A check run of 4,000 steps gave 0.49.

Without a clock the cell's own drive cannot boost. At DC it leaves the gate switch's gate between 0.974 V and 1.300 V, at or below vdd. At ss, 1.1 V, -40 C the switch is then 0.33 V below its threshold, with 1.6 GOhm between the memory gate and the cell node, so it does not conduct and the memory gate does not follow the node. At five more corners, all cold but for ss, 1.1 V, 85 C, the switch sits below its threshold at +8 uA, with 64 kOhm to 16 MOhm. A probe of the same analysis with the drive at DC and without the refusal gave a transconductance step of 819 uS at ss, 1.1 V, -40 C against the memory device's 419 uS, and a negative one at ss, 1.1 V, 85 C and +8 uA. Where the switch still conducts (5.9 kOhm to 46 kOhm), the probe's stored noise at +8 uA came out up to 47% under the figure with the gate switch held at 1.25 vdd (tt, 1.1 V, 85 C), and 26% under it at tt. These probes ran on the bench as it was before it clocked the cell.

The bench therefore takes the two levels from the drive while it is clocked. It first runs the cell with its clocks for 175 ns, the supply at vdd from the start, and reads the input and gate switch gates 12 ns into the fourth sample phase, where the booster bench reads its own levels. It prints them as ``vh_held_in`` and ``vh_held_sw``, and stops with an error when either is less than 0.1 V above vdd. It then holds the two gates at those levels from ideal sources through noiseless resistors, 1 TOhm during the transient and 1 mOhm after it, and runs the DC sweeps and the noise analyses with the clocks at their sample-phase levels. The dummy and the output switch are left to the drive, which holds them at 0 V through its pull-down devices. In a probe of ten periods at every corner, the level read in the fourth period lay within 0.3 mV of the level in the tenth. With ``benches/held_drive.spice`` in place of the drive (``cell.deck("noise", held=True)``), which holds the input and gate switches at ``vh`` (1.32 vdd unless given) and the dummy and output switch off, the transient reads the held level itself. ``make stretch`` runs the bench that way.

With the drive in the cell every point of a DC sweep needs gmin stepping, because the dummy's boosted node floats at DC once its precharge device is off. A single sweep of 162 points across the input range took about 7 s of the 10 s that the bench took at tt, so the bench runs three sweeps of two points, 100 nA apart about -8 uA, 0 and +8 uA, and takes the pin extremes over those six inputs. With the drive held at 1.32 vdd, the single sweep and the three short ones gave the same figures at all 13 corners, within 1e-6 of each figure, in runs of the bench of commit 7c5b32f and of commit 950574f through the project runner, both on the cell of commit 7c5b32f.

``benches/droop.sp`` stretches the clocks of the cell under test to 100 ns periods with a 72 ns output phase, and keeps the load cell in its sample phase for the whole of that phase. After a power-on period without input it samples +8 uA for one period and -8 uA for two. In the last period of each level it reads the output current 20.8 ns into the output phase, where the transfer bench reads it, and again 50 ns later. ``droop_pct`` is the larger change as a share of full scale, taken as the 8 uA amplitude as in the dynamic range row and the plan's budget for the dummy gate (7 mV for 16 nA, "the droop row's 0.2%"), and ``late_pct`` is the larger change over the second 25 ns alone. The first runs below divided by the 16 uA range and are given as they were run. The power-on period has no input, because its sample phase has no output phase before it to close the input switch early. In the bench's first version, on the cell of commit 6f47069, a +8 uA input there drove the pin to 6.0 V at tt, 1.1 V, -40 C.

``python -m alkmirrorkit.sizing.stretch --workers 2`` (``make stretch``) on commit a76c6f0, which has main's wider gate switch and stronger drive, ran both benches and the drive at DC at all 13 corners, one run folder a run under ``build/sizing/runs/stretch``, and wrote ``build/sizing/stretch.md``. The noise bench there ran with the held drive at 1.32 vdd. A second run with ``--level 1.22``, just under the drive's lowest level of 1.227 vdd, followed on the same commit. Run times are one ngspice thread a run, two runs at a time, on a shared machine. The probes in this section ran on the same tree. The same run on commit 0f34b43, with the earlier cell, found a dynamic range of 34.42 dB at worst and a droop of 0.341% at ss, 1.1 V, 85 C.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst of 13 corners
     - Limit
     - Run time a corner
   * - dynamic range, held drive at 1.32 vdd
     - 34.38 dB (ff, 1.3 V, 85 C, 108.1 nA at +8 uA); 34.38 dB to 36.30 dB
     - 54 dB, stretch
     - 1.9 s to 4.8 s
   * - dynamic range, held drive at 1.22 vdd
     - 34.41 dB (ff, 1.3 V, 85 C)
     - 54 dB, stretch
     - 2.1 s to 4.3 s
   * - trnoise amplitude for the noisy FFT run
     - 152.7 nA (ff, 1.3 V, 85 C)
     -
     -
   * - droop over 50 ns, share of the 16 uA range
     - 0.297% (ff, 1.1 V, 85 C, at +8 uA); over 0.2% also at ff, 1.3 V, 85 C (0.284%), ss, 1.1 V, 85 C (0.230%) and ss, 1.1 V, -40 C (0.2002%)
     - 0.2%, stretch
     - 24.1 s to 37.1 s over both runs
   * - droop over the second 25 ns, share of the 16 uA range
     - 0.083% (ff, 1.3 V, 85 C)
     -
     -
   * - input pin in the droop bench
     - 0.173 V to 0.727 V
     - inside the rails
     -
   * - ``ibias`` pin, both benches
     - 0.351 V (ss, 1.1 V, -40 C)
     - 0.3 V
     -

The dynamic range misses its stretch row by 17.7 dB to 19.6 dB. The hand analysis above gave 37.3 dB to 47.0 dB from kT/C alone at 12 uA and 28 uA of memory current, and the bench's noise is 1.45 times kT/C at tt (see below). The held level hardly matters at the worst corner. At ss, 1.1 V, -40 C the noise at +8 uA falls from 86.6 nA to 71.7 nA at 1.22 vdd, because the gate switch barely conducts there at that level, while the drive reaches 1.294 vdd at that corner.

Probes of the droop deck with extra measure lines show two mechanisms. At ss, 1.1 V, 85 C the memory cascode gate is still recovering from the kick of the output phase's node step when the window opens (845.6 mV against 846.4 mV settled), and the held output moves by 30 nA in the next 11 ns and by 1.1 nA over the window's second half. There the droop is the tail of the output's own settling, which the transfer bench's read point also sees. At ff, 1.1 V, 85 C, the worst corner, both act. The output recovers by 30 nA in the first 11 ns, and then drifts steadily by about 12 nA every 25 ns as the dummy gate falls by 8.7 mV over the window, the case of row 28 of the design review. A second droop run at tt with ``reltol=1e-5``, ``abstol=1e-14`` and ``chgtol=1e-18`` in place of ``1e-4``, ``1e-13`` and ``1e-17`` gave 0.04387% against 0.04384%.

With the 8 uA full scale, ``make stretch`` on commit 48fcc93 with that change to ``benches/droop.sp`` (committed with this section) gave the droop below. It misses 0.2% at seven corners, all but one of them hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - Droop at +8 uA
     - At -8 uA
     - Second 25 ns alone
   * - tt
     - 0.022%
     - 0.088%
     - 0.008%
   * - tt, 1.1 V, 85 C
     - 0.368%
     - 0.317%
     - 0.009%
   * - tt, 1.3 V, 85 C
     - 0.292%
     - 0.048%
     - 0.012%
   * - ss, 1.1 V, -40 C
     - 0.005%
     - 0.401%
     - 0.004%
   * - ss, 1.1 V, 85 C
     - 0.406%
     - 0.459%
     - 0.013%
   * - ss, 1.3 V, 85 C
     - 0.380%
     - 0.080%
     - 0.006%
   * - ff, 1.1 V, 85 C
     - 0.593%
     - 0.154%
     - 0.148%
   * - ff, 1.3 V, 85 C
     - 0.568%
     - 0.114%
     - 0.167%
   * - the other five corners
     - at most 0.121%
     - at most 0.193%
     - at most 0.006%

The droop bench is a ``[[bench]]`` of ``signoff/si_memory.toml``, since it takes under 40 s a corner with the drive. ``signoff sim signoff/si_memory.toml droop --corner tt --schematic`` on commit a76c6f0 gave 0.0438% in 34 s, and at ff, 1.1 V, 85 C it gave 0.296% in 22 s and reported the stretch row missed. Its 13 runs add about 6 minutes of CPU to ``signoff run``, about 3 minutes on two cores. The whole ``signoff run`` was not repeated with it, so its time in CI with main's booster bench also in the run was not measured.

The noise bench is a ``[[bench]]`` of ``signoff/si_memory.toml`` as well, with the switches held at the level that the cell's own drive reaches, so ``signoff run`` judges the dynamic range row at every corner. ``signoff run signoff/si_memory.toml --only spec -j 3`` on commit 950574f gave 34.47 dB at ff, 1.3 V, 85 C (106.9 nA at +8 uA) to 36.44 dB at ss, 1.1 V, -40 C, with held levels from 1.221 vdd (ff, 1.3 V, 85 C) to 1.307 vdd (ss, 1.1 V, -40 C). ``signoff sim signoff/si_memory.toml noise --schematic -j 1`` ran its 13 corners in 41.0 s of CPU, 3.2 s a corner, on the tree of commit 4f15f11, whose bench is the same. Each corner's figures and the comparison with the booster bench's levels are in Results (Dynamic range at every corner).

Stored noise against kT/C
~~~~~~~~~~~~~~~~~~~~~~~~~

The hand figure is sqrt(kT/C) gm, with C the hold capacitor and the memory gate capacitance, both from an ``op`` run of the cell held at 1.32 vdd at the same input (``hand.op_deck``). ``tests/test_stretch.py`` compares it with the bench's noise at tt at zero input and at +8 uA, where ``noise_na`` is taken, and fails outside 1.2 to 1.8 times, which excludes a factor of 2 either way from the measured 1.45 and 1.40. The same test holds the deck's transconductance step within 5% of the device's gm. The figures are from the stretch run above.

.. list-table::
   :header-rows: 1

   * - Quantity at tt
     - No input
     - +8 uA
   * - memory gm, device
     - 404 uS
     - 556 uS
   * - hold capacitor and memory gate
     - 149.6 fF and 87.3 fF
     - 149.6 fF and 89.6 fF
   * - sqrt(kT/C)
     - 132.2 uV
     - 131.6 uV
   * - sqrt(kT/C) gm
     - 53.5 nA
     - 73.2 nA
   * - bench
     - 77.7 nA (``noise_zero_na``), gm step 398 uS
     - 102.4 nA (``noise_na``)
   * - bench over hand
     - 1.454
     - 1.399

A probe of the noise deck at tt with ngspice's breakdown by device split the 195 uV at the memory gate with no input. The memory device gave 139.0 uV, 1.05 times kT/C on its own and 51% of the noise power. The bias source gave 12%, its reference diode 10%, the memory cascode, the gate switch and the bias cascode 9% each.

THD against ngspice's FFT
~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/cases/fft/tt_clean.txt`` is the FFT bench's 64-sample record at tt with the drive, written in 397 s by ``tests/cases/fft/generate.py`` from commit 6f47069. ``tests/test_spectrum.py`` passes the same samples to ngspice's own ``fft`` without a window (``alkmirrorkit/sizing/spectrum.py``) and compares each of harmonics 2 to 10 and their sum with ``benches/fft.py`` to 0.01 dB. No harmonic differed by more than 2e-5 dB.

.. list-table::
   :header-rows: 1

   * - Figure of the tt record
     - ``benches/fft.py``
     - ngspice ``fft``
   * - THD, harmonics 2 to 10
     - -62.152 dBc
     - -62.152 dBc
   * - second harmonic
     - -62.653 dBc
     - -62.653 dBc
   * - third harmonic
     - -72.069 dBc
     - -72.069 dBc

The test also doubles the power of one harmonic in the post script (3 dB) and reads the second harmonic from the next bin, and the comparison fails in both cases.

Sizing search with the drive
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python -m alkmirrorkit.sizing.optimise --trials 12 --seed 20 --workers 5 --drive booster --report build/sizing/optimise_drive.md`` on commit e5cedc9 ran the same search with the cell's own clock booster in the transfer and settle benches and a ninth variable, the area factor of the drive's three kick capacitors, from 0.8 to 1.2. Each trial also ran ``benches/booster.sp`` on its scaled drive, with that bench's own fixed switch loads, and was held to the drive's goals as the sign-off run holds them, each corner's switch level included. With the drive's current now measured, the supply margin is 0.2 uA. Each trial took 39 runs, about 2.5 minutes on five workers.

None of the 12 trials met every row. Five of them missed by one row alone.

.. list-table::
   :header-rows: 1

   * - Trial
     - Area estimate
     - Kick area
     - The one row missed
   * - 2
     - 461 um^2
     - 0.884
     - switch level at ss, 1.1 V, -40 C, 1.391 V against 1.401 V and its 0.01 V margin
   * - 6
     - 466 um^2
     - 1.003
     - supply, 44.0 uA at ff, 1.3 V, 85 C, with a 2.89 uA reference
   * - 9
     - 495 um^2
     - 1.173
     - highest node over ground, 1.821 V at ss, 1.3 V, -40 C
   * - 10
     - 471 um^2
     - 0.971
     - gain, 0.9701 at ff, 1.3 V, -40 C, with a 2.26:1 switch-to-dummy ratio
   * - 11
     - 436 um^2
     - 0.961
     - gain, 0.9601 at ff, 1.3 V, -40 C, with a 2.22:1 ratio

The drive's level is caught between its two bounds. A kick of 0.88 leaves the slow cold 1.1 V corner short of the level it needs, and a kick of 1.17 takes the gate switch's gate past 1.8 V at the slow cold 1.3 V corner, so a level that scales with the supply leaves a window of about 10% of kick area. The present sizes, with a kick of 1, meet every row and every goal that the booster bench measures on the schematic with an area estimate of 442 um^2, less than every near miss but trial 11, whose 436 um^2 misses the gain row by 0.02, so they were kept. The table is in ``build/sizing/optimise_drive.md``.

Local search around the present sizes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python -m alkmirrorkit.sizing.optimise --trials 40 --seed 20 --workers 4 --drive booster --around 0.1 --report build/sizing/optimise_local.md`` on commit a722f0a searched around the cell's sizes of that commit. Trial 0 was those sizes (memory 5/0.5 um, switches 4 um, gate switch 1.05 um on a 0.6 um dummy, bias 1 um and 2 um, a 2.5 uA reference and a kick of 1), and a Latin hypercube of 39 points filled each variable's range cut to 0.9 to 1.1 of it, inside its own bounds, so the ratio ran from 1.5 to 1.925 and the kick from 0.9 to 1.1. Every trial ran the transfer, settle and booster benches at all 13 corners (39 runs, about 2.5 minutes on four workers), held to the same rows, margins and drive goals as the search above.

Six of the 40 trials met every row with its margin. Trial 0, the sizes then in the cell, did not: its 39.85 uA at ff, 1.3 V, 85 C leaves 0.15 uA under the 40 uA row, less than the search's 0.2 uA margin. Of the 34 that missed, the supply row was missed 21 times, the drive's gate-to-terminal voltage 14 times, the drive's level at ss, 1.1 V, -40 C 10 times, the input pin's headroom 5 times and the gain once; 21 trials missed by one row alone.

.. list-table::
   :header-rows: 1

   * - Trial
     - Area estimate
     - Worst gain
     - Worst settling
     - Supply at ff, 1.3 V, 85 C
     - Kick
   * - 34 (chosen)
     - 435 um^2
     - 1.0081 (ff, 1.3 V, -40 C)
     - 0.183 %
     - 39.4 uA
     - 0.972
   * - 22
     - 439 um^2
     - 0.9942 (ss, 1.1 V, -40 C)
     - 0.221 % (ff, 1.1 V, 85 C)
     - 37.4 uA
     - 0.971
   * - 2
     - 441 um^2
     - 0.9878 (ss, 1.1 V, -40 C)
     - 0.196 %
     - 37.7 uA
     - 0.987

The least area estimate among the feasible trials is trial 34: memory 4.54/0.515 um, in/out switches 4.005 um, gate switch 1.03 um on a 0.645 um dummy (1.6:1), bias source 0.935 um, bias cascode 1.975 um, a 2.468 uA reference and the kick capacitors' area times 0.972. Each corner's figures of that trial are in ``build/sizing/optimise_local_corners.md`` (``--corner-table``, read back from the trial's runs). ``--apply build/sizing/optimise_local.md`` on commit 6243133 wrote them into ``cells/si_memory.yaml``, the five benches' ``vref`` and the three kick capacitors of ``cells/clock_booster.spice`` (5.82, 5.32 and 4.93 um square). The one change from the searched point is the memory length, drawn 0.52 um: the channel generator centres each gate on its column, so a length must be a whole number of 10 nm steps, and the first build at 0.515 um failed DRC (licon.5a, licon.11) and LVS in the sweep's sign-off run. The generator now refuses such a length with that reason, and the search draws lengths on that grid. The sign-off run on the schematic judges the cell as it now stands (Results).

The chosen trial saves 7 um^2 of planned area against trial 0 and leaves 0.6 uA of supply margin in place of 0.15 uA. Its gain is the highest of the three at the fast cold corner, with a ratio of 1.6 that over-corrects the switch's charge a little. The area estimate does not include the drive or the routing, and the drawn cell's area is set by the drive's banks, so the drawn cell is no smaller (2885.5 um^2 in the sweep's sign-off run on commit 6243133).


Supply spread with mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~

In 30 mismatch samples of the transfer bench the cell drew 35.36 uA to 46.27 uA (sigma 2.73 uA) at ff, 1.3 V, 85 C and 25.23 uA to 36.81 uA (sigma 2.98 uA) at ss, 1.1 V, -40 C, against 39.37 uA and 29.50 uA without mismatch (``signoff sim signoff/si_memory.toml transfer --schematic --corner ff_1v3_85,ss_1v1_m40 --samples 30 -j 4`` on commit f9c9a32). ``python -m alkmirrorkit.sizing.spread --workers 4`` on the same commit, with the module uncommitted, ran the transfer bench without mismatch once for each of the cell's 72 conducting transistor instances, with that instance's threshold moved by its own sigma through ngspice's ``delvto``. The sigma is the kit's matching constant (5.456 mV um for nfet_01v8_lvt and 10.89 mV um for pfet_01v8_lvt, read from the kit's ``models_global.spice``) over the square root of W L. The kit divides by the area times the instance's ``mult`` parameter, which the netlist then left at 1, so a sample drew one threshold for all m fingers of an instance and the sigma is that of one finger. The contribution is the supply's change for that shift.

.. list-table::
   :header-rows: 1

   * - Instance
     - W/L (um), fingers
     - Sensitivity at ff, 1.3 V, 85 C / ss, 1.1 V, -40 C (uA/mV)
     - Sigma (mV)
     - Contribution at ff, 1.3 V, 85 C / ss, 1.1 V, -40 C (uA)
   * - bias mirror reference (XMA)
     - 0.935/1, 4
     - -0.1572 / -0.1719
     - 11.26
     - -1.771 / -1.936
   * - bias mirror output (XMB)
     - 0.935/1, 32
     - +0.1320 / +0.1509
     - 11.26
     - +1.486 / +1.700
   * - bias mirror cascode-gate branch (XMC)
     - 0.935/1, 4
     - +0.0380 / +0.0306
     - 11.26
     - +0.428 / +0.345
   * - bias cascode
     - 1.975/1, 16
     - +0.0061 / +0.0150
     - 7.75
     - +0.048 / +0.116
   * - ncg tail, pcg source, pcg diode
     - 0.42/2, 0.42/4, 0.42/2
     - at most 0.0167
     - 4.21 to 11.88
     - at most 0.073
   * - the 58 transistors of the drive
     - 
     - at most 0.0037
     - 5.95 to 23.76
     - each at most 0.047, 0.086 / 0.035 together

The quadrature sum is 2.36 uA at ff, 1.3 V, 85 C and 2.60 uA at ss, 1.1 V, -40 C, against the 2.73 uA and 2.98 uA of the 30 samples, whose own sigma is uncertain by about 13 %. The bias mirror holds 99 % of the variance. A reference that is slow by one sigma lowers the bias current through the 8:1 mirror, and the drive's leakage does not spread the supply.

Two 30-sample runs confirmed it, each with the command above on a copy of the netlist.

.. list-table::
   :header-rows: 1

   * - Netlist
     - ff, 1.3 V, 85 C: range, sigma
     - ss, 1.1 V, -40 C: range, sigma
   * - as committed
     - 35.36 uA to 46.27 uA, 2.73 uA
     - 25.23 uA to 36.81 uA, 2.98 uA
   * - bias mirror fingers 1.87/2 um, four times the area at the same W/L
     - 37.06 uA to 42.53 uA, 1.40 uA
     - 28.57 uA to 34.88 uA, 1.64 uA
   * - ``mult`` equal to ``m`` on every instance, so that each finger draws its own threshold
     - 37.42 uA to 41.70 uA, 1.04 uA
     - 27.40 uA to 31.63 uA, 1.10 uA

The sensitivities with the sigma of the whole instance (over W L m) predict 0.95 uA and 1.03 uA for the last row. The drawn cell's extracted netlist has one device a finger, each with its own draw, so the netlist without ``mult`` overstated the mismatch of every multi-finger instance by the square root of its finger count. The netlister now writes ``mult`` equal to ``m``, which Netgen's setup for the kit leaves out of LVS and the channel generator takes as the same finger count. The larger bias mirror lowered the ``ibias`` pin to 0.317 V at ss, 1.1 V, -40 C without mismatch (0.309 V in the lowest sample) and was not taken, because the pin must stay at 0.3 V or more. With ``mult`` the reference's three instances still make most of the spread, so the highest of 30 samples lies about 2.3 uA over the cell's supply without mismatch at ff, 1.3 V, 85 C.

Drive redesign
~~~~~~~~~~~~~~

The drive taken below is kept as ``doc/probes/drive/clock_booster_lean.spice`` (with a 0.6 um charge dummy in ``cells/si_memory.yaml``) and is not in the cell. The transfer bench's held load entered the sign-off run after these runs, and with it the cell on this drive gives a gain of 0.97866 at ss, 1.1 V, -40 C, under the 0.98 row, and a THD of -47.29 dBc there (``signoff sim signoff/si_memory.toml transfer settle booster fft --schematic --samples 0 -j 6`` on the drive's branch rebased on commit 40d5c21). The cell keeps the drive of commit f9c9a32, and the margins of the plan are not yet goals of the sign-off run, because that drive's level at ss, 1.1 V, -40 C is 1.4162 V against the need plus 20 mV, 1.421 V.

The drive of commit f9c9a32 (64 devices, 235.5 um^2 of MIM) drew 13.50 uA at ff, 1.3 V, 85 C in the booster bench. Each top-level instance's supply was measured on its own in a copy of the bench: 4.54 uA in the logic, 3.17 uA at x1 (precharge and kick), 3.23 uA at xd and 2.56 uA at x2. The lvt pfets leak strongly at that corner (about 280 nA from a 0.84/0.35 um device with 1.3 V across it, 58 nA from a 1/0.5 um one and 2 nA from a 0.42/1 um one, against 0.02 nA for an off lvt nfet), and the kick capacitors charge about 2 C vdd a period, so the lever is smaller kick and reservoir capacitors and fewer short pfets.

The gate switch's overshoot comes from its driver's pull-up. At ss, 1.3 V, -40 C ``gsw`` rose from 1.678 V to 1.776 V while the driver's input rose to 0.74 V, before the pull-down had begun to conduct, through the gate-to-channel capacitance of the pull-up pfet, which is still fully on. The input edge also lifts x1 by 12 mV to 44 mV through the pull-ups' gate-source capacitance. A cascoded pull-down leaves the overshoot as it is. For a pull-up of length L the coupled step grows with L squared and with the input's slew, whatever its width, so the overshoot falls with a slower input edge.

Every circuit below was run in the booster bench at ss, 1.1 V, -40 C, ss, 1.3 V, -40 C, ff, 1.3 V, 85 C and tt, and those that met the drive's goals also in the transfer and settle benches at all 13 corners, through ``alkmirrorkit.sizing.runner`` with the scratch netlists on the tree of commit f9c9a32, on the schematic without planned wiring. The level margin is the lowest switch level less each corner's need.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Drive current at ff, 1.3 V, 85 C
     - Result
   * - present drive
     - 13.50 uA
     - level margin 15.2 mV (ss, 1.1 V, -40 C), gate 1.763 V, p+ forward 0.878 ns, offset -68 nA to -280 nA, supply 39.37 uA
   * - reservoirs removed
     - 13.64 uA
     - level 1.814 V at ss, 1.1 V, -40 C and gate 2.201 V at ss, 1.3 V, -40 C; the reservoirs are half of each node
   * - reservoirs removed, kicks 2.9 um and 2.6 um square
     - 11.74 uA
     - input switch level 1.260 V at ff, 1.3 V, 85 C: the kick arrives while the gates still draw from x1 and its precharge pfet conducts; p+ forward 1.81 ns
   * - no reservoirs, AOI logic, dummy node precharged through the dummy's own gate
     - 6.83 uA
     - dummy ripple 160 mV to 1059 mV (its kick comes 1.5 ns after the opening), p+ forward 2.2 ns to 4.6 ns
   * - no reservoirs, kick of x1 from gin, dummy as an inverter on ``gsw`` from xd
     - 6.90 uA
     - p+ forward 2.9 ns to 6.6 ns, from the precharge pfets' drains while the nodes refill, ramp forward 0.62 V, gate 1.90 V
   * - present drive with cascoded pull-downs and no MOS capacitor
     - 13.57 uA
     - gate 1.778 V, the overshoot unchanged
   * - kicks times 0.7 and reservoirs times 0.4 to 0.5 in area
     - 12.61 uA
     - gate 1.815 V at a level 57 mV over the need
   * - and the dummy as an inverter on ``gsw``, no MOS capacitor, latch and gap logic with 0.5 um pfets
     - 11.08 uA
     - gate 1.861 V
   * - and drive NORs of 0.84 um pfets in place of 1.68 um
     - 10.58 uA
     - gate 1.824 V
   * - and a light xd (1/0.5 um precharge pfet, a third of its capacitors)
     - 8.30 uA
     - p+ forward 1.7 ns to 2.5 ns, from ``vdd`` over xd
   * - and drive NORs of 0.42 um pfets
     - 9.07 uA
     - gate 1.754 V, but the gate switch opens late at ss, 1.1 V, -40 C: gain 0.730, settling 0.64 %
   * - drive NORs of 0.84 um, a light kick drive for x1
     - 9.19 uA
     - input pin 1.31 V at ss, 1.1 V, -40 C, p+ forward 1.001 ns at ff, 1.1 V, 85 C
   * - x1's kick drive as before
     - 9.58 uA
     - every drive goal met, but the dummy rises to the gate switch's level: offset -158 nA to -584 nA, gain up to 1.0205
   * - xd's kick 3.85 um square, dummy 0.645 um
     - 9.33 uA
     - offset -27 nA to -265 nA, gain from 0.9850
   * - the same, dummy 0.57 um
     - 9.33 uA
     - offset -32 nA to +109 nA, gain from 0.9796 at ss, 1.1 V, -40 C
   * - xd's kick 4.2 um square, dummy 0.6 um
     - 9.44 uA
     - offset -16 nA to -264 nA, gain from 0.9844
   * - xd's kick 3.85 um square, dummy 0.6 um (taken)
     - 9.33 uA
     - every row and every goal that the booster bench measures met, figures below

The drive taken keeps the present timing and its three boosted nodes. The dummy is an inverter from xd whose input is the gate switch's own gate, so it is the complement of the real gate, and the shifter, the inverter that fed it and the MOS capacitor on ``gsw`` are gone, so ``swa`` and the shifter's inner node no longer switch and ``gsw`` now also reaches the xd bank. The NORs that drive ``inb`` and ``swb`` have 0.84 um pfets, the latch and the gap logic 0.5 um pfets, x1's precharge pfet is 2/0.5 um and xd's 2.5/0.5 um, and x2's kick drive is lighter. It has 53 transistors and 6 MIM capacitors (59 devices against 64) with 127.4 um^2 of MIM against 235.5 um^2, and draws 9.33 uA at ff, 1.3 V, 85 C against 13.50 uA. The gate switch keeps 1.03 um on a 0.6 um dummy, 1.72:1.

.. list-table::
   :header-rows: 1

   * - Figure, schematic without planned wiring
     - Worst of 13 corners
     - Bound
   * - switch level over each corner's need
     - 41.4 mV (ss, 1.1 V, -40 C, 1.442 V)
     - 20 mV
   * - highest node or gate over ground
     - 1.767 V (ss, 1.3 V, -40 C)
     - 1.78 V
   * - p+ over its well a period, during the ramp
     - 0.910 ns (ff, 1.1 V, 85 C), 0.470 V (ss, 1.3 V, -40 C)
     - 1 ns, 0.5 V
   * - dummy ripple, start-up
     - 5.16 mV (ff, 1.3 V, 85 C), 0 periods
     - 7 mV, 20 periods
   * - gain
     - 0.9821 (ss, 1.1 V, -40 C) to 0.9999
     - 0.98 to 1.02
   * - offset without mismatch
     - -126.6 nA (ff, 1.3 V, -40 C) to +35.9 nA
     - 150 nA in magnitude
   * - supply current
     - 35.20 uA (ff, 1.3 V, 85 C)
     - 38.5 uA
   * - settling error
     - 0.162 % (ff, 1.3 V, 85 C)
     - 0.5 %
   * - input pin in the settle bench, ``ibias`` pin
     - 1.081 V (ss, 1.1 V, -40 C), 0.344 V
     - vdd, 0.3 V

The gain at ss, 1.1 V, -40 C and the input pin there are the thinnest margins. The dummy's level is now 0.90 of the gate switch's at that corner, against 0.94 before, and the gain there falls as the dummy narrows. THD was not run with this drive.

The drive with the planned wiring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the floorplan's planned wiring (``make planned`` after the merge of the floorplan branch, ``signoff sim signoff/si_memory.toml booster transfer settle --schematic --samples 0 -j 4`` on the drive of commit a3b332b), the drive taken above misses several bounds.

.. list-table::
   :header-rows: 1

   * - Figure, schematic with planned wiring
     - Worst of 13 corners
     - Bound
   * - switch level over each corner's need plus 20 mV
     - -73.3 mV (ss, 1.1 V, -40 C, 1.348 V); -19.6 mV at tt, 1.1 V, -40 C
     - 0
   * - highest node or gate over ground
     - 1.653 V (ss, 1.3 V, -40 C)
     - 1.78 V
   * - p+ over its well a period
     - 1.548 ns (ff, 1.3 V, 85 C), over 1 ns at 10 corners
     - 1 ns
   * - dummy ripple
     - 826 mV (ss, 1.1 V, -40 C), 154 mV at best
     - 7 mV
   * - drive current, supply current
     - 11.70 uA, 37.70 uA (ff, 1.3 V, 85 C)
     - 38.5 uA
   * - gain, settling error, input pin
     - 0.879, 3.84 %, 2.65 V (ss, 1.1 V, -40 C)
     - 0.98, 0.5 %, vdd
   * - offset without mismatch
     - -185.2 nA (ss, 1.1 V, -40 C) to +88.7 nA
     - 150 nA in magnitude

The wiring lowers every level by about 95 mV at the slow cold corners, where the input switch then cannot carry full scale, as with the drive before (Floorplan, Benches with the planned wiring). The dummy's gate carries 6.3 fF of planned wiring, 2.4 fF of it to ``gsw`` and 2.2 fF to ``gout``, so its 0.42/1 um pull-up takes about 2.5 ns to lift it and ``gout``'s rise in the hold moves it again. Six changes were run with the planned wiring at five corners (ss, 1.1 V, -40 C, ss, 1.3 V, -40 C, ss, 1.1 V, 85 C, ff, 1.3 V, 85 C and tt or ff, 1.3 V, -40 C), each with ``make planned`` on its own netlist.

.. list-table::
   :header-rows: 1

   * - Change from the drive taken
     - Result with the planned wiring
   * - x1's kick 5.0 um and reservoir 3.0 um square, x2's 4.4 um and 2.5 um, xd's 4.4 um and 7.0 um, xd's precharge pfet 4/0.5 um, dummy pull-up 1/0.5 um
     - level 81.7 mV over the need plus 20 mV, ripple 16 mV to 23 mV, but gate 1.821 V, supply 38.60 uA, gain 0.744 and offset +392 nA at ss, 1.1 V, -40 C
   * - x1's kick 4.8 um and reservoir 3.6 um, x2's 4.2 um and 3.0 um, xd's 4.2 um and 7.0 um, dummy pull-up 0.42/0.5 um
     - level 22.7 mV over the need plus 20 mV, gate 1.765 V, supply 38.19 uA, but ripple 30 mV to 71 mV, p+ forward 1.69 ns, gain 0.809 and offset +258 nA at ss, 1.1 V, -40 C; on the plain schematic the same drive gave a gain of 0.9635 there, so the faster dummy itself costs gain
   * - the same with xd's kick 4.0 um, a 0.84/0.35 um dummy pull-down under a 0.42/0.5 um pull-up
     - level 8.9 mV over the need plus 20 mV, gate 1.756 V, supply 38.02 uA, ripple 68 mV to 195 mV, gain 0.840 and input pin 1.61 V at ss, 1.1 V, -40 C, gain 0.917 at ss, 1.1 V, 85 C
   * - the second row's x1 and x2 with the taken drive's dummy and xd's kick 4.0 um, and a 2/0.5 um pull-up for ``gsw``
     - level 1.1 mV over the need plus 20 mV, gate 1.756 V, supply 38.49 uA, ripple 210 mV to 871 mV, gain 0.673 at ss, 1.1 V, -40 C and 0.850 at ss, 1.3 V, -40 C: the wider pull-up loads ``swb``, so the gate switch opens late
   * - drive NORs of 1.68 um pfets as before, x1's kick 4.8 um and reservoir 4.0 um, x2's kick 4.2 um and reservoir 3.0 um, the taken drive's dummy and xd
     - gain 0.987 to 0.994 and settling at most 0.28 % at the five corners, gate 1.756 V, but level 10.4 mV under the need plus 20 mV and input pin 1.91 V at ss, 1.1 V, -40 C, offset up to +168 nA, supply 38.74 uA, p+ forward 2.06 ns
   * - the same with NORs of 1.26 um pfets, x1's kick 4.9 um and reservoir 3.0 um, x2's kick 3.85 um, xd's reservoir 5.5 um and a 0.68 um dummy
     - offset -167 nA to +66 nA, supply 38.41 uA, but gate 1.798 V at ss, 1.3 V, -40 C, level 37.8 mV under the need plus 20 mV (the output switch's), gain 0.956 and input pin 1.50 V at ss, 1.1 V, -40 C
   * - the second row with the planned couplings of ``gdum`` to ``gsw`` and ``gout`` taken out of the netlists, at the three ss corners
     - ripple 8.4 mV to 10.2 mV, but gain 0.7635 at ss, 1.1 V, -40 C and 0.8945 at ss, 1.1 V, 85 C, so these couplings set the ripple but not the loss of gain

A dummy that rises faster than the gate switch's gate falls takes part of its charge through the switch from the cell node, which shows as a positive offset and a gain below 1 at the slow corners. A dummy pull-up of 0.84/0.5 um over a 1.5/0.35 um pull-down, which rises only once the gate is below the pull-down's threshold, gave a gain of 0.9843 at ss, 1.1 V, -40 C on the plain schematic, but its gate load on ``gsw`` raised the input pin there to 1.291 V. With the planned wiring on ``swb`` (4.7 fF) and ``inb`` (4.3 fF), NORs of 0.84 um pfets open the gate switch late at the slow corners, which is what cost the gain there, and 1.68 um pfets restore it. The input pin at ss, 1.1 V, -40 C then needs an input switch level of about 1.5 V, which the same kick takes to about 1.8 V on the output or gate switch at ss, 1.3 V, -40 C. The floorplan refused several kick and reservoir sizes (no side of xr1's plate free for the metal 4 arm of x1), which limited the sizes tried. None of these drives meets the level, ripple, forward time and gain at once with the planned wiring, so the drive of commit a3b332b stands, and the margins of the level, the ripple and the slow corners' gain are open with the plan as it is.

``signoff run signoff/si_memory.toml --only spec,goals -j 4`` on commit c4ae3e4, whose configuration simulates the schematics with the planned wiring, judged the drive of commit a3b332b with the margins as goals. It failed six goal items, each with the figure of the table above: the level's need and the need plus 20 mV at ss, 1.1 V, -40 C and the need plus 20 mV at tt, 1.1 V, -40 C (1.312 V against 1.332 V), the offset without mismatch, the p+ forward time and the dummy ripple. The supply was 37.70 uA at ff, 1.3 V, 85 C against the 38.5 uA goal, the highest gate 1.653 V, and the highest supply of that corner's 30 mismatch samples 39.75 uA against 40 uA (35.61 uA to 39.75 uA). That row reads the offset row's 30 runs at the corner, so it adds no run: the transfer bench ran 403 times, 13 without mismatch and 30 at each corner. The offset sigma was at most 78.9 nA. The spec group took 1458 s on four cores on a shared machine.

``make booster`` with the hand figures of the new sizes gives a boost of 0.326 V at tt against 0.454 V by hand (0.718) and a drive current of 9.33 uA at ff, 1.3 V, 85 C against 8.28 uA by hand (1.128), of which 1.75 uA is leakage against 2.75 uA before.

alkmirrorkit manual
===================

Rules and layers
----------------

Every dimension that a generator draws is taken from the PDK at run time. ``alkmirrorkit.rules`` reads the ``drc`` section of ``$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`` into a table keyed by the rule name that ends each rule's message, such as ``poly.2`` or ``licon.5c``, in um. A name that the deck gives two values (``poly.8`` for standard and SRAM core devices, for example) must be looked up with the layer that selects one. Rule names that the deck writes as sums, such as ``licon.9 + psdm.5a``, are kept as written. A missing file, a rule line of a kind the reader takes whose value cannot be read, or an unknown rule name is an error.

The Magic deck does not check the implant, threshold-adjust and nitride-cut layers, because Magic generates them on GDS output. Their margins are therefore read from the ``gdsii`` output style of the same file: the bloat of ``baseNSDM`` and ``basePSDM`` around diffusion and tap (0.125 um), the growth of ``LVTN`` around a gate (0.18 um) and of ``NPC`` around a poly contact (0.1 um). The manufacturing grid (5 nm) comes from the same style.

``alkmirrorkit.layers`` reads the GDS layer and datatype of every entry of ``libs.tech/klayout/tech/sky130A.lyp``, keyed as ``layer.purpose`` (``met1.pin`` is 68/16).

Row of fingers
--------------

A mirror is one row of gates across a diffusion strip. Units of ``fingers`` gates are placed in pattern order, with ``dummies`` dummy gates at each end. Neighbouring units share a source region where they can and share a drain where both belong to one device. Otherwise the diffusion is broken, so a pattern that interleaves devices wants an even finger count. Each source or drain region carries one column of diffusion contacts and a local-interconnect strip. Metal 1 rails run across the row, one for each net, and each strip reaches its own rail through one contact. The gates of the active devices are joined by a poly strap above the row, which is contacted to a metal 1 strip and tied to the gate net's rail at both ends. Dummy gates are contacted below the row and tied to the ring.

The placement of gates, contact columns and diffusion strips is computed once, in integer nanometres, by ``row.Dimensions.place``. ``check`` and ``build`` both validate a description on that placement, so the centroid rule sees the extra pitch of every diffusion break. The netlister does not use it. With the kit's rules the contacted pitch is L + 0.28 um, a row end takes 0.265 um beyond the outer gate, and the gates on either side of a break are L + 0.8 um apart.

Where the finger is wide enough, the rails lie over the diffusion, with the gate net on top and the supply at the bottom. That takes 0.97 um for the three rails of a two-device mirror and 1.31 um for four. A narrower finger, down to the 0.42 um minimum, gets its rails below the dummy contacts, in the order gate net, supply, outputs. The strips then run down on local interconnect to their rails, and each dummy gate is tied to the ring by a local-interconnect strap that also takes in the supply strips on both sides of it.

A rail with a single contact is lengthened to the metal 1 minimum area (``met1.6``). Poly-contact nitride cuts closer than Magic's NPC bridge distance (0.27 um, from the ``gdsii`` output style) are bridged in the drawing, as Magic would bridge them on output, because the KLayout deck checks the drawn NPC. Both values come from the rule table.

Gates of several nets and devices of several widths
---------------------------------------------------

A row whose devices have gates of their own (a pair, an array, a switch) gets one poly contact a gate above the row and one metal 1 strap a gate net, each net a level higher than the one before. Each contact is taken up to its own net's level on local interconnect and through one contact to the strap, so the straps cross the other nets' risers without touching them. A strap with a single gate is lengthened to the metal 1 minimum area. A gate net that is also a drain is drawn only in a row with one gate net, where the strap is tied down to the net's rail.

Devices of different widths share a row on separate diffusion strips. The diffusion is broken wherever the width changes, a row-end dummy takes the width of the device beside it, and the rails run over the row only if the narrowest strip can hold them. ``switch_dummy`` is drawn this way: the half-width dummy first, with both of its regions on the held node, then the switch, whose source region on the held node faces the dummy.

An array of several rows is drawn as stacked rows of the same pair, joined by metal 2 columns as the rows of a cascoded mirror are, and all its rows are drawn alike so they stand at one pitch. Its centroid rule is applied across the rows on the drawn gate positions of all rows together, and along the columns on the row numbers, within half a row pitch.

pfet rows and wells
-------------------

A pfet_01v8_lvt row is drawn as an nfet row is, with p+ implant, and its poly contacts keep the larger distance to p+ diffusion (``licon.9 + psdm.5a``). The core reports its n-well, the diffusion grown by ``diff/tap.8`` (0.18 um), and the places beside each row, inside that well, where a block that shares the well must put its n-taps. Cores carry no well taps of their own.

Cascode rows
------------

A mirror with a ``cascode`` key gets a second row above the first, in the same pattern and with the same finger count, drawn with the cascode's W and L. The lower row holds the mirror devices, with their drains on internal nets ``mid_a``, ``mid_b`` and so on. The upper row holds each unit's cascode, from its ``mid`` net to the unit's output, with the cascode gate on its own strap. Cascodes of different devices share neither source nor drain, so the upper row is broken at every change of device and is wider than the lower row. Each row is drawn in its own cell, stacked with the rule clearance between the rows' conductors, and flattened into the core. The upper row's dummy gates are tied to the supply strips on either side of them, because the ring is out of reach below the lower row. Nets with metal in both rows are joined by metal 2 columns: beside the left end of the rows for a net that has a gate strap in either row, and beside the right end for the others. A rail that carries a via is 0.26 um wide there against 0.23 um elsewhere, so the rails of a stacked core are spaced by 0.17 um instead of 0.14 um.

Guard ring
----------

The rows are drawn as a core without a ring. ``ring.wrap`` places the core as an instance and draws the rings around it for a cell that is signed off alone. The ring nearest the core carries the core's supply. Its inner edge keeps the rule distances from diffusion, implant, poly, poly contacts, local interconnect and metal 1 of every other net, and it carries tap, contacts, local interconnect and metal 1 on all four sides. The supply rails and the dummy gates of the lower row are tied to it. An ntap ring lies inside an n-well that covers the core's well and overlaps the ring by ``diff/tap.10`` (0.18 um). A double ring adds a ptap ring, labelled ``vss``, at ``diff/tap.11`` (0.13 um) outside that well. An nfet row takes a ptap ring and a pfet row an ntap or a double ring. A block is drawn by the channel generator inside one ptap ring of its own (below), so that its capacitors can lie over devices.

The cell written for stand-alone sign-off is flattened at the end, because extraction wants every port label on a shape of the top cell. ``alkmirrorkit.primitives.GENERATORS`` maps each ``kind`` to its generator, and the ring wrapper sees a core only through ``primitives.core.Core``: its shapes with their nets, its implant, its wells and well tap places, its supply rails and the dummy ties that reach for the ring.

Extraction cannot show that a ring is closed, so ``alkmirrorkit ringcheck`` proves it on the GDS of every cell (see the README for its conditions). It is run by ``make ringcheck`` and on every sweep cell by ``make cellsweep``. The ``ring_gap`` fault, which leaves one side out of the ring generator, is caught by it in ``signoff run``.

Hand-written netlists
---------------------

A description of kind ``netlist`` is drawn by ``primitives/channel.py``. It flattens the subcircuit, with inner nets named by instance path (``xl1/mid``), and refuses any element that is not an lvt transistor or a metal 3 MIM, a device with ``m`` or ``nf`` other than 1, a port that reaches no device, and a MIM whose top plate is on the substrate net or the pfet supply.

The cell is cut into banks, one for each well on a net other than the pfet supply, and a netlist with fewer than two such wells is drawn as one bank. A top-level instance stays whole. An instance with a pfet in a boosted well, or a MIM on it, goes to that well's bank, and the others are placed one at a time where their nets bind them hardest, a net weighing less the more instances it reaches, while both rows of a bank stay within a quarter of an even share of the row widths.

Every transistor is one finger. In a block, neighbouring fingers of one part in a row abut on a shared source or drain when their widths and bulks match and a terminal net meets, a finger being turned round where that makes the nets meet. The shared contact column sits on the metal 2 column between the two gates and is lifted to one pin, or tied to the strip when it is on the strip's net. Every other finger, and every finger of a hand-written netlist such as ``clock_booster``, stands on its own diffusion island. In a bank the nfets share one p-tap strip on their common bulk. The pfets are grouped into n-wells by their bulk, each well under its own n-tap strip, and the supply's well is either kept whole beside the boosted well or split so that the boosted well comes under its capacitors, whichever needs fewer tracks. A source or drain on its row's strip net is tied to the strip in local interconnect, and every other terminal is a pin. All pins sit on one grid of metal 2 columns, 0.41 um apart, and reach a channel of metal 1 tracks between the rows. Nets that share a track keep apart along it, and where a column holds pins of two nets the net from above takes the higher track. A strip net that the channel needs, or that another bank needs, reaches it through a free column of its own. The capacitors come from the unit plan of ``cap.py``, in one group for each top net, top-aligned below the n-tap strips of their bank. A group's plates are strapped on metal 4 and rise to a metal 3 island on their well's strip. A bottom plate on the substrate net drops to the bank's p-tap strip, and any other lands on its net's track.

The banks are drawn apart and stacked upwards as close as the spacings of their layers allow. A net with tracks in several banks gets a metal 2 column of its own outside every other column, on the side nearer its pins, and the p-tap strips are joined by a metal 1 bar left of the cell. Port labels are on metal 1, on the strips for the supplies and on the tracks for the rest, in the lowest bank that carries the net. The cell has no guard ring, so ``make ringcheck`` leaves it out.

Blocks
------

A description of kind ``block`` is drawn by the same channel generator. Each part is opened into the block, a hand-written part through its own subcircuit and every other part through the schematic that ``alkmirrorkit.netlist`` writes for it, so that the part's instances stand as the block's own and its inner nets are named ``part/net``. A device of ``m`` fingers becomes ``m`` one-finger devices, which LVS merges back, and a dummy with every terminal on one net is left out, as LVS drops it from the schematic too. The banks are cut as for a hand-written netlist, but held within 2% of an even share of the row widths, because a block has many more devices than boosted wells and its abutted fingers are estimated at their shared pitch.

A block's capacitor parts and every part on their top plate's net are held apart in a bank of their own, the lowest in the stack. For the memory cell that is the memory fingers with their cascodes, the gate switch with its dummy, and the hold capacitor, all on ``ng``. The bank has no pfet and no well, and its nfets run outwards from the held net: the fingers with their gates on it first, under the capacitor's plate, then the dummy and the gate switch, then the rest. The memory fingers on shared diffusion are narrower than the plate, so the dummy and the gate switch start past the plate's contact column. The held net's track therefore ends at the gate switch, before the tracks of the switch's drain and gates begin, and every net the bank shares with another leaves on a metal 2 column on the side away from the held net. No booster net has a track in this bank, and the next bank's p-tap strip lies between it and the booster's banks. When the bank is lower than the plate, the plate is lifted until its metal 3 sheet starts at the foot of the bank's own p-tap strip, and banks are stacked ``capm.11`` clear of each other's plates and metal 3.

A MIM whose top plate is on a net of the channel, such as the memory cell's hold capacitor on ``ng``, is placed after the well capacitors of its bank. Its top plate runs out to the right on metal 4, clear of its own capacitor by ``capm.11`` (1.34 um), and drops through via3, via2 and via1 onto its net's track. A top plate on the substrate net or on the pfet supply is refused.

The block is closed by one ptap ring on the substrate net. Its inner edge keeps the rule distance from the outermost shape of every layer that the ring can touch, whatever the net, and each bank's p-tap strip is joined to it on metal 1. The p+ implant of each strip is carried out to the ring, so that no gap narrower than the implant spacing is left between them. The ring checker proves it closed with the other rings.

Schematic netlist
-----------------

``alkmirrorkit.netlist`` writes the schematic from the description alone and shares no code with the generators. Each device is one line with the unit finger's ``w`` and ``l`` and ``m`` equal to its finger count; the body of every device is the supply. A mirror with a cascode row has a line for each device (``XMA``, ``XMB``) and one for each cascode (``XCA``, ``XCB``) in series with it through its ``mid`` net. The dummies of each row are one line with all terminals on the supply. A finger that a generator loses therefore shows as a size mismatch in LVS.

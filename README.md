# alkmirrorkit

alkmirrorkit is a Python library of SKY130 analog layout primitives. Each cell is described in a short YAML file under `cells/`, and the library writes its layout (GDS, through `klayout.db`) and its schematic netlist from that description. Every spacing, width and enclosure comes from the PDK's Magic technology file, and every layer number from the PDK's KLayout layer properties. The library is judged by one block that it builds, the switched-current memory cell `si_memory` at 1.2 V on nfet_01v8_lvt and pfet_01v8_lvt.

The cells signed off so far are these.

| Cell | Content |
|---|---|
| `mirror_10to7` | the gate-width-ratioed 10:7 nfet_01v8_lvt current mirror that produces the 0.7 coefficient of a current-mode FFT: 10 reference and 7 output units of two 2/1 um fingers, one common-centroid row, a dummy finger at each end, in a ptap ring |
| `mirror_1to4` | a 1:4 pfet_01v8_lvt mirror with a cascode row whose gate is its own pin `vcas`, the arrangement of the memory cell's bias source: units of two 2/1 um fingers in the pattern `BBABB`, each under a 2/1 um cascode finger pair, in a double ring |
| `nfet_unit`, `pfet_unit` | a unit device of four 2/0.5 um fingers with a dummy at each end, in a ptap and an ntap ring |
| `pair_matched` | two nfet_01v8_lvt devices of two units each, separate gates and drains, common source, interleaved `ABBA`, units of two 2/0.5 um fingers |
| `array_centroid` | the same pair drawn as a two-row common-centroid array, `ABBA` over `BAAB`, with dummies at both ends of each row |
| `switch_dummy` | the memory cell's gate switch (0.84/0.35 um) and its half-charge dummy (0.48/0.35 um) in one row, the dummy on the held side with drain and source on the held node |
| `cap_mim` | a 2 by 2 array of 8.5 um square sky130_fd_pr__cap_mim_m3_1 units, the size of the memory cell's hold capacitor, with no ring, to sit over devices inside a block |

The memory cell's switch drive `clock_booster` and the memory cell `si_memory` itself are drawn by the channel generator and are clean in DRC, LVS and extraction in the sweep's sign-off run, but neither is signed off. The drawn drive misses its goals on its extracted netlist, and the drawn memory cell is over its area limit and does not hold its rows on its extracted netlist, so `signoff/si_memory.toml` holds both to their schematics and `signoff/pending` names what fails. With `-D wiring=planned` the same configuration simulates the schematics with the wiring that the floorplan plans for them (`make planned`).

## Use

On a fresh machine:

```
make
make test
```

`make` builds a virtual environment in `.venv` with `python3`, writes every view of every cell in `cells/` to `build/`, the memory cell's floorplan to `build/floorplan/` and its schematics with their planned wiring to `build/planned/`. Another interpreter is chosen with `PYTHON` (for example `make PYTHON=python3.13`), and a `.venv` made by a different interpreter is then built again from scratch. `make test` runs the unit tests, rebuilds the views, runs the guard-ring checker, `signoff run signoff/si_memory.toml`, the sweep, the model check and the runner's cross-check with signoff, and prints the open rows of `signoff/pending` and the known misses of `tests/misses.txt`.

| Target | Result |
|---|---|
| `make gds` | `build/gds/CELL.gds` for every cell |
| `make spice` | `build/spice/CELL.spice`, the schematic netlist, written from the description alone, and `build/spice/si_memory_load.spice`, the transfer bench's load: the memory cell without its drive, its switch gates as pins (`alkmirrorkit load`) |
| `make views` | the GDS and netlist above, `build/sym/CELL.sym`, an xschem symbol with the ports as pins in the subcircuit's order (supplies on the top and bottom edges, the other ports split in order between the left and right edges; its SPICE is an `.include CELL.spice`), and `build/lef/CELL.lef`, the LEF abstract that Magic writes from the GDS with the port order read from the netlist; `signoff run` judges every LEF in its lef check |
| `make floorplan` | the memory cell's floorplan (`alkmirrorkit/blocks/floorplan.py`): each region's rectangle and area, each core's place, each net's planned route, the MIM capacitors under the capm rules, and the area each lever gives, `build/floorplan/floorplan.md`, and its plot `floorplan.png`; a plan that breaks one of its rules is refused |
| `make planned` | `build/planned/si_memory.spice` and `build/planned/clock_booster.spice`, the schematics with the floorplan's planned wiring as capacitors inside the subcircuits that hold their nets (`alkmirrorkit/blocks/wiring.py`), and a table of the wiring on each net, `build/planned/wiring.md`; `signoff run signoff/si_memory.toml -D wiring=planned` and `signoff sim ... -D wiring=planned` simulate these two netlists in place of the plain ones |
| `make signoff` | the sign-off run |
| `make ringcheck` | the guard-ring checker over `build/gds/CELL.gds` of every cell with a ring |
| `make bench` | the time to write each cell's GDS and netlist (median of 5) and the shape count of each GDS, and the time of 8 ngspice runs with the kit's model files included directly against the same runs through the kit's `.lib`, as tables; a benchmark, not a test |
| `make size` | the memory cell's hand analysis at every corner, `build/sizing/hand.md` |
| `make sweep` | the switch-to-dummy ratio sweep at tt, `build/sizing/sweep.md` and `sweep.png` |
| `make level` | the lowest switch gate level at every corner, `build/sizing/level.md` |
| `make level-drive` | the lowest switch gate level at every corner with the cell's own clock booster, its kick capacitors shrunk, `build/sizing/level_drive.md` |
| `make booster` | the clock booster's boost at tt and current at ff, 1.3 V, 85 C (charging, logic and leakage) against hand figures, `build/sizing/booster.md` |
| `make booster-drawn` | the booster bench on the drawn clock booster's extracted netlist and on its schematic at every corner, judged by the booster rows of `signoff/si_memory.toml`, `build/sizing/booster_drawn.md` |
| `make memory-drawn` | the transfer and settle benches on the drawn memory cell's extracted netlist beside its schematic and beside the schematic with the drawn clock booster's extracted netlist as its drive, at tt or the corners in `CORNERS` |
| `make stretch` | the noise bench with the input and gate switches held at a fixed level (1.32 vdd, or `--level` of `python -m alkmirrorkit.characterisation.stretch`) and the droop bench at every corner, and the drive's own gate switch level at DC, `build/sizing/stretch.md`, then the stored noise at tt against kT/C, `build/sizing/noise.md`; `signoff run` runs both benches too, the noise bench at the level that the cell's own drive reaches |
| `make optimise` | the seeded sizing search over the memory cell at every corner, least planned area meeting gain, settling, supply current, area and the input pin with a margin, `build/sizing/optimise.md` |
| `python -m alkmirrorkit.sizing.optimise --drive booster --around 0.1 ...` | the same search with the cell's clock booster and its kick capacitors in the loop, each range cut to 0.9 to 1.1 of the cell's present sizes, which are its trial 0; `--corner-table REPORT` writes each corner's figures of a report's chosen trial, and `--apply REPORT` writes the chosen point into `cells/si_memory.yaml`, the benches' reference and the drive's kick capacitors |
| `python -m alkmirrorkit.sizing.spread --workers 4` | the transfer bench without mismatch at ff, 1.3 V, 85 C and ss, 1.1 V, -40 C, once for each transistor of the memory cell with its threshold moved by its own sigma from the kit's matching constants, and each device's sensitivity, sigma and contribution to the supply's spread with their quadrature sum, `build/sizing/spread.md` |
| `make mc` | 300 mismatch samples of the transfer bench at tt through `signoff sim`, the offset's mean, sigma and extremes beside signoff's own sigma of the same run, and a histogram, `build/mc/mc.md` and `offset.png`; the report names the commit checked out when the run began and the histogram's sha256 (`WORKERS=` sets the cores) |
| `make thd` | the FFT bench on the schematic at every corner, THD and SFDR read by the bench's own `benches/fft.py`, each corner's run time and the corner of highest THD, as figures with no verdict, `build/sizing/thd.md`; the THD row itself is judged in `signoff run` by the bench's short form `benches/fft_short.sp` (worst -53.42 dBc at ss, 1.1 V, -40 C, 13.42 dB inside the row, on commit 18fbd1d); 6 to 19 minutes a corner, so it is not part of `make test` |
| `make sndr` | the noise bench with the switch drive held, then the short FFT bench (`benches/fft_short.sp`) with the cell's own drive, clean and with a gaussian source of the stored noise's rms at the input, held through each period, at tt, ss, 1.1 V, -40 C and ff, 1.3 V, 85 C; `sndr_noisy_db` beside a hand figure, and the noisy record less the clean one against the stored noise, `build/sizing/sndr.md`; not part of `make test` |
| `make crosscheck` | the transfer bench at tt through the project's runner, which loads the kit's model files itself, and through `signoff sim`; fails unless the gain agrees within 2e-5 and the supply current within 2 nA, `build/sizing/crosscheck/crosscheck.md`; part of `make test` |
| `make model` | the memory cell's Verilog-A model (`models/si_memory.va`): the drawn cell extracted by `signoff extract`, its transfer and settle figures at tt, and the model's parameters fitted until the model prints the same figures in the same benches; writes the card `models/si_memory.model.spice` and `models/si_memory.fit.json` (committed) and compiles `build/model/si_memory.osdi` with OpenVAF |
| `make model-check` | the committed model card and the drawn cell's extracted netlist (fresh from `signoff extract`) in the transfer and settle benches at tt; fails if a figure differs by more than the fit's tolerance (gain 0.001, offset 5 nA, supply 0.2 uA, input pin 5 mV, ibias pin 5 mV, settling error 5 % of itself); part of `make test` |
| `make datasheet` | `build/datasheet/si_memory.md`: ports, the specification table and each corner's figure from the last `make signoff` (refused if the views have changed since), plots of the transfer curve at three corners, the settling waveform, the FFT spectrum at tt and the switch-to-dummy sweep, the model's parameters and, where `make mc` has run, its report and offset histogram (refused if the histogram is not the one the report names, if the run named uncommitted changes, or if the library, `benches/`, `cells/` or the sign-off configuration have changed since its commit) |
| `make cellsweep` | the GDS, netlist and LEF of the descriptions in `tests/cases/sweep/` (written by its `generate.py`, which also writes the cell list of `signoff/sweep.toml`, and four by hand) under `build/sweep`, and `signoff run signoff/sweep.toml`, which judges each in DRC, LVS, extraction and its LEF |
| `make test` | tests, views, ring check, sign-off, sweep, model check, the runner's cross-check, open rows and known misses |

A single description can be checked or built by hand:

```
.venv/bin/python -m alkmirrorkit check cells/mirror_10to7.yaml
.venv/bin/python -m alkmirrorkit build --views gds,spice cells/mirror_10to7.yaml
.venv/bin/python -m alkmirrorkit ringcheck build/gds/mirror_10to7.gds
```

## Cell description

```yaml
cell: mirror_10to7
kind: mirror
device: nfet_01v8_lvt
w: 2.0
l: 1.0
fingers: 2
ratio: [10, 7]
pattern: "ABABAABABABAABABA"
dummies: 1
ring: ptap
```

| Key | Meaning |
|---|---|
| `cell` | cell name, equal to the file name |
| `kind` | `device`, `mirror`, `pair`, `array` or `switch`, or `cap` for a MIM capacitor (below) |
| `kit` | `sky130A`, the default |
| `device` | `nfet_01v8_lvt` or `pfet_01v8_lvt` |
| `w`, `l` | unit finger width and length in um, on the 5 nm grid; W from 0.42 um to 20 um, L from 0.35 um to 20 um |
| `fingers` | fingers of one unit, 1 to 32 |
| `ratio` | unit count of each device; the first is the diode-connected reference |
| `pattern` | placement of units by letter, one string a row, or `auto` for a one-row mirror or pair; letter counts must equal the ratio, and the centroids of the devices' drawn gates must lie within half a unit pitch of each other (for an array also within half a row pitch) |
| `dummy_w` | a switch only: the width of its charge dummy, which has the switch's L and finger count |
| `dummies` | dummy fingers at each row end, 0 to 8, all terminals on the ring net |
| `ring` | `ptap` for nfet rows; `ntap` (around the n-well) or `double` (an ntap ring inside a ptap ring) for pfet rows |
| `cascode` | mirrors only: `w`, `l` and `gate` of a cascode row drawn above the first in the same pattern, each unit's cascode in series with it; `gate` is `iin` for a self-biased cascode or a pin of its own; `pattern`, if given, must equal the row's |

A row holds at most 512 gates, dummies included. A pair and an array have two devices; an array has two or more rows. A switch takes no ratio and no pattern: it is drawn as one switch unit and one dummy unit, dummy first. The centroid rule is applied to the gate positions that the layout generator plans, so a diffusion break, which widens the pitch where two devices' drains meet, counts. With one finger a unit, `ABABBA` is refused, although its letters are a third of a unit apart, because its drawn centroids are 0.78 of a unit pitch apart.

A description that breaks any of these is refused with the cell and the key named, and nothing is written in any view. `check` runs the same validation as `build` and reports on every file that it is given. The ports of a mirror are `iin` (reference drain and common gate), `iout` (or `iout1`, `iout2` and so on), the cascode gate if it has a pin of its own, and the supply (`vss` for nfet rows, `vdd` for pfet rows), followed by `vss` for the outer ring of a double ring. A unit device has `d`, `g` and the supply. With a cascode row the reference is diode-connected through its cascode: `iin` is the drain of the reference cascode and the gate of the lower row. A pair and an array have the ports `d1 d2 g1 g2 s` and the supply, with device A from `d1` to `s` under `g1` and B from `d2` to `s` under `g2`. A switch has `d s g gd` and the supply: the switch from `d` to the held node `s` under `g`, and the charge dummy with drain and source on `s` under `gd`.

A MIM capacitor takes only `cell`, `kind: cap`, `kit`, `unit`, `rows` and `columns`:

```yaml
cell: cap_mim
kind: cap
unit: 8.5
rows: 2
columns: 2
```

`unit` is the side of one square unit in um, from 2 um to 30 um on the 5 nm grid, and the array holds at most 64 units. The units share one metal 3 sheet as their bottom plate. Each capm plate is filled with via3 cuts under its own metal 4, and metal 4 straps join each unit to its neighbours in its row and column. The sheet runs on past the first column as a landing wide enough for a via3 that clears the capm and the top plate's metal 4. The ports are `top`, labelled on the metal 4 of the bottom left unit, and `bottom`, labelled on metal 3 at the foot of the landing. The cell has no ring and no implant, and the ring checker leaves it out.

With `pattern: auto` the library places the units itself. It tries every arrangement of the units when there are at most 2,000 of them, and otherwise 2,000 drawn with a fixed seed, half of them mirrored halves, and keeps the one whose drawn centroids lie closest, then the narrowest row, then the first in alphabetical order. A ratio for which no arrangement meets the centroid rule, such as `[1, 5]`, is refused. `check` and `build` print the pattern chosen.

## Guard-ring checker

`ringcheck` reads each GDS with `klayout.db` and takes the declared ring from `cells/CELL.yaml` (`--descriptions DIR` for another folder, `--ring` to give it directly). It prints one line a cell and exits non-zero if any cell fails, if a file is missing or unreadable, or if a cell has no ring. A cell passes when:

- the tap layer under each implant forms exactly the declared rings (one for `ptap` and `ntap`, a ptap and an ntap ring for `double`), each a polygon with one hole;
- every diffusion and poly shape, every other tap island and the inner ring of a double ring lie inside the hole of the outer ring;
- local interconnect and metal 1 each form a closed loop over every ring;
- along every side of a ring, tap contacts are at most 0.68 um and metal 1 contacts at most 0.72 um apart, centre to centre, and no farther than that from either end of the side. That is twice the kit's minimum contact pitch, so one missing contact in a row is tolerated and two are not.

Closure is judged on each layer alone, so an intact strap never hides a gap in the tap below it. The contact pitch is checked on rectangular rings only, and a ring of another shape fails with that reason.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification over corners, and the planted faults. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that what fails is listed in `signoff/pending`. |
| Magic, Netgen | extraction, DRC and LVS under `signoff` |
| KLayout | DRC under `signoff`; the Python module writes the GDS |
| ngspice | benches under `benches/` |
| Magic | also writes the LEF abstracts (`alkmirrorkit/lef.py`) |
| xschem | netlists a test schematic that uses each generated symbol |
| OpenVAF | compiles the Verilog-A model |
| Python 3.11 to 3.14 | the library, in `.venv`, with klayout, PyYAML, numpy, matplotlib, SciPy and pytest |

The PDK is read from `$PDK_ROOT/sky130A`: `libs.tech/magic/sky130A.tech` for the rules and `libs.tech/klayout/tech/sky130A.lyp` for the layers. Implant, threshold-adjust and nitride-cut margins that the Magic rule deck does not check are read from the GDS output rules of the same technology file.

## Sign-off

`signoff/si_memory.toml` includes `signoff/si_memory.limits.toml`, an exact copy of the locked specification. `signoff/pending` lists every row, cell and fault of the specification that is not built or not met, and no release is cut while it holds a row. The benches print their figures as `name = value` lines. The transfer bench's load is `si_memory_load`, held in its sample phase with its input and gate switches at the level that the cell's own drive reached in its last sample phase (Sizing study, Transfer bench load and run time). `benches/mirror.sp` drives 10 uA into `iin`, holds `iout` at the voltage of `iin` and prints `ratio`. `benches/noise.sp` clocks the memory cell for 175 ns, holds its input and gate switches at the level that its own drive reached (`vh_held_in`, `vh_held_sw`) and prints the stored noise and `dynamic_range_db`, the stretch row that `signoff run signoff/si_memory.toml --only spec` on commit 950574f found at 34.47 dB to 36.44 dB over the 13 corners, against 54 dB.

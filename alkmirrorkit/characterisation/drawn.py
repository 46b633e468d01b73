import argparse
import math
import re
from pathlib import Path

from . import cell, runner
from .runner import SizingError

EXTRACTED = "build/extracted/si_memory.spice"
BENCHES = {"transfer": ("gain", "offset_na", "supply_ua"), "settle": ("error_pct",)}
RUNS = "build/sizing/runs/memory_drawn"
HELD = "ng"

SUBCKT = re.compile(r"(?im)^\.subckt\s+(\S+)\s+(.*)$")
CAPACITOR = re.compile(r"(?i)^c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def extracted_text(path=EXTRACTED, name="si_memory"):
    """The extracted netlist, refused unless it holds the cell with the schematic's ports in their order."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: extracted netlist not found")
    text = path.read_text()
    found = {match.group(1): match.group(2).split() for match in SUBCKT.finditer(text)}
    if name not in found:
        raise SizingError(f"{path}: no subcircuit {name}")
    ports = cell.sized().ports
    if found[name] != list(ports):
        raise SizingError(f"{path}: {name} has ports {' '.join(found[name])}, the schematic {' '.join(ports)}")
    if not re.search(rf"(?im)^\.ends(\s+{name})?\s*$", text):
        raise SizingError(f"{path}: {name} is not closed by .ends")
    return text


def deck(bench, netlist_text=None):
    """A bench deck on the schematic, or with the given netlist in place of the cell's."""
    text = cell.deck(bench)
    if netlist_text is None:
        return text
    schematic = cell.cell_netlist()
    if not text.startswith(schematic):
        raise SizingError(f"bench {bench}: the deck does not begin with the cell's netlist")
    return netlist_text.rstrip() + "\n" + text[len(schematic):]


DRIVE_SUBCKT = "si_memory_booster"
DRIVE_EXTRACTED = "build/extracted/clock_booster.spice"


def with_drive(deck_text, drive_path=DRIVE_EXTRACTED, drawn_name="clock_booster", name=DRIVE_SUBCKT):
    """A schematic deck whose drive subcircuit is the drawn clock booster's extracted netlist."""
    path = Path(drive_path)
    if not path.is_file():
        raise SizingError(f"{path}: extracted drive not found")
    drive = path.read_text()
    found = {match.group(1): match.group(2).split() for match in SUBCKT.finditer(drive)}
    schematic = {match.group(1): match.group(2).split() for match in SUBCKT.finditer(deck_text)}
    if drawn_name not in found:
        raise SizingError(f"{path}: no subcircuit {drawn_name}")
    if name not in schematic:
        raise SizingError(f"the deck has no subcircuit {name}")
    if found[drawn_name] != schematic[name]:
        raise SizingError(f"{path}: {drawn_name} has ports {' '.join(found[drawn_name])}, the schematic's {name} "
                          f"{' '.join(schematic[name])}")
    drive = re.sub(rf"(?im)^\.subckt\s+{drawn_name}\s", f".subckt {name} ", drive)
    drive = re.sub(rf"(?im)^\.ends\s+{drawn_name}\s*$", f".ends {name}", drive)
    start = re.search(rf"(?im)^\.subckt\s+{name}\s", deck_text).start()
    end = re.compile(r"(?im)^\.ends\b.*$").search(deck_text, start)
    if end is None:
        raise SizingError(f"the deck's {name} is not closed by .ends")
    return deck_text[:start] + drive.rstrip() + "\n" + deck_text[end.end() + 1:]


def wiring(text, net=HELD):
    """Extracted capacitance from net to each other net, in fF."""
    found = {}
    for line in text.splitlines():
        match = CAPACITOR.match(line.strip())
        if not match or net not in match.group(1, 2):
            continue
        first, second, value = match.groups()
        try:
            farads = float(value)
        except ValueError:
            raise SizingError(f"capacitor {line.split()[0]}: value {value!r} is not a number") from None
        if not math.isfinite(farads) or farads < 0:
            raise SizingError(f"capacitor {line.split()[0]}: value {value!r} is not a capacitance")
        other = second if first == net else first
        if other == net:
            continue
        found[other] = found.get(other, 0.0) + farads * 1e15
    if not found:
        raise SizingError(f"no capacitor on {net}")
    return found


def measure(netlist=EXTRACTED, corners=("tt",), workers=2, base=RUNS, drive=None):
    """Transfer and settle figures on the extracted netlist and on the schematic, keyed by (kind, corner);
    with drive, also on the schematic with the drawn clock booster's extracted netlist as its drive."""
    text = extracted_text(netlist)
    runs = []
    kinds = [("extracted", text), ("schematic", None)] + [("drive", drive)] * (drive is not None)
    for kind, source in kinds:
        for bench, expect in BENCHES.items():
            bench_deck = with_drive(deck(bench), source) if kind == "drive" else deck(bench, source)
            for name in corners:
                runs.append(runner.Run(f"{kind}_{bench}_{name}", bench_deck, runner.corner(name), expect=expect))
    results = runner.run_all(runs, workers, base)
    figures = {}
    for result in results:
        kind, bench, name = result.run.name.split("_", 2)
        figures.setdefault((kind, name), {}).update({f"{bench}.{key}": value for key, value in result.figures.items()})
    return figures


def report(figures, wires, corners):
    drive = any(kind == "drive" for kind, _ in figures)
    lines = ["| figure | corner | extracted | schematic |" + " schematic, extracted drive |" * drive,
             "|---|---|---|---|" + "---|" * drive]
    for name in corners:
        for bench, expect in BENCHES.items():
            for key in expect:
                figure = f"{bench}.{key}"
                line = (f"| {figure} | {name} | {figures[('extracted', name)][figure]:.5g} | "
                        f"{figures[('schematic', name)][figure]:.5g} |")
                if drive:
                    line += f" {figures[('drive', name)][figure]:.5g} |"
                lines.append(line)
    lines += ["", f"| wiring on {HELD} to | fF |", "|---|---|"]
    lines += [f"| {net} | {value:.2f} |" for net, value in sorted(wires.items(), key=lambda entry: -entry[1])]
    lines.append(f"| in all | {sum(wires.values()):.2f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="transfer and settle on the drawn memory cell and on its schematic")
    parser.add_argument("--netlist", default=EXTRACTED)
    parser.add_argument("--corners", default="tt", help="corner names, with commas between them")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--out", default="build/sizing/memory_drawn.md")
    parser.add_argument("--drive", default=None, metavar="NETLIST",
                        help="also run the schematic with this extracted clock booster as its drive")
    arguments = parser.parse_args(argv)
    corners = [name for name in arguments.corners.split(",") if name]
    wires = wiring(extracted_text(arguments.netlist))
    text = report(measure(arguments.netlist, corners, arguments.workers, drive=arguments.drive), wires, corners)
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()

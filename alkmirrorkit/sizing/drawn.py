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


def measure(netlist=EXTRACTED, corners=("tt",), workers=2, base=RUNS):
    """Transfer and settle figures on the extracted netlist and on the schematic, keyed by (kind, corner)."""
    text = extracted_text(netlist)
    runs = []
    for kind, source in (("extracted", text), ("schematic", None)):
        for bench, expect in BENCHES.items():
            bench_deck = deck(bench, source)
            for name in corners:
                runs.append(runner.Run(f"{kind}_{bench}_{name}", bench_deck, runner.corner(name), expect=expect))
    results = runner.run_all(runs, workers, base)
    figures = {}
    for result in results:
        kind, bench, name = result.run.name.split("_", 2)
        figures.setdefault((kind, name), {}).update({f"{bench}.{key}": value for key, value in result.figures.items()})
    return figures


def report(figures, wires, corners):
    lines = ["| figure | corner | extracted | schematic |", "|---|---|---|---|"]
    for name in corners:
        for bench, expect in BENCHES.items():
            for key in expect:
                figure = f"{bench}.{key}"
                lines.append(f"| {figure} | {name} | {figures[('extracted', name)][figure]:.5g} | "
                             f"{figures[('schematic', name)][figure]:.5g} |")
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
    arguments = parser.parse_args(argv)
    corners = [name for name in arguments.corners.split(",") if name]
    wires = wiring(extracted_text(arguments.netlist))
    text = report(measure(arguments.netlist, corners, arguments.workers), wires, corners)
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()

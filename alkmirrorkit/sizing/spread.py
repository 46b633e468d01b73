import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ..characterisation import cell as cells
from ..characterisation import runner
from ..characterisation.runner import SizingError
from ..primitives.channel import subcircuits

FIGURE = "supply_ua"
BENCH = "transfer"
CORNERS = ("ff_1v3_85", "ss_1v1_m40")
DUT = "xdut"
MOS = {"sky130_fd_pr__nfet_01v8_lvt": "n", "sky130_fd_pr__pfet_01v8_lvt": "p"}
MATCHING = "continuous/models_global.spice"


@dataclass(frozen=True)
class Device:
    """One transistor instance of the cell, as ngspice names its inner model instance."""
    path: str
    model: str
    w: float
    l: float
    count: int
    mult: int = 1

    @property
    def instance(self):
        return f"m.{self.path}.m{self.model}"

    @property
    def name(self):
        return self.path.split(".", 1)[1]


def matching(kit="sky130A", pdk_root=None):
    """The kit's threshold matching constant of each model, in V um, as its mismatch term uses it."""
    path = runner.model_folder(kit, pdk_root) / MATCHING
    if not path.is_file():
        raise SizingError(f"{path}: not found")
    text = path.read_text()
    found = {}
    for model in MOS:
        value = re.search(rf"\bsw_mm_vth0_{model}\s*=\s*([0-9.eE+-]+)", text)
        if not value:
            raise SizingError(f"{path}: no sw_mm_vth0_{model}")
        found[model] = float(value.group(1))
    return found


def sigma(device, constant):
    """Threshold sigma of an instance as the kit draws it, in V: one draw for the whole instance over its area
    times its mult parameter."""
    return constant / math.sqrt(device.w * device.l * device.mult)


def devices(text, top, prefix=DUT):
    """Every transistor under subcircuit top that conducts, with its ngspice path below the instance prefix."""
    found = subcircuits(text)
    if top not in found:
        raise SizingError(f"no subcircuit {top!r}")
    listed = []

    def expand(name, nets, path):
        ports, body = found[name]
        for words in body:
            element = words[0].lower()
            if not element.startswith("x"):
                continue
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            model, terminals = plain[-1], plain[:-1]
            local = [nets.get(net, f"{path}.{net}") for net in terminals]
            if model in found:
                expand(model, dict(zip(found[model][0], local)), f"{path}.{element}")
            elif model in MOS and len(set(local)) > 1:
                try:
                    w, l = float(parameters["w"]), float(parameters["l"])
                    count = int(float(parameters.get("m", 1)))
                    mult = int(float(parameters.get("mult", 1)))
                except (KeyError, ValueError):
                    raise SizingError(f"{path}.{element}: no w and l in um") from None
                listed.append(Device(f"{path}.{element}", model, w, l, count, mult))

    expand(top, {port: port for port in found[top][0]}, prefix)
    if not listed:
        raise SizingError(f"subcircuit {top!r} holds no transistor")
    return listed


def shifted(deck, device, step):
    """The bench deck with one instance's threshold moved by step volts before its transient."""
    lines = (f"let spread_base = @{device.instance}[delvto]\n"
             f"let spread_value = spread_base + {step!r}\n"
             f"alter @{device.instance}[delvto] = $&spread_value\n")
    text, count = re.subn(r"(?m)^(\.control\n(?:set [^\n]*\n)*)", lambda match: match.group(1) + lines, deck, count=1)
    if count != 1:
        raise SizingError("bench: no .control block to shift a threshold in")
    return text


def runs(corners, listed, constants, deck):
    made = []
    for corner in corners:
        made.append(runner.Run(f"spread_{corner.name}_nominal", deck, corner, expect=(FIGURE,)))
        for index, device in enumerate(listed):
            step = sigma(device, constants[device.model])
            made.append(runner.Run(f"spread_{corner.name}_{index:03d}", shifted(deck, device, step), corner,
                                   expect=(FIGURE,)))
    return made


@dataclass(frozen=True)
class Term:
    device: Device
    sensitivity: float
    sigma: float
    contribution: float


def terms(listed, constants, nominal, shifted_figures):
    """Each device's sensitivity (figure per mV), its instance sigma (mV) and their product, largest first."""
    if len(shifted_figures) != len(listed):
        raise SizingError(f"{len(shifted_figures)} shifted runs for {len(listed)} devices")
    found = []
    for device, figure in zip(listed, shifted_figures):
        step = sigma(device, constants[device.model]) * 1e3
        change = figure - nominal
        found.append(Term(device, change / step, step, change))
    return sorted(found, key=lambda term: (-abs(term.contribution), term.device.path))


def quadrature(found):
    return math.sqrt(sum(term.contribution ** 2 for term in found))


def report(tables, commit, command, shown=12):
    lines = ["# Supply spread with mismatch", "",
             f"Commit {commit}, `{command}`. Each run moves one instance's threshold by its own sigma as the kit "
             "draws it (one draw for an instance, over its area times its mult) in the transfer bench, without mismatch.", ""]
    for name, (nominal, found) in tables.items():
        lines += [f"## {name}", "", f"Nominal {FIGURE}: {nominal:.3f} uA. Quadrature sum of every device: "
                  f"{quadrature(found):.3f} uA.", "",
                  "| Device | W/L (um), m, mult | Sensitivity (uA/mV) | Sigma (mV) | Contribution (uA) |",
                  "|---|---|---|---|---|"]
        for term in found[:shown]:
            device = term.device
            lines.append(f"| {device.name} | {device.w:g}/{device.l:g}, {device.count}, {device.mult} | {term.sensitivity:+.4f} | "
                         f"{term.sigma:.2f} | {term.contribution:+.3f} |")
        rest = found[shown:]
        lines += ["", f"The other {len(rest)} devices: {quadrature(rest):.3f} uA in quadrature.", ""]
    return "\n".join(lines)


def study(corner_names=CORNERS, workers=4, path=cells.CELL, out="build/sizing/spread.md", base=None):
    corners = [runner.corner(name) for name in corner_names]
    constants = matching()
    deck = cells.deck(BENCH, path=path)
    data = cells.load_mapping(path)
    listed = devices(cells.cell_netlist(path=path), data["cell"])
    results = runner.run_all(runs(corners, listed, constants, deck), workers=workers,
                             base=base or f"{runner.RUNS}/spread")

    tables = {}
    per_corner = len(listed) + 1
    for index, corner in enumerate(corners):
        chunk = results[index * per_corner:(index + 1) * per_corner]
        nominal = chunk[0].figure(FIGURE)
        tables[corner.name] = (nominal, terms(listed, constants, nominal, [r.figure(FIGURE) for r in chunk[1:]]))
    return tables


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alkmirrorkit.sizing.spread")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--cell", default=cells.CELL)
    parser.add_argument("--report", default="build/sizing/spread.md")
    arguments = parser.parse_args(argv)
    given = sys.argv[1:] if argv is None else argv
    command = "python -m alkmirrorkit.sizing.spread " + " ".join(given)
    tables = study(arguments.corners, arguments.workers, arguments.cell, arguments.report)
    text = report(tables, runner.commit_name(), command.strip())
    Path(arguments.report).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.report).write_text(text)
    print(text)


if __name__ == "__main__":
    main()

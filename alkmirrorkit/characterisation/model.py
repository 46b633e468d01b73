"""make model: the memory cell's Verilog-A model, fitted to the drawn cell and compiled with OpenVAF.

The fit runs the transfer and settle benches on the drawn cell's extracted netlist at tt (signoff extract writes
it) and the noise bench on the schematic with the drive held (the only way that bench runs), then adjusts the
model's parameters until the model, in the same two benches, prints the same figures. The parameters go into
models/si_memory.model.spice and the figures beside them into models/si_memory.fit.json, both written here and
committed; the compiled model goes to build/model/ and is never committed.
"""
import argparse
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

from ..errors import AlkError
from . import cell, drawn, runner, stretch
from .runner import SizingError

VA = "models/si_memory.va"
CARD = "models/si_memory.model.spice"
RECORD = "models/si_memory.fit.json"
OSDI = "build/model/si_memory.osdi"
RUNS = "build/model/runs"
MODEL = "si_memory_fit"
MODULE = "si_memory_va"
PORTS = ("iin", "iout", "ibias", "phi1", "phi1a", "phi2", "vdd", "vss")
CORNER = "tt"

# figures of each bench that the fit matches, and how close the model must come: an absolute step in the
# figure's own unit; the settling error is matched on its logarithm, which tau sets
MATCHED = {
    "transfer": ("gain", "offset_na", "supply_ua", "iin_min", "iin_max", "ibias_min"),
    "settle": ("error_pct",),
}
TOLERANCE = {"gain": 0.001, "offset_na": 5.0, "supply_ua": 0.2, "iin_min": 0.005, "iin_max": 0.005,
             "ibias_min": 0.005, "error_pct": 0.05}
# relative, for the settling error
RELATIVE = {"error_pct"}
START = {"gain": 1.0, "offset": 0.0, "tau": 4e-9, "rin": 25e3, "v0": 0.45, "vsg": 0.55, "ratio": 12.0}
ROUNDS = 8


# the model stands in for the transfer bench's load too, held in its sample phase; it has no switch gates, so the
# load's level is not read from the cell
LOAD_CARD = f""".subckt {cell.LOAD} iin iout ibias gin gsw gdum gout vdd vss
nload iin iout ibias vdd vdd vss vdd vss {MODEL}
.ends {cell.LOAD}
"""
SENSE = re.compile(r"(?m)^(esense\s+sense\s+0\s+)xdut\.gin(\s+0\s+1)\s*$")


def fitted_deck(bench, card_text, osdi):
    """A bench deck with the model in place of the cell's netlist, at tt's supply and temperature."""
    corner = runner.corner(CORNER)
    head = f".param vdd={corner.vdd:g}\n.temp {corner.temp:g}"
    text = drawn.deck(bench, card_text.rstrip() + "\n" + head)
    load = cell.load_netlist()
    if load in text:
        text = text.replace(load, LOAD_CARD)
        text, count = SENSE.subn(r"\g<1>vdd\g<2>", text)
        if count != 1:
            raise SizingError(f"bench {bench}: no line 'esense sense 0 xdut.gin 0 1' for the load's level")
    text, count = re.subn(r"(?m)^\.control\s*$", f".control\npre_osdi {Path(osdi).resolve()}", text, count=1)
    if count != 1:
        raise SizingError(f"bench {bench}: no .control line")
    return text


def card(params, comments=()):
    """The model card and the si_memory wrapper around it."""
    missing = [name for name in START if name not in params]
    if missing:
        raise SizingError(f"model card: no value for {', '.join(missing)}")
    values = " ".join(f"{name}={params[name]:.6g}" for name in (*START, *sorted(set(params) - set(START))))
    lines = [f"* {line}" for line in comments]
    lines += [
        f".subckt si_memory {' '.join(PORTS)}",
        f"nmem {' '.join(PORTS)} {MODEL}",
        ".ends si_memory",
        f".model {MODEL} {MODULE} {values}",
    ]
    return "\n".join(lines) + "\n"


def compile_model(va=VA, osdi=OSDI, openvaf="openvaf"):
    if shutil.which(openvaf) is None:
        raise SizingError(f"{openvaf}: not found on PATH")
    va, osdi = Path(va), Path(osdi)
    if not va.is_file():
        raise SizingError(f"{va}: not found")
    osdi.parent.mkdir(parents=True, exist_ok=True)
    osdi.unlink(missing_ok=True)
    done = subprocess.run([openvaf, str(va), "-o", str(osdi)], capture_output=True, text=True)
    if done.returncode != 0 or not osdi.is_file():
        raise SizingError(f"openvaf {va} failed ({done.returncode}): {(done.stdout + done.stderr).strip()[-400:]}")
    return osdi


def simulate(params, osdi, base=RUNS, name="model"):
    """The model's figures in the transfer and settle benches at tt."""
    text = card(params)
    runs = [runner.Run(f"{name}_{bench}", fitted_deck(bench, text, osdi), None, expect=expect)
            for bench, expect in MATCHED.items()]
    results = runner.run_all(runs, 2, base)
    return {name: result.figure(name) for result in results for name in MATCHED[result.run.name.split("_")[-1]]}


# the model's internal held node reads as ground to a .noise output, so the noise is read at the output pin
# through a noiseless current sense of 1 V a uA
NOISE_FIGURES = ("noise_out_na", "density_out_na")
NOISE_START, NOISE_STOP = "1k", "100g"


def noise_deck(card_text, osdi):
    """The model held in its sample phase with the output switch closed, and the output current's noise."""
    corner = runner.corner(CORNER)
    lines = [
        card_text.rstrip(),
        f".param vdd={corner.vdd:g}",
        f".temp {corner.temp:g}",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        f"iref ibias 0 {cell.reference():g}",
        "iinput 0 iin DC 0 AC 1",
        "vout iout 0 0.5",
        "hsense sense 0 vout 1e6",
        f"xdut {' '.join(PORTS)} si_memory",
        "vphi1 phi1 0 {vdd}",
        "vphi1a phi1a 0 {vdd}",
        "vphi2 phi2 0 {vdd}",
        ".control",
        f"pre_osdi {Path(osdi).resolve()}",
        "set num_threads=1",
        "let noise_out_na = 0",
        "let density_out_na = 0",
        f"noise v(sense) iinput dec 20 {NOISE_START} {NOISE_STOP}",
        "let noise_out_na[0] = onoise_total * 1e3",
        "let density_out_na[0] = noise1.onoise_spectrum[0] * 1e3",
        *(f'echo "{name} = $&{name}"' for name in NOISE_FIGURES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate_noise(params, osdi, base=RUNS, name="model"):
    """The model's output current noise at tt: its total over 1 kHz to 100 GHz and its density at 1 kHz."""
    run = runner.Run(f"{name}_noise", noise_deck(card(params), osdi), None, expect=NOISE_FIGURES)
    result, = runner.run_all([run], 1, base)
    return {figure: result.figure(figure) for figure in NOISE_FIGURES}


def miss(name, model, target):
    if name in RELATIVE:
        return abs(model / target - 1)
    return abs(model - target)


def converged(model, targets):
    return all(miss(name, model[name], targets[name]) <= TOLERANCE[name] / 2 for name in TOLERANCE)


def step(params, model, targets):
    """One fixed-point step: each parameter moved by what its own figure still misses."""
    new = dict(params)
    new["gain"] = params["gain"] * targets["gain"] / model["gain"]
    new["offset"] = params["offset"] + (targets["offset_na"] - model["offset_na"]) * 1e-9
    # the first output after a step carries exp(-t/tau) of it, so log(error) scales as 1/tau
    new["tau"] = params["tau"] * math.log(model["error_pct"] / 100) / math.log(targets["error_pct"] / 100)
    new["ratio"] = (params["ratio"] + 1) * targets["supply_ua"] / model["supply_ua"] - 1
    middle = (targets["iin_min"] + targets["iin_max"]) / 2 - (model["iin_min"] + model["iin_max"]) / 2
    new["v0"] = params["v0"] + middle
    new["rin"] = params["rin"] * (targets["iin_max"] - targets["iin_min"]) / (model["iin_max"] - model["iin_min"])
    new["vsg"] = params["vsg"] - (targets["ibias_min"] - model["ibias_min"])
    return new


def fit(targets, osdi, noise, rounds=ROUNDS, base=RUNS, start=START):
    """Parameters whose model meets every target within half its tolerance, in at most rounds steps."""
    for name in TOLERANCE:
        value = targets.get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise SizingError(f"fit: target {name} is {value!r}")
    if not 0 < targets["error_pct"] < 100:
        raise SizingError(f"fit: a settling error of {targets['error_pct']} % has no time constant")
    params = dict(start, noise=noise)
    for number in range(rounds):
        model = simulate(params, osdi, base, f"round{number}")
        if converged(model, targets):
            return params, model, number + 1
        params = step(params, model, targets)
    raise SizingError(f"fit: the model still misses after {rounds} rounds: "
                      + ", ".join(f"{name} {model[name]:.5g} against {targets[name]:.5g}" for name in TOLERANCE))


def characterise(netlist=drawn.EXTRACTED, workers=3, base=RUNS, noise=True):
    """The drawn cell's figures at tt, extracted, and the stored noise at tt on the schematic, drive held."""
    text = drawn.extracted_text(netlist)
    corner = runner.corner(CORNER)
    runs = [runner.Run(f"extracted_{bench}", drawn.deck(bench, text), corner, expect=expect)
            for bench, expect in MATCHED.items()]
    if noise:
        runs.append(runner.Run("schematic_noise", stretch.noise_deck(), corner, expect=("noise_zero_na",)))
    results = {result.run.name: result for result in runner.run_all(runs, workers, base)}
    targets = {name: results[f"extracted_{bench}"].figure(name) for bench, expect in MATCHED.items()
               for name in expect}
    return targets, results["schematic_noise"].figure("noise_zero_na") if noise else None


def read_card(path=CARD):
    """The parameters of the committed model card."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: not found; run `make model`")
    found = re.search(rf"(?m)^\.model\s+{MODEL}\s+{MODULE}\s+(.*)$", path.read_text())
    if found is None:
        raise SizingError(f"{path}: no .model {MODEL} {MODULE} line")
    params = {}
    for item in found.group(1).split():
        name, _, value = item.partition("=")
        try:
            params[name] = float(value)
        except ValueError:
            raise SizingError(f"{path}: parameter {item!r} is not name=number") from None
    missing = [name for name in START if name not in params]
    if missing:
        raise SizingError(f"{path}: no value for {', '.join(missing)}")
    return params


def check(targets, figures):
    """Each figure of the model against the extracted cell's, with its tolerance; the misses."""
    missed = []
    for name, tolerance in TOLERANCE.items():
        if name not in targets or name not in figures:
            raise SizingError(f"check: no figure {name}")
        if not miss(name, figures[name], targets[name]) <= tolerance:
            missed.append(f"{name} {figures[name]:.6g} against {targets[name]:.6g} (tolerance {tolerance:g}"
                          f"{' relative' if name in RELATIVE else ''})")
    return missed


def write(params, model, targets, noise_na, rounds, commit, command, card_path=CARD, record_path=RECORD):
    comments = [
        f"written by alkmirrorkit.characterisation.model (`{command}`) on commit {commit}; do not edit",
        f"{MODEL}: the Verilog-A model of {VA} with parameters fitted in {rounds} rounds to the drawn si_memory's",
        f"extracted netlist at {CORNER} (signoff extract signoff/sweep.toml si_memory), in benches/transfer.sp",
        "and benches/settle.sp; the stored noise is benches/noise.sp's at zero input on the schematic with the",
        f"drive held, at {CORNER}. Figures of the extracted cell, then of this model:",
    ]
    comments += [f"  {name} = {targets[name]:.6g}, model {model[name]:.6g}" for name in TOLERANCE]
    comments.append(f"  stored noise = {noise_na:.4g} nA")
    Path(card_path).write_text(card(params, comments))
    record = {"written_by": f"alkmirrorkit.characterisation.model ({command})", "commit": commit, "corner": CORNER,
              "extracted": targets, "model": model, "noise_na": noise_na, "params": params,
              "tolerance": TOLERANCE, "relative": sorted(RELATIVE)}
    Path(record_path).write_text(json.dumps(record, indent=2, sort_keys=True) + "\n")
    return Path(card_path), Path(record_path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alkmirrorkit.characterisation.model",
                                     description="fit and compile the memory cell's Verilog-A model")
    parser.add_argument("--compile-only", action="store_true", help="compile the model, fit nothing")
    parser.add_argument("--check", action="store_true",
                        help="run the committed card and the extracted cell at tt and compare, fitting nothing")
    parser.add_argument("--workers", type=int, default=3)
    arguments = parser.parse_args(argv)
    try:
        osdi = compile_model()
        print(f"model  {osdi}")
        if arguments.compile_only:
            return 0
        if arguments.check:
            targets, _ = characterise(workers=arguments.workers, base=f"{RUNS}/check", noise=False)
            figures = simulate(read_card(), osdi, f"{RUNS}/check", "card")
            for name in TOLERANCE:
                print(f"model  {name}: extracted {targets[name]:.6g}, model {figures[name]:.6g}")
            missed = check(targets, figures)
            if missed:
                print("model: the committed card misses the extracted cell at tt: " + "; ".join(missed),
                      file=sys.stderr)
                return 1
            print(f"model  the committed card agrees with the extracted cell at {CORNER} within its tolerances")
            return 0
        targets, noise_na = characterise(workers=arguments.workers)
        params, model, rounds = fit(targets, osdi, noise_na * 1e-9)
        paths = write(params, model, targets, noise_na, rounds, runner.commit_name(), "make model")
        for path in paths:
            print(f"model  {path}")
    except AlkError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

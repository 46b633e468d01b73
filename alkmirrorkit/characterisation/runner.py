import itertools
import math
import os
import re
import subprocess
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import AlkError, KitError

LIMITS = "signoff/si_memory.limits.toml"
RUNS = "build/sizing/runs"
WORKERS = 4

# a guard against a hung ngspice only: a run stopped by it is an error, never a result
HANG_GUARD = 3600

MODELS = {"sky130A": "sky130A/libs.tech/combined"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = {"typical": "nom", "high": "high", "low": "low"}
DEVICE_MODELS = ("global", "fet", "bjt", "diodes", "resistors", "capacitors")

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set numdgt=10
"""

NAME = re.compile(r"[A-Za-z0-9_][A-Za-z0-9_.+-]*")
FIGURE = re.compile(r"\s*([A-Za-z_][\w.#()\[\]]*)\s*=(.*)")
MEASURED = re.compile(r"\s*(\S*)((?:\s+[A-Za-z_]\w*=\s*\S+)*)\s*")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
FAILURE = re.compile(
    r"(?i)\berror\b|fatal|could not find a valid modelname|simulation interrupted|aborted|singular matrix"
    r"|timestep too small|is not a valid .* line, ignored|not available or has zero length|no such vector"
    r"|unable to open"
)


class SizingError(AlkError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"


@dataclass(frozen=True)
class Run:
    name: str
    deck: str
    corner: Corner
    seed: int = 1
    mismatch: bool = False
    expect: tuple = ()
    library: bool = False


@dataclass
class Result:
    run: Run
    folder: Path
    log: Path
    figures: dict = field(default_factory=dict)
    error: str = None
    worker: int = None
    running: int = 0
    seconds: float = math.nan

    @property
    def ok(self):
        return self.error is None

    def figure(self, name):
        if not self.ok:
            raise SizingError(f"run {self.run.name} failed: {self.error}")
        if name not in self.figures:
            raise SizingError(f"run {self.run.name} printed no figure {name}; see {self.log}")
        return self.figures[name]


def commit_name():
    """The checked-out commit, and whether the tree differs from it."""
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if found.returncode != 0:
        raise SizingError(f"cannot name the commit: {found.stderr.strip()}")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    return found.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def read_table(path, what):
    """A TOML file as a dictionary; what names it in the error of a missing file."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: {what} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not TOML ({error})") from None


def spec_max(name, figure, path=LIMITS):
    """The max of the specification's [[spec]] row of that name, refused unless it is judged on that figure."""
    table = read_table(path, "limits")
    spec = next((spec for spec in table.get("spec", []) if spec.get("name") == name), None)
    if spec is None or "max" not in spec or spec.get("figure") != figure:
        raise SizingError(f"{path}: no [[spec]] {name} on {figure} with a max")
    return float(spec["max"])


def corners(path=LIMITS):
    path = Path(path)
    table = read_table(path, "corner table")

    entries = table.get("corner")
    if not isinstance(entries, list) or not entries:
        raise SizingError(f"{path}: no [[corner]] entries")
    found = [corner_of(entry, path) for entry in entries]

    names = [corner.name for corner in found]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise SizingError(f"{path}: corner {repeated[0]} is given more than once")
    return found


def corner_of(entry, path):
    name = entry.get("name")
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise SizingError(f"{path}: a corner needs a name of letters, digits and _ . + - (got {name!r})")
    for key in ("process", "vdd", "temp"):
        if key not in entry:
            raise SizingError(f"{path}: corner {name}: {key} is missing")
    if entry["process"] not in PROCESSES:
        raise SizingError(f"{path}: corner {name}: process is one of {', '.join(PROCESSES)}, got {entry['process']!r}")
    for key in ("vdd", "temp"):
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{path}: corner {name}: {key} is not a number ({value!r})")
    for key in ("res", "cap"):
        if entry.get(key, "typical") not in tuple(PASSIVES):
            raise SizingError(f"{path}: corner {name}: {key} is one of {', '.join(PASSIVES)}, got {entry[key]!r}")
    return Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                  entry.get("res", "typical"), entry.get("cap", "typical"))


def corner(name, path=LIMITS):
    for each in corners(path):
        if each.name == name:
            return each
    raise SizingError(f"{path}: no corner {name}")


def model_folder(kit="sky130A", pdk_root=None):
    if kit not in MODELS:
        raise KitError(f"unknown kit {kit!r}; known kits: {', '.join(sorted(MODELS))}")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root) / MODELS[kit]


def present(path):
    if not path.is_file():
        raise KitError(f"model file {path} not found")
    return path


def includes(corner, kit="sky130A", pdk_root=None):
    folder = model_folder(kit, pdk_root)
    rescap = f"res_{corner.res}__cap_{corner.cap}"
    files = [
        f"continuous/parameters_fet_{corner.process}.spice",
        f"continuous/parameters_res_{PASSIVES[corner.res]}.spice",
        f"continuous/parameters_cap_{PASSIVES[corner.cap]}.spice",
        *(f"continuous/models_{kind}.spice" for kind in DEVICE_MODELS),
        f"corners/{corner.process}.spice",
        f"corners/{corner.process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    return [f".include {present(folder / name)}" for name in files]


def library_section(corner, mismatch=False, kit="sky130A", pdk_root=None):
    library = present(model_folder(kit, pdk_root) / "sky130.lib.spice")
    if corner.res == corner.cap == "typical":
        section = corner.process
    elif corner.process == "tt" and corner.res == corner.cap:
        section = {"high": "hh", "low": "ll"}[corner.res]
    else:
        raise SizingError(f"corner {corner.name}: {library.name} has no section for {corner.process} "
                          f"with res {corner.res} and cap {corner.cap}")
    section += "_mm" * mismatch
    if not re.search(rf"(?m)^\.lib {section}\s*$", library.read_text()):
        raise KitError(f"{library} has no section {section}")
    return [f".lib {library} {section}"]


def header(corner, mismatch=False, seed=1, kit="sky130A", pdk_root=None, library=False):
    # ngspice ignores seed=0 and then draws the mismatch from the clock
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise SizingError(f"seed: expected a whole number of at least 1, got {seed!r}")

    if library:
        models = library_section(corner, mismatch, kit, pdk_root)
    else:
        switches = {"MC_MM_SWITCH": int(mismatch), "MC_PR_SWITCH": 0, "corner_factor": 1,
                    "process_mc_factor": 1, "mismatch_factor": 1}
        models = [f".param {name}={value}" for name, value in switches.items()]
        models += includes(corner, kit, pdk_root)

    lines = models + [f".option seed={seed}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def parse(text, expect=()):
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.fullmatch(line)
        if not match:
            continue
        name, value = match[1], MEASURED.fullmatch(match[2])
        if not value or not NUMBER.fullmatch(value[1]):
            raise SizingError(f"line {number}: {name} has no value: {line.strip()!r}")
        # a name printed twice keeps its last value: meas prints its result before the deck's own print
        figures[name] = float(value[1])

    missing = [name for name in expect if name not in figures]
    if missing:
        printed = ", ".join(figures) or "none"
        raise SizingError(f"no figure {', '.join(missing)} was printed (printed: {printed})")
    return figures


def failures(text):
    return [line.strip() for line in text.splitlines() if not FIGURE.fullmatch(line) and FAILURE.search(line)]


def worker_count(given=WORKERS):
    if isinstance(given, bool) or not isinstance(given, int) or given < 1:
        raise SizingError(f"workers: expected at least 1, got {given!r}")
    return min(os.cpu_count() or 1, given)


def deck_text(run, kit, pdk_root):
    body = run.deck.rstrip()
    if not re.search(r"(?i)(^|\n)\.end\Z", body):
        body += "\n.end"

    # a run without a corner loads no models, for decks of ideal elements
    if run.corner is None:
        if run.mismatch or run.library:
            raise SizingError(f"run {run.name}: mismatch and the kit's library need a corner")
        return f"* {run.name}\n{body}\n"

    title = f"* {run.name} at {run.corner.name}" + f", mismatch seed {run.seed}" * run.mismatch
    return f"{title}\n{header(run.corner, run.mismatch, run.seed, kit, pdk_root, run.library)}{body}\n"


class Pool:
    def __init__(self, hang_guard):
        self.hang_guard = hang_guard
        self.lock = threading.Lock()
        self.running = 0
        self.numbers = itertools.count()
        self.local = threading.local()

    def enter(self):
        self.local.worker = next(self.numbers)

    def simulate(self, job):
        run, folder, text = job
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "run.sp").write_text(text)
        result = Result(run, folder, folder / "run.log", worker=self.local.worker)

        environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
        with self.lock:
            self.running += 1
            result.running = self.running
        try:
            # stdout and stderr go to separate files so that a message can never split a printed number
            with open(result.log, "w") as out, open(folder / "run.err", "w") as err:
                start = time.perf_counter()
                process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                           stdin=subprocess.DEVNULL, stdout=out, stderr=err)
                try:
                    code = process.wait(timeout=self.hang_guard)
                except subprocess.TimeoutExpired:
                    process.kill()
                    process.wait()
                    result.error = f"ngspice still running after {self.hang_guard} s, stopped as hung; see {result.log}"
                    return result
                finally:
                    result.seconds = time.perf_counter() - start
        except OSError as error:
            result.error = f"ngspice could not be started: {error}"
            return result
        finally:
            with self.lock:
                self.running -= 1

        judge(result, code, run.expect)
        return result


def judge(result, code, expect):
    output = result.log.read_text(errors="replace")
    errors = (result.folder / "run.err").read_text(errors="replace")
    found = failures(output) + failures(errors)
    if found:
        result.error = f"ngspice: {' | '.join(found[:3])}; see {result.folder}"
    elif code != 0:
        result.error = f"ngspice exited with status {code}; see {result.folder}"
    else:
        try:
            result.figures = parse(output, expect)
        except SizingError as error:
            result.error = f"{error}; see {result.log}"


def run_many(runs, workers=WORKERS, base=RUNS, kit="sky130A", pdk_root=None, hang_guard=HANG_GUARD):
    runs = list(runs)
    for run in runs:
        if not NAME.fullmatch(run.name):
            raise SizingError(f"run name {run.name!r}: letters, digits and _ . + - only")
    names = [run.name for run in runs]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise SizingError(f"run {repeated[0]} is given more than once, and each run needs a folder of its own")

    count = worker_count(workers)
    jobs = [(run, Path(base) / run.name, deck_text(run, kit, pdk_root)) for run in runs]
    if not jobs:
        return []
    pool = Pool(hang_guard)
    with ThreadPoolExecutor(max_workers=count, initializer=pool.enter) as executor:
        return list(executor.map(pool.simulate, jobs))


def check(results):
    failed = [result for result in results if not result.ok]
    if failed:
        lines = [f"{result.run.name}: {result.error}" for result in failed]
        raise SizingError(f"{len(failed)} of {len(results)} runs failed:\n  " + "\n  ".join(lines))
    return results


def run_all(runs, workers=WORKERS, base=RUNS, kit="sky130A", pdk_root=None, hang_guard=HANG_GUARD):
    """Every run, each with its result in order, or an error."""
    runs = list(runs)
    results = run_many(runs, workers, base, kit, pdk_root, hang_guard)

    names = [run.name for run in runs]
    returned = [result.run.name for result in results]
    if returned != names:
        missing = sorted(set(names) - set(returned))
        raise SizingError(f"{len(returned)} results for {len(names)} runs (missing {', '.join(missing) or 'none'})")
    return check(results)

import argparse
import sys
from pathlib import Path

from . import description as descriptions
from . import netlist, ringcheck
from .errors import AlkError
from . import primitives
from .validate import validate

VIEWS = ("gds", "spice", "lef", "sym")


def read(path):
    return validate(descriptions.load(path))


def chosen(description):
    parts = [part.description for part in description.parts] if description.kind == "block" else [description]
    return [f"pattern {part.cell} {part.pattern[0]} (auto)" for part in parts if part.auto]


def build(paths, views, out):
    loaded = [read(path) for path in paths]
    for description in loaded:
        for line in chosen(description):
            print(line)
    drawn = []
    for description in loaded:
        if "gds" in views:
            drawn.append((description, primitives.draw(description)))
    for description, canvas in drawn:
        target = Path(out) / "gds" / f"{description.cell}.gds"
        target.parent.mkdir(parents=True, exist_ok=True)
        canvas.write(target)
        print(f"gds    {target}")
    if "spice" in views:
        for description in loaded:
            target = Path(out) / "spice" / f"{description.cell}.spice"
            netlist.save(description, target)
            print(f"spice  {target}")
    if "sym" in views:
        from . import symbol

        for description in loaded:
            target = symbol.save(description, Path(out) / "sym" / f"{description.cell}.sym")
            print(f"sym    {target}")
    if "lef" in views:
        from . import lef

        for target in lef.write([(description.cell, description.ports) for description in loaded], out):
            print(f"lef    {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="alkmirrorkit")
    commands = parser.add_subparsers(dest="command", required=True)
    build_parser = commands.add_parser("build", help="write views of cell descriptions")
    build_parser.add_argument("descriptions", nargs="+")
    build_parser.add_argument("--views", default=",".join(VIEWS))
    build_parser.add_argument("--out", default="build")
    load_parser = commands.add_parser("load", help="write the transfer bench's load, the memory cell without its drive")
    load_parser.add_argument("--out", default="build")
    check_parser = commands.add_parser("check", help="read descriptions and report errors only")
    check_parser.add_argument("descriptions", nargs="+")
    ring_parser = commands.add_parser("ringcheck", help="prove the guard ring of each layout closed")
    ring_parser.add_argument("layouts", nargs="+")
    ring_parser.add_argument("--ring", choices=sorted(ringcheck.DECLARED), help="the declared ring of every layout")
    ring_parser.add_argument("--descriptions", default="cells", help="folder of CELL.yaml giving each ring")
    bench_parser = commands.add_parser("bench", help="time the layout and netlist of each description")
    bench_parser.add_argument("descriptions", nargs="+")
    bench_parser.add_argument("--repeat", type=int, default=5, help="runs of each step; the median is reported")
    bench_parser.add_argument("--out", default="build/bench")
    bench_parser.add_argument("--runs", type=int, default=0, help="also time this many ngspice runs of each way of loading the models")
    size_parser = commands.add_parser("size", help="hand analysis of the memory cell at every corner")
    size_parser.add_argument("--workers", type=int, default=4, help="ngspice runs at a time")
    level_parser = commands.add_parser("level", help="lowest switch gate level at every corner")
    level_parser.add_argument("--workers", type=int, default=4, help="ngspice runs at a time")
    level_parser.add_argument("--drive", choices=("ideal", "booster"), default="ideal",
                              help="switch gates at ideal levels, or the cell's own clock booster with smaller kicks")
    booster_parser = commands.add_parser("booster", help="clock booster level and current against hand figures")
    booster_parser.add_argument("--workers", type=int, default=2, help="ngspice runs at a time")
    booster_parser.add_argument("--drawn", metavar="NETLIST",
                                help="run the booster bench on this extracted netlist and on the schematic at every corner")
    sweep_parser = commands.add_parser("sweep", help="sweep the memory cell's gate switch against its dummy at tt")
    sweep_parser.add_argument("--workers", type=int, default=4, help="ngspice runs at a time")
    sweep_parser.add_argument("--drive", choices=("ideal", "booster"), default="ideal",
                              help="switch gates at ideal levels, or driven by the cell's own clock booster")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "build":
            views = [view for view in arguments.views.split(",") if view]
            unknown = sorted(set(views) - set(VIEWS))
            if unknown:
                parser.error(f"unknown view {unknown[0]}; known views: {', '.join(VIEWS)}")
            build(arguments.descriptions, views, arguments.out)
        elif arguments.command == "load":
            print(f"spice  {write_load(arguments.out)}")
        elif arguments.command == "check":
            return check(arguments.descriptions)
        elif arguments.command == "ringcheck":
            return check_rings(arguments.layouts, arguments.ring, arguments.descriptions)
        elif arguments.command == "bench":
            from . import bench

            return bench.run(arguments.descriptions, arguments.repeat, arguments.out, arguments.runs)
        elif arguments.command == "size":
            from .sizing import study

            study.study(commit(), "make size", arguments.workers)
            print("hand   build/sizing/hand.md")
        elif arguments.command == "level":
            from .sizing import level

            if arguments.drive == "booster":
                level.drive_study(commit(), "make level-drive", arguments.workers)
                print("level  build/sizing/level_drive.md")
            else:
                level.study(commit(), "make level", arguments.workers)
                print("level  build/sizing/level.md")
        elif arguments.command == "booster":
            from .sizing import booster

            if arguments.drawn:
                missed, _ = booster.drawn_study(arguments.drawn, commit(), "make booster-drawn", arguments.workers)
                print("booster  build/sizing/booster_drawn.md")
                print(f"drawn drive: {len(missed)} goal items missed")
            else:
                booster.study(commit(), "make booster", arguments.workers)
                print("booster  build/sizing/booster.md")
        elif arguments.command == "sweep":
            # the sweep loads matplotlib, which the other commands do not need
            from .sizing import sweep

            return sweep.run(arguments.workers, ideal=arguments.drive == "ideal")
    except AlkError as error:
        print(f"alkmirrorkit: error: {error}", file=sys.stderr)
        return 1
    return 0


def write_load(out):
    from .characterisation import cell

    target = Path(out) / "spice" / f"{cell.LOAD}.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(cell.load_netlist())
    return target


def check_rings(paths, ring, folder):
    failed = 0
    for path in paths:
        name = Path(path).stem
        try:
            declared = ring or getattr(descriptions.load(Path(folder) / f"{name}.yaml"), "ring", None)
            if declared is None:
                raise AlkError("the description declares no ring")
            verdict = ringcheck.check(path, declared)
        except AlkError as error:
            print(f"ring   {name}  FAIL: {error}")
            failed += 1
            continue
        print(verdict.line())
        failed += not verdict.passed
    return 1 if failed else 0


def commit():
    from .characterisation import runner

    return runner.commit_name()


def check(paths):
    refused = 0
    for path in paths:
        try:
            description = read(path)
        except AlkError as error:
            print(f"alkmirrorkit: error: {error}", file=sys.stderr)
            refused += 1
            continue
        print(f"ok     {description.cell}")
        for line in chosen(description):
            print(f"       {line}")
    return 1 if refused else 0


if __name__ == "__main__":
    sys.exit(main())

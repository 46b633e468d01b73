import argparse
import sys
from pathlib import Path

from . import description as descriptions
from . import netlist
from .errors import AlkError

VIEWS = ("gds", "spice")


def build(paths, views, out):
    loaded = [descriptions.load(path) for path in paths]
    drawn = []
    for description in loaded:
        if "gds" in views:
            from .primitives import mirror

            drawn.append((description, mirror.draw(description)))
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="alkmirrorkit")
    commands = parser.add_subparsers(dest="command", required=True)
    build_parser = commands.add_parser("build", help="write views of cell descriptions")
    build_parser.add_argument("descriptions", nargs="+")
    build_parser.add_argument("--views", default=",".join(VIEWS))
    build_parser.add_argument("--out", default="build")
    check_parser = commands.add_parser("check", help="read descriptions and report errors only")
    check_parser.add_argument("descriptions", nargs="+")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "build":
            views = [view for view in arguments.views.split(",") if view]
            unknown = sorted(set(views) - set(VIEWS))
            if unknown:
                parser.error(f"unknown view {unknown[0]}; known views: {', '.join(VIEWS)}")
            build(arguments.descriptions, views, arguments.out)
        elif arguments.command == "check":
            for path in arguments.descriptions:
                description = descriptions.load(path)
                print(f"ok     {description.cell}")
    except AlkError as error:
        print(f"alkmirrorkit: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

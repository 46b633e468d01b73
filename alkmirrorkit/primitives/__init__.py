from ..errors import LayoutError
from . import cap, mirror

GENERATORS = {
    "device": mirror.draw,
    "mirror": mirror.draw,
    "pair": mirror.draw,
    "array": mirror.draw,
    "switch": mirror.draw,
    "cap": cap.draw,
}


def draw(description):
    generator = GENERATORS.get(description.kind)
    if description.kind in ("block", "netlist"):
        raise LayoutError(f"{description.cell}: kind: a {description.kind} is not drawn yet")
    if generator is None:
        raise LayoutError(f"{description.cell}: kind: no generator for {description.kind!r}")
    return generator(description)

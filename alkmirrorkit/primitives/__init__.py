from ..errors import LayoutError
from . import cap, channel, mirror

GENERATORS = {
    "device": mirror.draw,
    "mirror": mirror.draw,
    "pair": mirror.draw,
    "array": mirror.draw,
    "switch": mirror.draw,
    "cap": cap.draw,
    "netlist": channel.draw,
    "block": channel.draw_block,
}


def draw(description):
    generator = GENERATORS.get(description.kind)
    if generator is None:
        raise LayoutError(f"{description.cell}: kind: no generator for {description.kind!r}")
    return generator(description)

import re
from pathlib import Path

from . import rules as rule_table
from .errors import DescriptionError

MODEL = {
    "nfet_01v8_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet_01v8_lvt": "sky130_fd_pr__pfet_01v8_lvt",
}
CAP_MODEL = "sky130_fd_pr__cap_mim_m3_1"


def _number(value):
    return f"{value:.6g}"


def ports(description):
    return list(description.ports)


def devices(description):
    supply = description.supply
    cascode = description.cascode
    w, l = description.w, description.l
    fingers = description.fingers
    dummies = description.dummies
    rows = []
    if description.kind == "device":
        count = description.ratio[0] * fingers
        if cascode is not None:
            rows.append(("XMA", "mid_a", "g", supply, supply, w, l, count))
            gate = "g" if cascode.gate == "g" else cascode.gate
            rows.append(("XCA", "d", gate, "mid_a", supply, cascode.w, cascode.l, count))
        else:
            rows.append(("XM", "d", "g", "s" if description.source_port else supply, supply, w, l, count))
    elif description.kind == "switch":
        rows.append(("XMA", "d", "g", "s", supply, w, l, fingers))
        rows.append(("XMB", "s", "gd", "s", supply, description.dummy_w, l, fingers))

        # the left row-end dummies sit beside the charge dummy and take its width, the right ones the switch's
        if dummies:
            rows.append(("XDUMMYB", supply, supply, supply, supply, description.dummy_w, l, dummies))
            rows.append(("XDUMMYA", supply, supply, supply, supply, w, l, dummies))
        return rows
    elif description.kind in ("pair", "array"):
        for letter, drain, gate, units in zip("AB", ("d1", "d2"), ("g1", "g2"), description.ratio):
            rows.append((f"XM{letter}", drain, gate, "s", supply, w, l, units * fingers))
    else:
        drains = ["iin"] + description.outputs
        for letter, drain, units in zip(description.letters, drains, description.ratio):
            count = units * fingers
            if cascode is None:
                rows.append((f"XM{letter}", drain, "iin", supply, supply, w, l, count))
                continue

            # the cascode sits between the drain port and the main device, so A's cascode drain is the common gate iin
            middle = f"mid_{letter.lower()}"
            rows.append((f"XM{letter}", middle, "iin", supply, supply, w, l, count))
            rows.append((f"XC{letter}", drain, cascode.gate, middle, supply, cascode.w, cascode.l, count))

    # dummies of each row
    count = 2 * dummies * description.rows
    if count:
        rows.append(("XDUMMY", supply, supply, supply, supply, w, l, count))
        if cascode is not None:
            rows.append(("XDUMMYC", supply, supply, supply, supply, cascode.w, cascode.l, count))
    return rows


def junction_share(description):
    """Diffusion length that one side of a finger owns, half a contacted region shared with the next gate."""
    table = rule_table.load(description.kit)
    fet = f"{description.device[0]}fetlvt"
    region = 2 * table.value("licon.11", layer=fet) + table["licon.1"]
    return table.snap_up(region) / 2


def junctions(description, w):
    # every region is taken as shared by two gates; row ends and diffusion breaks are not counted
    share = junction_share(description)
    area = w * share
    perimeter = 2 * share
    return f"ad={_number(area)} as={_number(area)} pd={_number(perimeter)} ps={_number(perimeter)}"


def write(description):
    if description.kind == "block":
        return write_block(description)
    if description.kind == "cap":
        return write_cap(description)
    if description.kind == "netlist":
        return write_netlist(description)
    model = MODEL.get(description.device)
    if model is None:
        raise DescriptionError(f"{description.cell}: device: no model for {description.device!r}")
    lines = [f".subckt {description.cell} {' '.join(ports(description))}"]
    for name, drain, gate, source, body, w, l, count in devices(description):
        lines.append(
            f"{name} {drain} {gate} {source} {body} {model} w={_number(w)} l={_number(l)} "
            f"{junctions(description, w)} m={count} mult={count}"
        )
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write_cap(description):
    unit = _number(description.unit)
    count = description.rows * description.columns
    return (
        f".subckt {description.cell} top bottom\n"
        f"XC top bottom {CAP_MODEL} w={unit} l={unit} m={count} mult={count}\n"
        ".ends\n"
    )


def write_netlist(description):
    # the top subcircuit takes the part's cell name; its own helpers keep theirs
    pattern = re.compile(rf"(?im)^(\.subckt\s+){re.escape(description.subckt)}(\s)")
    text = pattern.sub(rf"\g<1>{description.cell}\g<2>", description.text, count=1)
    return text if text.endswith("\n") else text + "\n"


def write_block(block):
    texts = [write(part.description) for part in block.parts]
    lines = [f".subckt {block.cell} {' '.join(block.ports)}"]
    for part in block.parts:
        nets = " ".join(part.nets[port] for port in part.description.ports)
        lines.append(f"X{part.name} {nets} {part.description.cell}")
    lines.append(".ends")
    return "".join(texts) + "\n".join(lines) + "\n"


def save(description, path):
    text = write(description)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return text

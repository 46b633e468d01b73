from pathlib import Path

from .errors import DescriptionError

MODEL = {
    "nfet_01v8_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet_01v8_lvt": "sky130_fd_pr__pfet_01v8_lvt",
}
SUPPLY = {"n": "vss", "p": "vdd"}


def _number(value):
    return f"{value:.6g}"


def ports(description):
    supply = SUPPLY[description.polarity]
    if description.kind == "device":
        return ["d", "g", supply]
    outputs = len(description.ratio) - 1
    if outputs == 1:
        return ["iin", "iout", supply]
    return ["iin"] + [f"iout{index}" for index in range(1, outputs + 1)] + [supply]


def devices(description):
    supply = SUPPLY[description.polarity]
    names = ports(description)
    fingers = description.fingers
    rows = []
    if description.kind == "device":
        rows.append(("XM", "d", "g", supply, description.ratio[0] * fingers))
    else:
        for index, units in enumerate(description.ratio):
            letter = chr(ord("A") + index)
            rows.append((f"XM{letter}", names[index], "iin", supply, units * fingers))
    dummies = 2 * description.dummies * len(description.pattern)
    if dummies:
        rows.append(("XDUMMY", supply, supply, supply, dummies))
    return rows


def write(description):
    model = MODEL.get(description.device)
    if model is None:
        raise DescriptionError(f"{description.cell}: device: no model for {description.device!r}")
    supply = SUPPLY[description.polarity]
    lines = [f".subckt {description.cell} {' '.join(ports(description))}"]
    for name, drain, gate, source, count in devices(description):
        lines.append(
            f"{name} {drain} {gate} {source} {supply} {model} "
            f"w={_number(description.w)} l={_number(description.l)} m={count}"
        )
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def save(description, path):
    text = write(description)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return text

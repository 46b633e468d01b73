from pathlib import Path

from .errors import DescriptionError

MODEL = {
    "nfet_01v8_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet_01v8_lvt": "sky130_fd_pr__pfet_01v8_lvt",
}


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
        rows.append(("XM", "d", "g", supply, supply, w, l, description.ratio[0] * fingers))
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


def write(description):
    model = MODEL.get(description.device)
    if model is None:
        raise DescriptionError(f"{description.cell}: device: no model for {description.device!r}")
    lines = [f".subckt {description.cell} {' '.join(ports(description))}"]
    for name, drain, gate, source, body, w, l, count in devices(description):
        lines.append(f"{name} {drain} {gate} {source} {body} {model} w={_number(w)} l={_number(l)} m={count}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def save(description, path):
    text = write(description)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return text

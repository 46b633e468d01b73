import random
from pathlib import Path

SEED = 130
COUNT = 24
HERE = Path(__file__).resolve().parent
CONFIG = HERE.parents[2] / "signoff" / "sweep.toml"
MARK = "# written by tests/cases/sweep/generate.py"
CELLS_MARK = "# cells below are written by tests/cases/sweep/generate.py"

GRID_NM = 5
W_NM = (420, 4000)
L_NM = (350, 2000)
MOST_UNITS = 8
FINGERS = (1, 4)
DUMMIES = (0, 2)

# boundary values, pinned onto the first cases in turn
PINNED = [
    {"w": 420, "fingers": 1},
    {"w": 4000, "fingers": 4},
    {"l": 350, "dummies": 0},
    {"l": 355, "dummies": 2},
    {"l": 2000},
    {"ratio": [8, 3]},  # sweep_06, which benches/sweep_mirror.sp measures
    {"ratio": [2, 8, 4]},
    {"ratio": [6, 2, 4], "fingers": 4},
    {"ratio": [3, 5], "fingers": 1},
    {"w": 420, "l": 350},
]


def on_grid(rng, bounds):
    low, high = (value // GRID_NM for value in bounds)
    return rng.randint(low, high) * GRID_NM


def um(nanometres):
    text = f"{nanometres / 1000:.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def at_most_one_odd(ratio):
    ratio = list(ratio)
    odd = [index for index, units in enumerate(ratio) if units % 2]
    for index in odd[1:]:
        ratio[index] += 1 if ratio[index] < MOST_UNITS else -1
    return ratio


# a palindrome keeps every device's centroid at the middle of the row
def palindrome(rng, ratio):
    letters = [chr(ord("A") + index) for index in range(len(ratio))]
    half = [letter for letter, units in zip(letters, ratio) for _ in range(units // 2)]
    rng.shuffle(half)
    middle = "".join(letter for letter, units in zip(letters, ratio) if units % 2)
    pattern = "".join(half) + middle + "".join(reversed(half))

    assert len(middle) <= 1 and pattern == pattern[::-1]
    assert all(pattern.count(letter) == units for letter, units in zip(letters, ratio))
    return pattern


def case(rng, number):
    devices = rng.choice((2, 3))
    values = {
        "w": on_grid(rng, W_NM),
        "l": on_grid(rng, L_NM),
        "fingers": rng.randint(*FINGERS),
        "dummies": rng.randint(*DUMMIES),
        "ratio": [rng.randint(1, MOST_UNITS) for _ in range(devices)],
    }
    if number <= len(PINNED):
        values.update(PINNED[number - 1])
    values["ratio"] = at_most_one_odd(values["ratio"])
    values["pattern"] = palindrome(rng, values["ratio"])
    values["cell"] = f"sweep_{number:02d}"
    return values


# pfet rows, cascode rows, unit devices and every ring type, after the nfet mirrors
LATER = [
    {"device": "pfet_01v8_lvt", "ring": "ntap"},
    {"device": "pfet_01v8_lvt", "ring": "double"},
    {"device": "pfet_01v8_lvt", "ring": "double", "w": 420, "cascode": {"gate": "vcas"}},
    {"device": "pfet_01v8_lvt", "ring": "ntap", "cascode": {"gate": "iin"}},
    {"device": "pfet_01v8_lvt", "ring": "double", "ratio": [1, 4], "cascode": {"gate": "vcas", "w": 420, "l": 350}},
    {"cascode": {"gate": "vcas"}},
    {"cascode": {"gate": "iin"}, "ratio": [2, 6, 4]},
    {"cascode": {"gate": "vbias", "l": 2000}, "w": 420},
    {"kind": "device"},
    {"kind": "device", "device": "pfet_01v8_lvt", "ring": "ntap"},
    {"kind": "device", "device": "pfet_01v8_lvt", "ring": "double", "w": 420, "l": 350},
    {"device": "pfet_01v8_lvt", "ring": "ntap", "fingers": 1, "dummies": 0},
]

# pairs, arrays, switch pairs and automatic patterns, after those
LAST = [
    {"kind": "pair"},
    {"kind": "pair", "device": "pfet_01v8_lvt", "ring": "double", "fingers": 1},
    {"kind": "pair", "pattern": "auto", "w": 420},
    {"kind": "array", "rows": 2},
    {"kind": "array", "rows": 3, "device": "pfet_01v8_lvt", "ring": "ntap"},
    {"kind": "array", "rows": 2, "w": 420, "l": 350},
    {"kind": "switch", "w": 840, "dummy_w": 480, "l": 350, "fingers": 1},
    {"kind": "switch", "w": 4000, "dummy_w": 2000},
    {"kind": "switch", "device": "pfet_01v8_lvt", "ring": "ntap", "w": 420, "dummy_w": 420, "l": 350},
    {"pattern": "auto"},
    {"pattern": "auto", "device": "pfet_01v8_lvt", "ring": "double", "cascode": {"gate": "vcas"}},
    {"pattern": "auto", "ratio": [2, 3, 3], "fingers": 1},
]

# unit devices with a source pin or a cascode row, and single fingers whose gate strap is short
FINAL = [
    {"kind": "device", "source": True},
    {"kind": "device", "device": "pfet_01v8_lvt", "ring": "ntap", "source": True, "fingers": 1, "l": 2000},
    {"kind": "device", "cascode": {"gate": "vcg"}},
    {"kind": "device", "device": "pfet_01v8_lvt", "ring": "double", "cascode": {"gate": "g"}},
    {"kind": "device", "w": 420, "l": 4000, "fingers": 1, "single": True},
    {"kind": "device", "device": "pfet_01v8_lvt", "ring": "ntap", "w": 420, "l": 2000, "fingers": 1, "single": True},
]


def later_case(rng, number, pinned):
    values = case(rng, number)
    values.update({key: value for key, value in pinned.items() if key != "cascode"})
    values.setdefault("device", "nfet_01v8_lvt")
    values.setdefault("ring", "ptap")
    kind = values.get("kind")
    if kind == "device":
        values["ratio"] = [1 if pinned.get("single") else rng.randint(1, 4)]
        values["pattern"] = "A" * values["ratio"][0]
        values.pop("single", None)
        if "cascode" in pinned:
            values["cascode"] = {"w": on_grid(rng, W_NM), "l": on_grid(rng, L_NM), **pinned["cascode"]}
        return values
    if kind == "switch":
        values["dummy_w"] = pinned.get("dummy_w", on_grid(rng, (W_NM[0], values["w"])))
        values.pop("ratio")
        values.pop("pattern")
        return values
    if kind in ("pair", "array"):
        values["ratio"] = values["ratio"][:2]
    values["ratio"] = at_most_one_odd(values["ratio"])
    if kind == "array":
        # a palindrome over its mirror image with the letters swapped
        values["ratio"] = [max(values["ratio"]) // 2 * 2 or 2] * 2
        first = palindrome(rng, values["ratio"])
        swapped = first.translate(str.maketrans("AB", "BA"))
        rows = [first, swapped] * values.pop("rows")
        values["pattern"] = rows[: len(rows) // 2]
        values["ratio"] = [first.count("A") * len(values["pattern"])] * 2
    elif pinned.get("pattern") == "auto":
        values["pattern"] = "auto"
    else:
        values["pattern"] = palindrome(rng, values["ratio"])
    if "cascode" in pinned:
        values["cascode"] = {
            "w": on_grid(rng, W_NM),
            "l": on_grid(rng, L_NM),
            **pinned["cascode"],
        }
    return values


def ports(values):
    supply = "vdd" if values.get("device", "nfet_01v8_lvt").startswith("pfet") else "vss"
    if values.get("kind") == "device":
        names = ["d", "g"] + (["s"] if values.get("source") else [])
        gate = values.get("cascode", {}).get("gate", "g")
        if gate != "g":
            names.append(gate)
    elif values.get("kind") in ("pair", "array"):
        names = ["d1", "d2", "g1", "g2", "s"]
    elif values.get("kind") == "switch":
        names = ["d", "s", "g", "gd"]
    else:
        outputs = len(values["ratio"]) - 1
        names = ["iin"] + (["iout"] if outputs == 1 else [f"iout{index}" for index in range(1, outputs + 1)])
        gate = values.get("cascode", {}).get("gate", "iin")
        if gate != "iin":
            names.append(gate)
    names.append(supply)
    if values.get("ring") == "double":
        names.append("vss")
    return names


def text(values):
    lines = [
        f"{MARK} (seed {SEED}); edit the generator, not this file",
        f"cell: {values['cell']}",
        f"kind: {values.get('kind', 'mirror')}",
        f"device: {values.get('device', 'nfet_01v8_lvt')}",
        f"w: {um(values['w'])}",
        f"l: {um(values['l'])}",
        f"fingers: {values['fingers']}",
    ]
    if "dummy_w" in values:
        lines.append(f"dummy_w: {um(values['dummy_w'])}")
    if "ratio" in values:
        lines.append(f"ratio: [{', '.join(str(units) for units in values['ratio'])}]")
    if isinstance(values.get("pattern"), list):
        lines += ["pattern:"] + [f'  - "{row}"' for row in values["pattern"]]
    elif "pattern" in values:
        lines.append(f'pattern: "{values["pattern"]}"')
    lines += [
        f"dummies: {values['dummies']}",
        f"ring: {values.get('ring', 'ptap')}",
    ]
    if values.get("source"):
        lines.append("source: true")
    if "cascode" in values:
        cascode = values["cascode"]
        lines += ["cascode:", f"  w: {um(cascode['w'])}", f"  l: {um(cascode['l'])}", f"  gate: {cascode['gate']}"]
    return "\n".join(lines) + "\n"


def hand_written():
    for path in sorted(HERE.glob("*.yaml")):
        if not path.read_text().startswith(MARK):
            yield path


def hand_ports(path):
    values = {"ratio": [], "ring": "ptap"}
    for line in path.read_text().splitlines():
        key, _, value = line.partition(":")
        if key in ("kind", "device", "ring"):
            values[key] = value.strip()
        elif key == "ratio":
            values["ratio"] = value.strip(" []").split(",")
    return ports(values)


def config(cases):
    entries = [(values["cell"], ports(values)) for values in cases]
    entries += [(path.stem, hand_ports(path)) for path in hand_written()]
    head = CONFIG.read_text().split(CELLS_MARK)[0]
    body = "".join(f'\n[[cell]]\nname = "{name}"\nports = "{" ".join(names)}"\n' for name, names in entries)
    CONFIG.write_text(head + CELLS_MARK + "\n" + body)


def main():
    # drop an earlier run's files so a smaller count leaves no stale cells
    for old in HERE.glob("sweep_*.yaml"):
        if old.read_text().startswith(MARK):
            old.unlink()

    rng = random.Random(SEED)
    cases = [case(rng, number) for number in range(1, COUNT + 1)]
    for offset, pinned in enumerate(LATER + LAST + FINAL, 1):
        cases.append(later_case(rng, COUNT + offset, pinned))
    for values in cases:
        (HERE / f"{values['cell']}.yaml").write_text(text(values))
        print(
            f"{values['cell']}  {values.get('kind', 'mirror'):6}  {values.get('device', 'nfet_01v8_lvt')}  "
            f"{values.get('ring', 'ptap'):6}  w {um(values['w']):>5}  l {um(values['l']):>5}  "
            f"fingers {values['fingers']}  dummies {values['dummies']}  ratio {values.get('ratio', '-')}  "
            f"{values.get('pattern', '-')}  cascode {values.get('cascode', '-')}"
        )
    config(cases)


if __name__ == "__main__":
    main()

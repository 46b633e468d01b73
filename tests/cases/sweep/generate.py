import random
from pathlib import Path

SEED = 130
COUNT = 24
HERE = Path(__file__).resolve().parent
MARK = "# written by tests/cases/sweep/generate.py"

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


def text(values):
    ratio = ", ".join(str(units) for units in values["ratio"])
    lines = [
        f"{MARK} (seed {SEED}); edit the generator, not this file",
        f"cell: {values['cell']}",
        "kind: mirror",
        "device: nfet_01v8_lvt",
        f"w: {um(values['w'])}",
        f"l: {um(values['l'])}",
        f"fingers: {values['fingers']}",
        f"ratio: [{ratio}]",
        f'pattern: "{values["pattern"]}"',
        f"dummies: {values['dummies']}",
        "ring: ptap",
    ]
    return "\n".join(lines) + "\n"


def main():
    # drop an earlier run's files so a smaller count leaves no stale cells
    for old in HERE.glob("sweep_*.yaml"):
        if old.read_text().startswith(MARK):
            old.unlink()

    rng = random.Random(SEED)
    for number in range(1, COUNT + 1):
        values = case(rng, number)
        target = HERE / f"{values['cell']}.yaml"
        target.write_text(text(values))
        print(
            f"{values['cell']}  w {um(values['w']):>5}  l {um(values['l']):>5}  "
            f"fingers {values['fingers']}  dummies {values['dummies']}  "
            f"ratio {values['ratio']}  {values['pattern']}"
        )


if __name__ == "__main__":
    main()

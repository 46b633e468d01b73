from pathlib import Path

from .. import description as descriptions
from ..characterisation import cell as cells
from ..characterisation import runner
from . import checks, hand


def study(commit, command="make size", workers=4, out="build/sizing"):
    block = descriptions.load(cells.CELL)
    corners = runner.corners()
    points = hand.operating_points(corners, hand.vh_nominal, workers=workers, base=f"{runner.RUNS}/hand")
    half_points = hand.operating_points(
        [corner for corner in corners if corner.name in hand.HOT],
        hand.vh_nominal,
        currents=hand.HALF_CURRENTS,
        changes={"bias_mirror": {"ratio": [2, 8, 2]}},
        bias=hand.BIAS_HALF,
        workers=workers,
        base=f"{runner.RUNS}/half",
    )
    half = []
    for corner in corners:
        group = [point for point in half_points if point.corner == corner]
        if group:
            middle = min(group, key=lambda point: abs(point.memory - hand.BIAS_HALF))
            cg = hand.held_capacitance(middle)
            ron = hand.switch_resistance(middle, "gate_switch")
            half.append((corner.name, hand.half_bias_thd(group, cg, ron)))
    rows = [
        (name, f"{value:.4g}", f"{simulated:.4g}", f"{ratio:.2f}")
        for name, value, simulated, ratio in checks.comparisons(runner.corner("tt"), block, workers)
    ]
    text = hand.report(points, half, block, rows, commit, command)
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "hand.md").write_text(text)
    return text

from pathlib import Path

import pytest

from alkmirrorkit.characterisation import runner
from alkmirrorkit.sizing import level


def figures(gain=1.0, error=0.1, low=0.3, high=0.7, bias=0.5):
    transfer = {"gain": gain, "iin_min": low, "iin_max": high, "ibias_min": bias}
    settle = {"error_pct": error, "iin_min": low, "iin_max": high, "ibias_min": bias}
    return transfer, settle


@pytest.mark.parametrize(
    "values, missed",
    [
        ({"gain": 0.98}, None),
        ({"gain": 0.9799}, "gain 0.9799"),
        ({"gain": 1.02}, None),
        ({"gain": 1.0201}, "gain 1.0201"),
        ({"error": 0.5}, None),
        ({"error": 0.5001}, "settling 0.500%"),
        ({"low": 0.0}, None),
        ({"low": -0.001}, "input pin"),
        ({"high": 1.1}, None),
        ({"high": 1.101}, "input pin"),
        ({"bias": 0.3}, None),
        ({"bias": 0.2999}, "ibias pin 0.300 V"),
    ],
)
def test_each_row_just_past_its_limit(values, missed):
    transfer, settle = figures(**values)
    misses = level.judge(transfer, settle, 1.1)
    if missed is None:
        assert misses == []
    else:
        assert len(misses) == 1 and missed in misses[0]


def test_worse_of_the_two_decks_counts():
    transfer, settle = figures()
    settle["iin_max"] = 1.2
    assert "input pin" in level.judge(transfer, settle, 1.1)[0]
    transfer, settle = figures()
    transfer["ibias_min"] = 0.25
    assert "ibias pin 0.250 V" in level.judge(transfer, settle, 1.1)[0]


def search(name, width, found):
    corner = runner.corner(name)
    item = level.Search(corner, width, corner.vdd, level.CEILING)
    if found is not None:
        item.high = found
        item.passed[found] = figures()
    else:
        item.failed[level.CEILING] = ["gain 0.5000"]
    return item


def test_report_names_the_worst_corner_in_both_orders():
    first = [search("tt", 2.0, 1.5), search("ss_1v1_m40", 2.0, 1.6)]
    text = level.report(first, "abc", "make level")
    assert "1.455 vdd at ss_1v1_m40" in text
    second = [search("ss_1v1_m40", 2.0, 1.6), search("tt", 2.0, 1.5)]
    assert "1.455 vdd at ss_1v1_m40" in level.report(second, "abc", "make level")


def test_report_says_when_a_corner_has_no_level():
    text = level.report([search("tt", 2.0, 1.5), search("ss_1v1_m40", 2.0, None)], "abc", "make level")
    assert "none up to 1.8 V (gain 0.5000)" in text
    assert "some corner has no level" in text


def test_thd_just_past_the_limit():
    transfer, settle = figures()
    assert level.judge(transfer, settle, 1.1, thd=-40.0) == []
    assert level.judge(transfer, settle, 1.1, thd=-39.9) == ["THD -39.9 dBc"]


DRIVE = """.subckt drive a b x1 x2 xd vss
xc1 x1 k1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xr1 x1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcd xd kd sky130_fd_pr__cap_mim_m3_1 w=5 l=4
xc2 x2 k2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
"""


def sizes(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 6 and words[3] == "sky130_fd_pr__cap_mim_m3_1":
            found[words[0]] = tuple(float(word.split("=")[1]) for word in words[4:6])
    return found


def test_kick_areas_scale_and_reservoirs_stay():
    scaled = sizes(level.scaled_drive(DRIVE, 0.25))
    assert scaled["xc1"] == (3.0, 3.0)
    assert scaled["xcd"] == (2.5, 2.0)
    assert scaled["xc2"] == (2.5, 2.5)
    assert scaled["xr1"] == (7.0, 7.0)


def test_whole_kick_keeps_the_drawn_sizes():
    assert sizes(level.scaled_drive(DRIVE, 1.0)) == sizes(DRIVE)


@pytest.mark.parametrize("area", [0.0, -0.1, 1.0001])
def test_kick_area_outside_its_range_is_refused(area):
    with pytest.raises(runner.SizingError, match="kick area factor"):
        level.scaled_drive(DRIVE, area)


@pytest.mark.parametrize(
    "text, message",
    [
        (DRIVE.replace("xc2 x2 k2", "xq2 x2 k2"), "no kick capacitor xc2"),
        (DRIVE + "xc1 x1 k1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n", "given twice"),
        (DRIVE.replace("w=6 l=6", "w=six l=6"), "no numeric size"),
        ("", "no kick capacitor xc1, xc2, xcd"),
    ],
)
def test_drive_without_its_kicks_is_refused(text, message):
    with pytest.raises(runner.SizingError, match=message):
        level.scaled_drive(text, 0.5)


def test_drive_change_is_written_into_the_run_folder(tmp_path):
    changes = level.drive_changes(0.5, tmp_path)
    written = Path(changes["booster"]["file"])
    assert written.parent == tmp_path
    areas = {name: width * length for name, (width, length) in sizes(written.read_text()).items()}
    drawn = {name: width * length for name, (width, length) in sizes(Path("cells/clock_booster.spice").read_text()).items()}
    for name in level.KICKS:
        assert areas[name] == pytest.approx(0.5 * drawn[name], rel=2e-3)


class _Result:
    def __init__(self, value):
        self.figures = {"value": value}


def _bisect(monkeypatch, thresholds, steps):
    calls = []

    def run_all(runs, workers, base):
        calls.append(len(runs))
        return [_Result(run) for run in runs]

    monkeypatch.setattr(runner, "run_all", run_all)
    corner = runner.Corner("tt", "tt", 1.2, 27.0)
    searches = [level.Search(corner, threshold, 1.0, 2.0) for threshold in thresholds]

    def verdict(search, results):
        value = results[0].figures["value"]
        return ([] if value >= search.width else [f"below {search.width}"]), value

    level.bisect(searches, lambda search, value: [value], verdict, steps, 1, "unused")
    return searches, calls


def test_bisection_closes_on_the_least_passing_value(monkeypatch):
    searches, calls = _bisect(monkeypatch, [1.3, 1.7], steps=7)
    for search, threshold in zip(searches, (1.3, 1.7)):
        assert threshold <= search.level <= threshold + 1.0 / 2**7 + 1e-4
        assert max(search.failed) < threshold
    assert calls == [2] * 8


def test_a_search_whose_top_fails_stops_with_no_level(monkeypatch):
    searches, calls = _bisect(monkeypatch, [2.5, 1.5], steps=4)
    assert searches[0].level is None and list(searches[0].failed) == [2.0]
    assert searches[1].level is not None
    assert calls == [2, 1, 1, 1, 1]

import shutil

import numpy as np
import pytest

from alkmirrorkit.characterisation import runner, thd
from alkmirrorkit.characterisation.runner import SizingError

from conftest import CASES

RECORD = CASES / "fft" / "tt_clean.txt"


def record(second_dbc):
    """An ngspice print of a tone in bin 3 with a second harmonic at the given level."""
    index = np.arange(64)
    samples = 8e-6 * (np.sin(2 * np.pi * 3 * index / 64) + 10 ** (second_dbc / 20) * np.sin(2 * np.pi * 6 * index / 64))
    rows = "".join(f"{number}\t{value:.9e}\n" for number, value in enumerate(samples))
    return "Index   record\n" + "-" * 40 + "\n" + rows


@pytest.fixture
def two_corners(tmp_path, monkeypatch):
    """make thd's run with the simulations replaced by two records, one of them over the -40 dBc row."""
    levels = {"tt": -60.0, "ss_1v1_m40": -30.0}

    def run_all(runs, workers, base):
        results = []
        for each in runs:
            folder = tmp_path / each.name
            folder.mkdir()
            (folder / "fft_clean.txt").write_text(record(levels[each.corner.name]))
            results.append(runner.Result(each, folder, folder / "run.log", seconds=12.0))
        return results

    monkeypatch.setattr(thd.runner, "run_all", run_all)
    monkeypatch.setattr(thd.cell, "deck", lambda name: f"* {name}\n.end\n")
    monkeypatch.setattr(thd.runner, "commit_name", lambda: "0000000")
    whole = thd.run
    monkeypatch.setattr(thd, "run", lambda names, workers, commit: whole(
        names, workers, base=tmp_path / "runs", report_path=tmp_path / "thd.md", commit=commit))
    return tmp_path, levels


@pytest.mark.parametrize("first, second", [(-53.3, -61.8), (-61.8, -53.3)])
def test_worst_is_the_highest_thd_in_either_order(first, second):
    found = {"a": {"thd_dbc": first, "sfdr_db": 60.0}, "b": {"thd_dbc": second, "sfdr_db": 60.0}}
    name, values = thd.worst(found)
    assert values["thd_dbc"] == -53.3
    assert name == ("a" if first == -53.3 else "b")


def test_no_corner_fails():
    with pytest.raises(SizingError, match="no corner"):
        thd.worst({})


def test_figures_from_a_run_folder_are_the_post_scripts(tmp_path):
    post = thd.post_script()
    shutil.copy(RECORD, tmp_path / "fft_clean.txt")
    assert thd.figures(tmp_path, post) == post.figures(post.read_record(RECORD))


@pytest.mark.parametrize("text", [None, "no ruler here\n", "-----\n0 1e-6\n"])
def test_missing_or_garbled_record_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "fft_clean.txt").write_text(text)
    with pytest.raises(SizingError, match="fft_clean.txt"):
        thd.figures(tmp_path, thd.post_script())


def test_missing_post_script_fails(tmp_path):
    with pytest.raises(SizingError, match="not found"):
        thd.post_script(tmp_path / "fft.py")


def test_a_row_on_another_figure_or_missing_fails():
    from alkmirrorkit.characterisation import runner

    with pytest.raises(SizingError, match="no \\[\\[spec\\]\\] thd on transfer.gain"):
        runner.spec_max("thd", "transfer.gain")
    with pytest.raises(SizingError, match="no \\[\\[spec\\]\\] nokit_row"):
        runner.spec_max("nokit_row", "fft.thd_dbc")


def test_report_gives_figures_and_no_verdict(two_corners):
    folder, levels = two_corners
    assert thd.main(["--corners", ",".join(levels)]) == 0
    text = (folder / "thd.md").read_text()
    assert "| ss_1v1_m40 | -30.00 |" in text
    assert "| tt | -60.00 |" in text
    assert "Highest THD: -30.00 dBc at ss_1v1_m40." in text
    for word in ("met", "missed", "against"):
        assert word not in text.split()


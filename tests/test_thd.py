import shutil

import pytest

from alkmirrorkit.sizing import thd
from alkmirrorkit.sizing.runner import SizingError

from conftest import CASES

RECORD = CASES / "fft" / "tt_clean.txt"


def test_limit_is_the_specifications():
    assert thd.limit() == -40.0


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
    from alkmirrorkit.sizing import runner

    with pytest.raises(SizingError, match="no \\[\\[spec\\]\\] thd on transfer.gain"):
        runner.spec_max("thd", "transfer.gain")
    with pytest.raises(SizingError, match="no \\[\\[spec\\]\\] nokit_row"):
        runner.spec_max("nokit_row", "fft.thd_dbc")

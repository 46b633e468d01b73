import subprocess

import pytest

from alkmirrorkit import datasheet
from alkmirrorkit.characterisation import mc, runner
from alkmirrorkit.characterisation.runner import SizingError

from conftest import ROOT

FIXTURE = ROOT / "tests" / "fixtures" / "mc_tt_3"


def sample_runs(folder, values, corner="tt"):
    for index, value in enumerate(values, 1):
        run = folder / f"{corner}_sample_{index}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"gain = 0.99\noffset_na = {value}\n")
    return folder


def signoff_layout(folder):
    """The fixture's sample lines, each back in a run folder of its own as signoff writes them."""
    for line in (FIXTURE / "offsets.txt").read_text().splitlines():
        run, text = line.split(" ", 1)
        (folder / run).mkdir(parents=True)
        (folder / run / "run.log").write_text(text + "\n")
    return folder


def test_sigma_agrees_with_signoffs_own(tmp_path):
    values = mc.samples(signoff_layout(tmp_path), "tt", 3)
    assert values == [-21.4671, -32.2001, -44.6978]
    stats = mc.summary(values)
    sigma, where = mc.signoff_sigma(FIXTURE / "values.csv")
    assert where == "tt, sigma of 3 samples"
    assert stats["sigma"] == pytest.approx(sigma, rel=1e-6)
    # by hand: mean -32.7883, squared deviations 128.17 + 0.346 + 141.84 = 270.36, over 2, root 11.627
    assert stats["mean"] == pytest.approx(-32.78833, abs=1e-4)
    assert stats["sigma"] == pytest.approx(11.6265, abs=1e-3)


@pytest.mark.parametrize("values", [[1.0, 5.0], [5.0, 1.0]])
def test_least_and_greatest_in_both_orders(values):
    stats = mc.summary(values)
    assert (stats["least"], stats["greatest"]) == (1.0, 5.0)


def test_one_sample_has_no_sigma():
    with pytest.raises(SizingError, match="at least 2"):
        mc.summary([3.0])


def test_samples_in_seed_order(tmp_path):
    values = [float(index) for index in range(1, 12)]
    assert mc.samples(sample_runs(tmp_path, values), "tt", 11) == values


def test_missing_sample_fails(tmp_path):
    sample_runs(tmp_path, [1.0, 2.0, 3.0])
    (tmp_path / "tt_sample_2" / "run.log").unlink()
    with pytest.raises(SizingError, match="not found"):
        mc.samples(tmp_path, "tt", 3)
    with pytest.raises(SizingError, match="no run of sample 4"):
        mc.samples(tmp_path, "tt", 4)


def test_more_samples_than_asked_fails(tmp_path):
    sample_runs(tmp_path, [1.0, 2.0, 3.0])
    with pytest.raises(SizingError, match="beyond 2"):
        mc.samples(tmp_path, "tt", 2)


@pytest.mark.parametrize("text, message", [
    ("gain = 1\n", "found 0"),
    ("offset_na = 1\noffset_na = 2\n", "found 2"),
    ("offset_na = abc\n", "not a number"),
    ("offset_na = nan\n", "not finite"),
])
def test_garbled_log_fails(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(SizingError, match=message):
        mc.figure(log)


@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    ("row,where,value,unit,netlist\ngain,tt,0.99,A/A,schematic\n", "found 0"),
    ("row,where,value,unit,netlist\noffset_sigma,tt,x,nA,schematic\n", "not a number"),
])
def test_signoff_values_missing_or_garbled(tmp_path, text, message):
    path = tmp_path / "values.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SizingError, match=message):
        mc.signoff_sigma(path)


def test_signoff_sigma_of_two_lines_at_one_corner_fails(tmp_path):
    path = tmp_path / "values.csv"
    text = (FIXTURE / "values.csv").read_text()
    path.write_text(text + 'offset_sigma,"tt, sigma of 3 samples",48.2,nA,layout\n')
    with pytest.raises(SizingError, match=r"values\.csv:5: row offset_sigma at tt again, after line 3"):
        mc.signoff_sigma(path)


def test_limit_is_the_specifications():
    assert mc.limit() == 150.0


def git(folder, *arguments):
    settings = ["-c", "user.name=alkmirrorkit tests", "-c", "user.email=tests@localhost", "-c", "commit.gpgsign=false"]
    done = subprocess.run(["git", *settings, *arguments], cwd=folder, capture_output=True, text=True, check=True)
    return done.stdout.strip()


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A repository with a description, a bench and a document, and make mc's report of its one commit."""
    for name, text in (("cells/si_memory.yaml", "cell: si_memory\n"), ("benches/transfer.sp", "transfer\n"),
                       ("doc/notes.md", "# Notes\n"), (".gitignore", "build/\n")):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(text)
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "first")
    monkeypatch.chdir(tmp_path)
    commit = runner.commit_name()
    values = [-21.4671, -32.2001, -44.6978]
    stats = mc.summary(values)
    mc.report(values, stats, stats["sigma"], "tt, sigma of 3 samples", 150.0, "signoff sim", commit, "tt",
              tmp_path / "build" / "mc")
    return tmp_path, commit


def test_fresh_mc_run_is_taken(project, tmp_path):
    folder, commit = project
    (folder / "doc" / "notes.md").write_text("# Notes\n\nMore.\n")
    git(folder, "commit", "-q", "-am", "notes")
    assert mc.fresh(folder / "build" / "mc") == commit
    out = tmp_path / "datasheet"
    out.mkdir()
    lines = datasheet.mc_lines(commit, out, folder / "build" / "mc")
    assert f"From `make mc` on commit {commit} (its report, `mc.md`, copied beside this file):" in lines
    assert (out / "offset.png").read_bytes() == (folder / "build" / "mc" / "offset.png").read_bytes()
    assert (out / "mc.md").is_file()


@pytest.mark.parametrize("change", ["edited", "committed", "new"])
def test_stale_mc_run_is_refused(project, change):
    folder, commit = project
    if change == "new":
        (folder / "benches" / "extra.sp").write_text("extra\n")
        named = "benches/extra.sp"
    else:
        (folder / "cells" / "si_memory.yaml").write_text("cell: si_memory\nkind: netlist\n")
        named = "cells/si_memory.yaml"
        if change == "committed":
            git(folder, "commit", "-q", "-am", "cell")
    with pytest.raises(SizingError, match=rf"of commit {commit}, and {named} differ since"):
        mc.fresh(folder / "build" / "mc")


@pytest.mark.parametrize("old, new, message", [
    ("Command: `signoff sim` on commit", "Command: `signoff sim` at", "found 0"),
    (" on commit {commit}.", " on commit {commit} with uncommitted changes.", "uncommitted changes"),
    ("The histogram `offset.png` has sha256", "The histogram has", "found 0"),
])
def test_mc_report_without_its_commit_or_plot_line_is_refused(project, old, new, message):
    folder, commit = project
    report = folder / "build" / "mc" / "mc.md"
    text = report.read_text()
    old, new = old.format(commit=commit), new.format(commit=commit)
    assert old in text
    report.write_text(text.replace(old, new))
    with pytest.raises(SizingError, match=rf"mc\.md: .*{message}"):
        mc.fresh(folder / "build" / "mc")


def test_mc_plot_of_another_run_is_refused(project):
    folder, _ = project
    plot = folder / "build" / "mc" / "offset.png"
    plot.write_bytes(plot.read_bytes() + b"\0")
    with pytest.raises(SizingError, match="offset.png is not the histogram"):
        mc.fresh(folder / "build" / "mc")
    plot.unlink()
    with pytest.raises(SizingError, match="offset.png: not found"):
        mc.fresh(folder / "build" / "mc")


def test_mc_not_run_is_said(tmp_path):
    assert mc.fresh(tmp_path / "mc") is None
    assert "`make mc` has not been run" in " ".join(datasheet.mc_lines(None, tmp_path, tmp_path / "mc"))

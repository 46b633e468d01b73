import math
import os

import pytest

from alkmirrorkit import cli
from alkmirrorkit.characterisation import runner
from alkmirrorkit.characterisation.runner import Run, SizingError
from alkmirrorkit.errors import KitError


@pytest.fixture
def decks(cases):
    return cases / "runner"


@pytest.fixture
def limits(root):
    return root / runner.LIMITS


def deck(decks, name, **values):
    text = (decks / f"{name}.sp").read_text()
    for key, value in values.items():
        text = text.replace(key, value)
    return text


def one(tmp_path, run, **options):
    [result] = runner.run_many([run], base=tmp_path, **options)
    return result


# corners

def test_corners_from_limits(limits):
    found = runner.corners(limits)
    assert [corner.name for corner in found][:3] == ["tt", "tt_1v1_m40", "tt_1v1_85"]
    assert len(found) == 13
    assert {(corner.process, corner.res, corner.cap) for corner in found} == {
        ("tt", "typical", "typical"),
        ("ss", "high", "high"),
        ("ff", "low", "low"),
    }
    assert runner.corner("ss_1v1_m40", limits) == runner.Corner("ss_1v1_m40", "ss", 1.1, -40.0, "high", "high")


def test_corner_without_vdd(decks):
    with pytest.raises(SizingError, match="corner tt: vdd is missing"):
        runner.corners(decks / "no_vdd.toml")


def test_corner_table_missing(tmp_path):
    with pytest.raises(SizingError, match="corner table not found"):
        runner.corners(tmp_path / "absent.toml")


def test_unknown_corner(limits):
    with pytest.raises(SizingError, match="no corner tt_2v0_27"):
        runner.corner("tt_2v0_27", limits)


# model header

def included(text):
    return [line.split()[1].split("libs.tech/combined/")[1] for line in text.splitlines() if line.startswith(".include")]


@pytest.mark.parametrize("name, process, passive", [("ss_1v3_85", "ss", "high"), ("ff_1v1_m40", "ff", "low")])
def test_header_of_slow_and_fast_corners(limits, name, process, passive):
    corner = runner.corner(name, limits)
    text = runner.header(corner)
    assert included(text) == [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{passive}.spice",
        f"continuous/parameters_cap_{passive}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{passive}__cap_{passive}.spice",
        f"rescap/res_{passive}__cap_{passive}__lin.spice",
    ]
    assert ".param MC_MM_SWITCH=0" in text.splitlines()
    assert text.endswith(f".option seed=1\n.temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n")


def test_header_with_mismatch(limits):
    text = runner.header(runner.corner("tt", limits), mismatch=True, seed=7)
    assert ".param MC_MM_SWITCH=1" in text.splitlines()
    assert ".option seed=7" in text.splitlines()
    assert "rescap/res_typical__cap_typical.spice" in included(text)


@pytest.mark.parametrize("seed", [0, -1, 1.5, True, None])
def test_seed_below_one_or_not_whole(limits, seed):
    with pytest.raises(SizingError, match="seed: expected a whole number"):
        runner.header(runner.corner("tt", limits), mismatch=True, seed=seed)


def test_header_without_pdk_root(limits, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        runner.header(runner.corner("tt", limits))


def test_header_with_a_model_file_missing(limits, tmp_path):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined"
    for name in included(runner.header(runner.corner("tt", limits)))[:-1]:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text("")
    with pytest.raises(KitError, match="res_typical__cap_typical__lin.spice not found"):
        runner.header(runner.corner("tt", limits), pdk_root=tmp_path)


def test_header_of_an_unknown_kit(limits):
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        runner.header(runner.corner("tt", limits), kit="nokit")


def test_library_header(limits):
    tt = runner.corner("tt", limits)
    assert runner.header(tt, library=True).splitlines()[0].endswith("/sky130A/libs.tech/combined/sky130.lib.spice tt")
    assert runner.header(tt, mismatch=True, library=True).splitlines()[0].endswith("sky130.lib.spice tt_mm")
    with pytest.raises(SizingError, match="no section for ss with res high and cap high"):
        runner.header(runner.corner("ss_1v1_85", limits), library=True)


# output parsing

@pytest.mark.parametrize("value", [
    "nan", "inf", "-inf", "undefined", "fail", "failed", "", "1.0.0", "1_000", "0x10", "1.0e+00, 2.0e+00", "1.0 volts",
])
def test_garbled_value(value):
    with pytest.raises(SizingError, match="gain has no value"):
        runner.parse(f"ratio = 0.75\ngain = {value}\n")


def test_values_and_measure_lines():
    text = "ratio = 7.5000000000e-01\nvin = 0.480242\nid = 5.08556E-06\nvtau               =  6.321208e-01 from=  0.0e+00 to=  3.0e-06\n"
    assert runner.parse(text) == {"ratio": 0.75, "vin": 0.480242, "id": 5.08556e-06, "vtau": 0.6321208}
    assert runner.parse("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n") == {}


def test_name_printed_twice_keeps_the_last():
    assert runner.parse("y = 1.0\ny = 2.0\n") == {"y": 2.0}
    assert runner.parse("y = 2.0\ny = 1.0\n") == {"y": 1.0}


def test_missing_expected_figure_in_text():
    with pytest.raises(SizingError, match=r"no figure gain was printed \(printed: ratio\)"):
        runner.parse("ratio = 0.75\n", expect=("ratio", "gain"))


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x1 a 0 nosuchsub",
    "ERROR: fatal error in ngspice, exit(1)",
    "could not find a valid modelname",
    "    Simulation interrupted due to error!",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-22: trouble with node \"b\"",
    "Warning: singular matrix:  check node b",
    "tran simulation(s) aborted",
    "Warning: 'r1 a' is not a valid resistor instance line, ignored!",
    "Warning from checkvalid: vector nosuch is not available or has zero length.",
])
def test_failure_lines(line):
    assert runner.failures(f"ratio = 0.75\n{line}\n") == [line.strip()]


def test_figure_named_error_is_no_failure():
    assert runner.failures("settle.error_pct = 0.3\nerrors = 0\n") == []


# runs

def test_divider(decks, tmp_path):
    result = one(tmp_path, Run("divider", deck(decks, "divider"), None, expect=("ratio",)))
    assert result.ok, result.error
    assert result.figures == {"ratio": 0.75}
    assert result.figure("ratio") == 0.75
    assert result.log == tmp_path / "divider" / "run.log"
    assert "ratio = 7.5000000000e-01" in result.log.read_text()


def test_deck_with_its_own_end(decks, tmp_path):
    result = one(tmp_path, Run("divider", deck(decks, "divider") + ".END\n", None, expect=("ratio",)))
    assert result.ok, result.error
    assert (tmp_path / "divider" / "run.sp").read_text().endswith(".endc\n.END\n")


def test_rc_at_tau(decks, tmp_path):
    result = one(tmp_path, Run("rc", deck(decks, "rc"), None, expect=("vtau",)))
    assert result.ok, result.error
    assert result.figures["vtau"] == pytest.approx(1 - math.exp(-1), rel=0.01)


def test_garbled_run(decks, tmp_path):
    result = one(tmp_path, Run("garbled", deck(decks, "garbled", VALUE="nan"), None))
    assert not result.ok
    assert "gain has no value: 'gain = nan'" in result.error
    assert result.figures == {}
    with pytest.raises(SizingError, match="run garbled failed"):
        result.figure("ratio")


def test_ngspice_errors(decks, tmp_path):
    names = ("unknown_model", "syntax")
    results = runner.run_many([Run(name, deck(decks, name), None) for name in names], base=tmp_path)
    assert [result.run.name for result in results] == list(names)
    assert not any(result.ok for result in results)
    assert "could not find a valid modelname" in results[0].error
    assert "'r1 a' is not a valid resistor instance line" in results[1].error
    assert all(result.figures == {} for result in results)


def test_nonzero_exit(decks, tmp_path):
    result = one(tmp_path, Run("exit_status", deck(decks, "exit_status"), None))
    assert result.error.startswith("ngspice exited with status 3")
    assert result.figures == {}


def test_missing_expected_figure(decks, tmp_path):
    runs = [
        Run("gain_expected", deck(decks, "divider"), None, expect=("ratio", "gain")),
        Run("ratio_expected", deck(decks, "divider"), None, expect=("ratio",)),
    ]
    missing, present = runner.run_many(runs, base=tmp_path)
    assert "no figure gain was printed" in missing.error
    assert missing.figures == {}
    assert present.ok and present.figures == {"ratio": 0.75}


def test_hang_is_an_error(decks, tmp_path):
    result = one(tmp_path, Run("hang", deck(decks, "hang"), None), hang_guard=0.5)
    assert not result.ok
    assert "stopped as hung" in result.error
    assert result.figures == {}


def test_mismatch_repeats_with_its_seed(decks, limits, tmp_path):
    tt = runner.corner("tt", limits)
    nfet = deck(decks, "nfet")
    runs = [
        Run("nominal", nfet, tt, expect=("id",)),
        Run("seed_1", nfet, tt, seed=1, mismatch=True, expect=("id",)),
        Run("seed_1_again", nfet, tt, seed=1, mismatch=True, expect=("id",)),
        Run("seed_2", nfet, tt, seed=2, mismatch=True, expect=("id",)),
    ]
    nominal, first, again, other = (result.figure("id") for result in runner.run_all(runs, base=tmp_path))
    assert 1e-6 < nominal < 1e-4
    assert first == again
    assert first != other
    assert first != nominal and other != nominal
    assert "MC_MM_SWITCH=1" in (tmp_path / "seed_2" / "run.sp").read_text()


def test_mismatch_without_corner(decks, tmp_path):
    with pytest.raises(SizingError, match="need a corner"):
        one(tmp_path, Run("divider", deck(decks, "divider"), None, mismatch=True))


def test_worker_count():
    assert runner.worker_count(10_000) == os.cpu_count()
    assert runner.worker_count(1) == 1
    for given in (0, -1, 2.0):
        with pytest.raises(SizingError, match="workers: expected at least 1"):
            runner.worker_count(given)


def test_workers_bounded_with_folders_of_their_own(decks, tmp_path):
    names = [f"divider_{index}" for index in range(8)]
    results = runner.run_all([Run(name, deck(decks, "divider"), None) for name in names], workers=3, base=tmp_path)
    assert [result.run.name for result in results] == names
    assert {result.worker for result in results} <= {0, 1, 2}
    assert 1 <= max(result.running for result in results) <= min(3, os.cpu_count())
    assert len({result.folder for result in results}) == 8
    for result in results:
        assert result.folder.parent == tmp_path
        assert "set num_threads=1" in (result.folder / ".spiceinit").read_text().splitlines()


def test_repeated_run_name(decks, tmp_path):
    runs = [Run("divider", deck(decks, "divider"), None)] * 2
    with pytest.raises(SizingError, match="run divider is given more than once"):
        runner.run_many(runs, base=tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_run_all_raises_on_a_failure(decks, tmp_path):
    runs = [Run("divider", deck(decks, "divider"), None), Run("garbled", deck(decks, "garbled", VALUE="fail"), None)]
    with pytest.raises(SizingError, match="1 of 2 runs failed:\n  garbled: .*gain has no value"):
        runner.run_all(runs, base=tmp_path)


def test_bench_runs_below_zero(cases, tmp_path, capsys):
    status = cli.main(["bench", "--repeat", "1", "--runs", "-1", "--out", str(tmp_path), str(cases / "descriptions" / "mirror_ok.yaml")])
    assert status == 1
    assert "--runs: expected 0 or more runs, got -1" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_run_all_refuses_a_missing_result(monkeypatch, limits, tmp_path):
    corner = runner.corners(limits)[0]
    runs = [runner.Run("first", "", corner), runner.Run("second", "", corner)]
    monkeypatch.setattr(runner, "run_many", lambda runs, *options: [runner.Result(runs[0], tmp_path, tmp_path / "run.log")])
    with pytest.raises(SizingError, match="1 results for 2 runs \\(missing second\\)"):
        runner.run_all(runs, base=tmp_path)


def test_commit_is_named_and_a_folder_without_git_fails(tmp_path, monkeypatch):
    assert runner.commit_name().split()[0].isalnum()
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    with pytest.raises(runner.SizingError, match="cannot name the commit"):
        runner.commit_name()

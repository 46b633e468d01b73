import contextlib

import pytest

from alkmirrorkit.characterisation import cell, runner, stretch
from alkmirrorkit.sizing import booster

from conftest import ROOT

# at tt the booster bench puts the output switch 17 mV and the dummy 83 mV under the input switch, and over the
# 13 corners the cell's own level lay within 6 mV of the bench's, so 8 mV still tells the gates apart
LEVEL_AGREEMENT = 8e-3
FIGURES = stretch.FIGURES["noise"]


@pytest.fixture(scope="module")
def at_tt(tmp_path_factory):
    base = tmp_path_factory.mktemp("noise")
    with contextlib.chdir(ROOT):
        corner = runner.corner("tt")
        runs = [
            runner.Run("own", cell.deck("noise"), corner, expect=FIGURES),
            runner.Run("booster", booster.bench_deck(), corner, expect=booster.FIGURES),
            runner.Run("unboosted", stretch.noise_deck(1.08), corner),
            runner.Run("boosted", stretch.noise_deck(1.085), corner, expect=FIGURES),
        ]
        results = {result.run.name: result for result in runner.run_many(runs, workers=3, base=base)}

        level = results["own"].figure("vh_held_in") / corner.vdd
        held = runner.Run("held", stretch.noise_deck(level), corner, expect=FIGURES)
        results["held"] = runner.run_many([held], workers=1, base=base)[0]
    return results


# the drive's level against the booster bench

def test_held_levels_are_the_booster_benchs_at_tt(at_tt):
    own, bench = at_tt["own"], at_tt["booster"]
    assert own.figure("vh_held_in") == pytest.approx(bench.figure("in_level"), abs=LEVEL_AGREEMENT)
    assert own.figure("vh_held_sw") == pytest.approx(bench.figure("sw_level"), abs=LEVEL_AGREEMENT)


def test_the_agreement_misses_another_gate_or_a_level_in_vdd(at_tt):
    own, bench = at_tt["own"], at_tt["booster"]
    for wrong in (bench.figure("out_level"), bench.figure("dum_level"), bench.figure("in_level") / 1.2):
        assert abs(own.figure("vh_held_in") - wrong) > LEVEL_AGREEMENT


def test_the_held_drive_at_the_measured_level_gives_the_same_noise(at_tt):
    own, held = at_tt["own"], at_tt["held"]
    assert held.figure("vh_held_in") == pytest.approx(own.figure("vh_held_in"), abs=1e-5)
    for name in ("noise_low_na", "noise_zero_na", "noise_high_na", "gm_zero_us", "iin_min", "iin_max"):
        assert own.figure(name) == pytest.approx(held.figure(name), rel=1e-3), name


# a drive that does not boost

def test_a_level_just_under_vdd_and_a_tenth_is_refused(at_tt):
    unboosted = at_tt["unboosted"]
    assert not unboosted.ok
    assert "not boosted past" in unboosted.error
    assert unboosted.figures == {}


def test_a_level_just_over_vdd_and_a_tenth_runs(at_tt):
    assert at_tt["boosted"].figure("vh_held_in") == pytest.approx(1.302, abs=1e-5)

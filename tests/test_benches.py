import contextlib

import pytest

from alkmirrorkit.characterisation import cell, runner

from conftest import ROOT


@pytest.fixture(scope="module")
def at_tt(tmp_path_factory):
    base = tmp_path_factory.mktemp("benches")
    with contextlib.chdir(ROOT):
        corner = runner.corner("tt")
        runs = [runner.Run(name, cell.deck(name), corner, expect=("iin_min", "iin_max")) for name in ("transfer", "settle", "droop")]
        results = runner.run_all(runs, workers=2, base=base)
    return corner, {result.run.name: result for result in results}


@pytest.mark.parametrize("bench", ["transfer", "settle", "droop"])
def test_input_pin_inside_the_rails_at_tt(at_tt, bench):
    corner, results = at_tt
    assert results[bench].figure("iin_min") >= 0
    assert results[bench].figure("iin_max") <= corner.vdd

import json
import math

import pytest

from alkmirrorkit.characterisation import cell, model
from alkmirrorkit.characterisation.runner import SizingError

from conftest import ROOT

RECORD = json.loads((ROOT / model.RECORD).read_text())


@pytest.fixture(autouse=True)
def at_root(root, monkeypatch):
    monkeypatch.chdir(root)


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    return model.compile_model(ROOT / model.VA, tmp_path_factory.mktemp("osdi") / "si_memory.osdi")


def test_compiled_model_agrees_with_the_extracted_cell(osdi, tmp_path):
    """The committed card, compiled and run in the transfer and settle benches at tt, against the drawn
    cell's extracted figures recorded by make model, each within the stated tolerance."""
    params = model.read_card(ROOT / model.CARD)
    assert params == pytest.approx(RECORD["params"], rel=1e-5)
    figures = model.simulate(params, osdi, tmp_path)
    assert model.check(RECORD["extracted"], figures) == []


@pytest.mark.parametrize("name, step", [("gain", 0.0011), ("gain", -0.0011), ("offset_na", 5.1),
                                        ("iin_max", -0.0051)])
def test_check_finds_a_figure_just_past_its_tolerance(name, step):
    targets = dict(RECORD["extracted"])
    missed = model.check(targets, dict(targets, **{name: targets[name] + step}))
    assert len(missed) == 1 and missed[0].startswith(name)


@pytest.mark.parametrize("factor, missed", [(1.051, 1), (0.949, 1), (1.049, 0), (0.951, 0)])
def test_check_holds_the_settling_error_to_five_percent_of_itself(factor, missed):
    targets = dict(RECORD["extracted"])
    assert len(model.check(targets, dict(targets, error_pct=targets["error_pct"] * factor))) == missed


def test_check_without_a_figure_fails():
    targets = dict(RECORD["extracted"])
    with pytest.raises(SizingError, match="no figure gain"):
        model.check(targets, {name: value for name, value in targets.items() if name != "gain"})


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "no .model"),
    (f".model {model.MODEL} {model.MODULE} gain=abc\n", "name=number"),
    (f".model {model.MODEL} {model.MODULE} gain=1\n", "no value for offset"),
])
def test_garbled_card_fails(tmp_path, text, message):
    path = tmp_path / "card.spice"
    path.write_text(text)
    with pytest.raises(SizingError, match=message):
        model.read_card(path)


def test_transfer_sense_and_scale(osdi, tmp_path):
    # a plain model: unit gain, no offset, a fast track; the bench's gain is then 1 within the residual of
    # exp(-21 ns / 1 ns) and the offset 0, not 2 or -1
    figures = model.simulate(dict(model.START, tau=1e-9, noise=0.0), osdi, tmp_path)
    assert figures["gain"] == pytest.approx(1.0, abs=1e-3)
    assert abs(figures["offset_na"]) < 1.0
    assert figures["error_pct"] < 1e-3
    # supply: (ratio + 1) times the benches' reference
    assert figures["supply_ua"] == pytest.approx(13 * cell.reference() * 1e6, rel=0.01)


def test_compile_without_openvaf_fails(tmp_path):
    with pytest.raises(SizingError, match="noopenvaf"):
        model.compile_model(ROOT / model.VA, tmp_path / "x.osdi", openvaf="noopenvaf")


def test_compile_of_a_broken_model_fails(tmp_path):
    broken = tmp_path / "broken.va"
    broken.write_text("module broken(a); inout a; electrical a; analog begin I(a) <+ ; end endmodule\n")
    with pytest.raises(SizingError, match="failed"):
        model.compile_model(broken, tmp_path / "broken.osdi")


def test_card_without_a_parameter_fails():
    with pytest.raises(SizingError, match="tau"):
        model.card({name: value for name, value in model.START.items() if name != "tau"})


@pytest.mark.parametrize("change, message", [
    ({"gain": math.nan}, "gain"),
    ({"offset_na": None}, "offset_na"),
    ({"error_pct": 0.0}, "no time constant"),
    ({"error_pct": 100.0}, "no time constant"),
])
def test_fit_refuses_garbled_targets(change, message, tmp_path):
    targets = dict(RECORD["extracted"], **change)
    with pytest.raises(SizingError, match=message):
        model.fit(targets, tmp_path / "none.osdi", 0.0, base=tmp_path)


def test_fit_that_does_not_converge_fails(osdi, tmp_path):
    with pytest.raises(SizingError, match="after 1 rounds"):
        model.fit(RECORD["extracted"], osdi, 0.0, rounds=1, base=tmp_path)


FIGURES = {"gain": 1.0, "offset_na": 0.0, "supply_ua": 30.0, "iin_min": 0.3, "iin_max": 0.6, "ibias_min": 0.6,
           "error_pct": 0.3}


@pytest.mark.parametrize("low, high", [(0.99, 1.01), (1.01, 0.99)])
def test_step_moves_gain_towards_the_target(low, high):
    params = dict(model.START)
    new = model.step(params, dict(FIGURES, gain=low), dict(FIGURES, gain=high))
    assert (new["gain"] > params["gain"]) is (high > low)


@pytest.mark.parametrize("model_error, target_error", [(0.5, 0.3), (0.3, 0.5)])
def test_step_shortens_tau_when_the_error_is_too_large(model_error, target_error):
    params = dict(model.START)
    new = model.step(params, dict(FIGURES, error_pct=model_error), dict(FIGURES, error_pct=target_error))
    assert (new["tau"] < params["tau"]) is (model_error > target_error)


def test_step_moves_offset_and_supply():
    params = dict(model.START)
    new = model.step(params, FIGURES, dict(FIGURES, offset_na=-100.0, supply_ua=33.0))
    assert new["offset"] == pytest.approx(-100e-9)
    assert new["ratio"] == pytest.approx((params["ratio"] + 1) * 1.1 - 1)


def test_stored_noise_is_the_cards(osdi, tmp_path):
    """The card's noise source in a .noise analysis against its hand figure. The white current of density
    4 tau (noise/uA)^2 drives the held node, which is tau farads across 1 siemens while the gate switch is
    closed, so the held current's sigma is noise over the noise bandwidth 1/(4 tau), and the output gives gain
    times it. A source of twice the power reads 41 % high, and a held node of twice the time constant 29 % low."""
    params = model.read_card(ROOT / model.CARD)
    assert params["noise"] == pytest.approx(RECORD["noise_na"] * 1e-9, rel=1e-5)
    figures = model.simulate_noise(params, osdi, tmp_path)
    total = params["gain"] * RECORD["noise_na"]
    assert figures["noise_out_na"] == pytest.approx(total, rel=0.02)
    assert figures["density_out_na"] == pytest.approx(total * math.sqrt(4 * params["tau"]), rel=0.02)


def test_model_deck_stands_in_for_the_load_and_its_level(tmp_path):
    text = model.fitted_deck("transfer", model.card(RECORD["params"]), tmp_path / "si_memory.osdi")
    assert model.LOAD_CARD in text
    assert cell.load_netlist() not in text
    assert "xdut.gin" not in text
    assert "esense sense 0 vdd 0 1" in text


def test_model_deck_refuses_a_load_without_its_level_line(tmp_path, monkeypatch):
    bench = cell.bench("transfer").replace("esense sense 0 xdut.gin 0 1", "esense sense 0 xdut.gsw 0 1")
    (tmp_path / "transfer.sp").write_text(bench)
    original = cell.deck
    monkeypatch.setattr(cell, "deck", lambda name, *arguments, **keywords: original(name, *arguments, folder=tmp_path,
                                                                                        **keywords))
    with pytest.raises(SizingError, match="for the load's level"):
        model.fitted_deck("transfer", model.card(RECORD["params"]), tmp_path / "si_memory.osdi")

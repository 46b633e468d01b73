import math

import numpy as np
import pytest

from alkmirrorkit.characterisation import spectrum
from alkmirrorkit.characterisation.runner import SizingError
from benches import fft

from conftest import CASES

AMPLITUDE = 8e-6
RECORD = CASES / "fft" / "tt_clean.txt"


def tone(harmonics=()):
    n = np.arange(64)
    samples = AMPLITUDE * np.sin(2 * np.pi * 3 * n / 64)
    for order, dbc in harmonics:
        samples += AMPLITUDE * 10 ** (dbc / 20) * np.sin(2 * np.pi * 3 * order * n / 64 + 0.4 * order)
    return samples


def post_script_levels(samples):
    power = fft.spectrum(samples)
    return {order: 10 * math.log10(power[fft.folded(fft.FUNDAMENTAL * order)] / power[fft.FUNDAMENTAL])
            for order in fft.HARMONICS}


@pytest.fixture(scope="module")
def recorded(tmp_path_factory):
    samples = fft.read_record(RECORD)
    return samples, spectrum.ngspice_thd(samples, base=tmp_path_factory.mktemp("spectrum"))


# the committed record, both ways

def test_record_thd_against_ngspice_fft(recorded):
    samples, (_, thd) = recorded
    assert thd < -40
    assert spectrum.agrees(fft.figures(samples)["thd_dbc"], thd)


def test_record_each_harmonic_against_ngspice_fft(recorded):
    samples, (levels, _) = recorded
    mine = post_script_levels(samples)
    assert sorted(mine) == sorted(levels) == list(range(2, 11))
    for order in levels:
        assert spectrum.agrees(mine[order], levels[order]), order


def test_a_doubled_harmonic_is_caught(recorded, monkeypatch):
    samples, (_, thd) = recorded
    spectrum_of = fft.spectrum

    def doubled(values):
        power = spectrum_of(values)
        power[fft.folded(2 * fft.FUNDAMENTAL)] *= 2
        return power

    monkeypatch.setattr(fft, "spectrum", doubled)
    assert not spectrum.agrees(fft.figures(samples)["thd_dbc"], thd)


def test_a_swapped_harmonic_is_caught(recorded, monkeypatch):
    samples, (levels, _) = recorded
    folded = fft.folded
    monkeypatch.setattr(fft, "folded", lambda k: folded(k + 1) if k == 2 * fft.FUNDAMENTAL else folded(k))
    mine = post_script_levels(samples)
    assert not spectrum.agrees(mine[2], levels[2])


def test_record_says_where_it_came_from():
    assert RECORD.read_text().startswith("written by tests/cases/fft/generate.py")


# known harmonics

def test_known_harmonics_through_ngspice(tmp_path):
    levels, thd = spectrum.ngspice_thd(tone([(2, -40), (10, -50)]), base=tmp_path)
    assert levels[2] == pytest.approx(-40, abs=1e-3)
    assert levels[10] == pytest.approx(-50, abs=1e-3)
    assert levels[3] < -200
    assert thd == pytest.approx(10 * math.log10(1e-4 + 1e-5), abs=1e-3)


def test_harmonics_from_bin_magnitudes():
    bins = np.full(33, 1e-20)
    bins[3], bins[6], bins[30] = 2.0, 0.02, 0.002
    levels, thd = spectrum.harmonics(bins)
    assert levels[2] == pytest.approx(-40)
    assert levels[10] == pytest.approx(-60)
    assert thd == pytest.approx(10 * math.log10(1e-4 + 1e-6), abs=1e-9)


# limits and garbled input

@pytest.mark.parametrize("first, second, met", [(-62.0, -62.01, True), (-62.0, -62.0101, False), (-62.0101, -62.0, False)])
def test_agreement_just_past_the_tolerance(first, second, met):
    assert spectrum.agrees(first, second) is met


@pytest.mark.parametrize("value", [math.nan, math.inf, "-62", None, True])
def test_agreement_refuses_garbled_levels(value):
    with pytest.raises(SizingError, match="not a number"):
        spectrum.agrees(value, -62.0)


@pytest.mark.parametrize("length", [63, 65])
def test_deck_refuses_a_record_of_the_wrong_length(length):
    with pytest.raises(SizingError, match=f"{length} samples"):
        spectrum.deck(np.ones(length))


def test_deck_refuses_a_sample_that_is_not_a_number():
    samples = tone()
    samples[5] = math.nan
    with pytest.raises(SizingError, match="not a number"):
        spectrum.deck(samples)


def test_magnitudes_missing_or_garbled():
    figures = {f"bin{index}": 1.0 for index in range(33)}
    assert spectrum.magnitudes(figures).shape == (33,)
    del figures["bin17"]
    with pytest.raises(SizingError, match="no bin17"):
        spectrum.magnitudes(figures)
    figures["bin17"] = math.nan
    with pytest.raises(SizingError, match="bin17 is nan"):
        spectrum.magnitudes(figures)


def test_harmonics_refuse_a_missing_fundamental_or_harmonic():
    bins = np.full(33, 1e-6)
    bins[3] = 0.0
    with pytest.raises(SizingError, match="fundamental"):
        spectrum.harmonics(bins)
    bins[3], bins[9] = 1.0, 0.0
    with pytest.raises(SizingError, match="exactly zero"):
        spectrum.harmonics(bins)
    with pytest.raises(SizingError, match="32 bins"):
        spectrum.harmonics(bins[:32])


def test_ngspice_failure_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(spectrum, "deck", lambda samples: "rkeep keep 0 1\n.control\nfft nothing\n.endc\n.end\n")
    with pytest.raises(SizingError, match="runs failed"):
        spectrum.ngspice_thd(tone(), base=tmp_path)


def test_harmonic_bins_need_no_folding():
    assert list(spectrum.HARMONIC_BINS.values()) == list(range(6, 31, 3))
    assert max(spectrum.HARMONIC_BINS.values()) < spectrum.LENGTH // 2

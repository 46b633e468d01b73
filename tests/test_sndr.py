import math

import numpy as np
import pytest

from alkmirrorkit.characterisation import sndr, thd
from alkmirrorkit.characterisation.runner import SizingError

INDEX = np.arange(64)
TONE = 8e-6 * (np.sin(2 * np.pi * 3 * INDEX / 64) + 1e-3 * np.sin(2 * np.pi * 6 * INDEX / 64))


def print_record(path, samples):
    rows = "".join(f"{number}\t{value:.9e}\n" for number, value in enumerate(samples))
    path.write_text("Index   record\n" + "-" * 40 + "\n" + rows)


def test_added_noise_is_the_rms_of_the_difference():
    step = np.where(INDEX % 2, 100e-9, -100e-9)
    assert sndr.added_noise(TONE, TONE + step) == pytest.approx(100e-9)
    assert sndr.added_noise(TONE + step, TONE) == pytest.approx(100e-9)


@pytest.mark.parametrize("noisy", [TONE[:63], np.append(TONE[:63], np.nan)])
def test_added_noise_of_unequal_or_garbled_records_fails(noisy):
    with pytest.raises(SizingError):
        sndr.added_noise(TONE, noisy)


def test_sndr_by_hand_of_noise_alone():
    # 100 nA of noise against a 8 uA tone: 10 log10(32e-12 / (1e-14 * 61 / 64))
    expected = 10 * math.log10((8e-6) ** 2 / 2 / ((100e-9) ** 2 * 61 / 64))
    assert sndr.sndr_by_hand(300.0, 100.0) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(35.26, abs=0.01)


def test_sndr_by_hand_adds_powers():
    # equal clean distortion and noise powers lose 3 dB
    noise_only = sndr.sndr_by_hand(300.0, 100.0)
    assert sndr.sndr_by_hand(noise_only, 100.0) == pytest.approx(noise_only - 10 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("clean, noise", [(float("nan"), 100.0), (60.0, 0.0), (60.0, "100")])
def test_sndr_by_hand_refuses_bad_inputs(clean, noise):
    with pytest.raises(SizingError):
        sndr.sndr_by_hand(clean, noise)


@pytest.mark.parametrize("ratio, expected", [(0.749, False), (0.751, True), (1.329, True), (1.331, False)])
def test_agreement_window_edges(ratio, expected):
    assert sndr.inside(ratio) is expected


def test_measure_against_a_simulated_noise_record(tmp_path):
    noise = np.random.default_rng(3).normal(0, 120e-9, 64)
    print_record(tmp_path / "fft_clean.txt", TONE)
    print_record(tmp_path / "fft_noisy.txt", TONE + noise)
    found = sndr.measure(tmp_path, thd.post_script(), 120.0)
    assert found["added_na"] == pytest.approx(np.sqrt(np.mean(noise ** 2)) * 1e9, rel=1e-6)
    assert sndr.inside(found["added_ratio"])
    assert found["sndr_noisy_db"] == pytest.approx(found["sndr_hand_db"], abs=sndr.SNDR_AGREEMENT_DB)


def test_missing_noisy_record_fails(tmp_path):
    print_record(tmp_path / "fft_clean.txt", TONE)
    with pytest.raises(SizingError, match="fft_noisy.txt"):
        sndr.measure(tmp_path, thd.post_script(), 120.0)



def test_garbled_noisy_record_fails(tmp_path):
    print_record(tmp_path / "fft_clean.txt", TONE)
    print_record(tmp_path / "fft_noisy.txt", TONE)
    text = (tmp_path / "fft_noisy.txt").read_text().replace("\n40\t", "\n40\tx", 1)
    (tmp_path / "fft_noisy.txt").write_text(text)
    with pytest.raises(SizingError, match="fft_noisy.txt"):
        sndr.measure(tmp_path, thd.post_script(), 120.0)

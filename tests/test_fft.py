import math
import os
import subprocess
import sys

import numpy as np
import pytest

from benches import fft

AMPLITUDE = 8e-6
HEADER = (
    "                                Constant values\n"
    "                                constants  Thu Jan  1 00:00:01 UTC 1970\n"
    + "-" * 80 + "\n"
    "Index   record          \n"
    + "-" * 80 + "\n"
)
PAGE = "\f\nIndex   record          \n" + "-" * 80 + "\n"


def tone(harmonics=(), length=64):
    n = np.arange(length)
    samples = AMPLITUDE * np.sin(2 * np.pi * 3 * n / 64)
    for order, dbc in harmonics:
        samples += AMPLITUDE * 10 ** (dbc / 20) * np.sin(2 * np.pi * 3 * order * n / 64 + 0.3 * order)
    return samples


def rows(samples):
    return [f"{index}\t{value:.9e}\t\n" for index, value in enumerate(samples)]


def write(path, samples=None, lines=None):
    lines = rows(samples) if lines is None else lines

    # a page break after 55 rows, as ngspice prints it
    text = HEADER + "".join(lines[:55]) + (PAGE + "".join(lines[55:]) if len(lines) > 55 else "")
    path.write_text(text)
    return path


def run(folder):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(fft.__file__)], env=environment, capture_output=True, text=True)


def assert_fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# figures

def test_pure_tone(tmp_path):
    found = fft.figures(fft.read_record(write(tmp_path / "fft_clean.txt", tone())))
    assert found["thd_dbc"] < -150
    assert found["sfdr_db"] > 150


def test_known_harmonics(tmp_path):
    found = fft.figures(fft.read_record(write(tmp_path / "fft_clean.txt", tone([(2, -40), (3, -46)]))))
    assert found["thd_dbc"] == pytest.approx(10 * math.log10(10 ** -4 + 10 ** -4.6), abs=0.01)


@pytest.mark.parametrize("second, third", [(-40, -46), (-46, -40)])
def test_sfdr_takes_larger_spur(tmp_path, second, third):
    found = fft.figures(fft.read_record(write(tmp_path / "fft_clean.txt", tone([(2, second), (3, third)]))))
    assert found["sfdr_db"] == pytest.approx(40, abs=0.01)


def test_tenth_harmonic_counted_eleventh_not():
    assert fft.figures(tone([(10, -50)]))["thd_dbc"] == pytest.approx(-50, abs=0.01)
    assert fft.figures(tone([(11, -50)]))["thd_dbc"] < -150


def test_sfdr_ignores_dc():
    assert fft.figures(tone() + AMPLITUDE)["sfdr_db"] > 150


def test_real_record_layout(tmp_path):
    samples = tone([(2, -60)])
    assert np.allclose(fft.read_record(write(tmp_path / "fft_clean.txt", samples)), samples, rtol=1e-8)


# noisy record

def test_noisy_record(tmp_path, monkeypatch, capsys):
    snr = 50
    sigma = AMPLITUDE / math.sqrt(2) * 10 ** (-snr / 20)
    noise = np.random.default_rng(7).normal(0, sigma, 64)
    write(tmp_path / "fft_clean.txt", tone())
    write(tmp_path / "fft_noisy.txt", tone() + noise)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert fft.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["thd_dbc"]) < -150

    # 64 samples leave about 61 degrees of freedom in the noise power, so its estimate scatters by about 0.8 dB
    assert float(printed["sndr_noisy_db"]) == pytest.approx(snr, abs=2.0)


def test_script_prints_figures(tmp_path):
    write(tmp_path / "fft_clean.txt", tone([(2, -40)]))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == ["thd_dbc", "sfdr_db"]


# failures

@pytest.mark.parametrize("length", [63, 65])
def test_wrong_length(tmp_path, length):
    write(tmp_path / "fft_clean.txt", tone(length=length))
    assert_fails(run(tmp_path), f"{length} samples")


def test_repeated_index(tmp_path):
    lines = rows(tone())
    lines[10] = lines[9]
    write(tmp_path / "fft_clean.txt", lines=lines)
    assert_fails(run(tmp_path), "sample 9 appears twice")


def test_garbled_line(tmp_path):
    lines = rows(tone())
    lines[20] = "20\t3.1e-06x\t\n"
    write(tmp_path / "fft_clean.txt", lines=lines)
    assert_fails(run(tmp_path), "not an index and a value")


def test_garbled_noisy_record(tmp_path):
    write(tmp_path / "fft_clean.txt", tone())
    lines = rows(tone())
    lines[40] = "ngspice stopped\n"
    write(tmp_path / "fft_noisy.txt", lines=lines)
    assert_fails(run(tmp_path), "fft_noisy.txt")


def test_missing_file(tmp_path):
    assert_fails(run(tmp_path), "cannot read")


def test_missing_signoff_dir():
    assert_fails(run(None), "SIGNOFF_DIR is not set")


def test_no_header(tmp_path):
    (tmp_path / "fft_clean.txt").write_text("".join(rows(tone())))
    assert_fails(run(tmp_path), "no ngspice print header")


def test_nan_sample(tmp_path):
    lines = rows(tone())
    lines[30] = "30\tnan\t\n"
    write(tmp_path / "fft_clean.txt", lines=lines)
    assert_fails(run(tmp_path), "sample 30 is nan")


def test_zero_record(tmp_path):
    write(tmp_path / "fft_clean.txt", np.zeros(64))
    assert_fails(run(tmp_path), "fundamental (bin 3) is zero")


def test_no_fundamental():
    with pytest.raises(fft.RecordError, match="is zero"):
        fft.figures(np.full(64, AMPLITUDE))

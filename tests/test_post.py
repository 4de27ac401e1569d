import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))

from make_cases import wrdata, write_cases  # noqa: E402


def post(*args, cwd=ROOT, signoff_dir=None, ecg=None):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    env.pop("SIGNOFF_DIR", None)
    env.pop("SIGNOFF_ECG", None)
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    if ecg is not None:
        env["SIGNOFF_ECG"] = ecg
    return subprocess.run([sys.executable, "-m", "gertune.post", *map(str, args)],
                          cwd=cwd, env=env, capture_output=True, text=True)


def figure(result, name):
    assert result.returncode == 0, result.stderr
    match = re.fullmatch(rf"{name} = (\S+)\n", result.stdout)
    assert match, result.stdout
    return float(match.group(1))


def failure(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.count("\n") == 1 and result.stderr.startswith("gertune.post: ")
    assert message in result.stderr


def distorted_sine(path, f0=10e3):
    scale = 10e3 / f0
    time = scale * np.cumsum(np.random.default_rng(2).uniform(0.04e-6, 0.36e-6, 3600))
    time = np.concatenate(([0], time[time < 700e-6 * scale], [700e-6 * scale]))
    phase = 2 * np.pi * f0 * time
    value = 0.2 * (np.sin(phase) + 10 ** -2.5 * np.sin(2 * phase) + 10 ** -2.3 * np.sin(3 * phase))
    wrdata(path, ["time", "vout"], [time, value])
    return 10 * np.log10(10 ** -5 + 10 ** -4.6)


# figures

def test_thd_in_signoff_dir(tmp_path):
    expected = distorted_sine(tmp_path / "thd.txt")
    result = post("thd", "thd.txt", "--f0", 10e3, "--start", 200e-6, "--periods", 5, signoff_dir=tmp_path)
    assert figure(result, "thd_dbc") == pytest.approx(expected, abs=0.1)


def test_thd_in_current_folder(tmp_path):
    expected = distorted_sine(tmp_path / "thd.txt")
    result = post("thd", "thd.txt", "--f0", 10e3, "--start", 200e-6, cwd=tmp_path)
    assert figure(result, "thd_dbc") == pytest.approx(expected, abs=0.1)


def test_thd_without_names(tmp_path):
    expected = distorted_sine(tmp_path / "thd.txt")
    lines = (tmp_path / "thd.txt").read_text().splitlines(keepends=True)
    (tmp_path / "bare.txt").write_text("".join(lines[1:]))
    result = post("thd", "bare.txt", "--f0", 10e3, "--start", 200e-6, signoff_dir=tmp_path)
    assert figure(result, "thd_dbc") == pytest.approx(expected, abs=0.1)


THD_ECG = ["--f0", 10e3, "--start", 200e-6, "--periods", 5, "--ecg-f0", 1e3, "--ecg-start", 2e-3]


@pytest.mark.parametrize("level", ["1", "1.0"])
def test_thd_ecg_range(tmp_path, level):
    expected = distorted_sine(tmp_path / "thd.txt", f0=1e3)
    result = post("thd", "thd.txt", *THD_ECG, signoff_dir=tmp_path, ecg=level)
    assert figure(result, "thd_dbc") == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("level", ["", "0", "0.0"])
def test_thd_100k_range_with_ecg_options(tmp_path, level):
    expected = distorted_sine(tmp_path / "thd.txt")
    result = post("thd", "thd.txt", *THD_ECG, signoff_dir=tmp_path, ecg=level)
    assert figure(result, "thd_dbc") == pytest.approx(expected, abs=0.1)


def test_noise_ecg_range(tmp_path):
    freq = np.logspace(0, 6, 61)
    wrdata(tmp_path / "noise.txt", ["frequency", "inoise_spectrum"], [freq, np.full_like(freq, 100e-9)])
    result = post("noise", "noise.txt", "--f1", 1, "--f2", 100e3, "--ecg-f2", 10e3, signoff_dir=tmp_path, ecg="1")
    assert figure(result, "noise_uvrms") == pytest.approx(0.1 * np.sqrt(10e3 - 1), rel=1e-6)


def test_fc_magnitude(tmp_path):
    freq = np.logspace(2, 7, 251)
    wrdata(tmp_path / "ac.txt", ["frequency", "vm(out)"], [freq, 2 / np.sqrt(1 + (freq / 47e3) ** 2)])
    assert figure(post("fc", "ac.txt", signoff_dir=tmp_path), "fc_khz") == pytest.approx(47, rel=1e-3)


def test_noise_white(tmp_path):
    freq = np.logspace(0, 6, 61)
    wrdata(tmp_path / "noise.txt", ["frequency", "inoise_spectrum"], [freq, np.full_like(freq, 100e-9)])
    result = post("noise", "noise.txt", "--f1", 1, "--f2", 100e3, signoff_dir=tmp_path)
    assert figure(result, "noise_uvrms") == pytest.approx(0.1 * np.sqrt(100e3 - 1), rel=1e-6)


def test_committed_fc():
    assert figure(post("fc", CASES / "lpf_ac.txt"), "fc_khz") == pytest.approx(100, rel=1e-3)


def test_committed_noise():
    result = post("noise", "tests/cases/noise_in.txt", "--f1", 1, "--f2", 100e3)
    assert figure(result, "noise_uvrms") == pytest.approx(np.hypot(70, 50), rel=5e-3)


def test_committed_cases_are_current(tmp_path):
    write_cases(tmp_path)
    for name in ["lpf_ac.txt", "noise_in.txt"]:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


# errors

GOOD = " time            vout           \n 0.00000000e+00  1.00000000e+00 \n 1.00000000e-06  2.00000000e+00 \n"


@pytest.mark.parametrize("text, message", [
    (None, "No such file"),
    ("", "empty"),
    ("\n \n", "empty"),
    (" time            vout           \n", "no data"),
    (GOOD + " 2.00000000e-06  abc \n", "line 4 is not numeric"),
    (GOOD + " 2.00000000e-06  3.0e+00 1.0 \n", "line 4 has 3 columns"),
    (GOOD + " 2.00000000e-06 \n", "line 4 has 1 columns"),
    (GOOD + " 2.00000000e-06 nan \n", "line 4 holds NaN"),
    (GOOD + " 2.00000000e-06 -nan \n", "line 4 holds NaN"),
    (" time vout vout\n 0 1 0\n 1e-6 1 0\n", "3 columns, expected 2"),
    (" time vout\n 0 1 0\n 1e-6 1 0\n", "2 names for 3 columns"),
])
def test_garbled_file(tmp_path, text, message):
    if text is not None:
        (tmp_path / "thd.txt").write_text(text)
    failure(post("thd", "thd.txt", "--f0", 10e3, "--start", 0, signoff_dir=tmp_path), message)


def test_window_past_end(tmp_path):
    distorted_sine(tmp_path / "thd.txt")
    result = post("thd", "thd.txt", "--f0", 10e3, "--start", 300e-6, signoff_dir=tmp_path)
    failure(result, "outside the data")


def test_fc_never_falls(tmp_path):
    wrdata(tmp_path / "ac.txt", ["frequency", "vout", "vout"], [[1, 10, 100], [1, 1, 0.9], [0, 0, 0]])
    failure(post("fc", "ac.txt", signoff_dir=tmp_path), "never falls")


def test_noise_band_outside(tmp_path):
    freq = np.logspace(1, 5, 41)
    wrdata(tmp_path / "noise.txt", ["frequency", "inoise_spectrum"], [freq, np.full_like(freq, 1e-8)])
    failure(post("noise", "noise.txt", "--f1", 1, "--f2", 100e3, signoff_dir=tmp_path), "outside the data")


@pytest.mark.parametrize("command, args, message", [
    ("thd", ["--f0", 10e3, "--start", 200e-6], "needs --ecg-f0"),
    ("thd", ["--f0", 10e3, "--start", 200e-6, "--ecg-f0", 1e3], "needs --ecg-start"),
    ("noise", ["--f1", 1, "--f2", 100e3], "needs --ecg-f2"),
])
def test_ecg_range_without_its_frequencies(tmp_path, command, args, message):
    distorted_sine(tmp_path / "data.txt")
    failure(post(command, "data.txt", *args, signoff_dir=tmp_path, ecg="1"), message)


@pytest.mark.parametrize("level", ["yes", "0.5", "2"])
def test_ecg_level_unknown(tmp_path, level):
    distorted_sine(tmp_path / "thd.txt")
    failure(post("thd", "thd.txt", *THD_ECG, signoff_dir=tmp_path, ecg=level), "not 0 or 1")

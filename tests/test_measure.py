import numpy as np
import pytest

from gertune.measure import fc_3db, integrated_noise, thd_dbc


def lowpass(freq, fc, q=None):
    x = freq / fc
    if q is None:
        return 1 / (1 + 1j * x)
    return 1 / (1 - x ** 2 + 1j * x / q)


def notch(freq, f0, q_zero, q_pole):
    x = freq / f0
    return (1 - x ** 2 + 1j * x / q_zero) / (1 - x ** 2 + 1j * x / q_pole)


FREQ = np.logspace(1, 7, 283)  # 47 a decade, so 100 kHz falls between points


# fc

def test_fc_first_order():
    assert fc_3db(FREQ, lowpass(FREQ, 100e3)) == pytest.approx(100e3, rel=1e-3)


def test_fc_butterworth():
    gain = lowpass(FREQ, 100e3, q=1 / np.sqrt(2))
    assert fc_3db(FREQ, gain) == pytest.approx(100e3, rel=1e-3)
    assert fc_3db(FREQ, np.abs(gain)) == fc_3db(FREQ, gain)


def test_fc_scales_with_reference():
    gain = 5 * lowpass(FREQ, 100e3, q=1 / np.sqrt(2))
    assert fc_3db(FREQ, -gain) == pytest.approx(100e3, rel=1e-3)


def test_fc_after_peak():
    # the 3 dB point of a peaked pair lies past the peak, measured from the low-frequency gain
    q = 2
    u = ((2 - 1 / q ** 2) + np.sqrt((2 - 1 / q ** 2) ** 2 + 4)) / 2
    assert fc_3db(FREQ, lowpass(FREQ, 100e3, q)) == pytest.approx(100e3 * np.sqrt(u), rel=1e-3)


def test_fc_first_of_two_falls():
    q_zero, q_pole = 2, 0.5
    c = np.sqrt(1 / q_pole ** 2 - 2 / q_zero ** 2)
    dip_edge = 1e3 * (np.sqrt(c ** 2 + 4) - c) / 2
    gain = notch(FREQ, 1e3, q_zero, q_pole) * lowpass(FREQ, 100e3)
    assert fc_3db(FREQ, gain) == pytest.approx(dip_edge, rel=1e-3)


def test_fc_shallow_dip_before_fall():
    gain = notch(FREQ, 1e3, 1, 0.8) * lowpass(FREQ, 100e3)
    assert np.abs(gain).min() < 0.9
    assert fc_3db(FREQ, gain) == pytest.approx(100e3, rel=1e-3)


@pytest.mark.parametrize("freq, gain, message", [
    ([1, 2, 3], [1, 0.1], "equal length"),
    ([1], [1], "at least 2"),
    ([1, 2, 2, 3], [1, 1, 0.1, 0.1], "increasing"),
    ([1, 3, 2], [1, 0.1, 0.1], "increasing"),
    ([1, np.nan, 3], [1, 0.5, 0.1], "NaN"),
    ([1, 2, 3], [1, np.nan, 0.1], "NaN"),
    ([1, 2, 3], [1, 0.9, 0.8], "never falls"),
    ([1, 2, 3], [0, 0, 0], "zero"),
    ([0, 2, 3], [1, 0.5, 0.1], "positive"),
])
def test_fc_errors(freq, gain, message):
    with pytest.raises(ValueError, match=message):
        fc_3db(np.array(freq, dtype=float), np.array(gain, dtype=float))


# thd

F0 = 10e3


def uneven_time(stop, per_period=500, seed=1):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, int(stop * F0 * per_period * 1.1))
    time = np.concatenate(([0], np.cumsum(steps) / (F0 * per_period)))
    return time[time <= stop]


def tone(time, level_dbc, harmonic, phase=0.3):
    return 10 ** (level_dbc / 20) * np.sin(2 * np.pi * harmonic * F0 * time + phase * harmonic)


def test_thd_second_and_third():
    time = uneven_time(1e-3)
    value = 0.8 + 0.2 * (np.sin(2 * np.pi * F0 * time) + tone(time, -50, 2) + tone(time, -46, 3))
    expected = 10 * np.log10(10 ** -5 + 10 ** -4.6)
    assert thd_dbc(time, value, F0, 200e-6) == pytest.approx(expected, abs=0.1)


def test_thd_pure_sine_floor():
    time = uneven_time(1e-3)
    assert thd_dbc(time, np.sin(2 * np.pi * F0 * time + 1), F0, 123.4e-6) < -90


def test_thd_uses_only_window():
    time = uneven_time(1e-3)
    value = np.sin(2 * np.pi * F0 * time) + tone(time, -60, 2)
    value += np.where(time < 200e-6, tone(time, -20, 3, phase=0), 0)
    value += np.where(time > 700e-6, tone(time, -20, 5, phase=0), 0)
    assert thd_dbc(time, value, F0, 200e-6, periods=5) == pytest.approx(-60, abs=0.1)
    assert thd_dbc(time, value, F0, 100e-6, periods=5) > -40
    assert thd_dbc(time, value, F0, 300e-6, periods=5) > -40


def test_thd_harmonic_count():
    time = uneven_time(1e-3)
    value = np.sin(2 * np.pi * F0 * time) + tone(time, -60, 9) + tone(time, -40, 10)
    assert thd_dbc(time, value, F0, 200e-6, harmonics=9) == pytest.approx(-60, abs=0.1)
    expected = 10 * np.log10(10 ** -6 + 10 ** -4)
    assert thd_dbc(time, value, F0, 200e-6, harmonics=10) == pytest.approx(expected, abs=0.1)


def test_thd_window_to_last_point():
    time = np.linspace(0, 700e-6, 3501)
    value = np.sin(2 * np.pi * F0 * time) + tone(time, -50, 2)
    assert thd_dbc(time, value, F0, 200e-6) == pytest.approx(-50, abs=0.1)


@pytest.mark.parametrize("case, message", [
    ("past end", "outside the data"),
    ("before start", "outside the data"),
    ("time repeats", "increasing"),
    ("nan", "NaN"),
    ("dc", "no fundamental"),
    ("zero", "no fundamental"),
    ("short value", "equal length"),
])
def test_thd_errors(case, message):
    time = uneven_time(1e-3)
    value = np.sin(2 * np.pi * F0 * time)
    start = 200e-6
    if case == "past end":
        start = 600e-6
    elif case == "before start":
        time = time + 300e-6
    elif case == "time repeats":
        time[100] = time[99]
    elif case == "nan":
        value[-1] = np.nan
    elif case == "dc":
        value = np.full_like(time, 1.2)
    elif case == "zero":
        value = np.zeros_like(time)
    elif case == "short value":
        value = value[:-1]
    with pytest.raises(ValueError, match=message):
        thd_dbc(time, value, F0, start)


# integrated noise

NOISE_FREQ = np.logspace(-1, 6, 351)  # 50 a decade, like the noise bench
WHITE = 221e-9
FLICKER = 2.2e-10  # density squared times f


def noise_density(freq):
    return np.sqrt(WHITE ** 2 + FLICKER / freq)


def noise_rms(f1, f2):
    return np.sqrt(WHITE ** 2 * (f2 - f1) + FLICKER * np.log(f2 / f1))


@pytest.mark.parametrize("f1, f2", [(1, 100e3), (3.3, 72e3), (0.1, 1e6), (20e3, 30e3)])
def test_noise_white_and_flicker(f1, f2):
    result = integrated_noise(NOISE_FREQ, noise_density(NOISE_FREQ), f1, f2)
    assert result == pytest.approx(noise_rms(f1, f2), rel=5e-3)


def test_noise_parts():
    white = integrated_noise(NOISE_FREQ, np.full_like(NOISE_FREQ, WHITE), 1, 100e3)
    assert white == pytest.approx(WHITE * np.sqrt(100e3 - 1), rel=1e-9)
    flicker = integrated_noise(NOISE_FREQ, np.sqrt(FLICKER / NOISE_FREQ), 1, 100e3)
    assert flicker == pytest.approx(np.sqrt(FLICKER * np.log(100e3)), rel=5e-3)


def test_noise_band_edges():
    # a density that steps up at 10 kHz tells the band's two edges apart
    freq = np.linspace(0, 20e3, 2001)
    density = np.where(freq < 10e3, 1e-9, 3e-9)
    low = integrated_noise(freq, density, 2e3, 6e3)
    high = integrated_noise(freq, density, 14e3, 18e3)
    assert low == pytest.approx(1e-9 * np.sqrt(4e3), rel=1e-9)
    assert high == pytest.approx(3e-9 * np.sqrt(4e3), rel=1e-9)


@pytest.mark.parametrize("f1, f2, change, message", [
    (0.01, 100e3, None, "outside the data"),
    (1, 2e6, None, "outside the data"),
    (100e3, 1, None, "must be above"),
    (1e3, 1e3, None, "must be above"),
    (1, 100e3, "negative", "negative"),
    (1, 100e3, "nan", "NaN"),
    (1, 100e3, "short", "equal length"),
    (1, 100e3, "reversed", "increasing"),
])
def test_noise_errors(f1, f2, change, message):
    freq = NOISE_FREQ.copy()
    density = noise_density(freq)
    if change == "negative":
        density[10] = -density[10]
    elif change == "nan":
        density[10] = np.nan
    elif change == "short":
        density = density[1:]
    elif change == "reversed":
        freq = freq[::-1]
    with pytest.raises(ValueError, match=message):
        integrated_noise(freq, density, f1, f2)

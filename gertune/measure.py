import numpy as np

# The resampling adds nothing measurable. The floor of thd comes from interpolating the
# simulator's own points, about -97 dBc at 200 points a period and -118 dBc at 500.
SAMPLES_PER_PERIOD = 1024


def _checked(x, y, x_name, y_name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.ndim != 1 or y.shape != x.shape:
        raise ValueError(f"{x_name} and {y_name} must be 1-d arrays of equal length")
    if len(x) < 2:
        raise ValueError(f"need at least 2 points, got {len(x)}")
    if not (np.isfinite(x).all() and np.isfinite(y).all()):
        raise ValueError(f"{x_name} or {y_name} holds NaN or infinity")
    if (np.diff(x) <= 0).any():
        raise ValueError(f"{x_name} is not strictly increasing")
    return x, y


def fc_3db(freq, gain):
    """First frequency where |gain| is 3 dB below its value at the lowest frequency."""
    freq, gain = _checked(freq, gain, "freq", "gain")
    if freq[0] <= 0:
        raise ValueError("frequencies must be positive")
    magnitude = np.abs(gain)
    if magnitude[0] == 0:
        raise ValueError("gain is zero at the lowest frequency")

    below = np.flatnonzero(magnitude <= magnitude[0] / np.sqrt(2))
    if len(below) == 0:
        raise ValueError(f"gain never falls 3 dB below its value at {freq[0]:g} Hz")
    i = below[0]

    # db against log10(f) between the bracketing points
    with np.errstate(divide="ignore"):
        db = 20 * np.log10(magnitude[i - 1:i + 1] / magnitude[0])
    log_freq = np.log10(freq[i - 1:i + 1])
    target = -10 * np.log10(2)
    fraction = (target - db[0]) / (db[1] - db[0])
    return 10 ** (log_freq[0] + fraction * (log_freq[1] - log_freq[0]))


def thd_dbc(time, value, f0, start, periods=5, harmonics=9):
    """THD in dBc of harmonics 2 to harmonics, over whole periods from start."""
    time, value = _checked(time, np.asarray(value, dtype=float), "time", "value")
    if f0 <= 0:
        raise ValueError("f0 must be positive")
    if periods < 1 or periods != int(periods):
        raise ValueError("periods must be a whole number of at least 1")
    if harmonics < 2 or harmonics >= SAMPLES_PER_PERIOD // 2:
        raise ValueError(f"harmonics must be 2 to {SAMPLES_PER_PERIOD // 2 - 1}")
    periods = int(periods)

    # allow for rounding in start + periods / f0 against the last time point
    stop = start + periods / f0
    if start < time[0] or stop - time[-1] > 1e-9 / f0:
        raise ValueError(f"window {start:g} s to {stop:g} s is outside the data "
                         f"({time[0]:g} s to {time[-1]:g} s)")

    count = periods * SAMPLES_PER_PERIOD
    grid = start + np.arange(count) / (SAMPLES_PER_PERIOD * f0)
    window = np.interp(grid, time, value)
    spectrum = 2 / count * np.abs(np.fft.rfft(window - window.mean()))
    amplitude = spectrum[periods * np.arange(1, harmonics + 1)]

    fundamental = amplitude[0]
    if fundamental <= 1e-9 * np.abs(window).max():
        raise ValueError(f"no fundamental at {f0:g} Hz")
    return 20 * np.log10(np.sqrt(np.sum(amplitude[1:] ** 2)) / fundamental)


def integrated_noise(freq, density, f1, f2):
    """Rms of a density in V/sqrt(Hz) over f1 to f2, by the trapezoid rule on density squared."""
    freq, density = _checked(freq, np.asarray(density, dtype=float), "freq", "density")
    if (density < 0).any():
        raise ValueError("density is negative")
    if not f2 > f1:
        raise ValueError(f"f2 ({f2:g} Hz) must be above f1 ({f1:g} Hz)")

    # wrdata keeps 9 digits, so a band edge on the last point may miss it by a rounding
    if f1 < freq[0] * (1 - 1e-8) or f2 > freq[-1] * (1 + 1e-8):
        raise ValueError(f"band {f1:g} Hz to {f2:g} Hz is outside the data "
                         f"({freq[0]:g} Hz to {freq[-1]:g} Hz)")

    inside = (freq > f1) & (freq < f2)
    f = np.concatenate(([f1], freq[inside], [f2]))
    power = np.interp(f, freq, density ** 2)
    return np.sqrt(np.sum(np.diff(f) * (power[1:] + power[:-1]) / 2))

import argparse
import json
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gertune.measure import integrated_noise

BOLTZMANN = 1.380649e-23
NOMINAL_CODE = 12
CODE_BITS = 5

# the ladder ratio of 1.850 was set for this lag of the comparator on the ramp
LADDER_LAG_S = 8.6e-9

TONE_VPP = 0.4


@dataclass(frozen=True)
class Range:
    """Target fc, integration periods a bit, test tone and noise band of one range."""
    name: str
    target_hz: float
    periods: int
    tone_hz: float
    noise_band_hz: tuple


RANGES = {
    "100k": Range("100k", 100e3, 2, 10e3, (1.0, 100e3)),
    "ecg": Range("ecg", 10e3, 20, 1e3, (1.0, 10e3)),
}

# the 100 kHz range's figures, for callers that hold no parameters
TARGET_HZ = RANGES["100k"].target_hz
TONE_HZ = RANGES["100k"].tone_hz
NOISE_BAND_HZ = RANGES["100k"].noise_band_hz

SCALARS = ["temperature_c", "clock_period_us", "integration_periods", "c1_ff", "c2_ff", "g1_ns",
           "g2_ns", "switch_ohm", "vth_v", "vx_v", "lag_ns", "offset_pct", "source_ohm"]
PER_CODE = ["ib_ua", "gm_us", "gm_delay_ns", "c3_per_v2", "noise_pa_rthz"]
LISTS = ["noise_hz", "replica_swing_v", "replica_ff"]
POSITIVE = ["clock_period_us", "integration_periods", "c1_ff", "c2_ff", "vth_v", "vx_v", "source_ohm"]


class ModelError(Exception):
    pass


# parameter file

def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} is not a finite number: {value!r}")
    return float(value)


def _numbers(name, value, length=None):
    if not isinstance(value, list) or not value:
        raise ModelError(f"{name} is not a list of numbers")
    numbers = [_number(f"{name}[{index}]", item) for index, item in enumerate(value)]
    if length is not None and len(numbers) != length:
        raise ModelError(f"{name} holds {len(numbers)} values, expected {length}")
    return np.array(numbers)


def read_parameters(path):
    """Parameters of one corner from a JSON or TOML file, checked key by key."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from error
    try:
        raw = tomllib.loads(text) if path.suffix == ".toml" else json.loads(text)
    except (json.JSONDecodeError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"{path}: not readable as {path.suffix.lstrip('.') or 'json'}: {error}") from error
    if not isinstance(raw, dict):
        raise ModelError(f"{path}: holds no table of parameters")
    try:
        return check_parameters(raw)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from error


def check_parameters(raw):
    missing = [key for key in ["corner", "range"] + SCALARS + PER_CODE + LISTS if key not in raw]
    if missing:
        raise ModelError(f"missing key {', '.join(missing)}")

    params = {"corner": str(raw["corner"])}
    if raw["range"] not in RANGES:
        raise ModelError(f"range must be one of {', '.join(RANGES)}, got {raw['range']!r}")
    params["range"] = raw["range"]
    for key in SCALARS:
        params[key] = _number(key, raw[key])
    for key in POSITIVE:
        if params[key] <= 0:
            raise ModelError(f"{key} must be positive, got {params[key]:g}")
    if params["integration_periods"] != RANGES[params["range"]].periods:
        raise ModelError(f"integration_periods is {params['integration_periods']:g}, but the {raw['range']} range "
                         f"integrates for {RANGES[params['range']].periods}")

    codes = 2 ** CODE_BITS
    for key in ["ib_ua", "gm_us", "gm_delay_ns", "c3_per_v2"]:
        params[key] = _numbers(key, raw[key], codes)
    if (params["gm_us"] <= 0).any() or (np.diff(params["gm_us"]) <= 0).any():
        raise ModelError("gm_us must be positive and rise with the code")

    params["noise_hz"] = _numbers("noise_hz", raw["noise_hz"])
    if (params["noise_hz"] <= 0).any() or (np.diff(params["noise_hz"]) <= 0).any():
        raise ModelError("noise_hz must be positive and rising")
    rows = raw["noise_pa_rthz"]
    if not isinstance(rows, list) or len(rows) != codes:
        raise ModelError(f"noise_pa_rthz must hold one list for each of the {codes} codes")
    params["noise_pa_rthz"] = np.array([_numbers(f"noise_pa_rthz[{code}]", row, len(params["noise_hz"]))
                                        for code, row in enumerate(rows)])
    if (params["noise_pa_rthz"] < 0).any():
        raise ModelError("noise_pa_rthz holds a negative density")

    swing = _numbers("replica_swing_v", raw["replica_swing_v"])
    capacitance = _numbers("replica_ff", raw["replica_ff"], len(swing))
    if len(swing) < 2 or swing[0] != 0 or (np.diff(swing) <= 0).any() or (capacitance <= 0).any():
        raise ModelError("replica_swing_v must rise from 0 with a positive replica_ff at each point")
    params["replica_swing_v"] = swing
    params["replica_ff"] = capacitance
    return params


# filter

@dataclass(frozen=True)
class Filter:
    """Two integrators: gm in S (ga1, gb1, ga2, gb2), differential C and output conductance of each."""
    ga1: float
    gb1: float
    ga2: float
    gb2: float
    c1: float
    c2: float
    g1: float = 0.0
    g2: float = 0.0
    delay: float = 0.0

    def scaled(self, gm=1.0, capacitance=1.0):
        return Filter(self.ga1 * gm, self.gb1 * gm, self.ga2 * gm, self.gb2 * gm,
                      self.c1 * capacitance, self.c2 * capacitance, self.g1 * gm, self.g2 * gm, self.delay)


def integrator_rate(gm, capacitance):
    """Unity-gain angular frequency of one cell on a differential capacitance, as it drives half its current into each side."""
    return gm / (2 * capacitance)


def biquad(filt):
    """w0, Q and DC gain of the two-integrator loop, without the cells' excess phase."""
    a1, b1 = integrator_rate(filt.ga1, filt.c1), integrator_rate(filt.gb1, filt.c1)
    a2, b2 = integrator_rate(filt.ga2, filt.c2), integrator_rate(filt.gb2, filt.c2)
    loss1, loss2 = filt.g1 / filt.c1, filt.g2 / filt.c2
    w0 = math.sqrt(a2 * b1 + loss1 * (loss2 + b2))
    bandwidth = loss1 + loss2 + b2
    return w0, w0 / bandwidth, a1 * a2 / w0 ** 2


def fc_of_biquad(w0, q):
    """-3 dB frequency in Hz of a second-order low-pass."""
    shape = 1 - 1 / (2 * q * q)
    return w0 / (2 * math.pi) * math.sqrt(shape + math.sqrt(shape * shape + 1))


def transfer(filt, freq):
    """(outp - outn)/(inp - inn), with each cell's gm delayed by its excess phase."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    lag = np.exp(-s * filt.delay)
    ga1, gb1, ga2, gb2 = (gm * lag for gm in (filt.ga1, filt.gb1, filt.ga2, filt.gb2))
    denominator = (2 * filt.c1 * s + 2 * filt.g1) * (2 * filt.c2 * s + 2 * filt.g2 + gb2) + ga2 * gb1
    return ga1 * ga2 / denominator


def fc_3db(filt):
    """First frequency where |H| falls 3 dB below its DC value, solved on the transfer."""
    w0, _, dc_gain = biquad(filt)
    edge = abs(dc_gain) / math.sqrt(2)
    grid = w0 / (2 * math.pi) * np.logspace(-2, 2, 401)
    below = np.flatnonzero(np.abs(transfer(filt, grid)) <= edge)
    if len(below) == 0 or below[0] == 0:
        raise ModelError("the transfer does not cross -3 dB near w0")
    low, high = math.log(grid[below[0] - 1]), math.log(grid[below[0]])
    for _ in range(60):
        middle = (low + high) / 2
        if abs(transfer(filt, math.exp(middle))) > edge:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


def hd3_dbc(filt, c3, vpp=TONE_VPP, freq=TONE_HZ):
    """Third harmonic at the output against the fundamental, each cell i = gm (v + c3 v^3)."""
    if c3 == 0:
        return -math.inf
    amplitude = vpp / 2

    # fundamental at both integrator outputs
    out = amplitude * transfer(filt, freq)
    s = 2j * math.pi * freq
    lag = np.exp(-s * filt.delay)
    first = (filt.ga1 * lag * amplitude - filt.gb1 * lag * out) / (2 * filt.c1 * s + 2 * filt.g1)

    # third-harmonic currents of the cells into each output, then the loop at 3f
    into_first = c3 / 4 * (filt.ga1 * amplitude ** 3 - filt.gb1 * out ** 3)
    into_second = c3 / 4 * (filt.ga2 * first ** 3 - filt.gb2 * out ** 3)
    s3 = 3 * s
    lag3 = np.exp(-s3 * filt.delay)
    loop = np.array([[2 * filt.c1 * s3 + 2 * filt.g1, filt.gb1 * lag3],
                     [-filt.ga2 * lag3, 2 * filt.c2 * s3 + 2 * filt.g2 + filt.gb2 * lag3]])
    third = np.linalg.solve(loop, np.array([into_first, into_second]))[1]
    return 20 * math.log10(abs(third) / abs(out))


def noise_uvrms(filt, freq, cell_density, source_ohm, temperature_c, band=NOISE_BAND_HZ):
    """Input-referred rms noise over the band.

    cell_density is each cell's differential output current noise in A/rtHz at freq. The two
    source resistors add their thermal noise. The CMFB amplifiers, the bias and the DAC add
    no differential noise to first order and are left out.
    """
    grid = np.logspace(math.log10(band[0]), math.log10(band[1]), 801)
    current = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(cell_density, 1e-30))))
    s = 2j * math.pi * grid
    first_load = 2 * filt.c1 * s + 2 * filt.g1

    # each cell's own input noise, taken to the filter's input
    gains = [1.0, filt.gb1 / filt.ga1, first_load / filt.ga1, first_load * filt.gb2 / (filt.ga1 * filt.ga2)]
    cells = [filt.ga1, filt.gb1, filt.ga2, filt.gb2]
    power = sum(np.abs(gain) ** 2 * (current / gm) ** 2 for gain, gm in zip(gains, cells))
    power = power + 2 * 4 * BOLTZMANN * (temperature_c + 273.15) * source_ohm
    return 1e6 * integrated_noise(grid, np.sqrt(power), *band)


# calibration

@dataclass(frozen=True)
class Replica:
    """Both replica cells on vx, charging the replica's output capacitance C(swing)."""
    ga: float
    gb: float
    c3: float
    vx: float
    swing: np.ndarray
    capacitance: np.ndarray
    switch_ohm: float = 0.0

    def current(self):
        return (self.ga + self.gb) / 2 * (1 + self.c3 * self.vx ** 2) * self.vx

    def charge(self, volts):
        """Charge from zero swing to volts, trapezoids on the measured C(swing)."""
        if not 0 <= volts <= self.swing[-1]:
            raise ModelError(f"swing of {volts:.4g} V is outside the replica's measured 0 to {self.swing[-1]:g} V")
        inside = self.swing < volts
        points = np.concatenate((self.swing[inside], [volts]))
        values = np.interp(points, self.swing, self.capacitance)
        return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))

    def start(self):
        """Swing left by the reset switch, which carries the cells' current while it is closed."""
        return self.current() * self.switch_ohm

    def time_to(self, volts):
        return (self.charge(volts) - self.charge(self.start())) / self.current()


@dataclass(frozen=True)
class Comparator:
    """Decides at the strobe on the ramp as it stood lag earlier, against vth with an offset."""
    vth: float
    lag: float
    offset: float = 0.0

    def threshold(self):
        return self.vth * (1 + self.offset)

    def ramp_above(self, replica, period):
        return replica.time_to(self.threshold()) < period - self.lag


def sar_search(ramp_above, bits=CODE_BITS):
    """The search of sar_cal: start at the middle, clear the trial bit on a ramp above vth, then try the next."""
    code = 1 << (bits - 1)
    for position in reversed(range(bits)):
        if ramp_above(code):
            code &= ~(1 << position)
        if position:
            code |= 1 << (position - 1)
    return code


@dataclass(frozen=True)
class Mismatch:
    """Relative draws of one sample: the four filter cells, the replica's ramp rate, the comparator and the ladder."""
    filter_gm: tuple = (1.0, 1.0, 1.0, 1.0)
    replica_rate: float = 1.0
    offset_pct: float = 0.0
    ladder: float = 1.0


NOMINAL = Mismatch()


class Model:
    def __init__(self, params, mismatch=NOMINAL):
        self.params = params
        self.mismatch = mismatch
        self.band = RANGES[params["range"]]
        self.period = params["clock_period_us"] * 1e-6 * params["integration_periods"]
        self.comparator = Comparator(params["vth_v"] * mismatch.ladder, params["lag_ns"] * 1e-9,
                                     (params["offset_pct"] + mismatch.offset_pct) / 100)

    def filter_at(self, code):
        p = self.params
        gm = p["gm_us"][code] * 1e-6
        ga1, gb1, ga2, gb2 = (gm * factor for factor in self.mismatch.filter_gm)
        return Filter(ga1, gb1, ga2, gb2, p["c1_ff"] * 1e-15, p["c2_ff"] * 1e-15,
                      p["g1_ns"] * 1e-9, p["g2_ns"] * 1e-9, p["gm_delay_ns"][code] * 1e-9)

    def replica_at(self, code, gm=None):
        p = self.params
        gm = p["gm_us"][code] * 1e-6 if gm is None else gm
        gm *= self.mismatch.replica_rate
        return Replica(gm, gm, p["c3_per_v2"][code], p["vx_v"], p["replica_swing_v"],
                       p["replica_ff"] * 1e-15, p["switch_ohm"])

    def ramp_above(self, code):
        return self.comparator.ramp_above(self.replica_at(code), self.period)

    def code(self):
        return sar_search(self.ramp_above)

    def fc(self, code):
        return fc_3db(self.filter_at(code))

    def trip_gm(self, code):
        """Nominal replica cell gm at which the ramp meets the threshold exactly, with the landed code's c3."""
        low, high = 0.1 * self.params["gm_us"][0] * 1e-6, 10 * self.params["gm_us"][-1] * 1e-6
        for _ in range(80):
            middle = math.sqrt(low * high)
            if self.comparator.ramp_above(self.replica_at(code, middle), self.period):
                high = middle
            else:
                low = middle
        return math.sqrt(low * high)

    def residual_terms(self, code):
        """Relative terms of the trimmed fc against the target. Their product is fc/target."""
        p = self.params
        filt = self.filter_at(code)
        trip = self.trip_gm(code)
        replica = self.replica_at(code, trip)
        threshold = self.comparator.threshold()
        start = replica.start()
        ramp_capacitance = (replica.charge(threshold) - replica.charge(start)) / (threshold - start)
        capacitance = p["replica_ff"][0] * 1e-15
        target = self.band.target_hz
        ideal_ratio = math.sqrt(2) * 2 * math.pi * target * (self.period - LADDER_LAG_S)
        w0, q, _ = biquad(filt)
        plain = math.sqrt(filt.ga2 * filt.gb1) / (4 * math.pi * math.sqrt(filt.c1 * filt.c2))
        replica_gm = p["gm_us"][code] * 1e-6
        terms = {
            "ladder": self.comparator.vth / p["vx_v"] / ideal_ratio,
            "lag": (self.period - LADDER_LAG_S) / (self.period - self.comparator.lag),
            "offset": 1 + self.comparator.offset,
            "ramp_capacitance": ramp_capacitance / capacitance,
            "reset": 1 - start / threshold,
            "replica_gm": 1 / (1 + replica.c3 * replica.vx ** 2),
            "replica_mismatch": 1 / self.mismatch.replica_rate,
            "cap_ratio": capacitance / math.sqrt(2 * filt.c1 * filt.c2),
            "gm_ratio": math.sqrt(filt.ga2 * filt.gb1) / replica_gm,
            "q": fc_of_biquad(w0, q) / plain,
            "phase": fc_3db(filt) / fc_of_biquad(w0, q),
            "sar": replica_gm / trip,
        }
        product = math.prod(terms.values())
        if abs(product * target / fc_3db(filt) - 1) > 1e-6:
            raise ModelError(f"the residual terms give {product * target:.6g} Hz against {fc_3db(filt):.6g} Hz")
        return terms

    def noise(self, code):
        p = self.params
        return noise_uvrms(self.filter_at(code), p["noise_hz"], p["noise_pa_rthz"][code] * 1e-12,
                           p["source_ohm"], p["temperature_c"], self.band.noise_band_hz)

    def hd3(self, code):
        return hd3_dbc(self.filter_at(code), self.params["c3_per_v2"][code], freq=self.band.tone_hz)

    def step_pct(self, code):
        if code + 1 >= 2 ** CODE_BITS:
            return math.nan
        return 100 * (self.fc(code + 1) / self.fc(code) - 1)

    def figures(self, code=None):
        """Figures of the trimmed filter, or of the filter held at code."""
        landed = self.code() if code is None else code
        filt = self.filter_at(landed)
        w0, q, dc_gain = biquad(filt)
        figures = {
            "model_code": landed,
            "model_fc_khz": self.fc(landed) / 1e3,
            "model_fc_untrimmed_khz": self.fc(NOMINAL_CODE) / 1e3,
            "model_f0_khz": w0 / (2 * math.pi) / 1e3,
            "model_q": q,
            "model_step_pct": self.step_pct(landed),
            "gain_error_pct": 100 * (dc_gain - 1),
            "hd3_dbc": self.hd3(landed),
            "noise_uvrms": self.noise(landed),
        }
        terms = self.residual_terms(landed)
        for name, value in terms.items():
            figures[f"residual_{name}_pct"] = 100 * (value - 1)
        figures["residual_total_pct"] = 100 * (math.prod(terms.values()) - 1)
        return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gertune.model",
                                     description="Trimmed fc, gain error, HD3, noise and residual fc error of gertune.")
    parser.add_argument("parameters", help="parameter file, JSON or TOML")
    parser.add_argument("--code", type=int, help="hold this code in place of the SAR's")
    args = parser.parse_args(argv)
    try:
        params = read_parameters(args.parameters)
        if args.code is not None and not 0 <= args.code < 2 ** CODE_BITS:
            raise ModelError(f"code {args.code} is out of range")
        figures = Model(params).figures(args.code)
    except ModelError as error:
        sys.exit(f"gertune.model: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

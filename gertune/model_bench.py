"""Block runs for the model's parameters, the model, and the transistor calibration at the same corner."""

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from gertune import blocks
from gertune.blocks import BlockError
from gertune.cosim_ac import (BenchError, ac_runs, calibrate, netlist_lines, print_figure, run_ngspice,
                              write_spiceinit)
from gertune.model import CODE_BITS, RANGES, Model, ModelError, read_parameters
from gertune.post import ecg_range, read_wrdata

DECKS = Path("benches/model")
CAL_DECK = Path("benches/cal.sp")
CAL_RUNS = ["fc_trim_khz=cal_code", "fc_untrimmed_khz=12"]
PARAMETERS = "model_parameters.json"

# the replica deck holds each copy's outputs through two 2 kOhm resistors in series
HOLD_OHM = 4e3
SWINGS_V = [0.0, 0.175, 0.35, 0.525, 0.7]

# frequencies of the decks' .ac runs in the 100 kHz range; the filter and
# replica decks run at a tenth of them in the ecg range
PHASE_HZ = 100e3
FILTER_HZ = [1e3, 10e3, 100e3]
REPLICA_HZ = 10e3

# the code of the SAR's first trial, at which the in-place capacitances are taken
TRIAL_CODE = 1 << (CODE_BITS - 1)

FALLBACK = "Transient op started"


def block_run(name, values, root, folder, vectors=False):
    """One deck of benches/model with the given parameters, also as vectors of its control block if asked; its printed figures."""
    lines = netlist_lines(root / DECKS / f"{name}.sp", root, folder)
    given = [f".param {key}={value:.10g}" for key, value in values.items()]
    if vectors:
        given += [f".csparam {key}={{{key}}}" for key in values]
    lines = lines[:3] + given + lines[3:]
    figures = run_ngspice(folder, f"model_{name}", lines)

    # a failed operating point silently becomes a transient one
    if FALLBACK in (folder / f"model_{name}.log").read_text():
        raise BenchError(f"the operating point of model_{name}.sp was not found directly, see model_{name}.log")
    return figures


def at_frequencies(freq, expected, name):
    if len(freq) != len(expected) or not np.allclose(freq, expected, rtol=1e-6):
        raise BenchError(f"{name} holds frequencies {list(freq)}, expected {expected}")


def wanted(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"model_{deck}.sp printed no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def selected_range():
    """The range that signoff's parameter ecg selects, 100k without it."""
    try:
        return RANGES["ecg" if ecg_range(os.environ.get("SIGNOFF_ECG", "")) else "100k"]
    except ValueError as error:
        raise BenchError(str(error)) from error


def block_parameters(root, folder, show, band):
    """Runs every block deck in the given range and returns the model's parameters."""
    scale = band.target_hz / RANGES["100k"].target_hz
    selected = {"ecg": float(band.name == "ecg")}
    bias = wanted(block_run("bias", {}, root, folder), ["vbp_drop_v", "vbn_v"], "bias")

    block_run("dac", bias, root, folder)
    columns = read_wrdata(folder / "dac.txt", (7,))
    copies = blocks.code_points(columns[0], columns[1:])
    currents = {f"current_{code}": copies[0][code] for code in range(2 ** CODE_BITS)}
    trial = {"current_16": currents[f"current_{TRIAL_CODE}"]}

    ladder = wanted(block_run("ladder", {**selected, **bias, **trial}, root, folder),
                    ["ladder_ratio", "vth_v", "vx_v", "vcm_v", "reset_swing_mv", "source_ohm"], "ladder")

    block_run("gm", {**currents, "vcm_v": ladder["vcm_v"]}, root, folder, vectors=True)
    gm, c3, delay, noise = [], [], [], []
    noise_hz = None
    for code in range(2 ** CODE_BITS):
        volts, current = read_wrdata(folder / f"gm_curve_{code}.txt", (2,))
        slope, cubic = blocks.odd_fit(volts, current)
        freq, real, imag = read_wrdata(folder / f"gm_phase_{code}.txt", (3,))
        at_frequencies(freq, [PHASE_HZ], f"gm_phase_{code}.txt")
        freq_noise, density = read_wrdata(folder / f"gm_noise_{code}.txt", (2,))
        if noise_hz is not None and not np.array_equal(freq_noise, noise_hz):
            raise BenchError(f"gm_noise_{code}.txt has other frequencies than code 0")
        noise_hz = freq_noise
        gm.append(slope)
        c3.append(cubic)
        delay.append(blocks.excess_delay(freq[0], complex(real[0], imag[0])))
        noise.append(density)

    scaled = {**selected, "fscale": scale}
    freq, *z = read_wrdata(block_run_file("filter", {**scaled, **bias, **trial}, root, folder), (9,))
    at_frequencies(freq, [value * scale for value in FILTER_HZ], "filter_z.txt")
    columns = [z[2 * k] + 1j * z[2 * k + 1] for k in range(4)]
    c1, c2, g1, g2 = blocks.integrator_loads(freq, columns)

    # the replica's own current across the hold resistors, taken off each held swing
    replica_current = gm[TRIAL_CODE] * (1 + c3[TRIAL_CODE] * ladder["vx_v"] ** 2) * ladder["vx_v"]
    held = {"hold_shift_v": replica_current * HOLD_OHM}
    held |= {f"swing_{k}": swing for k, swing in enumerate(SWINGS_V)}
    freq, *z = read_wrdata(block_run_file("replica", {**scaled, **bias, **trial, **held}, root, folder),
                           (1 + 2 * len(SWINGS_V),))
    at_frequencies(freq, [REPLICA_HZ * scale], "replica_z.txt")
    replica = [blocks.capacitance(freq[0], z[2 * k][0] + 1j * z[2 * k + 1][0]) for k in range(len(SWINGS_V))]

    # the lag is the preamplifier's on the 100 kHz range's ramp in both ranges,
    # because the bank would slow the deck's two-period ramp tenfold
    comparator = wanted(block_run("comparator", {"ecg": 0.0, **trial}, root, folder),
                        ["lag_ns", "trip_error_pct"], "comparator")

    for name, value in {**bias, **ladder, **comparator}.items():
        show(name, value)
    show("c1_ff", c1 * 1e15)
    show("c2_ff", c2 * 1e15)
    show("replica_ff", replica[0] * 1e15)
    show("replica_ramp_end_ff", replica[-1] * 1e15)
    show("gm_code12_us", gm[12] * 1e6)
    show("c3_code12_per_v2", c3[12])

    return {
        "corner": os.environ["SIGNOFF_CORNER"],
        "range": band.name,
        "temperature_c": float(os.environ["SIGNOFF_TEMP"]),
        "clock_period_us": 1.0,
        "integration_periods": band.periods,
        "ib_ua": [value * 1e6 for value in copies[0]],
        "gm_us": [value * 1e6 for value in gm],
        "gm_delay_ns": [value * 1e9 for value in delay],
        "c3_per_v2": c3,
        "noise_hz": list(noise_hz),
        "noise_pa_rthz": [list(row * 1e12) for row in noise],
        "c1_ff": c1 * 1e15,
        "c2_ff": c2 * 1e15,
        "g1_ns": g1 * 1e9,
        "g2_ns": g2 * 1e9,
        "replica_swing_v": SWINGS_V,
        "replica_ff": [value * 1e15 for value in replica],
        "switch_ohm": ladder["reset_swing_mv"] * 1e-3 / replica_current,
        "vth_v": ladder["vth_v"],
        "vx_v": ladder["vx_v"],
        "lag_ns": comparator["lag_ns"],
        "offset_pct": 0.0,
        "source_ohm": ladder["source_ohm"],
    }


def block_run_file(name, values, root, folder):
    block_run(name, values, root, folder, vectors=True)
    return folder / f"{name}_z.txt"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gertune.model_bench", description=__doc__)
    parser.add_argument("--no-transistors", action="store_true",
                        help="block runs and the model only, without the transistor calibration")
    parser.add_argument("--ac-codes", default="",
                        help="codes, with commas between them, for transistor .ac runs without the SAR")
    args = parser.parse_args(argv)

    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    def show(name, value, digits=6):
        print_figure(name, value, digits)

    try:
        dvdd = float(os.environ["SIGNOFF_DVDD"])
        for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP"):
            if variable not in os.environ:
                raise BenchError(f"{variable} is not set")
        codes = [int(text) for text in args.ac_codes.split(",") if text.strip()]
        write_spiceinit(folder)

        path = folder / PARAMETERS
        band = selected_range()
        path.write_text(json.dumps(block_parameters(root, folder, show, band), indent=1) + "\n")
        figures = Model(read_parameters(path)).figures()
        for name, value in figures.items():
            show(name, value)

        if codes:
            lines = netlist_lines(root / CAL_DECK, root, folder)
            runs = [(f"transistor_fc_code{code}_khz", code) for code in codes]
            for name, value in ac_runs(lines, runs, folder, dvdd).items():
                show(name, value)

        if not args.no_transistors:
            transistor = calibrate(root / CAL_DECK, CAL_RUNS, root, folder, dvdd, show=print_figure)
            model_fc, fc = figures["model_fc_khz"], transistor["fc_trim_khz"]
            show("fc_error_pct", 100 * abs(model_fc - fc) / fc)
    except (BenchError, BlockError, ModelError, KeyError, OSError, ValueError) as error:
        sys.exit(f"gertune.model_bench: {error}")


if __name__ == "__main__":
    main()

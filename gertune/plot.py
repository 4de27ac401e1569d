import argparse
import csv
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from gertune.measure import SAMPLES_PER_PERIOD, fc_3db, integrated_noise  # noqa: E402
from gertune.post import read_wrdata  # noqa: E402

CORNERS = ("typical", "slow", "fast")
FC_WINDOW = (95e3, 105e3)


def response(path):
    freq, real, imag = read_wrdata(path, (3,))
    gain = real + 1j * imag
    return freq, 20 * np.log10(np.abs(gain)), fc_3db(freq, gain)


def read_table(path, columns):
    """Rows of a small csv record as floats; lines starting with # are comments."""
    with open(path) as file:
        lines = [line for line in file if line.strip() and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise ValueError("no rows")
    missing = [name for name in columns if name not in rows[0]]
    if missing:
        raise ValueError(f"missing column {', '.join(missing)}")
    table = {}
    for name in columns:
        texts = [(row[name] or "").strip() for row in rows]
        table[name] = np.array([float(text) if text else np.nan for text in texts])
    return table


def new_axes():
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.grid(True, which="both", linewidth=0.3)
    return figure, axes


def save(figure, axes, title, output):
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def plot_pair(args):
    curves = [("trimmed", *response(args.trimmed)), ("nominal code", *response(args.nominal))]
    figure, axes = new_axes()
    for label, freq, gain_db, fc in curves:
        axes.semilogx(freq, gain_db, label=f"{label}, fc = {fc / 1e3:.2f} kHz")
        print(f"{label}: fc = {fc / 1e3:.3f} kHz")
    band(axes)
    axes.legend(fontsize=8, loc="lower left")
    save(figure, axes, args.title, args.output)


def band(axes, scale=1.0):
    axes.axvspan(*(edge * scale for edge in FC_WINDOW), color="0.9", zorder=0)
    axes.axhline(-3.0103, color="0.5", linewidth=0.8, linestyle=":")
    axes.set_xlim(1e3 * scale, 1e6 * scale)
    axes.set_ylim(-50, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")


def plot_corners(args):
    # the ecg range's runs stand in folders named after the row's at
    suffix, scale = ("_ecg_1", 0.1) if args.ecg else ("", 1.0)
    figure, axes = new_axes()
    for corner in CORNERS:
        freq, gain_db, fc = response(Path(args.runs) / "cal" / f"{corner}{suffix}" / "fc_trim_khz.txt")
        axes.semilogx(freq, gain_db, label=f"{corner}, fc = {fc / 1e3:.2f} kHz")
        print(f"{corner}: fc = {fc / 1e3:.3f} kHz")
    band(axes, scale)
    axes.legend(fontsize=8, loc="lower left")
    save(figure, axes, args.title, args.output)


def plot_thd(args):
    time, value = read_wrdata(args.file, (2,))
    stop = args.start + args.periods / args.f0
    if args.start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise ValueError(f"window {args.start:g} s to {stop:g} s is outside the data")

    # same window and resampling as the thd figure
    count = args.periods * SAMPLES_PER_PERIOD
    grid = args.start + np.arange(count) / (SAMPLES_PER_PERIOD * args.f0)
    window = np.interp(grid, time, value)
    amplitude = 2 / count * np.abs(np.fft.rfft(window - window.mean()))
    freq = np.arange(len(amplitude)) * args.f0 / args.periods
    fundamental = amplitude[args.periods]
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(amplitude / fundamental)

    figure, axes = new_axes()
    shown = freq <= 10.5 * args.f0
    axes.plot(freq[shown] / 1e3, level[shown], linewidth=0.8)
    harmonics = args.periods * np.arange(2, 10)
    axes.plot(freq[harmonics] / 1e3, level[harmonics], "o", markersize=3, label="harmonics 2 to 9")
    axes.axhline(-40, color="0.5", linewidth=0.8, linestyle=":")
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level (dBc)")
    axes.legend(fontsize=8, loc="upper right")
    save(figure, axes, args.title, args.output)


def plot_noise(args):
    freq, density = read_wrdata(args.file, (2,))
    total = integrated_noise(freq, density, 1, args.f2)
    figure, axes = new_axes()
    axes.loglog(freq, density * 1e9, label=f"{total * 1e6:.1f} uVrms from 1 Hz to {args.f2 / 1e3:g} kHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.legend(fontsize=8, loc="upper right")
    save(figure, axes, args.title, args.output)


def model_beside_transistors(args, across, xlabel, ylabel, legend):
    table = read_table(args.file, (across, "model_fc_khz", "transistor_fc_khz"))
    figure, axes = new_axes()
    axes.plot(table[across], table["model_fc_khz"], ".-", label="model")
    measured = np.isfinite(table["transistor_fc_khz"])
    axes.plot(table[across][measured], table["transistor_fc_khz"][measured], "o", label="transistors, .ac")
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.legend(fontsize=8, loc=legend)
    return figure, axes


def plot_codes(args):
    figure, axes = model_beside_transistors(args, "code", "DAC code", "fc (kHz)", "upper left")
    save(figure, axes, args.title, args.output)


def plot_drift(args):
    figure, axes = model_beside_transistors(args, "temp_c", "temperature (C)",
                                            "fc (kHz), code held from 27 C", "upper right")
    axes.axhspan(FC_WINDOW[0] / 1e3, FC_WINDOW[1] / 1e3, color="0.9", zorder=0)
    save(figure, axes, args.title, args.output)


def plot_yield(args):
    fc = read_table(args.file, ("model_fc_khz",))["model_fc_khz"]
    inside = np.mean((fc >= FC_WINDOW[0] / 1e3) & (fc <= FC_WINDOW[1] / 1e3))
    figure, axes = new_axes()
    axes.hist(fc, bins=30, color="0.4", label=f"model, {len(fc)} samples, {100 * inside:.1f} % inside")
    for edge in FC_WINDOW:
        axes.axvline(edge / 1e3, color="0.5", linewidth=0.8, linestyle=":")
    axes.set_xlabel("fc after trim (kHz)")
    axes.set_ylabel("count")
    axes.legend(fontsize=8, loc="upper left")
    save(figure, axes, args.title, args.output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gertune.plot", description="Curves of the datasheet.")
    commands = parser.add_subparsers(dest="command", required=True)

    pair = commands.add_parser("pair", help="response at the trimmed and the nominal code")
    pair.add_argument("trimmed", help="wrdata file of the .ac run at the code found")
    pair.add_argument("nominal", help="wrdata file of the .ac run at the nominal code")
    pair.set_defaults(draw=plot_pair)

    corners = commands.add_parser("corners", help="response after trim at the three corners")
    corners.add_argument("runs", help="spec folder of a signoff run")
    corners.add_argument("--ecg", action="store_true", help="the runs of the ecg range")
    corners.set_defaults(draw=plot_corners)

    thd = commands.add_parser("thd", help="spectrum of the thd bench's output")
    thd.add_argument("file")
    thd.add_argument("--f0", type=float, default=10e3)
    thd.add_argument("--start", type=float, default=200e-6)
    thd.add_argument("--periods", type=int, default=5)
    thd.set_defaults(draw=plot_thd)

    noise = commands.add_parser("noise", help="input noise density")
    noise.add_argument("file")
    noise.add_argument("--f2", type=float, default=100e3, help="top of the band in Hz")
    noise.set_defaults(draw=plot_noise)

    for name, draw in (("codes", plot_codes), ("drift", plot_drift), ("yield", plot_yield)):
        record = commands.add_parser(name, help=f"{name} record of the model")
        record.add_argument("file")
        record.set_defaults(draw=draw)

    for command in commands.choices.values():
        command.add_argument("--title", default="")
        command.add_argument("--output", required=True, help="PNG file to write")

    args = parser.parse_args(argv)
    try:
        args.draw(args)
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"gertune.plot: {error}")


if __name__ == "__main__":
    main()

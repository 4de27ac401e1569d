import argparse
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from gertune.measure import fc_3db  # noqa: E402
from gertune.post import read_wrdata  # noqa: E402


def response(path):
    freq, real, imag = read_wrdata(path, (3,))
    gain = real + 1j * imag
    return freq, 20 * np.log10(np.abs(gain)), fc_3db(freq, gain)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gertune.plot",
                                     description="Filter response at the trimmed and the nominal code.")
    parser.add_argument("trimmed", help="wrdata file of the .ac run at the code found")
    parser.add_argument("nominal", help="wrdata file of the .ac run at the nominal code")
    parser.add_argument("--title", default="")
    parser.add_argument("--output", required=True, help="PNG file to write")
    args = parser.parse_args(argv)

    try:
        curves = [("trimmed", *response(args.trimmed)), ("nominal code", *response(args.nominal))]
    except (OSError, ValueError) as error:
        sys.exit(f"gertune.plot: {error}")

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for label, freq, gain_db, fc in curves:
        axes.semilogx(freq, gain_db, label=f"{label}, fc = {fc / 1e3:.2f} kHz")
        print(f"{label}: fc = {fc / 1e3:.3f} kHz")

    # limits of the trimmed cutoff
    axes.axvspan(95e3, 105e3, color="0.9", zorder=0)
    axes.axhline(-3.0103, color="0.5", linewidth=0.8, linestyle=":")
    axes.set_xlim(1e3, 1e6)
    axes.set_ylim(-50, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title(args.title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()

"""Writes the wrdata files of the post-processor tests into this folder."""

import pathlib
import sys

import numpy as np


def wrdata(path, names, columns):
    with open(path, "w") as file:
        file.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in np.transpose(columns):
            file.write("".join(f"{value: .8e} " for value in row) + "\n")


def write_cases(folder):
    folder = pathlib.Path(folder)

    # butterworth pair at 100 kHz, 20 points a decade
    freq = np.logspace(3, 7, 81)
    x = freq / 100e3
    gain = 1 / (1 - x ** 2 + 1j * np.sqrt(2) * x)
    wrdata(folder / "lpf_ac.txt", ["frequency", "vout", "vout"], [freq, gain.real, gain.imag])

    # 70 uVrms white and 50 uVrms flicker from 1 Hz to 100 kHz, 25 points a decade
    freq = np.logspace(0, 5, 126)
    white = 70e-6 ** 2 / (100e3 - 1)
    flicker = 50e-6 ** 2 / np.log(100e3)
    density = np.sqrt(white + flicker / freq)
    wrdata(folder / "noise_in.txt", ["frequency", "inoise_spectrum"], [freq, density])


if __name__ == "__main__":
    folder = pathlib.Path(__file__).parent
    write_cases(folder)
    print(f"generated lpf_ac.txt and noise_in.txt in {folder}", file=sys.stderr)

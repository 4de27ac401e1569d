import argparse
import os
import sys

import numpy as np

from gertune.measure import fc_3db, integrated_noise, thd_dbc


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_wrdata(path, widths):
    """Columns of an ngspice wrdata file of one vector, with an optional line of names first."""
    with open(path) as file:
        lines = [(number, line.split()) for number, line in enumerate(file, start=1) if line.strip()]
    if not lines:
        raise ValueError("file is empty")

    # wr_vecnames writes a line of names, one for each column
    if not any(_is_number(word) for word in lines[0][1]):
        names = lines.pop(0)[1]
        if not lines:
            raise ValueError("file holds names but no data")
        if len(names) != len(lines[0][1]):
            raise ValueError(f"{len(names)} names for {len(lines[0][1])} columns")

    width = len(lines[0][1])
    if width not in widths:
        expected = " or ".join(str(count) for count in widths)
        raise ValueError(f"{width} columns, expected {expected}")

    rows = []
    for number, words in lines:
        if len(words) != width:
            raise ValueError(f"line {number} has {len(words)} columns, expected {width}")
        if not all(_is_number(word) for word in words):
            raise ValueError(f"line {number} is not numeric: {' '.join(words)}")
        row = [float(word) for word in words]
        if not np.isfinite(row).all():
            raise ValueError(f"line {number} holds NaN or infinity")
        rows.append(row)
    return np.array(rows).T


def ecg_range(text):
    """True for the ecg range, from the value of SIGNOFF_ECG (empty, 0 or 1)."""
    if not text.strip():
        return False
    try:
        level = float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_ECG is {text!r}, not 0 or 1") from None
    if level not in (0, 1):
        raise ValueError(f"SIGNOFF_ECG is {text!r}, not 0 or 1")
    return level == 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gertune.post",
                                     description="Figures from ngspice wrdata files.")
    commands = parser.add_subparsers(dest="command", required=True)

    thd = commands.add_parser("thd", help="THD of a transient in dBc")
    thd.add_argument("file")
    thd.add_argument("--f0", type=float, required=True, help="fundamental in Hz")
    thd.add_argument("--start", type=float, required=True, help="window start in s")
    thd.add_argument("--periods", type=int, default=5)
    thd.add_argument("--harmonics", type=int, default=9)
    thd.add_argument("--ecg-f0", type=float, help="fundamental in Hz in the ecg range")
    thd.add_argument("--ecg-start", type=float, help="window start in s in the ecg range")

    noise = commands.add_parser("noise", help="integrated input noise in uVrms")
    noise.add_argument("file")
    noise.add_argument("--f1", type=float, required=True, help="band start in Hz")
    noise.add_argument("--f2", type=float, required=True, help="band stop in Hz")
    noise.add_argument("--ecg-f2", type=float, help="band stop in Hz in the ecg range")

    fc = commands.add_parser("fc", help="-3 dB frequency of an ac sweep in kHz")
    fc.add_argument("file")

    args = parser.parse_args(argv)
    path = os.path.join(os.environ.get("SIGNOFF_DIR", ""), args.file)

    # signoff passes a run's --at ecg=1 as SIGNOFF_ECG, and the range's own
    # frequencies then replace those of the 100 kHz range
    try:
        ecg = ecg_range(os.environ.get("SIGNOFF_ECG", ""))
        if ecg:
            for name in {"thd": ["f0", "start"], "noise": ["f2"]}.get(args.command, []):
                value = getattr(args, f"ecg_{name}")
                if value is None:
                    raise ValueError(f"an ecg-range run needs --ecg-{name.replace('_', '-')}")
                setattr(args, name, value)
    except ValueError as error:
        sys.exit(f"gertune.post: {error}")

    try:
        if args.command == "thd":
            time, value = read_wrdata(path, (2,))
            figure = f"thd_dbc = {thd_dbc(time, value, args.f0, args.start, args.periods, args.harmonics):.6g}"
        elif args.command == "noise":
            freq, density = read_wrdata(path, (2,))
            figure = f"noise_uvrms = {1e6 * integrated_noise(freq, density, args.f1, args.f2):.6g}"
        else:
            columns = read_wrdata(path, (2, 3))
            gain = columns[1] + 1j * columns[2] if len(columns) == 3 else columns[1]
            figure = f"fc_khz = {fc_3db(columns[0], gain) / 1e3:.6g}"
    except OSError as error:
        sys.exit(f"gertune.post: {path}: {error.strerror}")
    except ValueError as error:
        sys.exit(f"gertune.post: {path}: {error}")
    print(figure)


if __name__ == "__main__":
    main()

"""The model's records outside CI: calibration over every code, drift over temperature and a mismatch yield."""

import argparse
import math
import re
import statistics
import subprocess
import sys
from datetime import date
from pathlib import Path

import numpy as np

from gertune.model import CODE_BITS, Mismatch, Model, ModelError, read_parameters

CONFIG = "runs/model/records.toml"
MISMATCH = "runs/mismatch/mismatch.toml"
OUT = Path("build/records")
TABLES = Path("doc/records")
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?|[-+]?inf|nan)\s*$", re.I)

AC_CODES = [0, 8, 16, 24, 31]
DRIFT_TEMPS = [10, 20, 30, 40, 50, 60]
DRIFT_ENDS = [0, 70]
SAMPLES = 20
YIELD_POINTS = 200
YIELD_SEED = 20261225
WINDOW_KHZ = (95, 105)

# the cal bench's 20 mismatch samples at typical, for comparison with the yield
TRANSISTOR_SIGMA_PCT = 1.058
TRANSISTOR_SPAN_KHZ = (98.29, 102.11)


# the range of the records, set from the command line
ECG = False


class RunError(Exception):
    pass


def git(*args):
    return subprocess.run(["git", *args], capture_output=True, text=True).stdout.strip()


def commit():
    dirty = git("status", "--porcelain", "--", "circuits", "benches", "gertune", "layout", "rtl", "runs/model")
    return git("rev-parse", "--short", "HEAD") + " with uncommitted changes" * bool(dirty)


def simulate(config, bench, out, samples=0, at=None, defines=()):
    command = ["signoff", "sim", config, bench, "--corner", "typical", "--samples", str(samples),
               "-j", "2", "--out", str(out)]
    if at:
        command += ["--at", at]
    if ECG:
        command += ["--at", "ecg=1"]
    for define in defines:
        command += ["-D", define]
    out.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(command, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"{' '.join(command)} failed, see {out}.log")


def figures(folder):
    """Figures that a run printed, from its command or deck log."""
    for name in ("command.log", "run.log"):
        log = folder / name
        if log.exists():
            found = {}
            for line in log.read_text().splitlines():
                match = FIGURE.match(line)
                if match:
                    found[match.group(1).lower()] = float(match.group(2))
            return found
    raise RunError(f"no log in {folder}")


def run_folder(out, bench, suffix="typical"):
    folder = out / "spec" / bench / suffix
    if ECG:
        # signoff names a run after its settings, the range's among them
        rest = suffix.removeprefix("typical")
        found = sorted((out / "spec" / bench).glob(f"typical*ecg_1*{rest}"))
        folder = found[0] if len(found) == 1 else out / "spec" / bench / f"typical_ecg_1.0{rest}"
    if not folder.is_dir():
        raise RunError(f"no run folder {folder}")
    return folder


def table_name(name):
    return name.replace(".csv", "_ecg.csv") if ECG else name


def write_table(name, target, header, rows):
    TABLES.mkdir(parents=True, exist_ok=True)
    name = table_name(name)
    target += " RANGE=ecg" if ECG else ""
    lines = [f"# written by make {target} (runs/model/records.py) on {date.today()} at {commit()}",
             ",".join(header)]
    lines += [",".join("" if value is None else str(value) for value in row) for row in rows]
    (TABLES / name).write_text("\n".join(lines) + "\n")


def summary(record, lines):
    OUT.mkdir(parents=True, exist_ok=True)
    record += "_ecg" if ECG else ""
    (OUT / f"{record}.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


# calibration over the codes

def codes_record():
    out = OUT / "codes"
    simulate(CONFIG, "blocks_ac", out, defines=[f"codes={','.join(map(str, AC_CODES))}"])
    folder = run_folder(out, "blocks_ac")
    found = figures(folder)
    model = Model(read_parameters(folder / "model_parameters.json"))
    params = model.params
    landed = model.code()

    rows = []
    for code in range(2 ** CODE_BITS):
        replica = model.replica_at(code)
        transistor = found.get(f"transistor_fc_code{code}_khz")
        rows.append([code, f"{params['ib_ua'][code]:.5f}", f"{params['gm_us'][code]:.5f}",
                     f"{model.fc(code) / 1e3:.4f}", f"{1e6 * replica.time_to(model.comparator.threshold()):.5f}",
                     int(model.ramp_above(code)), "" if transistor is None else f"{transistor:.4f}"])
    write_table("model_codes.csv", "model-codes",
                ["code", "ib_ua", "gm_us", "model_fc_khz", "threshold_time_us", "ramp_above", "transistor_fc_khz"],
                rows)

    lines = [f"`make model-codes` on {date.today()} at {commit()}, typical corner.", "",
             f"The model's SAR lands on code {landed} at {model.fc(landed) / 1e3:.3f} kHz. The comparator reads "
             f"the ramp {params['lag_ns']:.2f} ns before the strobe at {1e6 * model.period:.0f} us.", "",
             "| Code | Model fc | Transistor fc | Difference |", "|---|---|---|---|"]
    for code in AC_CODES:
        transistor = found[f"transistor_fc_code{code}_khz"]
        fc = model.fc(code) / 1e3
        lines.append(f"| {code} | {fc:.2f} kHz | {transistor:.2f} kHz | {100 * (fc / transistor - 1):+.2f} % |")
    summary("codes", lines)


# drift over temperature

def drift_record():
    trim = OUT / "drift_trim"
    simulate(CONFIG, "trim", trim)
    trimmed = figures(run_folder(trim, "trim"))
    model_code = int(trimmed["model_code"])
    transistor_code = int(trimmed["cal_code"])

    between = OUT / "drift_blocks"
    simulate(CONFIG, "blocks", between, at="temp=" + ",".join(map(str, DRIFT_TEMPS)))
    ends = OUT / "drift_ends"
    simulate(CONFIG, "blocks_ac", ends, at="temp=" + ",".join(map(str, DRIFT_ENDS)),
             defines=[f"codes={transistor_code}"])

    folders = {27: run_folder(trim, "trim")}
    folders |= {temp: run_folder(between, "blocks", f"typical_temp_{temp:.1f}") for temp in DRIFT_TEMPS}
    folders |= {temp: run_folder(ends, "blocks_ac", f"typical_temp_{temp:.1f}") for temp in DRIFT_ENDS}

    reference = Model(read_parameters(folders[27] / "model_parameters.json")).fc(model_code)
    rows = []
    lines = [f"`make model-drift` on {date.today()} at {commit()}, typical corner. The model trims to code "
             f"{model_code} and the transistors to code {transistor_code} at 27 C, and each holds its code.", "",
             "| Temperature | Model fc | Model drift | Transistor fc | Transistor drift |", "|---|---|---|---|---|"]
    for temp in sorted(folders):
        fc = Model(read_parameters(folders[temp] / "model_parameters.json")).fc(model_code) / 1e3
        drift = 100 * (fc * 1e3 / reference - 1)
        if temp == 27:
            transistor = trimmed["fc_trim_khz"]
        elif temp in DRIFT_ENDS:
            transistor = figures(folders[temp])[f"transistor_fc_code{transistor_code}_khz"]
        else:
            transistor = None
        transistor_drift = None if transistor is None else 100 * (transistor / trimmed["fc_trim_khz"] - 1)
        rows.append([temp, f"{fc:.4f}", f"{drift:.3f}", "" if transistor is None else f"{transistor:.4f}",
                     "" if transistor_drift is None else f"{transistor_drift:.3f}"])
        lines.append(f"| {temp} C | {fc:.2f} kHz | {drift:+.2f} % | "
                     + ("| |" if transistor is None else f"{transistor:.2f} kHz | {transistor_drift:+.2f} % |"))
    write_table("model_drift.csv", "model-drift",
                ["temp_c", "model_fc_khz", "model_drift_pct", "transistor_fc_khz", "transistor_drift_pct"], rows)
    summary("drift", lines)


# mismatch yield

def sample_column(out, bench, name):
    values = []
    for number in range(1, SAMPLES + 1):
        found = figures(run_folder(out, bench, f"typical_sample_{number}"))
        if name not in found:
            raise RunError(f"sample {number} of {bench} printed no {name}")
        values.append(found[name])
    return np.array(values)


def relative_sigma(values):
    return statistics.stdev(values) / abs(statistics.mean(values))


def copy_sigma(copies):
    """Relative sigma of one copy's own part, from each copy against the mean of all six in its sample.

    The shared reference moves every copy alike and cancels between the filter and
    the replica. Against a mean that holds the copy itself, the own part reads
    sqrt(5/6) low, which is put back.
    """
    ratios = copies / copies.mean(axis=0)
    return math.sqrt(np.mean(ratios.var(axis=1, ddof=1)) * len(copies) / (len(copies) - 1))


def yield_record():
    nominal = OUT / "yield_blocks"
    simulate(CONFIG, "blocks", nominal)
    params = read_parameters(run_folder(nominal, "blocks") / "model_parameters.json")

    runs = {}
    for bench in ["comparator", "replica_ramp", "gm", "ladder", "dac_copies"]:
        runs[bench] = OUT / f"yield_{bench}"
        simulate(MISMATCH, bench, runs[bench], samples=SAMPLES)
    copies = np.array([sample_column(runs["dac_copies"], "dac_copies", f"ib{k}_ua") for k in range(1, 7)])
    sigmas = {
        "one filter cell's gm, ideal IB (gm)": relative_sigma(sample_column(runs["gm"], "gm", "gm_nominal_us")),
        "replica's ramp, ideal IB (replica_ramp)": relative_sigma(
            sample_column(runs["replica_ramp"], "replica_ramp", "ramp_mv")),
        "comparator trip, % of Vth (comparator)": statistics.stdev(
            sample_column(runs["comparator"], "comparator", "trip_error_pct")) / 100,
        "ladder ratio (ladder)": relative_sigma(sample_column(runs["ladder"], "ladder", "ladder_ratio")),
        "one DAC copy's current against the others (dac_copies)": copy_sigma(copies),
    }
    gm, ramp, trip, ladder, copy = sigmas.values()

    rng = np.random.default_rng(YIELD_SEED)
    rows = []
    for sample in range(1, YIELD_POINTS + 1):
        draw = rng.standard_normal(13)
        current = np.sqrt(1 + copy * draw[7:13])
        mismatch = Mismatch(filter_gm=tuple((1 + gm * draw[k]) * current[k] for k in range(4)),
                            replica_rate=(1 + ramp * draw[4]) * (current[4] + current[5]) / 2,
                            offset_pct=100 * trip * draw[5], ladder=1 + ladder * draw[6])
        model = Model(params, mismatch)
        code = model.code()
        rows.append([sample, code, f"{model.fc(code) / 1e3:.4f}"])
    write_table("model_yield.csv", "model-yield", ["sample", "code", "model_fc_khz"], rows)

    fc = np.array([float(row[2]) for row in rows])
    inside = np.count_nonzero((fc >= WINDOW_KHZ[0]) & (fc <= WINDOW_KHZ[1]))
    lines = [f"`make model-yield` on {date.today()} at {commit()}, typical corner, {YIELD_POINTS} points "
             f"with seed {YIELD_SEED}, sigmas from {SAMPLES} samples of each block bench.", "",
             "| Term | Sigma |", "|---|---|"]
    lines += [f"| {name} | {100 * sigma:.3f} % |" for name, sigma in sigmas.items()]
    lines += ["", "| Figure | Model, 200 points | Transistors, cal bench, 20 samples |", "|---|---|---|",
              f"| inside {WINDOW_KHZ[0]} to {WINDOW_KHZ[1]} kHz | {inside} of {YIELD_POINTS} | 20 of 20 |",
              f"| sigma over mean | {100 * fc.std(ddof=1) / fc.mean():.3f} % | {TRANSISTOR_SIGMA_PCT:.3f} % |",
              f"| span | {fc.min():.2f} to {fc.max():.2f} kHz | {TRANSISTOR_SPAN_KHZ[0]:.2f} to "
              f"{TRANSISTOR_SPAN_KHZ[1]:.2f} kHz |",
              f"| mean | {fc.mean():.2f} kHz | |",
              f"| codes | {min(row[1] for row in rows)} to {max(row[1] for row in rows)} | |"]
    summary("yield", lines)


RECORDS = {"codes": codes_record, "drift": drift_record, "yield": yield_record}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 runs/model/records.py", description=__doc__)
    parser.add_argument("record", choices=RECORDS)
    parser.add_argument("--range", choices=["100k", "ecg"], default="100k")
    args = parser.parse_args(argv)
    global ECG
    ECG = args.range == "ecg"
    try:
        if ECG and args.record == "yield":
            raise RunError("the yield record's mismatch decks are not built for the ECG range")
        RECORDS[args.record]()
    except (RunError, ModelError, KeyError, OSError) as error:
        sys.exit(f"records: {error}")


if __name__ == "__main__":
    main()

"""Sigma of each term of the trimmed fc's spread, from block benches with mismatch samples.

Each bench of runs/mismatch/mismatch.toml runs at typical with fixed-seed samples
through signoff sim. The replica's ramp is also run once for each device group
with the mismatch of every other device switched off (mm_ok=0), from netlists
that this script writes under build/mismatch/groups. The table goes to
build/mismatch/breakdown.md.
"""

import argparse
import math
import re
import statistics
import subprocess
import sys
from pathlib import Path

CONFIG = "runs/mismatch/mismatch.toml"
OUT = Path("build/mismatch")
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.I)

# device groups of the replica, by cell and instance name
GROUPS = {
    "quad, M3 and degeneration": ("gm_cell", r"x(m1|m2|m3|r)"),
    "copy mirror M4 to M7": ("gm_cell", r"x(m4|m5|m6|m7)"),
    "IB mirror M8, M9": ("gm_cell", r"x(m8|m9)"),
    "tracking loads M10": ("gm_cell", r"xm10"),
    "common-mode trim M11": ("gm_cell", r"xm11"),
    "CMFB amplifier": ("cmfb", r"x"),
    "reset switch": ("cal_switch", r"x"),
}
GROUP_CELLS = ["gm_cell", "cmfb", "integrator", "cap_extra", "replica_load", "cal_dummy",
               "biasgen", "ref_ladder", "comparator", "cal_switch"]
KIT_DEVICES = ("sg13_hv_", "rppd", "cap_cmim")


class RunError(Exception):
    pass


def simulate(config, bench, samples, out):
    command = ["signoff", "sim", str(config), bench, "--corner", "typical",
               "--samples", str(samples), "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"{' '.join(command)} failed, see {out}.log")
    return sample_figures(out, bench, samples)


def sample_figures(out, bench, samples):
    """Figures of each sample's run, in sample order."""
    figures = []
    for number in range(1, samples + 1):
        folder = out / "spec" / bench / f"typical_sample_{number}"
        log = folder / "run.log"
        if not log.exists():
            raise RunError(f"no log for sample {number} in {folder}")
        found = {}
        for line in log.read_text().splitlines():
            match = FIGURE.match(line)
            if match:
                found[match.group(1).lower()] = float(match.group(2))
        figures.append(found)
    return figures


def column(figures, name):
    values = [sample[name] for sample in figures if name in sample]
    if len(values) < len(figures):
        print(f"breakdown: {len(figures) - len(values)} samples printed no {name}", file=sys.stderr)
    if len(values) < 3:
        raise RunError(f"too few samples of {name}")
    return values


def relative_sigma(values):
    return 100 * statistics.stdev(values) / abs(statistics.mean(values))


def step_pct(code):
    """fc step of one code, from IB = Iped (1 + code 2.5/31) and Gm following sqrt(IB)."""
    ib = lambda c: 1 + c * 2.5 / 31
    return 100 * (math.sqrt(ib(code + 1) / ib(code)) - 1)


def group_netlists(root, name, cell, pattern):
    """Copies of the cells with mismatch on in one group only, and their configuration."""
    folder = OUT / "groups" / re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")
    folder.mkdir(parents=True, exist_ok=True)
    for each in GROUP_CELLS:
        lines = []
        for line in (root / "circuits" / f"{each}.spice").read_text().splitlines():
            words = line.split()
            device = words and words[0].lower().startswith("x") and any(kind in line for kind in KIT_DEVICES)
            if device and not (each == cell and re.match(pattern, words[0].lower())):
                line += " mm_ok=0"
            lines.append(line)
        (folder / f"{each}.spice").write_text("\n".join(lines) + "\n")
    config = folder / "group.toml"
    config.write_text(
        'include = "signoff/gertune.limits.toml"\n\n[library]\n'
        f"cells = [{', '.join(repr(each).replace(chr(39), chr(34)) for each in GROUP_CELLS)}]\n"
        f'schematic = "{folder}/{{cell}}.spice"\n\n'
        '[spice]\noptions = "reltol=1e-4 method=gear"\n\n'
        '[[bench]]\nname = "replica_ramp"\ndeck = "runs/mismatch/replica_ramp.sp"\n')
    return config, folder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 runs/mismatch/breakdown.py", description=__doc__)
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--code", type=int, required=True,
                        help="code that the cal bench finds at typical, for the SAR's step there")
    args = parser.parse_args(argv)
    root = Path.cwd()
    OUT.mkdir(parents=True, exist_ok=True)

    try:
        gm = column(simulate(CONFIG, "gm", args.samples, OUT / "gm"), "gm_nominal_us")
        ramp = column(simulate(CONFIG, "replica_ramp", args.samples, OUT / "replica_ramp"), "ramp_mv")
        trip = column(simulate(CONFIG, "comparator", args.samples, OUT / "comparator"), "trip_error_pct")
        ladder = column(simulate(CONFIG, "ladder", args.samples, OUT / "ladder"), "ladder_ratio")
        copies = simulate(CONFIG, "dac_copies", args.samples, OUT / "dac_copies")

        # the filter's -3 dB frequency follows gm_b1 gm_a2 / gm_b2, and gm follows sqrt(ib)
        dac = []
        for sample in copies:
            filter_term = math.sqrt(sample["ib2_ua"] * sample["ib3_ua"] / sample["ib4_ua"])
            replica_term = (math.sqrt(sample["ib5_ua"]) + math.sqrt(sample["ib6_ua"])) / 2
            dac.append(filter_term / replica_term)

        groups = {}
        for name, (cell, pattern) in GROUPS.items():
            config, folder = group_netlists(root, name, cell, pattern)
            groups[name] = relative_sigma(column(simulate(config, "replica_ramp", args.samples,
                                                          folder / "run"), "ramp_mv"))
    except (RunError, KeyError, OSError) as error:
        sys.exit(f"breakdown: {error}")

    terms = [
        ("filter cells' own Gm (three cells, ideal IB)", math.sqrt(3) * relative_sigma(gm)),
        ("replica's ramp (both cells, loads, switch)", relative_sigma(ramp)),
        ("comparator trip offset", statistics.stdev(trip)),
        ("ladder ratio", relative_sigma(ladder)),
        ("DAC copies, filter against replica", relative_sigma(dac)),
        ("SAR truncation, step over sqrt(12)", step_pct(args.code) / math.sqrt(12)),
    ]
    total = math.sqrt(sum(sigma ** 2 for _, sigma in terms))

    lines = ["| Term | Sigma |", "|---|---|"]
    lines += [f"| {name} | {sigma:.3f} % |" for name, sigma in terms]
    lines += [f"| root sum of squares | {total:.3f} % |", "",
              "| Replica device group, mismatch on alone | Sigma of the ramp |", "|---|---|"]
    lines += [f"| {name} | {sigma:.3f} % |" for name, sigma in groups.items()]
    lines += ["", f"{args.samples} samples at typical, `signoff sim {CONFIG} BENCH --corner typical "
              f"--samples {args.samples}`."]
    (OUT / "breakdown.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()

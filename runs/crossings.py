"""Each block's shortest bench at the crossing corners of runs/crossings.toml, outside CI."""

import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

CONFIG = Path("runs/crossings.toml")
OUT = Path("build/crossings")
# longest first, two runs at a time
BENCHES = ["cmfb", "cal", "comparator", "startup", "gm"]
WORKERS = 2

FIGURES = re.compile(r"^(\w+) (\w+): (\w+=.*)$")
ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")
VALUE = re.compile(r"^(\S+)(?: (\S+))? \(.*\) at \w+$")


def sim(bench, corner):
    folder = OUT / corner
    folder.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "--samples", "0",
               "-j", "1", "--out", str(folder / bench)]
    with open(folder / f"{bench}.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    return result.returncode


def parse(text):
    figures = {}
    rows = {}
    for line in text.splitlines():
        match = FIGURES.match(line.strip())
        if match:
            for pair in match.group(3).split(", "):
                name, _, value = pair.partition("=")
                figures[f"{match.group(1)}.{name}"] = value
        match = ROW.match(line.strip())
        if match:
            name, status, rest = match.groups()
            value = VALUE.match(rest)
            rows[name] = (status, " ".join(filter(None, value.groups())) if value else rest)
    return figures, rows


def limit(row):
    bounds = [f"at {word} {row[key]:g}" for word, key in (("least", "min"), ("most", "max")) if key in row]
    text = ", ".join(bounds) + f" {row.get('unit', '')}".rstrip() if bounds else "printed"
    return text + " (stretch)" * row.get("stretch", False)


def git(*args):
    return subprocess.run(["git", *args], capture_output=True, text=True).stdout.strip()


def tree_state():
    paths = ["circuits", "benches", "rtl", "gertune", "layout", str(CONFIG)]
    return git("rev-parse", "--short", "HEAD"), git("diff", "HEAD", "--", *paths)


def main():
    config = tomllib.loads(CONFIG.read_text())
    specs = {row["name"]: row for row in config["spec"]}
    specs |= {row["name"]: row for row in tomllib.loads(Path(config["include"]).read_text())["spec"]}
    corners = config["corner"]
    names = [corner["name"] for corner in corners]
    start = tree_state()
    shutil.rmtree(OUT, ignore_errors=True)
    jobs = [(bench, corner) for bench in BENCHES for corner in names]
    with ThreadPoolExecutor(WORKERS) as pool:
        status = dict(zip(jobs, pool.map(lambda job: sim(*job), jobs)))

    figures = {name: {} for name in names}
    rows = {}
    for bench in BENCHES:
        for corner in names:
            found, judged = parse((OUT / corner / f"{bench}.log").read_text())
            figures[corner].update(found)
            for row, verdict in judged.items():
                rows.setdefault(row, {})[corner] = verdict

    end = tree_state()
    commit = start[0] + " with uncommitted changes" * bool(start[1])
    lines = [f"`make crossings` on {date.today()} at {commit}.", ""]
    if end != start:
        lines += [f"The tree changed during the run (at the end {end[0]}), so the runs do not share one state.", ""]

    lines += ["| Corner | Process | avdd | Temperature | res, cap, hbt | dvdd |", "|---|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C "
                     f"| {corner['res']}, {corner['cap']}, {corner['hbt']} | {corner['params']['dvdd']} V |")

    header = "| " + " | ".join(names) + " |"
    rule = "|---" * (len(names) + 1) + "|"
    lines += ["", "| Run " + header, rule]
    for bench in BENCHES:
        cells = ["passed" if status[bench, corner] == 0 else f"failed (exit {status[bench, corner]})"
                 for corner in names]
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")

    lines += ["", "| Figure " + header, rule]
    for figure in sorted({name for found in figures.values() for name in found}):
        lines.append(f"| {figure} | " + " | ".join(figures[c].get(figure, "") for c in names) + " |")

    missed = False
    lines += ["", "Cells without a layout were simulated as schematics, the integrator as drawn.",
              "", "| Row | Limit " + header, rule + "---|"]
    for row, judged in sorted(rows.items()):
        cells = []
        for corner in names:
            verdict, value = judged.get(corner, ("not judged", ""))
            if not specs[row].get("stretch") and not verdict.startswith(("met", "measured")):
                missed = True
            verdict = verdict.removesuffix(" on the schematic")
            cells.append(f"{verdict}, {value}" if value else verdict)
        lines.append(f"| {row} | {limit(specs[row])} | " + " | ".join(cells) + " |")

    (OUT / "table.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    failed = any(code != 0 for code in status.values())
    return 1 if failed or missed or end != start else 0


if __name__ == "__main__":
    sys.exit(main())

"""Calibration transient with the cosimulated SAR, then .ac runs of the same sample.

Icarus runs once in an ngspice process, so the d_cosim instance is dead in any
analysis after the transient. The .ac runs therefore go to a second deck that is
the transient deck with the SAR instance replaced by sources on the code lines.
Its devices come in the same order under the same seed, so both runs see the
same mismatch sample.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from gertune.measure import fc_3db
from gertune.post import read_wrdata

ERROR = re.compile(r"^\s*error\b", re.I)
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.I)
OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]
VVP = "build/rtl/sar_cosim.vvp"
SAR_INSTANCE = "xsar"

# ngspice's fallback to a transient operating point runs for 100 us, because
# its default 10 us leaves the common-mode loops unsettled at code 0
OPTRAN = "optran 1 1 1 20n 100u 0"
TRANSIENT = re.compile(r"\s(pwl|pulse|sin|exp)\s*\([^)]*\)", re.I)

CODE_BITS = 5


class BenchError(Exception):
    pass


def write_spiceinit(folder):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise BenchError("PDK_ROOT is not set")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {kit}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def expand_includes(lines, root):
    """The include that holds the SAR's subcircuit is read in line, so that its model can be relinked."""
    out = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".include" and words[1].endswith("sar_cosim.inc"):
            out += (root / words[1]).read_text().splitlines()
        else:
            out.append(line)
    return out


def netlist_lines(deck, root, folder):
    """Title, header and cells, then the deck's own lines with includes made absolute."""
    lines = expand_includes(deck.read_text().splitlines(), root)
    out = [lines[0],
           f".include {os.environ['SIGNOFF_HEADER']}",
           f".include {os.environ['SIGNOFF_NETLIST']}"]
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            line = f".include {root / words[1]}"
        out.append(line)

    # the model line is lowered by ngspice, so the compiled SAR is linked
    # into the run folder under a lower-case name
    if any("$ROOT/" + VVP in line for line in out):
        link = folder / "sar_cosim.vvp"
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(root / VVP)
    return [line.replace("$ROOT/" + VVP, "./sar_cosim.vvp") for line in out]


def without_sar(lines):
    """The deck without the SAR instance and without its control block."""
    out = []
    skipping = False
    found = False
    in_control = False
    for line in lines:
        lowered = line.strip().lower()
        if lowered.startswith(".control"):
            in_control = True
        if in_control:
            if lowered.startswith(".endc"):
                in_control = False
            continue
        if lowered == ".end":
            continue
        if lowered.startswith("+") and skipping:
            continue
        skipping = lowered.split()[0] == SAR_INSTANCE if lowered else False
        found = found or skipping
        if not skipping:
            out.append(line)
    if not found:
        raise BenchError(f"the deck has no instance {SAR_INSTANCE}")
    return out


def dc_sources(lines):
    """Independent sources without their transient functions, which ngspice's fallback transient operating point would follow."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [TRANSIENT.sub("", line) if line[:1].lower() in ("v", "i") else line for line in joined]


def run_ngspice(folder, name, lines):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck.name} (exit {result.returncode}), see {name}.log")

    # ngspice goes on after many errors with exit status 0
    errors = [line.strip() for line in log.splitlines() if ERROR.match(line)]
    if errors:
        raise BenchError(f"ngspice reported {errors[0]!r} on {deck.name}, see {name}.log")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def ac_control(runs, dvdd):
    """One .ac sweep for each code, each written to its own file."""
    lines = [".control", "set num_threads=1", "option klu", OPTRAN, "set wr_singlescale", "save v(outp) v(outn)",
             f"alter ven dc = {dvdd}", f"alter vreset dc = {dvdd}"]
    for name, code in runs:
        for bit in range(CODE_BITS):
            level = dvdd if (code >> bit) & 1 else 0.0
            lines.append(f"alter vcode{bit} dc = {level}")
        lines += ["ac dec 100 1k 1Meg", f"wrdata {name}.txt v(outp)-v(outn)"]
    lines += [".endc", ".end"]
    return lines


def parse_runs(texts, figures):
    """(name, code) of each NAME=CODE, where CODE is a number or a figure of the transient."""
    runs = []
    for text in texts:
        name, _, source = text.partition("=")
        if not name or not source:
            raise BenchError(f"run {text!r} is not NAME=CODE")
        if source.isdigit():
            code = int(source)
        elif source in figures:
            code = int(round(figures[source]))
        else:
            raise BenchError(f"the deck printed no figure {source}")
        if not 0 <= code < 2 ** CODE_BITS:
            raise BenchError(f"code {code} of run {name} is out of range")
        runs.append((name, code))
    return runs


def ac_runs(lines, runs, folder, dvdd):
    """fc in kHz of the filter at each code, from the transient deck with its code lines held by sources."""
    sources = [f"vcode{bit} code{bit} 0 dc 0" for bit in range(CODE_BITS)]
    sources += ["vreset reset 0 dc 0", "vstrobe strobe 0 dc 0"]
    ac_lines = dc_sources(without_sar(lines)) + ["", "* code lines held by sources"] + sources
    run_ngspice(folder, "ac", ac_lines + ac_control(runs, dvdd))

    figures = {}
    for name, code in runs:
        freq, real, imag = read_wrdata(folder / f"{name}.txt", (3,))
        dc_gain = abs(real[0] + 1j * imag[0])
        if not 0.9 < dc_gain < 1.1:
            raise BenchError(f"gain of {dc_gain:.3g} at {freq[0]:g} Hz in run {name}, "
                             "so the operating point is not the filter's")
        figures[name] = fc_3db(freq, real + 1j * imag) / 1e3
    return figures


def calibrate(deck, texts, root, folder, dvdd, show=None):
    """The transient with the SAR, then the .ac runs; show gets each figure as it comes."""
    write_spiceinit(folder)
    lines = netlist_lines(deck, root, folder)
    figures = run_ngspice(folder, "transient", lines)
    if show:
        for name, value in figures.items():
            show(name, value, 10)

    found = ac_runs(lines, parse_runs(texts, figures), folder, dvdd)
    if show:
        for name, value in found.items():
            show(name, value, 6)
    return {**figures, **found}


def print_figure(name, value, digits):
    print(f"{name} = {value:.{digits}g}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gertune.cosim_ac", description=__doc__)
    parser.add_argument("deck", help="transient deck with the SAR instance xsar")
    parser.add_argument("runs", nargs="+", metavar="NAME=CODE",
                        help="figure to print and the code of its .ac run, a number or a figure of the deck")
    args = parser.parse_args(argv)

    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        dvdd = float(os.environ["SIGNOFF_DVDD"])
        for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if variable not in os.environ:
                raise BenchError(f"{variable} is not set")
        calibrate(Path(args.deck), args.runs, root, folder, dvdd, show=print_figure)
    except (BenchError, KeyError, OSError, ValueError) as error:
        sys.exit(f"gertune.cosim_ac: {error}")


if __name__ == "__main__":
    main()

"""Calibration transient with the cosimulated SAR, then .ac runs of the same sample.

Icarus runs once in an ngspice process, so the d_cosim instance is dead in any
analysis after the transient. The .ac runs therefore go to a second deck that is
the transient deck with the SAR instance replaced by sources on the code lines.

A transient deck can include the filter's load model in place of the filter,
whose integrators take no part in the calibration. The .ac deck takes the
filter back.

Both decks must see one mismatch sample. The kit draws mismatch per device
from one stream under the run's seed, in the order in which ngspice expands the
netlist. Everything ahead of the filter (the testbench's resistors, the level
shifters, biasgen, the DAC and the ladder) is the same in both decks, so it gets
the same draws. The load model ends in the subcircuit filter_draws, written
here, which takes as many draws as the filter's devices take beyond the
model's own. The replica, which follows the filter, therefore gets the draws
that it has in the .ac deck. Without them it would take draws that belong to
the filter's devices in the .ac deck, and the replica and the filter would be
correlated. The load model's devices take draws of other filter devices, which
moves only the voltages of ib1 to ib4, whose currents the replica never sees.
A resistor at the end of both decks draws once more, and a seeded run fails
unless it has the same value in both.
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

FILTER_LOAD = "filter_load.spice"
FILTER = "filter.spice"
PADDING = "filter_draws"
PROBE = "draw_probe"
DRAWS_A_LINE = 100

# draws of one instance of each kit device in the mismatch libraries, as
# ngspice takes them: a MOS evaluates the agauss of all six branches of its
# model subcircuit, and cap_cmim its area parameter twice
KIT_DRAWS = {"sg13_hv_nmos": 24, "sg13_hv_pmos": 24, "rppd": 3, "cap_cmim": 2, "cparasitic": 0}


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


PARAM = re.compile(r"^\s*\.param\s+([a-z_][a-z0-9_]*)\s*=", re.I)


def header_parameters(header):
    """Names of the parameters that signoff's header sets, such as vdd, dvdd and those of a row's at.

    A header that is not there sets none, and ngspice then fails on its include.
    """
    if not Path(header).exists():
        return set()
    return {match.group(1).lower() for match in map(PARAM.match, Path(header).read_text().splitlines()) if match}


def netlist_lines(deck, root, folder):
    """Title, header and cells, then the deck's own lines with includes made absolute.

    A deck's own default of a parameter that the header sets (ecg) is dropped, so
    that a row's at reaches the run. A deck with the SAR instance also gets the
    filter's missing draws and the draw probe.
    """
    lines = expand_includes(deck.read_text().splitlines(), root)
    header = os.environ["SIGNOFF_HEADER"]
    given = header_parameters(header)
    out = [lines[0],
           f".include {header}",
           f".include {os.environ['SIGNOFF_NETLIST']}"]
    for line in lines[1:]:
        words = line.split()
        match = PARAM.match(line)
        if match and match.group(1).lower() in given:
            continue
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
    out = [line.replace("$ROOT/" + VVP, "./sar_cosim.vvp") for line in out]
    if any(line.split()[:1] == [SAR_INSTANCE] for line in out):
        out = with_draws(out, header)
    return out


def with_draws(lines, header):
    """The deck with the filter's missing draws, where it takes the load model, and the draw probe at its end."""
    added = []
    if whole_filter(lines) != lines:
        count = filter_draws(whole_filter(lines), header) - filter_draws(lines, header)
        if count < 0:
            raise BenchError(f"the filter's load model takes {-count} more mismatch draws than the filter")
        added += padding(count)
    added.append(f"r{PROBE} probe 0 r='1k*(1+agauss(0,0.1,1))'")

    lowered = [line.strip().lower() for line in lines]
    end = lowered.index(".control") if ".control" in lowered else lowered.index(".end")
    out = lines[:end] + added + lines[end:]
    if ".control" in lowered:
        out[end + len(added) + 1:end + len(added) + 1] = probe_print()
    return out


def probe_print():
    return [f"let {PROBE} = @r{PROBE}[resistance]", f"print {PROBE}"]


def whole_filter(lines):
    """The deck with the filter's load model replaced by the filter."""
    out = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".include" and Path(words[1]).name == FILTER_LOAD:
            line = f".include {Path(words[1]).with_name(FILTER)}"
        out.append(line)
    return out


def joined(lines):
    """Lines with their continuations joined, without comments and blank lines."""
    out = []
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and out:
            out[-1] += " " + stripped[1:]
        else:
            out.append(stripped)
    return out


def definitions(lines, folder, header, bodies):
    """Adds the body of every subcircuit that the lines define or include to bodies; the header's kit files are left out."""
    name = None
    for line in joined(lines):
        words = re.sub(r"\s*=\s*", "=", line.lower()).split()
        if words[0] == ".include":
            path = Path(line.split()[1].strip("\"'"))
            if not path.is_absolute():
                path = folder / path
            if path != Path(header):
                definitions(path.read_text().splitlines(), path.parent, header, bodies)
        elif words[0] == ".subckt":
            name = words[1]
            bodies[name] = []
        elif words[0] == ".ends":
            name = None
        elif name:
            bodies[name].append(words)
    return bodies


def filter_draws(lines, header):
    """Mismatch draws of one instance of the subcircuit filter, without those of filter_draws."""
    bodies = definitions(lines, Path.cwd(), header, {})

    def draws(name):
        total = 0
        for words in bodies[name]:
            total += sum(word.count("gauss(") for word in words)
            if not words[0].startswith("x"):
                continue
            cell = [word for word in words if "=" not in word][-1]
            if cell == PADDING:
                continue
            if cell in bodies:
                total += draws(cell)
            elif cell in KIT_DRAWS:
                total += KIT_DRAWS[cell]
            else:
                raise BenchError(f"no mismatch draw count for the kit device {cell}")
        return total

    if "filter" not in bodies:
        raise BenchError("the deck defines no subcircuit filter")
    return draws("filter")


def padding(count):
    """The subcircuit filter_draws, which takes count draws in resistors that carry no current."""
    lines = [f".subckt {PADDING} vss", "rdraws vss draws 1e12"]
    for start in range(0, count, DRAWS_A_LINE):
        terms = "+".join(["agauss(0,1,1)"] * min(DRAWS_A_LINE, count - start))
        lines.append(f"rdraws{start // DRAWS_A_LINE} vss draws r='1e12+0*({terms})'")
    return lines + [".ends"]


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
    lines = [".control", "set num_threads=1", *probe_print(), "option klu", OPTRAN, "set wr_singlescale",
             "save v(outp) v(outn)", f"alter ven dc = {dvdd}", f"alter vreset dc = {dvdd}"]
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


def ac_runs(lines, runs, folder, dvdd, probe=None):
    """fc in kHz of the filter at each code, from the transient deck with its code lines held by sources.

    probe is the transient's draw probe, which a seeded .ac run must repeat.
    """
    sources = [f"vcode{bit} code{bit} 0 dc 0" for bit in range(CODE_BITS)]
    sources += ["vreset reset 0 dc 0", "vstrobe strobe 0 dc 0"]
    ac_lines = dc_sources(without_sar(whole_filter(lines))) + ["", "* code lines held by sources"] + sources
    drawn = run_ngspice(folder, "ac", ac_lines + ac_control(runs, dvdd)).get(PROBE)
    if probe is not None and os.environ.get("SIGNOFF_SEED") and drawn != probe:
        raise BenchError(f"the .ac deck drew another mismatch sample than the transient "
                         f"(draw probe {drawn} against {probe}), see ac.log")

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
    probe = figures.pop(PROBE, None)
    if show:
        for name, value in figures.items():
            show(name, value, 10)

    found = ac_runs(lines, parse_runs(texts, figures), folder, dvdd, probe)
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

"""MOS sizes in SPICE netlists against the range of the kit's sg13_hv model card.

The card is valid for L of 0.45 to 10 um (NMOS) or 0.40 to 10 um (PMOS) and a
finger width of 0.3 to 10 um. Outside it the model extrapolates, so a longer
device is drawn as a series stack and a wider one as fingers.
"""

import argparse
import re
import sys
from pathlib import Path

LENGTH = {"sg13_hv_nmos": (0.45e-6, 10e-6), "sg13_hv_pmos": (0.40e-6, 10e-6)}
FINGER_WIDTH = (0.3e-6, 10e-6)

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumk]?)", re.I)

# rounding in a typed size must not fail a device drawn at the limit
SLACK = 1e-12


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def statements(lines):
    """Lines joined with their continuations, each with the number of its first line."""
    joined = []
    for number, line in enumerate(lines, 1):
        text = line.split(";")[0].rstrip()
        if text.startswith("+") and joined:
            joined[-1][1] += " " + text[1:]
        elif text.strip() and not text.lstrip().startswith("*"):
            joined.append([number, text])
    return joined


def devices(lines):
    """Every sg13_hv MOS instance as (line, name, model, length, finger width)."""
    found = []
    for number, text in statements(lines):
        words = text.split()
        if not words[0].lower().startswith("x"):
            continue
        models = [word for word in words if word.lower() in LENGTH]
        if not models:
            continue
        parameters = {}
        for word in words[words.index(models[0]) + 1:]:
            name, equals, setting = word.partition("=")
            if not equals or not name or not setting:
                raise NetlistError(f"line {number}: {word!r} is not NAME=VALUE")
            parameters[name.lower()] = setting
        for needed in ("w", "l"):
            if needed not in parameters:
                raise NetlistError(f"line {number}: {words[0]} has no {needed}")
        try:
            width = value(parameters["w"])
            length = value(parameters["l"])
            fingers = value(parameters.get("ng", "1"))
        except NetlistError as error:
            raise NetlistError(f"line {number}: {words[0]}: {error}") from None
        if fingers < 1 or fingers != int(fingers):
            raise NetlistError(f"line {number}: {words[0]} has ng={parameters['ng']}")
        found.append((number, words[0], models[0].lower(), length, width / fingers))
    return found


def outside(lines):
    """Messages for the devices outside the card, one each."""
    messages = []
    for number, name, model, length, finger in devices(lines):
        shortest, longest = LENGTH[model]
        if not shortest - SLACK <= length <= longest + SLACK:
            messages.append(f"line {number}: {name} {model} has L = {length * 1e6:.4g} um, "
                            f"outside {shortest * 1e6:g} to {longest * 1e6:g} um")
        if not FINGER_WIDTH[0] - SLACK <= finger <= FINGER_WIDTH[1] + SLACK:
            messages.append(f"line {number}: {name} {model} has a finger {finger * 1e6:.4g} um wide, "
                            f"outside {FINGER_WIDTH[0] * 1e6:g} to {FINGER_WIDTH[1] * 1e6:g} um")
    return messages


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gertune.modelcard", description=__doc__)
    parser.add_argument("netlists", nargs="+", type=Path)
    args = parser.parse_args(argv)

    failed = False
    count = 0
    for path in args.netlists:
        try:
            lines = path.read_text().splitlines()
            count += len(devices(lines))
            messages = outside(lines)
        except (NetlistError, OSError) as error:
            print(f"{path}: {error}", file=sys.stderr)
            failed = True
            continue
        for message in messages:
            print(f"{path}: {message}", file=sys.stderr)
        failed = failed or bool(messages)
    if count == 0:
        print("no sg13_hv device found", file=sys.stderr)
        failed = True
    if failed:
        sys.exit(1)
    print(f"{count} sg13_hv devices inside the model card")


if __name__ == "__main__":
    main()

import pathlib
import subprocess
import sys

import pytest

from gertune.modelcard import NetlistError, devices, outside

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def lines(name):
    return (CASES / name).read_text().splitlines()


def run(*paths):
    return subprocess.run([sys.executable, "-m", "gertune.modelcard", *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True)


def test_devices_at_the_ends_of_the_card():
    found = devices(lines("modelcard_in_range.spice"))
    assert [(name, round(length * 1e6, 3), round(finger * 1e6, 3)) for _, name, _, length, finger in found] == [
        ("xn1", 0.45, 10.0), ("xn2", 10.0, 0.3), ("xp1", 0.4, 10.0), ("xp2", 10.0, 2.0)]
    assert outside(lines("modelcard_in_range.spice")) == []


def test_too_long():
    messages = outside(lines("modelcard_too_long.spice"))
    assert len(messages) == 1 and "xn1" in messages[0] and "L = 14.2 um" in messages[0]


def test_too_wide():
    messages = outside(lines("modelcard_too_wide.spice"))
    assert len(messages) == 1 and "xp1" in messages[0] and "32 um wide" in messages[0]


def test_fingers_bring_a_wide_device_inside():
    text = ["xp1 a b avdd avdd sg13_hv_pmos w=32u l=8u ng=4"]
    assert outside(text) == []


def test_nmos_shorter_than_its_card():
    text = ["xn1 a b vss vss sg13_hv_nmos w=1u l=0.4u"]
    assert len(outside(text)) == 1


def test_garbled_line():
    with pytest.raises(NetlistError, match="4.2x"):
        devices(lines("modelcard_garbled.spice"))


def test_missing_length():
    with pytest.raises(NetlistError, match="no l"):
        devices(["xn1 a b vss vss sg13_hv_nmos w=1u"])


def test_command_fails_on_each_bad_case():
    for name in ("modelcard_too_long.spice", "modelcard_too_wide.spice", "modelcard_garbled.spice"):
        result = run(CASES / name)
        assert result.returncode == 1, name
        assert name in result.stderr


def test_command_fails_on_a_missing_file():
    result = run(CASES / "no_such_netlist.spice")
    assert result.returncode == 1


def test_every_device_of_the_project_inside_the_card():
    netlists = sorted((ROOT / "circuits").glob("*.spice")) + sorted((ROOT / "benches").glob("*.sp"))
    result = run(*netlists)
    assert result.returncode == 0, result.stderr

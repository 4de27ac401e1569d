import math
import subprocess

import numpy as np
import pytest

from gertune.blocks import (BlockError, admittance, capacitance, code_points, excess_delay, integrator_loads,
                            odd_fit)
from gertune.cosim_ac import BenchError

VOLTS = np.arange(-0.5, 0.5001, 0.025)


def test_odd_fit_recovers_gm_and_c3():
    # an even term and an offset, as a cell's common mode leaves them, do not move the fit
    current = 7.3e-6 * (VOLTS - 0.065 * VOLTS ** 3) + 2e-7 * VOLTS ** 2 + 1e-9
    gm, c3 = odd_fit(VOLTS, current)
    assert gm == pytest.approx(7.3e-6, rel=1e-9)
    assert c3 == pytest.approx(-0.065, rel=1e-6)


def test_odd_fit_keeps_the_sign_of_c3():
    _, c3 = odd_fit(VOLTS, 7.3e-6 * (VOLTS + 0.13 * VOLTS ** 3))
    assert c3 == pytest.approx(0.13, rel=1e-6)


def test_odd_fit_fails_on_a_reversed_cell():
    with pytest.raises(BlockError, match="falls with its input"):
        odd_fit(VOLTS, -7.3e-6 * VOLTS)


def test_odd_fit_fails_on_a_short_or_broken_curve():
    with pytest.raises(BlockError, match="at least 9 points"):
        odd_fit(VOLTS[:5], VOLTS[:5])
    broken = 7.3e-6 * VOLTS
    broken[3] = np.nan
    with pytest.raises(BlockError, match="NaN"):
        odd_fit(VOLTS, broken)
    narrow = np.linspace(-0.1, 0.1, 21)
    with pytest.raises(BlockError, match="does not reach"):
        odd_fit(narrow, narrow)


def test_excess_delay_of_a_known_lag():
    response = 7.3e-6 * np.exp(-2j * math.pi * 100e3 * 8e-9)
    assert excess_delay(100e3, response) == pytest.approx(8e-9, rel=1e-9)
    assert excess_delay(100e3, np.conj(response)) == pytest.approx(-8e-9, rel=1e-9)


def test_excess_delay_fails_on_an_inverted_cell():
    with pytest.raises(BlockError, match="no transconductance"):
        excess_delay(100e3, -7.3e-6 + 1e-8j)


def filter_columns(freq, c1, c2, g1, g2, gm):
    columns = [[], [], [], []]
    for f in freq:
        s = 2j * math.pi * f
        matrix = np.linalg.inv(np.array([[s * c1 + g1, gm / 2], [-gm / 2, s * c2 + g2 + gm / 2]]))
        for column, value in zip(columns, (matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1])):
            column.append(value)
    return [np.array(column) for column in columns]


def test_integrator_loads_of_a_known_filter():
    freq = np.array([1e3, 1e4, 1e5, 1e6])
    c1, c2, g1, g2 = integrator_loads(freq, filter_columns(freq, 8.27e-12, 4.12e-12, 11e-9, 12e-9, 7.3e-6))
    assert (c1, c2) == (pytest.approx(8.27e-12, rel=1e-9), pytest.approx(4.12e-12, rel=1e-9))
    assert (g1, g2) == (pytest.approx(11e-9, rel=1e-6), pytest.approx(12e-9, rel=1e-6))


def test_integrator_loads_catch_swapped_columns():
    freq = np.array([1e3, 1e6])
    z11, z21, z12, z22 = filter_columns(freq, 8.27e-12, 4.12e-12, 11e-9, 12e-9, 7.3e-6)
    _, _, _, g2 = integrator_loads(freq, [z11, z12, z21, z22])
    assert g2 == pytest.approx(12e-9 + 7.3e-6, rel=1e-6)


def test_integrator_loads_fail_on_a_singular_matrix():
    with pytest.raises(BlockError, match="singular"):
        admittance(1, 1, 1, 1)


def test_capacitance_of_a_node():
    assert capacitance(1e6, 1 / (2e-3 + 2j * math.pi * 1e6 * 8.25e-12)) == pytest.approx(8.25e-12, rel=1e-9)
    with pytest.raises(BlockError):
        capacitance(1e6, 1 / (2e-3 - 1j * 1e-5))


def test_code_points_of_a_sweep():
    sweep = np.arange(0, 31.0001, 0.125)
    values = np.vstack([1 + sweep, 2 * sweep])
    found = code_points(sweep, values)
    assert found.shape == (2, 32)
    assert found[0][12] == pytest.approx(13) and found[1][31] == pytest.approx(62)
    with pytest.raises(BlockError, match="no point at code 31"):
        code_points(sweep[:-8], values[:, :-8])


def test_block_run_fails_on_a_transient_operating_point(tmp_path, monkeypatch):
    from pathlib import Path

    from gertune.model_bench import block_run

    def fake_run(*args, **kwargs):
        log = "Note: Transient op started\nNote: Transient op finished successfully\nvbn_v = 0.88\n"
        return subprocess.CompletedProcess(args, 0, stdout=log, stderr="")

    monkeypatch.setattr(subprocess, "run", fake_run)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(BenchError, match="not found directly"):
        block_run("bias", {}, Path.cwd(), tmp_path)


def test_block_run_passes_its_parameters(tmp_path, monkeypatch):
    from pathlib import Path

    from gertune.model_bench import block_run

    def fake_run(*args, **kwargs):
        return subprocess.CompletedProcess(args, 0, stdout="vbn_v = 0.88\n", stderr="")

    monkeypatch.setattr(subprocess, "run", fake_run)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert block_run("dac", {"vbp_drop_v": 1.037}, Path.cwd(), tmp_path) == {"vbn_v": 0.88}
    deck = (tmp_path / "model_dac.sp").read_text().splitlines()
    assert deck[3] == ".param vbp_drop_v=1.037"
    assert not any(line.startswith(".csparam vbp_drop_v") for line in deck)
    block_run("gm", {"current_0": 7.4e-7}, Path.cwd(), tmp_path, vectors=True)
    deck = (tmp_path / "model_gm.sp").read_text().splitlines()
    assert deck[3:5] == [".param current_0=7.4e-07", ".csparam current_0={current_0}"]

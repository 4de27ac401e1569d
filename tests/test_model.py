import math
from pathlib import Path

import numpy as np
import pytest

from gertune.model import (Comparator, Filter, Model, ModelError, Replica, biquad, check_parameters, fc_3db,
                           fc_of_biquad, hd3_dbc, main, noise_uvrms, read_parameters, sar_search, transfer)

CASES = Path(__file__).parent / "cases"

# Butterworth at 100 kHz with C2 = 4 pF, so every cell has gm = 2 sqrt(2) C2 w0
C2 = 4e-12
GM = 2 * math.sqrt(2) * C2 * 2 * math.pi * 100e3
BUTTERWORTH = Filter(GM, GM, GM, GM, 2 * C2, C2)


def plain(params):
    """Parameters as a file holds them, with lists in place of arrays."""
    return {key: (value.tolist() if isinstance(value, np.ndarray) else value) for key, value in params.items()}


@pytest.fixture
def params():
    return read_parameters(CASES / "model_butterworth.json")


# biquad

def test_butterworth_q_and_fc():
    w0, q, dc_gain = biquad(BUTTERWORTH)
    assert q == pytest.approx(1 / math.sqrt(2), rel=1e-12)
    assert w0 == pytest.approx(2 * math.pi * 100e3, rel=1e-12)
    assert dc_gain == pytest.approx(1, rel=1e-12)
    assert fc_of_biquad(w0, q) == pytest.approx(100e3, rel=1e-12)
    assert fc_3db(BUTTERWORTH) == pytest.approx(100e3, rel=1e-9)


def test_butterworth_is_3db_down_at_100khz():
    assert 20 * math.log10(abs(transfer(BUTTERWORTH, 100e3))) == pytest.approx(-3.0103, abs=1e-4)
    assert abs(transfer(BUTTERWORTH, 1.0)) == pytest.approx(1, rel=1e-9)


def test_twice_the_gm_doubles_fc():
    assert fc_3db(BUTTERWORTH.scaled(gm=2)) == pytest.approx(200e3, rel=1e-9)


def test_twice_the_capacitance_halves_fc():
    assert fc_3db(BUTTERWORTH.scaled(capacitance=2)) == pytest.approx(50e3, rel=1e-9)


def test_twice_c1_alone_lowers_q():
    filt = Filter(GM, GM, GM, GM, 4 * C2, C2)
    w0, q, _ = biquad(filt)
    assert q == pytest.approx(0.5, rel=1e-12)

    # Q = 0.5 puts the -3 dB point at sqrt(sqrt(2) - 1) of f0, and f0 falls by sqrt(2)
    assert fc_3db(filt) == pytest.approx(100e3 / math.sqrt(2) * math.sqrt(math.sqrt(2) - 1), rel=1e-9)


def test_output_conductance_lowers_the_dc_gain():
    _, _, dc_gain = biquad(Filter(GM, GM, GM, GM, 2 * C2, C2, g1=GM / 1000))
    assert dc_gain == pytest.approx(1 / (1 + 2 / 1000 * (1 + 0)), rel=1e-9)


def test_excess_phase_raises_fc():
    delayed = Filter(GM, GM, GM, GM, 2 * C2, C2, delay=10e-9)
    assert fc_3db(delayed) > 1.005 * fc_3db(BUTTERWORTH)


# distortion and noise

def test_hd3_follows_c3():
    once = hd3_dbc(BUTTERWORTH, -0.05)
    assert hd3_dbc(BUTTERWORTH, -0.1) == pytest.approx(once + 20 * math.log10(2), abs=1e-9)
    assert hd3_dbc(BUTTERWORTH, 0.05) == pytest.approx(once, abs=1e-9)
    assert hd3_dbc(BUTTERWORTH, 0.0) == -math.inf


def test_hd3_falls_with_frequency():
    # the feedback cell undoes the input cell's curvature as far as the output follows the input
    low = hd3_dbc(BUTTERWORTH, -0.1, freq=100.0)
    assert low - hd3_dbc(BUTTERWORTH, -0.1, freq=1e3) == pytest.approx(-20, abs=0.01)


def test_white_cell_noise_against_its_integral():
    freq = np.logspace(0, 5, 51)
    current = np.full_like(freq, 1e-12)
    density = 1e-12 / GM

    # two cells reach the input as they are, two through 2 C1 s/gm, which is sqrt(2) at 100 kHz
    band = (100e3 - 1) * 2 + 2 * 2 * ((100e3) ** 3 - 1) / (3 * (100e3) ** 2)
    expected = 1e6 * density * math.sqrt(band)
    assert noise_uvrms(BUTTERWORTH, freq, current, 1e-9, 27) == pytest.approx(expected, rel=1e-3)
    assert noise_uvrms(BUTTERWORTH, freq, 2 * current, 1e-9, 27) == pytest.approx(2 * expected, rel=1e-3)


def test_source_resistors_alone():
    freq = np.array([1.0, 1e5])
    kelvin = 300 - 273.15
    expected = 1e6 * math.sqrt(2 * 4 * 1.380649e-23 * 300 * 1000 * (100e3 - 1))
    assert noise_uvrms(BUTTERWORTH, freq, np.zeros(2), 1000, kelvin) == pytest.approx(expected, rel=1e-9)


# replica, comparator and SAR

def ramp(capacitance, swing=(0.0, 0.7), switch_ohm=0.0, c3=0.0):
    return Replica(GM, GM, c3, 0.3, np.array(swing), np.array(capacitance), switch_ohm)


def test_ramp_on_a_fixed_capacitance():
    replica = ramp([8e-12, 8e-12])
    assert replica.current() == pytest.approx(GM * 0.3, rel=1e-12)
    assert replica.time_to(0.6) == pytest.approx(8e-12 * 0.6 / (GM * 0.3), rel=1e-12)


def test_ramp_on_a_falling_capacitance():
    # C falls from 8 to 6 pF over 0.6 V, so the charge to 0.6 V is 7 pF times 0.6 V
    replica = ramp([8e-12, 6e-12, 6e-12], swing=(0.0, 0.6, 0.7))
    assert replica.charge(0.6) == pytest.approx(7e-12 * 0.6, rel=1e-12)
    assert replica.charge(0.3) == pytest.approx(0.3 * 7.5e-12, rel=1e-12)


def test_reset_residue_and_curvature_shorten_the_ramp():
    plain = ramp([8e-12, 8e-12]).time_to(0.6)
    residue = ramp([8e-12, 8e-12], switch_ohm=1000)
    assert residue.time_to(0.6) == pytest.approx(plain * (1 - GM * 0.3 * 1000 / 0.6), rel=1e-12)
    assert ramp([8e-12, 8e-12], c3=-0.1).time_to(0.6) == pytest.approx(plain / (1 - 0.1 * 0.09), rel=1e-12)


def test_ramp_beyond_the_measured_swing_fails():
    with pytest.raises(ModelError, match="outside"):
        ramp([8e-12, 8e-12]).charge(0.8)


def test_comparator_reads_the_ramp_lag_before_the_strobe():
    replica = ramp([8e-12, 8e-12])
    crossing = replica.time_to(0.6)
    assert Comparator(0.6, lag=10e-9).ramp_above(replica, crossing + 11e-9)
    assert not Comparator(0.6, lag=10e-9).ramp_above(replica, crossing + 9e-9)
    assert not Comparator(0.6, lag=10e-9, offset=0.01).ramp_above(replica, crossing + 11e-9)


def test_sar_keeps_the_last_code_below_the_threshold():
    assert sar_search(lambda code: code > 20) == 20
    assert sar_search(lambda code: code > 12) == 12
    assert sar_search(lambda code: True) == 0
    assert sar_search(lambda code: False) == 31


def test_sar_lands_on_the_known_code(params):
    model = Model(params)
    assert model.code() == 12
    assert model.fc(12) == pytest.approx(100e3, rel=1e-9)


def test_swapped_decision_lands_on_a_wrong_code(params, monkeypatch):
    def swapped(self, replica, period):
        return replica.time_to(self.threshold()) > period - self.lag

    monkeypatch.setattr(Comparator, "ramp_above", swapped)
    assert Model(params).code() != 12


# whole model

def test_figures_of_the_ideal_design(params):
    figures = Model(params).figures()
    assert figures["model_code"] == 12
    assert figures["model_fc_khz"] == pytest.approx(100, rel=1e-9)
    assert figures["model_q"] == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert figures["gain_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["hd3_dbc"] == -math.inf

    # the trip lies halfway to code 13, so the SAR gives up half a step
    half_step = math.sqrt((1 + 12 * 2.5 / 31) / (1 + 12.5 * 2.5 / 31))
    assert figures["residual_sar_pct"] == pytest.approx(100 * (half_step - 1), rel=1e-6)
    assert figures["residual_total_pct"] == pytest.approx(0, abs=1e-9)


def test_twice_the_gm_doubles_the_held_code_fc(params):
    params["gm_us"] = 2 * params["gm_us"]
    assert Model(params).fc(12) == pytest.approx(200e3, rel=1e-9)


def test_twice_the_capacitances_halves_the_held_code_fc(params):
    params["c1_ff"] *= 2
    params["c2_ff"] *= 2
    assert Model(params).fc(12) == pytest.approx(50e3, rel=1e-9)


def test_a_slower_replica_trims_to_a_higher_code(params):
    params["replica_ff"] = 1.1 * params["replica_ff"]
    assert Model(params).code() == 17


def test_toml_reads_as_json():
    json_figures = Model(read_parameters(CASES / "model_butterworth.json")).figures()
    toml_figures = Model(read_parameters(CASES / "model_butterworth.toml")).figures()
    assert toml_figures["model_fc_khz"] == json_figures["model_fc_khz"]
    assert toml_figures["model_code"] == json_figures["model_code"]


# parameter file

def test_missing_file_fails(tmp_path):
    with pytest.raises(ModelError, match="No such file"):
        read_parameters(tmp_path / "none.json")


def test_garbled_file_fails():
    with pytest.raises(ModelError, match="not readable as json"):
        read_parameters(CASES / "model_garbled.json")


def test_missing_key_fails():
    with pytest.raises(ModelError, match="missing key vth_v"):
        read_parameters(CASES / "model_missing_key.json")


def test_a_word_in_place_of_a_number_fails(params):
    raw = plain(params)
    raw["c1_ff"] = "8 pF"
    with pytest.raises(ModelError, match="c1_ff is not a finite number"):
        check_parameters(raw)


def test_a_short_code_list_fails(params):
    raw = plain(params)
    raw["gm_us"] = raw["gm_us"][:31]
    with pytest.raises(ModelError, match="gm_us holds 31 values, expected 32"):
        check_parameters(raw)


def test_command_line_fails_on_a_garbled_file(capsys):
    with pytest.raises(SystemExit) as stop:
        main([str(CASES / "model_garbled.json")])
    assert "not readable as json" in str(stop.value)


def test_command_line_prints_the_figures(capsys):
    main([str(CASES / "model_butterworth.json")])
    lines = capsys.readouterr().out.splitlines()
    assert "model_code = 12" in lines
    assert "model_fc_khz = 100" in lines


# ecg range

def ecg_parameters(params):
    """The Butterworth case with every capacitance ten times larger, integrating for 20 periods."""
    ecg = dict(params)
    ecg["range"] = "ecg"
    ecg["integration_periods"] = 20.0
    for key in ("c1_ff", "c2_ff"):
        ecg[key] = params[key] * 10
    ecg["replica_ff"] = params["replica_ff"] * 10
    return ecg


def test_ecg_range_lands_on_the_same_code_at_10khz(params):
    figures = Model(ecg_parameters(params)).figures()
    assert figures["model_code"] == Model(params).figures()["model_code"]
    assert figures["model_fc_khz"] == pytest.approx(10, rel=0.02)


def test_ecg_range_residual_terms_hold_against_10khz(params):
    ecg = Model(ecg_parameters(params))
    terms = ecg.residual_terms(ecg.code())
    assert math.prod(terms.values()) * 10e3 == pytest.approx(ecg.fc(ecg.code()), rel=1e-6)


def test_ecg_range_with_100khz_periods_fails(params):
    raw = plain(params)
    raw["range"] = "ecg"
    with pytest.raises(ModelError, match="integrates for 20"):
        check_parameters(raw)


def test_unknown_range_fails(params):
    raw = plain(params)
    raw["range"] = "50k"
    with pytest.raises(ModelError, match="range must be one of"):
        check_parameters(raw)

import pytest

from gertune.cosim_ac import BenchError, ac_control, without_sar

DECK = """title
vavdd avdd 0 dc 3.3
xsar clk en ready cmp code4 code3
+ code2 code1 code0 reset strobe done dvdd 0 sar_digital
xchip a b
+ c d gertune_analog
.control
tran 1n 1u
.endc
.end""".splitlines()


def test_sar_instance_and_control_are_removed():
    lines = without_sar(DECK)
    assert lines == ["title", "vavdd avdd 0 dc 3.3", "xchip a b", "+ c d gertune_analog"]


def test_deck_without_sar_fails():
    with pytest.raises(BenchError, match="no instance xsar"):
        without_sar([line for line in DECK if "sar" not in line and not line.startswith("+ code2")])


def test_code_levels_follow_the_bits():
    lines = ac_control([("low", 1), ("high", 16)], 1.2)
    first = [line for line in lines[: lines.index("ac dec 100 1k 1Meg")] if "vcode" in line]
    assert first == ["alter vcode0 dc = 1.2", "alter vcode1 dc = 0.0", "alter vcode2 dc = 0.0",
                     "alter vcode3 dc = 0.0", "alter vcode4 dc = 0.0"]
    second = [line for line in lines[lines.index("ac dec 100 1k 1Meg"):] if "vcode" in line]
    assert second[0] == "alter vcode0 dc = 0.0" and second[4] == "alter vcode4 dc = 1.2"
    assert "wrdata low.txt v(outp)-v(outn)" in lines and "wrdata high.txt v(outp)-v(outn)" in lines


def test_sources_lose_their_transient_functions():
    from gertune.cosim_ac import dc_sources
    lines = dc_sources(["vavdd avdd 0 dc {vdd} pwl(0 0 100u {vdd})",
                        "ven ens 0 dc 0 pwl(0 0 3u 0",
                        "+ 3.001u {dvdd})",
                        "vsp sp vcm dc 0 ac 0.5 sin(0 0.1 10k)",
                        "xrp a b 0 rppd w=1u l=3.5u b=0"])
    assert lines == ["vavdd avdd 0 dc {vdd}", "ven ens 0 dc 0", "vsp sp vcm dc 0 ac 0.5",
                     "xrp a b 0 rppd w=1u l=3.5u b=0"]


def test_an_error_line_fails_the_run(tmp_path, monkeypatch):
    import subprocess

    from gertune.cosim_ac import run_ngspice

    def fake_run(*args, **kwargs):
        log = "cal_code = 1.2e+01\nError: no such vector outp\n"
        return subprocess.CompletedProcess(args, 0, stdout=log, stderr="")

    monkeypatch.setattr(subprocess, "run", fake_run)
    with pytest.raises(BenchError, match="no such vector outp"):
        run_ngspice(tmp_path, "ac", ["title", ".end"])


def test_figures_are_read_from_the_log(tmp_path, monkeypatch):
    import subprocess

    from gertune.cosim_ac import run_ngspice

    def fake_run(*args, **kwargs):
        log = "tdone = 4.05e-05 targ= 4.05e-05\ncal_time_us = 3.75e+01\ncal_code = 1.2e+01\n"
        return subprocess.CompletedProcess(args, 0, stdout=log, stderr="")

    monkeypatch.setattr(subprocess, "run", fake_run)
    assert run_ngspice(tmp_path, "transient", ["title", ".end"]) == {"cal_time_us": 37.5, "cal_code": 12.0}


def test_a_parameter_of_the_header_replaces_the_decks_default(tmp_path, monkeypatch):
    from gertune.cosim_ac import netlist_lines

    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=3.3\n.param ECG=1\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param ecg=0\n.param other=2\nvecg ecg 0 dc {ecg}\n.end\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    lines = netlist_lines(deck, tmp_path, tmp_path)
    assert ".param ecg=0" not in lines
    assert ".param other=2" in lines
    assert lines[1] == f".include {header}"


def load_model_deck(tmp_path, monkeypatch, filter_cell="cell"):
    from gertune.cosim_ac import netlist_lines

    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.3\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt cell a vss\nxm1 a a vss vss sg13_hv_nmos w=1u l=1u\n"
                     "xm2 a a vss vss sg13_hv_pmos w=1u\n+ l=1u\nxr a vss vss rppd w=1u l=5u b=0\n.ends\n")
    circuits = tmp_path / "circuits"
    circuits.mkdir()
    (circuits / "filter.spice").write_text(f".subckt filter a vss\nx1 a vss {filter_cell}\nx2 a vss cell\n"
                                           "xc a vss cap_cmim w=5u l=5u\n.ends\n")
    (circuits / "filter_load.spice").write_text(".subckt filter a vss\n* a load\n"
                                                "xm a a vss vss sg13_hv_nmos w=1u l=1u\nxdraws vss filter_draws\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include circuits/filter_load.spice\nxsar a b sar_digital\nxf a 0 filter\n"
                    ".control\ntran 1n 1u\n.endc\n.end\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    return netlist_lines(deck, tmp_path, tmp_path)


def test_the_load_model_takes_the_filters_missing_draws(tmp_path, monkeypatch):
    lines = load_model_deck(tmp_path, monkeypatch)

    # two cells of two MOS and a resistor, and a capacitor, against one MOS
    start = lines.index(".subckt filter_draws vss")
    padding = lines[start:lines.index(".ends", start)]
    assert sum(line.count("agauss(") for line in padding) == 2 * (24 + 24 + 3) + 2 - 24

    # the probe draws last and is printed before the analysis
    control = lines.index(".control")
    assert lines[control - 1].startswith("rdraw_probe ")
    assert lines[control + 1:control + 3] == ["let draw_probe = @rdraw_probe[resistance]", "print draw_probe"]


def test_the_ac_deck_takes_the_filter_back(tmp_path, monkeypatch):
    from gertune.cosim_ac import whole_filter

    lines = whole_filter(load_model_deck(tmp_path, monkeypatch))
    assert f".include {tmp_path / 'circuits' / 'filter.spice'}" in lines
    assert not any("filter_load" in line for line in lines)


def test_a_kit_device_without_a_draw_count_fails(tmp_path, monkeypatch):
    with pytest.raises(BenchError, match="no mismatch draw count for the kit device sg13_lv_nmos"):
        load_model_deck(tmp_path, monkeypatch, filter_cell="sg13_lv_nmos")


def test_a_seeded_ac_run_must_repeat_the_transients_draw(tmp_path, monkeypatch):
    from gertune import cosim_ac

    monkeypatch.setattr(cosim_ac, "run_ngspice", lambda *args: {"draw_probe": 1012.5})
    lines = ["title", "xsar a b", "+ c sar_digital", "xchip a b chip", ".end"]
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    with pytest.raises(BenchError, match="another mismatch sample"):
        cosim_ac.ac_runs(lines, [], tmp_path, 1.2, probe=987.25)
    assert cosim_ac.ac_runs(lines, [], tmp_path, 1.2, probe=1012.5) == {}

    # without a seed no mismatch is drawn, and the probe is not compared
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert cosim_ac.ac_runs(lines, [], tmp_path, 1.2, probe=987.25) == {}


def test_the_load_model_follows_the_filter():
    from pathlib import Path

    circuits = Path(__file__).resolve().parent.parent / "circuits"
    model = (circuits / "filter_load.spice").read_text().splitlines()

    # every bank of the filter, on the same nodes
    banks = [line for line in (circuits / "filter.spice").read_text().splitlines() if line.endswith(" cap_bank")]
    assert banks and banks == [line for line in model if line.endswith(" cap_bank")]

    # the gm cell's ib diodes and clamp, one set for each of the four cells
    cell = {line.split()[0]: line.split()[5:] for line in (circuits / "gm_cell.spice").read_text().splitlines()
            if line.split()[:1] in (["xm8_d"], ["xm8_s"], ["xm14"])}
    for number in range(1, 5):
        devices = {line.split()[0]: line.split()[5:] for line in model if line.split()[:1] in
                   ([f"xm8_{number}d"], [f"xm8_{number}s"], [f"xm14_{number}"])}
        assert devices == {f"xm8_{number}d": cell["xm8_d"], f"xm8_{number}s": cell["xm8_s"], f"xm14_{number}": cell["xm14"]}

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

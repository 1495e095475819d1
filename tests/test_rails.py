import os
import re
import subprocess
import sys
import tomllib

import numpy
import pytest

from classquare import ngspice, rails
from classquare.errors import ClassquareError

from .conftest import ROOT

CASES = ROOT / "tests" / "cases" / "rails"


@pytest.fixture(scope="module")
def waveforms(tmp_path_factory, sky130):
    """The raw files that tests/cases/rails/rails.sp writes, in a folder of the test's own."""
    folder = tmp_path_factory.mktemp("rails")
    ngspice.run(sky130, (CASES / "rails.sp").read_text(), folder, "rails")
    return folder


def row_limit():
    config = tomllib.loads((ROOT / "signoff" / "multiplier_sky130.toml").read_text())
    row, = [row for row in config["spec"] if row["name"] == "phases_rail_mv"]
    assert row["figure"] == "phases.rail_mv" and row["unit"] == "mV"
    return row["max"]


def figure(text):
    found = re.fullmatch(r"rail_mv = (\S+)\n\* worst: (\S+) \S+ mV (above VDD|below VSS) at (\S+) us", text)
    assert found, text
    return float(found[1]), found[2], found[3], float(found[4]) * 1e-6


# rows against the bar

def test_node_110_mv_below_vss_fails(waveforms):
    millivolts, name, where, time = figure(rails.report(waveforms / "below_110.raw"))
    assert millivolts == pytest.approx(110, abs=0.01)
    assert millivolts > row_limit()
    assert (name, where) == ("xdut.under", "below VSS")
    assert time == pytest.approx(2e-9, abs=1e-12)


def test_node_90_mv_below_vss_passes(waveforms):
    millivolts, name, where, _ = figure(rails.report(waveforms / "below_90.raw"))
    assert millivolts == pytest.approx(90, abs=0.01)
    assert millivolts <= row_limit()
    assert (name, where) == ("xdut.under", "below VSS")


# one node past each rail

def test_larger_excursion_above_vdd(waveforms):
    millivolts, name, where, time = figure(rails.report(waveforms / "above_larger.raw"))
    assert millivolts == pytest.approx(80, abs=0.01)
    assert (name, where) == ("xdut.over", "above VDD")
    assert time == pytest.approx(5e-9, abs=1e-12)


def test_larger_excursion_below_vss(waveforms):
    millivolts, name, where, _ = figure(rails.report(waveforms / "below_larger.raw"))
    assert millivolts == pytest.approx(80, abs=0.01)
    assert (name, where) == ("xdut.under", "below VSS")


def test_nodes_outside_the_generator_are_left_out(waveforms):
    _, volts = rails.read(waveforms / "below_90.raw")
    assert "xdut.xstub.inside" not in volts and "other" not in volts
    assert set(rails.PORTS) | {"xdut.under", "xdut.over"} == set(volts)


def test_figure_is_zero_inside_the_rails():
    times = numpy.array([0.0, 1e-9, 2e-9])
    volts = {"vddg": numpy.full(3, 3.3), "xdut.a": numpy.array([0.0, 1.0, 3.3]), "xdut.b": numpy.array([0.2, 3.1, 0.4])}
    assert rails.excursion(times, volts)[0] == 0


@pytest.mark.parametrize("name, kept", [
    ("xdut.kill", True), ("xdut.a_n120_34#", True), ("s1a", True), ("vddg", True),
    ("xdut.xtl_c.a", False), ("m.xdut.xxk4_p.msky130_fd_pr__pfet_g5v0d10v5#body", False),
    ("xbias.top", False), ("vdd", False), ("xdut.", False),
])
def test_generator_nodes(name, kept):
    assert rails.in_generator(name) is kept


# files that give no figure

def failure(path, capsys):
    assert rails.main([str(path)]) == 2
    out, err = capsys.readouterr()
    assert out == ""
    assert str(path) in err
    return err


def test_missing_file_fails(tmp_path, capsys):
    assert "missing" in failure(tmp_path / "rails.raw", capsys)


def test_empty_file_fails(tmp_path, capsys):
    path = tmp_path / "rails.raw"
    path.write_bytes(b"")
    assert "empty" in failure(path, capsys)


def test_text_file_fails(tmp_path, capsys):
    path = tmp_path / "rails.raw"
    path.write_text("Title: not a waveform file\n")
    failure(path, capsys)


def test_cut_file_fails(tmp_path, waveforms, capsys):
    path = tmp_path / "rails.raw"
    path.write_bytes((waveforms / "below_90.raw").read_bytes()[:20000])
    assert "can't be read" in failure(path, capsys)


def test_file_without_generator_node_fails(waveforms, capsys):
    assert "no net of the generator" in failure(waveforms / "outside.raw", capsys)


def test_no_raw_file_named(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert rails.main([]) == 2
    assert capsys.readouterr().out == ""


# as signoff's post runs it

def test_post_command_reads_signoff_dir(waveforms):
    config = tomllib.loads((ROOT / "signoff" / "multiplier_sky130.toml").read_text())
    bench, = [bench for bench in config["bench"] if bench["name"] == "phases"]
    assert bench["post"] == ".venv/bin/python -m classquare.rails"
    (waveforms / "post").mkdir(exist_ok=True)
    (waveforms / "post" / rails.RAW).write_bytes((waveforms / "below_110.raw").read_bytes())
    done = subprocess.run([sys.executable, "-m", "classquare.rails"], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(waveforms / "post")})
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout.strip())[:2] == (pytest.approx(110, abs=0.01), "xdut.under")


def test_bench_writes_every_node():
    deck = (ROOT / "benches" / "phases.sp").read_text()
    control = deck.split(".control", 1)[1].split(".endc", 1)[0].strip().split("\n")
    assert control[-1] == f"write {rails.RAW} allv"
    instance, = re.findall(r"(?m)^xdut (.*) phases$", deck)
    assert [net for net in instance.split() if net != "0"] == list(rails.PORTS)
    assert instance.split()[2] == rails.SUPPLY

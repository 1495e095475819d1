import re
import subprocess
import tomllib

import pytest

from classquare import kit as kits
from classquare import phases, render, sizing
from classquare.errors import ClassquareError

from .conftest import ROOT, bench_deck, require

COMMITTED = ROOT / "designs/sky130/phases.toml"
START = 2.5e-6
PERIOD = 2.5e-6
VDD = 3.3


@pytest.fixture(scope="module")
def committed(sky130):
    return sizing.load(COMMITTED, sky130)


@pytest.fixture(scope="module")
def phase_netlists(tmp_path_factory, sky130, committed):
    out = tmp_path_factory.mktemp("build")
    render.render(sky130, committed, ROOT / "templates", out)
    return out / "sky130" / "netlist"


def limits():
    data = tomllib.loads((ROOT / "signoff/multiplier_sky130.toml").read_text())
    return {row["figure"].split(".")[1]: row for row in data["spec"] if row["figure"].startswith("phases.")}


def run(deck, folder):
    require("ngspice")
    path = folder / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    figures = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", done.stdout, re.M))
    return {name: float(value) for name, value in figures.items() if re.match(r"^-?[\d.]+(e[-+]?\d+)?$", value)}


def edges(shift=None):
    """{line: [(time, level)]} of a stand-in generator, phase k starting at START + k PERIOD, order 4."""
    shift = shift or {}
    late, early, first = 60e-9, 2e-9, 1.5e-6
    lines = {name: [] for name in ("S1A", "S2A", "S1B", "S2B", "G2", "OE", "XS", "YS", "VALID")}
    for k in range(9):
        start = START + k * PERIOD
        phase = k % 4 + 1
        after = lambda name: start + late + shift.get((name, k), 0.0)
        before = lambda name: start + early + shift.get((name, k), 0.0)
        if phase in (1, 3):
            lines["S1A"] += [(after("S1A"), 1), (start + PERIOD + early + shift.get(("S1A_off", k), 0.0), 0)]
            lines["S2A"] += [(start + first + shift.get(("S2A", k), 0.0), 0), (start + PERIOD + late, 1)]
        if phase == 2:
            lines["S1B"] += [(after("S1B"), 1), (start + PERIOD + early, 0)]
            lines["S2B"] += [(start + first, 0), (start + PERIOD + late, 1)]
            lines["G2"] += [(after("G2"), 1)]
            lines["XS"] += [(after("XS"), 0)]
        if phase == 3:
            lines["YS"] += [(after("YS"), 1)]
        if phase == 4:
            lines["OE"] += [(after("OE"), 1), (start + PERIOD + early, 0)]
            lines["VALID"] += [(after("VALID"), 1), (start + PERIOD + early, 0)]
            lines["G2"] += [(start + late, 0)]
            lines["XS"] += [(start + late, 1)]
        if phase == 1:
            lines["YS"] += [(after("YS"), 0)]
    return lines


def stand_in(lines):
    """A bench stand-in for the generator: every line a PWL source crossing VDD/2 at the given times."""
    starts = {"S1A": 0, "S2A": 1, "S1B": 0, "S2B": 1, "G2": 0, "OE": 0, "XS": 1, "YS": 1, "VALID": 0}
    text = [".subckt phases CLK RESET_N VDD VSS BIASN S1A S2A S1B S2B G2 G2B OE OEB XS XSB YS YSB VALID"]
    for name, changes in lines.items():
        level = starts[name]
        points = [(0.0, level)]
        for time, new in sorted(changes):
            points += [(time - 5e-9, level), (time + 5e-9, new)]
            level = new
        text.append(f"v{name.lower()} {name} VSS pwl(" + " ".join(f"{t:.4e} {VDD * v:g}" for t, v in points) + ")")
    for name in ("G2B", "OEB", "XSB", "YSB"):
        text.append(f"r{name.lower()} {name} VSS 1meg")
    text.append("rbias BIASN VSS 1meg")
    text.append(".ends phases")
    return "\n".join(text)


def standin_figures(sky130, folder, netlists, lines):
    deck = bench_deck(sky130, sky130.corner("tt"), netlists, stand_in(lines), bench="phases", cell="phases")
    return run(deck, folder)


def test_bench_reads_the_stand_in_edges_as_by_hand(tmp_path, sky130, phase_netlists):
    figures = standin_figures(sky130, tmp_path, phase_netlists, edges())
    # each gap is the late edge less the early one, 60 - 2 ns, and each write's sub-phases are
    # 1.5 us - 60 ns and 2.5 us + 2 ns - 1.5 us
    assert figures["gap_ns"] == pytest.approx(58, abs=0.5)
    assert figures["first_us"] == pytest.approx(1.44, abs=0.001)
    assert figures["lead_us"] == pytest.approx(1.002, abs=0.001)
    assert figures["g2_ns"] == pytest.approx(58, abs=0.5)
    assert figures["valid_phases"] == 4
    assert figures["first_margin_ns"] == pytest.approx((1.44e-6 - figures["first_need_us"] * 1e-6) * 1e9, abs=1)


def test_overlap_of_one_nanosecond_fails_the_gap_row(tmp_path, sky130, phase_netlists):
    figures = standin_figures(sky130, tmp_path, phase_netlists, edges({("S1B", 5): -59e-9}))
    assert figures["gap_a_b"] == pytest.approx(-1, abs=0.5)
    assert figures["gap_ns"] == pytest.approx(-1, abs=0.5) and figures["gap_ns"] < limits()["gap_ns"]["min"]


@pytest.mark.parametrize("late, passes", [(19e-9, False), (21e-9, True)])
def test_gap_just_either_side_of_its_row(tmp_path, sky130, phase_netlists, late, passes):
    figures = standin_figures(sky130, tmp_path, phase_netlists, edges({("OE", 7): late - 60e-9 + 2e-9}))
    assert figures["gap_a_out"] == pytest.approx(late * 1e9, abs=0.5)
    assert (figures["gap_ns"] >= limits()["gap_ns"]["min"]) == passes


@pytest.mark.parametrize("index", [4, 6])
def test_shortest_first_sub_phase_is_found_in_either_write(tmp_path, sky130, phase_netlists, index):
    figures = standin_figures(sky130, tmp_path, phase_netlists, edges({("S2A", index): -0.2e-6}))
    assert figures["first_us"] == pytest.approx(1.24, abs=0.001)


def test_late_clock_and_s2_delay_against_a_transient(tmp_path, sky130, models, committed, phase_netlists):
    corner = sky130.corner("tt")
    deck = "\n".join([
        "late clock and S2 delay of the phase generator",
        sky130.library(corner), f".temp {corner.temp}",
        f".include {phase_netlists}/phases.spice", f".include {phase_netlists}/phases_bias.spice",
        ".option method=gear reltol=1e-4", "vdd vdd 0 3.3", "xbias vdd 0 biasn phases_bias",
        "vrst rn 0 pwl(0 0 1u 0 1.01u 3.3)", "vclk clk 0 pulse(0 3.3 2.5u 10n 10n 1.115u 2.5u)",
        "xdut clk rn vdd 0 biasn s1a s2a s1b s2b g2 g2b oe oeb xs xsb ys ysb valid phases",
        ".control", "tran 1n 10u",
        "meas tran clock_rise when v(clk)=1.65 rise=1 td=4.9u",
        "meas tran late_rise when v(xdut.ckd)=1.65 rise=1 td=4.9u",
        "meas tran clock_fall when v(clk)=1.65 fall=1 td=4.9u",
        "meas tran delay_rise when v(xdut.dly)=1.65 rise=1 td=6.2u",
        "let late_ns = (late_rise - clock_rise)*1e9", "let delay_ns = (delay_rise - clock_fall)*1e9",
        "print late_ns delay_ns", ".endc", ".end"])
    figures = run(deck, tmp_path)
    late, delay = phases.predictions(sky130, models, committed)["tt"]
    assert figures["late_ns"] == pytest.approx(late * 1e9, rel=0.3)
    assert figures["delay_ns"] == pytest.approx(delay * 1e9, rel=0.3)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_counter_steps_once_a_period_with_no_load(tmp_path, sky130, phase_netlists, corner):
    corner = sky130.corner(corner)
    deck = "\n".join([
        "phase counter with its outputs unloaded",
        sky130.library(corner), f".temp {corner.temp}",
        f".include {phase_netlists}/phases.spice", f".include {phase_netlists}/phases_bias.spice",
        ".option method=gear reltol=1e-4", "vdd vdd 0 3.3", "xbias vdd 0 biasn phases_bias",
        "vrst rn 0 pwl(0 0 1u 0 1.01u 3.3)", "vclk clk 0 pulse(0 3.3 2.5u 10n 10n 1.115u 2.5u)",
        "xdut clk rn vdd 0 biasn s1a s2a s1b s2b g2 g2b oe oeb xs xsb ys ysb valid phases",
        ".control", "tran 1n 12.4u",
        "meas tran a_up when v(xdut.a)=1.65 cross=1 td=2.4u",
        "meas tran a_down when v(xdut.a)=1.65 cross=2 td=2.4u",
        "meas tran b_down when v(xdut.b)=1.65 cross=1 td=2.4u",
        "meas tran b_up when v(xdut.b)=1.65 cross=2 td=2.4u",
        "meas tran a_again when v(xdut.a)=1.65 cross=3 td=2.4u",
        "meas tran b_again when v(xdut.b)=1.65 cross=3 td=2.4u",
        "print a_up a_down b_down b_up", "print a_again", "print b_again", ".endc", ".end"])
    figures = run(deck, tmp_path)
    # phases start at 2.5, 5, 7.5 and 10 us; b falls into phase 1, a rises into 2, b rises into 3, a falls into 4
    for name, start in (("b_down", 2.5e-6), ("a_up", 5e-6), ("b_up", 7.5e-6), ("a_down", 10e-6)):
        assert start < figures[name] < start + 0.3e-6, name

    # no third edge of either bit before the next multiplication starts at 12.5 us
    assert "a_again" not in figures and "b_again" not in figures


def test_committed_sizing_is_what_size_makes(sky130, models, committed):
    made = phases.size(sky130, models)
    assert made.to_toml().split("kit =")[1] == committed.to_toml().split("kit =")[1]


def test_order_is_one_of_the_four(committed):
    assert phases.order_literals(4) == ("ab", "b")
    with pytest.raises(ClassquareError, match="input order 5"):
        phases.order_literals(5)


def test_missing_and_garbled_sizing_and_wrong_kit(tmp_path, sky130):
    with pytest.raises(ClassquareError, match="does not exist"):
        sizing.load(tmp_path / "phases.toml", sky130)
    garbled = COMMITTED.read_text().replace("[devices.sd]", "[devices.sd")
    with pytest.raises(ClassquareError, match="not valid TOML"):
        sizing.parse(garbled, sky130)
    with pytest.raises(ClassquareError, match="unknown kit 'nokit'"):
        kits.load("nokit")


@pytest.mark.parametrize("index", [4, 6])
def test_shortest_lead_is_found_in_either_write(tmp_path, sky130, phase_netlists, index):
    figures = standin_figures(sky130, tmp_path, phase_netlists, edges({("S2A", index): 0.2e-6}))
    assert figures["lead_us"] == pytest.approx(0.802, abs=0.001)


@pytest.mark.parametrize("shift, passes", [(-39e-9, False), (-37e-9, True)])
def test_cell2_gate_just_either_side_of_its_row(tmp_path, sky130, phase_netlists, shift, passes):
    figures = standin_figures(sky130, tmp_path, phase_netlists, edges({("G2", 5): shift}))
    assert figures["g2_ns"] == pytest.approx(60 + shift * 1e9 - 2, abs=0.5)
    assert (figures["g2_ns"] >= limits()["g2_ns"]["min"]) == passes


def test_valid_a_phase_early_fails_the_count(tmp_path, sky130, phase_netlists):
    figures = standin_figures(sky130, tmp_path, phase_netlists, edges({("VALID", 7): -PERIOD}))
    assert figures["valid_phases"] == 3
    assert figures["valid_phases"] < limits()["valid_phases"]["min"]


def test_valid_before_the_first_multiplication_fails_the_count(tmp_path, sky130, phase_netlists):
    lines = edges()
    lines["VALID"] = [(1.2e-6, 1), (2.5e-6 + 2e-9, 0)] + lines["VALID"]
    figures = standin_figures(sky130, tmp_path, phase_netlists, lines)
    assert figures["valid_early"] > VDD / 2 and figures["valid_phases"] == 0


def test_window_of_the_s2_delay_by_hand():
    least, greatest = phases.window(1.2e-6, 0.468e-6, 60e-9)
    assert least == pytest.approx(1.2e-6 - 0.45 * 2.5e-6 + 60e-9)
    assert greatest == pytest.approx(0.45 * 2.5e-6 - 0.468e-6)


def test_committed_report_is_what_size_writes(sky130, models, committed):
    from .conftest import assert_same_but_last_digit

    made = phases.report(sky130, committed, models)
    assert_same_but_last_digit(made, (ROOT / "doc/sky130/phases_report.md").read_text())
    assert made.split("\n")[0].startswith("<!-- generated by `classquare size --kit sky130 --cell phases`")

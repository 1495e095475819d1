import re
import subprocess
import tomllib

import pytest

from classquare import kit as kits
from classquare import render, sizing
from classquare.cells import phases
from classquare.errors import ClassquareError

from .conftest import ROOT, bench_deck, render_with_bias, require

COMMITTED = ROOT / "designs/sky130/phases.toml"
START = 3e-6
PERIOD = 2.5e-6
VDD = 3.3
BIAS = "xbias ibias vdd 0 biasn biasp biasq vref refn1 refp1 refn2 refp2 bias"


@pytest.fixture(scope="module")
def committed(sky130):
    return sizing.load(COMMITTED, sky130)


@pytest.fixture(scope="module")
def phase_netlists(tmp_path_factory, sky130, committed):
    return render_with_bias(sky130, tmp_path_factory.mktemp("build"), committed)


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
    """{line: [(time, level)]} of a stand-in generator in order 4, phase k starting at START + k PERIOD after the
    reset, which holds both cells' S1 and cell 2's gate closed."""
    shift = shift or {}
    late, early, first = 60e-9, 2e-9, 1.5e-6
    lines = {name: [] for name in ("S1A", "S2A", "S1B", "S2B", "G2", "OE", "XS", "YS", "VALID")}
    lines["S1A"].append((START + early, 0))
    lines["S1B"].append((START + early, 0))
    lines["G2"].append((START + early, 0))
    for k in range(9):
        start = START + k * PERIOD
        phase = k % 4 + 1
        after = lambda name: start + late + shift.get((name, k), 0.0)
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


# levels in reset, and the lines that the stand-in makes as complements
RESET_LEVELS = {"S1A": 1, "S2A": 1, "S1B": 1, "S2B": 1, "G2": 1, "OE": 0, "XS": 1, "YS": 1, "VALID": 0}
COMPLEMENTS = {"G2B": "G2", "OEB": "OE", "XSB": "XS", "YSB": "YS"}


def waveform(level, changes, pulses=()):
    """PWL points: 10 ns edges at the given changes, and 1 ns pulses against the level at the given times."""
    points = [(0.0, level)]
    for time, new in sorted(changes):
        points += [(time - 5e-9, level), (time + 5e-9, new)]
        level = new
    for moment in pulses:
        before = [new for time, new in [(0.0, points[0][1])] + sorted(changes) if time < moment][-1]
        points += [(moment - 0.6e-9, before), (moment - 0.4e-9, 1 - before), (moment + 0.4e-9, 1 - before),
                   (moment + 0.6e-9, before)]
    return sorted(points)


def stand_in(lines, pulses=None):
    """A bench stand-in for the generator: every line a PWL source crossing VDD/2 at the given times.
    pulses: {line: [times of 1 ns pulses]}."""
    pulses = pulses or {}
    lines = {**lines, **{name: [(time, 1 - level) for time, level in lines[source]] for name, source in COMPLEMENTS.items()}}
    levels = {**RESET_LEVELS, **{name: 1 - RESET_LEVELS[source] for name, source in COMPLEMENTS.items()}}
    text = [".subckt phases CLK RESET_N VDD VSS BIASN S1A S2A S1B S2B G2 G2B OE OEB XS XSB YS YSB VALID"]
    for name, changes in lines.items():
        points = waveform(levels[name], changes, pulses.get(name, ()))
        text.append(f"v{name.lower()} {name} VSS pwl(" + " ".join(f"{t:.5e} {VDD * v:g}" for t, v in points) + ")")
    text.append("rbias BIASN VSS 1meg")
    text.append(".ends phases")
    return "\n".join(text)


def standin_figures(sky130, folder, netlists, lines, **options):
    deck = bench_deck(sky130, sky130.corner("tt"), netlists, stand_in(lines, **options), bench="phases", cell="phases")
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
    assert figures["reset_open"] == 0
    assert figures["extra_crossings"] == 0 and figures["extra_pulses"] == 0
    assert figures["largest_step_ns"] <= 0.4 + 1e-6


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


@pytest.fixture(scope="module")
def ramp_transient(tmp_path_factory, sky130, phase_netlists):
    corner = sky130.corner("tt")
    deck = "\n".join([
        "late clock and S2 delay of the phase generator",
        sky130.library(corner), f".temp {corner.temp}",
        f".include {phase_netlists}/phases.spice", f".include {phase_netlists}/bias.spice",
        ".option method=gear reltol=1e-4", "vdd vdd 0 3.3", "ibias ibias 0 0.25u", BIAS,
        "vrst rn 0 pwl(0 0 1u 0 1.01u 3.3)", "vclk clk 0 pulse(0 3.3 2.5u 10n 10n 1.115u 2.5u)",
        "xdut clk rn vdd 0 biasn s1a s2a s1b s2b g2 g2b oe oeb xs xsb ys ysb valid phases",
        ".control", "tran 1n 10u",
        "meas tran clock_rise when v(clk)=1.65 rise=1 td=4.9u",
        "meas tran late_rise when v(xdut.late)=1.65 rise=1 td=4.9u",
        "meas tran clock_fall when v(clk)=1.65 fall=1 td=4.9u",
        "meas tran delay_rise when v(xdut.dly)=1.65 rise=1 td=6.2u",
        "let late_ns = (late_rise - clock_rise)*1e9", "let delay_ns = (delay_rise - clock_fall)*1e9",
        "print late_ns delay_ns", ".endc", ".end"])
    return run(deck, tmp_path_factory.mktemp("ramps"))


@pytest.mark.xfail(strict=True, reason="listed miss: the transient's late clock at tt, 74.6 ns, is 35 % over the "
                   "prediction's 55.2 ns, because the ramp's start after the S2 delay's clear and the sense device's "
                   "trip past its load's current are not modelled")
def test_late_clock_against_a_transient(ramp_transient, sky130, models, committed):
    late, _ = phases.predictions(sky130, models, committed)["tt"]
    assert ramp_transient["late_ns"] == pytest.approx(late * 1e9, rel=0.3)


def test_s2_delay_against_a_transient(ramp_transient, sky130, models, committed):
    _, delay = phases.predictions(sky130, models, committed)["tt"]
    assert ramp_transient["delay_ns"] == pytest.approx(delay * 1e9, rel=0.3)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_counter_steps_once_a_period_with_no_load(tmp_path, sky130, phase_netlists, corner):
    corner = sky130.corner(corner)
    deck = "\n".join([
        "phase counter with its outputs unloaded",
        sky130.library(corner), f".temp {corner.temp}",
        f".include {phase_netlists}/phases.spice", f".include {phase_netlists}/bias.spice",
        ".option method=gear reltol=1e-4", "vdd vdd 0 3.3", "ibias ibias 0 0.25u", BIAS,
        "vrst rn 0 pwl(0 0 1u 0 1.01u 3.3)", "vclk clk 0 pulse(0 3.3 2.5u 10n 10n 1.115u 2.5u)",
        "xdut clk rn vdd 0 biasn s1a s2a s1b s2b g2 g2b oe oeb xs xsb ys ysb valid phases",
        ".control", "tran 1n 12.4u",
        "meas tran a_up when v(xdut.la)=1.65 cross=1 td=2.4u",
        "meas tran a_down when v(xdut.la)=1.65 cross=2 td=2.4u",
        "meas tran b_down when v(xdut.lb)=1.65 cross=1 td=2.4u",
        "meas tran b_up when v(xdut.lb)=1.65 cross=2 td=2.4u",
        "meas tran a_again when v(xdut.la)=1.65 cross=3 td=2.4u",
        "meas tran b_again when v(xdut.lb)=1.65 cross=3 td=2.4u",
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
    lines["VALID"] = [(2.2e-6, 1), (START + 2e-9, 0)] + lines["VALID"]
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


def row(figure):
    return limits()[figure]


# a 1 ns pulse against a line's level, in the second multiplication's phase 2 or phase 4: rising on S1A, OE, OEB,
# XS, XSB, YS, YSB and VALID, falling on S2A, S1B, S2B, G2 and G2B
PHASE_2, PHASE_4 = START + 5 * PERIOD + 0.8e-6, START + 7 * PERIOD + 0.8e-6
PULSES = [("S1A", PHASE_2), ("S2A", PHASE_4), ("S1B", PHASE_2), ("S2B", PHASE_4), ("G2", PHASE_2), ("G2B", PHASE_4),
          ("OE", PHASE_2), ("OEB", PHASE_4), ("XS", PHASE_2), ("XSB", PHASE_4), ("YS", PHASE_2), ("YSB", PHASE_4),
          ("VALID", PHASE_2)]


@pytest.mark.parametrize("line, moment", PULSES)
def test_one_extra_pulse_on_any_line_fails_the_edge_row(tmp_path, sky130, phase_netlists, line, moment):
    figures = standin_figures(sky130, tmp_path, phase_netlists, edges(), pulses={line: [moment]})
    assert figures[f"cross_{line.lower()}"] == {"S1A": 4, "S2A": 4}.get(line, 2) + 2
    assert figures["extra_crossings"] == 2 and figures["extra_pulses"] == 1
    assert not row("extra_pulses")["min"] <= figures["extra_pulses"] <= row("extra_pulses")["max"]


def test_pulse_before_the_counted_multiplication_is_not_counted(tmp_path, sky130, phase_netlists):
    figures = standin_figures(sky130, tmp_path, phase_netlists, edges(), pulses={"S1A": [START + PERIOD + 0.8e-6]})
    assert figures["extra_pulses"] == 0


def test_missing_edge_is_counted_too(tmp_path, sky130, phase_netlists):
    lines = edges()
    lines["YS"] = [change for change in lines["YS"] if not START + 6 * PERIOD < change[0] < START + 7 * PERIOD]
    lines["YS"] = [change for change in lines["YS"] if not START + 4 * PERIOD < change[0] < START + 5 * PERIOD]
    figures = standin_figures(sky130, tmp_path, phase_netlists, lines)
    # YSB is made as YS's complement, so both lose their two crossings
    assert figures["cross_ys"] == 0 and figures["cross_ysb"] == 0
    assert figures["extra_crossings"] == 4 and figures["extra_pulses"] == 2


@pytest.mark.parametrize("line, level", [("S1A", 0), ("S1B", 0), ("G2", 0), ("S2B", 0), ("OE", 1), ("VALID", 1)])
def test_line_off_its_reset_level_fails_the_reset_row(tmp_path, sky130, phase_netlists, line, level):
    lines = edges()
    lines[line] = [(1.0e-6, level), (1.5e-6, 1 - level)] + lines[line]
    figures = standin_figures(sky130, tmp_path, phase_netlists, lines)
    assert figures["reset_open"] == 1
    assert not row("reset_open")["min"] <= figures["reset_open"] <= row("reset_open")["max"]


@pytest.fixture(scope="module")
def generator_figures(tmp_path_factory, sky130, phase_netlists):
    """The phase bench on the generator's schematic at tt."""
    deck = bench_deck(sky130, sky130.corner("tt"), phase_netlists, bench="phases", cell="phases")
    return run(deck, tmp_path_factory.mktemp("phases_tt"))


def test_generator_in_reset_closes_both_cells_and_cell2_gate(generator_figures):
    for line in ("s1a", "s1b", "g2", "s2a", "s2b"):
        assert generator_figures[f"{line}_reset"] > VDD - 0.1, line
    assert generator_figures["oe_reset"] < 0.1 and generator_figures["valid_reset"] < 0.1
    assert generator_figures["reset_open"] == 0


def test_generator_keeps_its_schedule_with_margin(generator_figures):
    assert generator_figures["extra_pulses"] == 0 and generator_figures["extra_crossings"] == 0
    assert generator_figures["gap_ns"] > 20
    assert generator_figures["valid_phases"] == 4


def test_schedule_is_the_same_at_1_5_and_20_ns_steps(tmp_path, sky130, phase_netlists):
    require("ngspice")
    found = phases.schedules(sky130, sky130.corner("tt"), phase_netlists, 6, ["1n", "5n", "20n"], tmp_path)
    reference = found["1n"][0]
    # six multiplications after reset: S1A and S2A cross four times each, the other eleven lines twice each,
    # with reset's release and the next multiplication's first edges
    assert sum(len(crossings) for crossings in reference.values()) > 6 * (2 * 4 + 11 * 2)
    for step in ("5n", "20n"):
        assert phases.largest_shift(reference, found[step][0]) < 5e-9, step


@pytest.mark.xfail(strict=True, reason="listed miss: at ngspice's default chgtol the S2 delay's end moves with the "
                   "output step, 29.0 ns at 20 ns in three multiplications (0.72 ns at 5 ns, doc/phases.md)")
def test_schedule_at_the_default_chgtol_keeps_every_edge_within_a_nanosecond(tmp_path, sky130, phase_netlists):
    require("ngspice")
    found = phases.schedules(sky130, sky130.corner("tt"), phase_netlists, 3, ["1n", "5n", "20n"], tmp_path,
                             options="method=gear reltol=5e-5")
    for step in ("5n", "20n"):
        assert phases.largest_shift(found["1n"][0], found[step][0]) < 1e-9, step


def test_crossings_by_hand():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 2.0, 2.0, 0.0, 3.0]
    assert phases.crossings(times, values, 1.0) == [(0.5, 1), (2.5, -1), (3 + 1 / 3, 1)]
    assert phases.crossings(times, [0.0] * 5, 1.0) == []


@pytest.mark.parametrize("times, values", [([0.0, 1.0], [0.0]), ([0.0], [0.0])])
def test_crossings_of_a_garbled_waveform_fail(times, values):
    with pytest.raises(ClassquareError, match="as many values"):
        phases.crossings(times, values, 1.0)


def schedule_of(shift_s1a=0.0, shift_valid=0.0):
    found = {port: [(1e-6, 1), (2e-6, -1)] for port in phases.LINES}
    found["S1A"] = [(1e-6 + shift_s1a, 1), (2e-6, -1)]
    found["VALID"] = [(1e-6, 1), (2e-6 + shift_valid, -1)]
    return found


@pytest.mark.parametrize("first, second", [(3e-9, 1e-9), (1e-9, 3e-9)])
def test_largest_shift_is_the_greatest_in_either_order(first, second):
    assert phases.largest_shift(schedule_of(), schedule_of(first, -second)) == pytest.approx(max(first, second))


def test_schedules_that_differ_in_count_or_sense_or_line_do_not_match():
    extra = schedule_of()
    extra["G2"] = extra["G2"] + [(3e-6, 1), (3.001e-6, -1)]
    with pytest.raises(ClassquareError, match="line G2"):
        phases.largest_shift(schedule_of(), extra)
    swapped = schedule_of()
    swapped["OE"] = [(1e-6, -1), (2e-6, 1)]
    with pytest.raises(ClassquareError, match="line OE"):
        phases.largest_shift(schedule_of(), swapped)
    missing = schedule_of()
    del missing["YSB"]
    with pytest.raises(ClassquareError, match="line YSB is missing"):
        phases.largest_shift(schedule_of(), missing)


def test_missing_or_garbled_waveforms_fail(tmp_path):
    with pytest.raises(ClassquareError, match="is missing"):
        phases.read_schedule(tmp_path / "lines.raw", VDD / 2)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: not a raw file\n")
    with pytest.raises(ClassquareError, match="can't be read"):
        phases.read_schedule(garbled, VDD / 2)


def test_schedule_names_a_missing_bias_cell(tmp_path, sky130, committed):
    out = tmp_path / "build"
    render.render(sky130, committed, ROOT / "templates", out)
    netlists = out / "sky130" / "netlist"
    with pytest.raises(ClassquareError, match="bias.spice is missing"):
        phases.schedules(sky130, sky130.corner("tt"), netlists, 1, ["1n"], tmp_path / "schedule")
    assert not (tmp_path / "schedule").exists()


def test_parameters_view_holds_no_circuit(tmp_path, sky130, committed):
    render.render(sky130, committed, ROOT / "templates", tmp_path)
    text = (tmp_path / "sky130/netlist/phases_parameters.spice").read_text()
    assert text.startswith("* phases_parameters, rendered by classquare")
    assert all(line.startswith(("*", ".param")) for line in text.split("\n") if line)
    assert f"first_need={committed.bias['first_need_us']:g}u lead_need={committed.bias['lead_need_us']:g}u" in text


def test_schedule_command_names_a_missing_netlist_and_a_wrong_cell(tmp_path, capsys):
    from classquare import cli

    assert cli.main(["schedule", "--kit", "sky130", "--cell", "phases", "--build", str(tmp_path)]) == 2
    assert f"{tmp_path}/sky130/netlist/phases.spice is missing" in capsys.readouterr().err
    assert cli.main(["schedule", "--kit", "sky130", "--cell", "squarer", "--build", str(tmp_path)]) == 2
    assert "no schedule of squarer" in capsys.readouterr().err
    assert not (tmp_path / "schedule").exists()

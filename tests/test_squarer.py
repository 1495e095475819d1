import math
import re

import numpy as np
import pytest

from classquare import cli, equations, ngspice, refit, sizing
from classquare.cells import squarer
from classquare.errors import ClassquareError

from .conftest import ROOT, assert_same_but_last_digit, bench_deck, render_with_bias, require

SIZING = ROOT / "designs/sky130/squarer.toml"
REPORT = ROOT / "doc/sky130/squarer_report.md"
# the bench's io on the bias cell's lines against the sizing's io_ua
IO_TOLERANCE = 0.03

# A stand-in squarer whose output is a chosen cubic of its input current (uA), so the bench's arithmetic is seen alone.
STAND_IN = """.subckt squarer IN OUT VDD VSS BIASQ BIASN VREF
vsense IN VSS 0.8
bout VSS OUT i = {c0} + {c1}*(i(vsense)*1e6) + {c2}*(i(vsense)*1e6)^2 + {c3}*(i(vsense)*1e6)^3
.ends squarer"""


@pytest.fixture(scope="module")
def committed(kit):
    return sizing.load(SIZING, kit)


def run_bench(kit, folder, netlists, corner="tt", stand_in=None, vdd=None):
    deck = bench_deck(kit, kit.corner(corner), netlists, stand_in, bench="squarer", cell="squarer", vdd=vdd)
    text = ngspice.run(kit, deck, folder, "squarer")
    return text, ngspice.values(text)


@pytest.mark.ngspice
def test_bench_arithmetic_against_hand_calculation(tmp_path, kit, committed, squarer_netlists):
    require("ngspice")
    c0, c1, c2, c3 = 3e-6, 1e-7, 5e-8, 5e-11
    text, found = run_bench(kit, tmp_path, squarer_netlists, stand_in=STAND_IN.format(c0=c0, c1=c1, c2=c2, c3=c3))
    # cubic term against the square term: 600 c3/c2 percent, a = 2 c2, the product at (2, 2) is 8 c2 + 48 c3
    assert found["nl_pct"] == pytest.approx(600 * c3 / c2, rel=1e-4)
    assert found["fit_a_na"] == pytest.approx(2 * c2 * 1e9, rel=1e-5)
    assert found["full_scale_na"] == pytest.approx((8 * c2 + 48 * c3) * 1e9, rel=1e-5)
    assert found["iout_p4"] == pytest.approx(c0 + 4 * c1 + 16 * c2 + 64 * c3, rel=1e-6)
    assert found["iout_m4"] == pytest.approx(c0 - 4 * c1 + 16 * c2 - 64 * c3, rel=1e-6)
    values = squarer.derived(committed)
    io = (c0 / values["k"] - committed.bias["iamp_ua"] * 1e-6) / (1 + values["r3"]) * 1e6
    assert found["io_ua"] == pytest.approx(io, rel=1e-5)
    assert refit.check(text)[1] == pytest.approx(600 * c3 / c2, rel=1e-4)


@pytest.mark.ngspice
@pytest.mark.parametrize("c3", [5e-11, -5e-11])
def test_bench_takes_the_residual_of_either_sense(tmp_path, kit, squarer_netlists, c3):
    require("ngspice")
    _, found = run_bench(kit, tmp_path, squarer_netlists, stand_in=STAND_IN.format(c0=3e-6, c1=0, c2=5e-8, c3=c3))
    assert found["nl_pct"] == pytest.approx(600 * abs(c3) / 5e-8, rel=1e-4)


@pytest.fixture(scope="module")
def bench_at_tt(tmp_path_factory, kit, squarer_netlists):
    require("ngspice")
    return run_bench(kit, tmp_path_factory.mktemp("bench"), squarer_netlists)


@pytest.mark.ngspice
def test_refit_of_the_sized_squarer(bench_at_tt):
    text, found = bench_at_tt
    printed, own = refit.check(text)
    assert printed == pytest.approx(found["nl_pct"]) and abs(printed - own) <= refit.TOLERANCE_PCT
    assert 0 < own < squarer.GATE_PCT


@pytest.mark.ngspice
def test_law_against_ngspice_at_the_sized_r3(kit, models, committed, bench_at_tt):
    _, found = bench_at_tt
    simulated = np.array([found[name] for name in refit.NAMES]) * 1e6
    currents = np.array(refit.SUMS, dtype=float)
    measured = equations.quadratic_fit(currents, simulated)
    predicted = equations.quadratic_fit(currents, squarer.Corner(kit, models, committed, squarer.CASES[0]).law() * 1e6)
    assert predicted[0] == pytest.approx(measured[0], rel=0.1)
    assert predicted[2] == pytest.approx(measured[2], rel=0.1)

    # The square law, scaled by k and offset by the holder's current, gives the zero-input output within 10 %. Its
    # Ii^2 term reads about a tenth low, because the devices run in moderate inversion, so it is held to 20 %.
    values = squarer.derived(committed)
    io = committed.bias["io_ua"]
    c0, _, c2 = equations.squarer_coefficients(io, values["r3"])
    assert values["k"] * (c0 + committed.bias["iamp_ua"]) == pytest.approx(measured[0], rel=0.1)
    assert values["k"] * c2 == pytest.approx(measured[2], rel=0.2)


def io_follows(measured, chosen):
    return abs(measured / chosen.bias["io_ua"] - 1) <= IO_TOLERANCE


def bench_io(kit, folder, chosen):
    """io (uA) of benches/squarer.sp at tt with the squarer rendered from chosen and the committed bias cell."""
    netlists = render_with_bias(kit, folder / "build", chosen)
    return run_bench(kit, folder / "bench", netlists)[1]["io_ua"]


@pytest.mark.ngspice
def test_io_on_the_bias_cell_follows_the_sizing(tmp_path, kit, committed):
    require("ngspice")
    measured = bench_io(kit, tmp_path, committed)
    assert io_follows(measured, committed), f"io {measured:.3f} uA against io_ua {committed.bias['io_ua']:g} uA"


@pytest.mark.ngspice
@pytest.mark.parametrize("change", [1.1, 0.9])
def test_io_on_the_bias_cell_misses_a_resized_squarer(tmp_path, kit, committed, change):
    require("ngspice")
    resized = round(committed.bias["io_ua"] * change, 3)
    copy = tmp_path / "squarer.toml"
    copy.write_text(re.sub(r"(?m)^io_ua = .*$", f"io_ua = {resized:g}", SIZING.read_text()))
    chosen = sizing.load(copy, kit)
    assert chosen.bias["io_ua"] == pytest.approx(resized)
    assert not io_follows(bench_io(kit, tmp_path, chosen), chosen)


def test_no_bench_takes_the_ideal_sizing_bias():
    for bench in (ROOT / "benches").glob("*.sp"):
        assert "_sizing" not in bench.read_text(), bench.name


def test_parameters_view_holds_no_circuit(tmp_path, kit, committed):
    from classquare import render

    render.render(kit, committed, ROOT / "templates", tmp_path)
    text = (tmp_path / "sky130/netlist/squarer_parameters.spice").read_text()
    assert text.startswith("* squarer_parameters, rendered by classquare")
    assert all(line.startswith(("*", ".param")) for line in text.split("\n") if line)


@pytest.mark.ngspice
def test_io_against_the_device_current(tmp_path, kit, committed, squarer_netlists):
    require("ngspice")
    inner = kit.devices["nmos"]["instance"]
    deck = bench_deck(kit, kit.corner("tt"), squarer_netlists, bench="squarer", cell="squarer")
    deck = deck.replace("dc iin -4u 4u 1u", "op\nlet m1_id = @m.xdut.xm1_1." + inner + "[id]\nprint m1_id\nlet m2_id = @m.xdut.xm2_1."
                        + inner + "[id]\nprint m2_id\nquit\ndc iin -4u 4u 1u")
    found = ngspice.values(ngspice.run(kit, deck, tmp_path, "op"))
    count = committed.devices["m1"].count
    assert count * found["m1_id"] == pytest.approx(committed.bias["io_ua"] * 1e-6, rel=0.1)
    assert count * found["m2_id"] == pytest.approx(committed.bias["io_ua"] * 1e-6, rel=0.1)


def test_paper_form_at_r3_of_one():
    io = 2.5
    for current in (-4.0, -1.0, 0.0, 2.0, 4.0):
        assert equations.squarer_law(io, 1.0, current) == pytest.approx(2 * io + current**2 / (4 * 2 * io))
    # at r3 = 0.6 the zero-input output and the Ii^2 term are a fifth under the paper's form
    assert equations.squarer_coefficients(io, 0.6)[0] == pytest.approx(0.8 * 2 * io)
    assert equations.squarer_coefficients(io, 0.6)[2] == pytest.approx(0.8 / (4 * 2 * io))


def test_weaker_device_keeps_its_share():
    io = squarer.weakest_io()
    weaker = io - 4 / 2 + 4**2 / (16 * io)
    assert weaker == pytest.approx(squarer.WEAKER_SHARE * io)


# a context whose rows other than the squarer's are the same at every grid point, so that the squarer alone sets the
# worst point
FLAT_REST_UA = 5.0


def flat_others(rest=FLAT_REST_UA):
    return {"one": {(x, y): rest for x in refit.GRID for y in refit.GRID}}


@pytest.fixture(scope="module")
def context(kit, models, squarer_netlists, tmp_path_factory):
    require("ngspice")
    return squarer.supply_context(kit, models, tmp_path_factory.mktemp("supply"), squarer_netlists)


def test_law_supply_against_hand_calculation():
    # r3 = 1, k = 1/2, io = 2.25 uA: the worst point averages (1 + r3) io + Ii^2/8 io over Ii = 4, 2, 0, 2, which
    # is 4.5 + 12/18 ... = 4.8333 uA, plus the holder's 0.15 uA, times 1 + k, plus the replica, one amplifier and
    # the rest of the table
    expected = 1.5 * (4.5 + (16 + 4 + 0 + 4) / 4 / (8 * 2.25) + 0.15) + 2.25 / 4 + 0.15 + FLAT_REST_UA
    assert squarer.law_supply_ua(2.25, 1.0, 0.5, flat_others()) == pytest.approx(expected)


def test_law_supply_takes_the_rest_at_its_own_point():
    # a rest 2 uA higher at (-2, -2) than elsewhere, as the dump node gives, moves the worst point there
    others = flat_others()
    others["one"][(-2, -2)] += 2.0
    worst = squarer.law_supply_ua(2.25, 1.0, 0.5, others)
    assert worst == pytest.approx(squarer.law_supply_ua(2.25, 1.0, 0.5, flat_others()) + 2.0)


@pytest.mark.ngspice
def test_supply_table_against_the_square_law(kit, models, committed, context):
    values = squarer.derived(committed)
    _, _, rows = squarer.supply_table(kit, models, committed, context)
    law = squarer.law_supply_ua(committed.bias["io_ua"], values["r3"], values["k"], context.others)
    assert 0 <= squarer.supply_total(rows) - law <= squarer.LAW_SUPPLY_GUARD_UA


@pytest.mark.parametrize("offset, passes", [(-1e-6, True), (0.0, True), (1e-6, False)])
def test_supply_cap_at_its_limit(offset, passes):
    rows = {"one": squarer.SUPPLY_CAP_UA / 2, "other": squarer.SUPPLY_CAP_UA / 2 + offset}
    assert squarer.within_cap(rows) is passes


def test_supply_cap_is_the_budget():
    from classquare import supply

    assert squarer.SUPPLY_CAP_UA == supply.BUDGET_UA == 14.0


def test_committed_cap_is_read_from_its_command():
    assert squarer.cap_of("generated by `classquare size --kit sky130 --cell squarer --cap 14.5`; do not edit") == 14.5
    assert squarer.cap_of("generated by `classquare size --kit sky130 --cell squarer`; do not edit") == squarer.SUPPLY_CAP_UA
    with pytest.raises(ClassquareError, match="cap"):
        squarer.cap_of("generated by `classquare size --kit sky130 --cell squarer --cap high`; do not edit")


@pytest.mark.ngspice
def test_screen_rejects_a_sizing_just_past_the_cap(kit, models, committed, context):
    cap = squarer.cap_of(committed.header)
    passes, _, figures = squarer.screen(kit, models, committed, context, cap)
    assert passes and figures["supply_ua"] <= cap
    # the screen's cap set just under and just over the committed sizing's own total
    assert squarer.screen(kit, models, committed, context, figures["supply_ua"] + 1e-6)[0]
    passes, penalty, _ = squarer.screen(kit, models, committed, context, figures["supply_ua"] - 1e-6)
    assert not passes and penalty > squarer.PENALTY


def _with_io(chosen, io):
    return sizing.Sizing(chosen.kit, chosen.cell, chosen.devices, chosen.capacitors, dict(chosen.bias, io_ua=io))


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_score_takes_the_worst_case(first, second):
    cases = {"one": {"nl_pct": first, "full_scale_na": 250.0}, "other": {"nl_pct": second, "full_scale_na": 240.0}}
    assert squarer.score(cases) == pytest.approx(0.3)


@pytest.mark.parametrize("least, penalised", [(200.0, False), (199.9, True)])
def test_score_holds_the_full_scale_floor(least, penalised):
    cases = {"one": {"nl_pct": 0.2, "full_scale_na": 250.0}, "other": {"nl_pct": 0.1, "full_scale_na": least}}
    assert (squarer.score(cases) >= squarer.PENALTY) is penalised


def test_score_of_a_failed_simulation():
    cases = {"one": {"nl_pct": math.inf, "full_scale_na": math.nan}}
    assert squarer.score(cases) >= squarer.PENALTY


def test_committed_sizing_names_its_generator(committed):
    first = committed.header.split("\n")[0]
    assert re.match(r"generated by `classquare size --kit sky130 --cell squarer( --cap [0-9.]+)?`; do not edit$", first)
    assert f"seed {squarer.SEED}, {squarer.TRIALS} trials" in committed.header


@pytest.mark.ngspice
def test_committed_sizing_keeps_its_rules(kit, models, committed, context):
    passes, _, figures = squarer.screen(kit, models, committed, context, squarer.cap_of(committed.header))
    assert passes and figures["margin_v"] >= squarer.MARGIN


@pytest.mark.ngspice
def test_sizing_is_reproducible(tmp_path, kit, models, context):
    require("ngspice")
    runs = [squarer.optimise(kit, models, tmp_path / f"run{index}", trials=6, batch=3, context=context) for index in range(2)]
    assert [trial.value for trial in runs[0].trials] == [trial.value for trial in runs[1].trials]
    assert runs[0].best_trial.user_attrs["values"] == runs[1].best_trial.user_attrs["values"]


def test_missing_squarer_sizing(tmp_path, kit):
    with pytest.raises(ClassquareError, match="does not exist"):
        sizing.load(tmp_path / "squarer.toml", kit)


def test_garbled_squarer_sizing(kit):
    text = SIZING.read_text()
    with pytest.raises(ClassquareError, match="not valid TOML"):
        sizing.parse(text.replace("[devices.m2]", "[devices.m2"), kit)
    with pytest.raises(ClassquareError, match="count must be a whole number"):
        sizing.parse(text.replace("count = 4", "count = 0", 1), kit)
    with pytest.raises(ClassquareError, match="m3 must equal m1"):
        sizing.parse(_replace_in(text, "m3", "l", "0.5"), kit)
    with pytest.raises(ClassquareError, match=r"\[bias\] must hold"):
        sizing.parse(text.replace("vhold =", "vheld ="), kit)


def _replace_in(text, device, key, value):
    lines, inside = [], False
    for line in text.split("\n"):
        inside = line == f"[devices.{device}]" or (inside and not line.startswith("["))
        lines.append(f"{key} = {value}" if inside and line.startswith(f"{key} = ") else line)
    return "\n".join(lines)


def test_cli_names_a_wrong_kit(capsys):
    assert cli.main(["size", "--kit", "nokit", "--cell", "squarer", "--trials", "2"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_cli_size_keeps_the_last_sizing_when_it_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "designs/sky130").mkdir(parents=True)
    kept = tmp_path / "designs/sky130/squarer.toml"
    kept.write_text(SIZING.read_text())
    # with no device file here the sizing stops before it writes anything
    assert cli.main(["size", "--kit", "sky130", "--cell", "squarer", "--trials", "2"]) == 2
    assert "devices.toml does not exist" in capsys.readouterr().err
    assert kept.read_text() == SIZING.read_text()


def test_render_repeats_units(tmp_path, kit, committed):
    from classquare import render

    text = render.render(kit, committed, ROOT / "templates", tmp_path)[0].read_text()
    for name in ("m1", "m2", "m3", "mi", "mo"):
        count = committed.devices[name].count
        assert sum(1 for line in text.split("\n") if line.startswith(f"X{name}_")) == count, name
    assert " m=" not in text


@pytest.mark.ngspice
@pytest.mark.parametrize("current", [0.0, 4e-6, -4e-6])
def test_nodes_and_supply_against_ngspice_op(tmp_path, kit, models, committed, squarer_netlists, current):
    require("ngspice")
    corner = kit.corner("tt")
    predicted = squarer.Corner(kit, models, committed, squarer.CASES[0]).solve(current)
    deck = bench_deck(kit, corner, squarer_netlists, bench="squarer", cell="squarer")
    # the bias cell gets a supply of its own, so that vdd feeds the squarer alone
    deck = deck.replace("xbias ibias vdd 0 ", "vbias vbias 0 {vdd}\nxbias ibias vbias 0 ")
    nodes = ("in", "v2", "a", "g", "dp", "fb")
    probes = [f"let node_{name} = v(xdut.{name})\nprint node_{name}" for name in nodes if name != "in"]
    probes.append("let node_in = v(in)\nprint node_in\nlet cell_supply = -i(vdd)\nprint cell_supply")
    deck = deck.replace("iin 0 in dc 0", f"iin 0 in dc {current:g}")
    deck = deck.replace("dc iin -4u 4u 1u", "op\n" + "\n".join(probes) + "\nquit\ndc iin -4u 4u 1u")
    found = ngspice.values(ngspice.run(kit, deck, tmp_path, "op"))
    for name in nodes:
        assert predicted["nodes"][name] == pytest.approx(found[f"node_{name}"], abs=0.05), name

    supply = squarer.Corner(kit, models, committed, squarer.CASES[0]).supply(current)
    assert sum(supply.values()) == pytest.approx(found["cell_supply"], rel=0.1)


@pytest.mark.ngspice
def test_held_node_under_the_mirror_gate_is_named(kit, models, context):
    chosen = squarer.build(kit, dict(squarer.start_values(context.others), vhold=1.9))
    with pytest.raises(ClassquareError, match="under the mirror gate"):
        squarer.Corner(kit, models, chosen, squarer.CASES[0]).solve(0.0)
    passes, penalty, _ = squarer.screen(kit, models, chosen, context)
    assert not passes and penalty >= squarer.PENALTY


@pytest.mark.ngspice
def test_report_of_the_committed_sizing(tmp_path, kit, models, committed):
    require("ngspice")
    assert_same_but_last_digit(squarer.report(kit, committed, models, tmp_path), REPORT.read_text())


def worst_point_by_hand(io, r3, k):
    """The square law's supply at every grid point, averaged over the four phases, worked point by point."""
    found = {}
    for x in refit.GRID:
        for y in refit.GRID:
            phases = [x + y, x, 0, y]
            squared = sum((1 + r3) * io + (r3 - 1) * i / 2 + (1 + r3) * i * i / (16 * io) for i in phases) / 4
            found[(x, y)] = (1 + k) * (squared + 0.15)
    return max(found, key=found.get), max(found.values())


@pytest.mark.parametrize("r3, corner", [(0.5, (-2, -2)), (1.5, (2, 2))])
def test_law_supply_takes_the_worst_point_of_either_sign(r3, corner):
    # r3 under 1 makes negative inputs the costlier, r3 over 1 the positive ones
    point, worst = worst_point_by_hand(2.2, r3, 0.5)
    assert point == corner
    expected = worst + 2.2 / 4 + 0.15 + FLAT_REST_UA
    assert squarer.law_supply_ua(2.2, r3, 0.5, flat_others()) == pytest.approx(expected)


@pytest.mark.ngspice
@pytest.mark.parametrize("n3, sign", [(2, -1), (6, 1)])
def test_supply_table_takes_the_worst_point_of_either_sign(kit, models, context, n3, sign):
    # with the rest of the table flat, the squarer's own sign decides
    flat = squarer.SupplyContext(context.loaded, context.lines, context.measured,
                                 {name: {point: FLAT_REST_UA for point in rows} for name, rows in context.others.items()},
                                 context.references)
    chosen = squarer.build(kit, dict(squarer.start_values(context.others), n3=n3, io_ua=2.0))
    _, point, _ = squarer.supply_table(kit, models, chosen, flat)
    assert point == (2 * sign, 2 * sign)

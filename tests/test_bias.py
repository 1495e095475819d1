import math
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from classquare import cli, ngspice, render, sizing
from classquare.cells import bias, squarer
from classquare.errors import ClassquareError
from classquare.sizing import Device, Sizing

from .conftest import ROOT, bench_deck, render_with_bias, require

BIAS = ROOT / "designs/sky130/bias.toml"
SQUARER = ROOT / "designs/sky130/squarer.toml"


@pytest.fixture(scope="module")
def committed(sky130):
    return sizing.load(BIAS, sky130)


@pytest.fixture(scope="module")
def squarer_sizing(sky130):
    return sizing.load(SQUARER, sky130)


@pytest.fixture(scope="module")
def goal(sky130, squarer_sizing):
    return bias.targets(sky130, squarer_sizing)


@pytest.fixture(scope="module")
def bias_netlists(tmp_path_factory, sky130, squarer_sizing):
    return render_with_bias(sky130, tmp_path_factory.mktemp("build"), squarer_sizing)


def run_bench(kit, corner, netlists, folder, vdd=None):
    deck = bench_deck(kit, corner, netlists, bench="bias", cell="bias", vdd=vdd)
    return ngspice.values(ngspice.run(kit, deck, folder, "bias"))


# lines and VREF against ngspice
# the supply issue's sizing (BIASQ's diode 0.75/4 um against a 1.6/4 um mb) brought BIASQ at tt within 10 % and
# moved VREF at ss and 125 C 43 mV from ngspice
MODEL_MISSES = {("ss_hot", "VREF"): "the model reads VREF at ss and 125 C 43 mV high against 30 mV",
                ("tt", "BIASP"): "the model reads the 0.51/8 um feeds against the 1/8 um loads 10.3 % low",
                ("tt", "REFP1"): "the model reads REFP1's chain 10.5 % low",
                ("ss_hot", "BIASP"): "the model reads the 0.51/8 um feeds against the 1/8 um loads 10.4 % low",
                ("ss_hot", "REFP1"): "the model reads REFP1's chain 10.3 % low"}
LINES = ("BIASN", "BIASP", "BIASQ", "REFN1", "REFP1", "REFN2", "REFP2", "VREF", "node", "supply")


@pytest.fixture(scope="module")
def benched(tmp_path_factory, sky130, bias_netlists):
    require("ngspice")
    return {corner: run_bench(sky130, sky130.corner(corner), bias_netlists, tmp_path_factory.mktemp(corner))
            for corner in ("tt", "ss_hot")}


@pytest.mark.parametrize("corner, line", [
    pytest.param(corner, line, marks=pytest.mark.xfail(strict=True, reason=MODEL_MISSES[(corner, line)])
                 if (corner, line) in MODEL_MISSES else ())
    for corner in ("tt", "ss_hot") for line in LINES])
def test_prediction_against_ngspice(sky130, models, committed, goal, squarer_sizing, benched, corner, line):
    found = benched[corner]
    v2 = squarer.Corner(sky130, models, squarer_sizing, squarer.Case(corner, 3.3)).v2
    predicted = bias.Corner(sky130, models, committed, goal.loads, sky130.corner(corner), 3.3).solve(v2)
    if line == "VREF":
        assert found["vref_v"] == pytest.approx(predicted["lines"]["VREF"][0], abs=0.03)
    elif line == "node":
        assert found["node_v"] == pytest.approx(predicted["node"], abs=0.03)
    elif line == "supply":
        assert found["idd_ua"] == pytest.approx(predicted["supply"] * 1e6, rel=0.10)
    elif line == "BIASQ":
        io = predicted["lines"]["BIASQ"][1] * squarer_sizing.devices["m1"].count * 1e6
        assert found["io_ua"] == pytest.approx(io, rel=0.10)
    else:
        assert found[f"{line.lower()}_ua"] == pytest.approx(predicted["lines"][line][1] * 1e6, rel=0.10)


def test_trimmed_lines_at_tt(committed, goal, benched):
    # the sizing's record is what ngspice gave the trimmed lines at tt
    found = benched["tt"]
    assert found["biasn_ua"] == pytest.approx(committed.bias["iamp_ua"], rel=0.02)
    assert found["refp2_ua"] - found["refn2_ua"] == pytest.approx(committed.bias["iref_p2_ua"] - committed.bias["iref_n2_ua"], rel=0.02)
    assert found["io_ua"] == pytest.approx(goal.io_ua, rel=0.03)


@pytest.mark.xfail(strict=True, reason="with the supply issue's sizing the model gives mb 0.65 of its current for "
                   "a BIASQ diode of twice the width, where the square law gives 0.5: the diodes' unlike geometries")
def test_mirror_ratio_sense(sky130, models, committed, goal):
    # a BIASQ diode of twice the width halves mb's current, which the equations must follow
    tt = sky130.corner("tt")
    wide = Sizing(sky130.name, "bias", {**committed.devices, "dq": Device("dq", "pmos", 2 * committed.devices["dq"].w,
                                                                          committed.devices["dq"].l)},
                  committed.capacitors, committed.bias)
    narrow = bias.Corner(sky130, models, committed, goal.loads, tt, 3.3).solve()["lines"]["BIASQ"][1]
    halved = bias.Corner(sky130, models, wide, goal.loads, tt, 3.3).solve()["lines"]["BIASQ"][1]
    assert 0.4 < halved / narrow < 0.6


# the squarer's node window
def edge(sky130, models, squarer_sizing, corner, vdd, test, low, high):
    """The node where test turns from passing to failing between low (passing) and high."""
    for _ in range(30):
        middle = (low + high) / 2
        window = window_at(sky130, models, squarer_sizing, middle, corner, vdd)
        low, high = (middle, high) if test(window) else (low, middle)
    return low


def window_at(sky130, models, squarer_sizing, node, corner, vdd):
    """The node's window, with no margin for mi or mhs where the node is under the mirror gate, as bias.predict reads it."""
    try:
        return bias.node_window(sky130, models, squarer_sizing, node, sky130.corner(corner), vdd)[0]
    except ClassquareError:
        return (-math.inf, -math.inf, node - bias.NODE_FLOOR)


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_node_window_edges(sky130, models, squarer_sizing, corner):
    margin = bias.MARGIN
    # mi's edge at 3.0 V lies above the node, mhs's at 3.6 V below it, and the law's floor at 3.0 V
    mi_edge = edge(sky130, models, squarer_sizing, corner, 3.0, lambda window: window[0] >= margin, 2.0, 2.9)
    mhs_edge = edge(sky130, models, squarer_sizing, corner, 3.6, lambda window: window[1] < margin, 2.0, 3.2)
    for vdd, node, holds in ((3.0, mi_edge - 0.005, True), (3.0, mi_edge + 0.005, False),
                             (3.6, mhs_edge + 0.005, True), (3.6, mhs_edge - 0.005, False),
                             (3.0, bias.NODE_FLOOR - 0.005, False)):
        assert bias.window_holds(window_at(sky130, models, squarer_sizing, node, corner, vdd)) is holds, (vdd, node)


def test_committed_node_inside_window(sky130, models, committed, goal, squarer_sizing):
    for (corner, vdd), solution in bias.predict(sky130, models, committed, goal, squarer_sizing).items():
        assert bias.window_holds(solution["window"]), (corner, vdd)


# the bias cell reads its own sizing alone
def test_bias_netlist_ignores_mb(tmp_path, sky130, committed):
    shutil.copytree(ROOT / "designs", tmp_path / "designs")
    data = tomllib.loads(SQUARER.read_text())
    text = SQUARER.read_text().replace(f"[devices.mb]\nkind = \"pmos\"\nrole = \"{data['devices']['mb']['role']}\"\nw = {data['devices']['mb']['w']:g}",
                                       f"[devices.mb]\nkind = \"pmos\"\nrole = \"{data['devices']['mb']['role']}\"\nw = {2 * data['devices']['mb']['w']:g}")
    assert text != SQUARER.read_text()
    (tmp_path / "designs/sky130/squarer.toml").write_text(text)
    before = render.texts(sky130, committed, ROOT / "templates")["bias"]
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(tmp_path)
        after = render.texts(sky130, committed, ROOT / "templates")
    assert after["bias"] == before


# the cell's own supply row
def supply_limit():
    data = tomllib.loads((ROOT / "signoff/multiplier_sky130.toml").read_text())
    return next(row["max"] for row in data["spec"] if row["name"] == "bias_supply")


def test_supply_row_is_the_tables_figure(committed):
    assert supply_limit() == bias.SUPPLY_UA
    assert committed.bias["idd_ua"] <= bias.SUPPLY_UA


def test_supply_row_holds_and_a_raised_leg_fails(tmp_path, sky130, committed, squarer_sizing):
    require("ngspice")
    limit = supply_limit()
    corner = sky130.corner(bias.SUPPLY_ROW_CORNER)
    found = run_bench(sky130, corner, render_with_bias(sky130, tmp_path / "kept", squarer_sizing), tmp_path / "kept_run")
    assert found["idd_ua"] <= limit
    # two more feed units on REFP2's leg, about 0.16 uA, take the cell just past its row
    raised = Sizing(sky130.name, "bias", {**committed.devices, "nsr2": Device("nsr2", "nmos", committed.devices["nsr2"].w,
                                                                             committed.devices["nsr2"].l, "",
                                                                             committed.devices["nsr2"].count + 2)},
                    committed.capacitors, committed.bias, path=BIAS)
    netlists = tmp_path / "raised" / "sky130" / "netlist"
    render.render(sky130, squarer_sizing, ROOT / "templates", tmp_path / "raised")
    render.render(sky130, raised, ROOT / "templates", tmp_path / "raised")
    found = run_bench(sky130, corner, netlists, tmp_path / "raised_run")
    assert found["idd_ua"] > limit


# bad input
def test_garbled_and_missing_sizing(tmp_path, sky130):
    path = tmp_path / "bias.toml"
    path.write_text(BIAS.read_text().replace("[devices.dq]", "[devices.dq"))
    with pytest.raises(ClassquareError, match="not valid TOML"):
        sizing.load(path, sky130)
    path.write_text(BIAS.read_text().replace("[devices.vn]", "[devices.vx]"))
    with pytest.raises(ClassquareError, match="devices missing"):
        sizing.load(path, sky130)
    with pytest.raises(ClassquareError, match="does not exist"):
        sizing.load(tmp_path / "none.toml", sky130)


def test_wrong_kit(capsys):
    assert cli.main(["render", "--kit", "nokit", "--cell", "bias"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


# mismatch against a second simulation
def test_biasq_spread_against_the_diode_alone(tmp_path, sky130, models, committed, goal):
    require("ngspice")
    samples = 80
    found = bias.line_spreads(sky130, models, committed, goal, tmp_path / "cell", samples=samples)
    dq = committed.devices["dq"]
    corner = sky130.corner("tt")
    lines = ["BIASQ diode alone", sky130.library(corner, mismatch=True), f".temp {corner.temp:g}", "vdd vdd 0 3.3"]
    for index in range(samples):
        lines += [f"x{index} g{index} g{index} vdd vdd {sky130.model('pmos')} w={dq.w:g} l={dq.l:g}", f"i{index} g{index} 0 0.25u"]
    lines += [".control", "op", "wrdata alone.dat " + " ".join(f"v(g{index})" for index in range(samples)), ".endc", ".end"]
    ngspice.run(sky130, "\n".join(lines) + "\n", tmp_path / "alone", "alone", init=("set rndseed=11",))
    alone = float(np.std(np.loadtxt(tmp_path / "alone" / "alone.dat", ndmin=2).ravel()[1::2], ddof=1))
    # BIASQ is the diode's own voltage, so the two sigmas agree within the spread of an 80-sample estimate
    assert found["BIASQ"][0] == pytest.approx(alone, rel=0.35)

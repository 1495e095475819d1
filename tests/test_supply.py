import pytest

from classquare import cli, decks, ngspice, sizing, supply
from classquare.cells import multiplier
from classquare.errors import ClassquareError

from .conftest import ROOT, require

# the supply bench's printed figures on the schematic at tt and at ff, -40 C, 3.3 V, copied from the runs of
# `classquare supply` that made doc/sky130/supply_report.md (each file's first lines name its run)
BENCH = {case: ROOT / "tests" / "cases" / "supply" / f"{case.name}.txt" for case in supply.COMPARED}
TT = supply.COMPARED[0]


@pytest.fixture(scope="module")
def loaded(kit):
    folder = ROOT / "designs" / kit.name
    return {cell: sizing.load(folder / f"{cell}.toml", kit) for cell in multiplier.PARTS}


@pytest.fixture(scope="module")
def lines(kit, squarer_netlists, tmp_path_factory):
    require("ngspice")
    return supply.bias_lines(kit, supply.COMPARED, tmp_path_factory.mktemp("lines"), squarer_netlists)


@pytest.fixture(scope="module")
def measured(kit):
    return supply.load_measured(kit, ROOT / "designs" / kit.name / supply.MEASURED_FILE)


def bench(case):
    return supply.read_bench(ngspice.values(BENCH[case].read_text()), BENCH[case])


def grid(kit, models, loaded, case, measured, lines):
    return supply.grid_table(kit, models, loaded, case, measured, lines)


@pytest.mark.ngspice
@pytest.mark.parametrize("case", supply.COMPARED, ids=lambda case: case.name)
def test_table_agrees_with_the_bench(kit, models, loaded, measured, lines, case):
    table = grid(kit, models, loaded, case, measured, lines)
    assert supply.compare(table, bench(case)) == []


@pytest.mark.ngspice
def test_dump_branch_against_hand_calculation(kit, models, loaded, measured, lines):
    # order 4 sends y, x + y, x and nothing to the dump node in its four phases, so at (-2, -2) the holder's source mp
    # gives 2, 4, 2 and 0 uA over its standing current, 2 uA in the mean; at (+2, +2) the dump sinks, and mp gives
    # only its standing current
    table = grid(kit, models, loaded, TT, measured, lines)
    drawn = table[(-2, -2)]["dump"] - table[(2, 2)]["dump"]
    assert drawn == pytest.approx(2.0, abs=0.1)
    found = bench(TT)
    assert found[(-2, -2)]["dump"] - found[(2, 2)]["dump"] == pytest.approx(drawn, abs=0.1)


@pytest.mark.ngspice
def test_replica_branch_against_hand_calculation(kit, models, loaded, measured, lines):
    # mb feeds one unit of M1 and M2 with io over the units' count at tt
    squarer = loaded["squarer"]
    hand = squarer.bias["io_ua"] / squarer.devices["m1"].count
    table = grid(kit, models, loaded, TT, measured, lines)
    assert table[(0, 0)]["replica"] == pytest.approx(hand, rel=0.02)
    assert bench(TT)[(0, 0)]["replica"] == pytest.approx(hand, rel=0.02)


@pytest.mark.ngspice
def test_a_doubled_branch_fails_the_comparison(kit, models, loaded, measured, lines):
    table = grid(kit, models, loaded, TT, measured, lines)
    doubled = {point: {**rows, "replica": 2 * rows["replica"]} for point, rows in table.items()}
    misses = supply.compare(doubled, bench(TT))
    assert {key for _, key, _, _ in misses} >= {"replica", "total"}


@pytest.mark.ngspice
@pytest.mark.parametrize("change", ["ignored", "swapped"])
def test_the_inputs_sign_moves_the_worst_point(kit, models, loaded, measured, lines, monkeypatch, change):
    # with the dump's current taken without its sign, or with the sign swapped, the table picks (+2, +2)
    routed = supply.routed
    if change == "ignored":
        monkeypatch.setattr(supply, "routed", lambda x, y, phase: tuple(-abs(value) for value in routed(x, y, phase)))
    else:
        monkeypatch.setattr(supply, "routed", lambda x, y, phase: tuple(-value for value in routed(x, y, phase)))
    table = grid(kit, models, loaded, TT, measured, lines)
    misses = supply.compare(table, bench(TT))
    if change == "swapped":
        assert supply.worst(table)[0] == (2, 2)
        assert any(key == "worst point" for _, key, _, _ in misses)
    else:
        assert any(key == "dump" for _, key, _, _ in misses)


def rows(*totals):
    return {(index, 0): {"one": value} for index, value in enumerate(totals)}


@pytest.mark.parametrize("totals, expected", [((13.0, 13.5), (1, 0)), ((13.5, 13.0), (0, 0))])
def test_worst_point_in_both_orders(totals, expected):
    assert supply.worst(rows(*totals)) == (expected, max(totals))


def test_worst_point_of_no_points_fails():
    with pytest.raises(ClassquareError, match="no points"):
        supply.worst({})


def bench_rows(offset=0.0, key="dump"):
    table = {point: {name: 1.0 for name in supply.BRANCHES} for point in supply.POINTS}
    table[(-2, -2)]["dump"] = 2.0
    found = {point: {**rows, "idd": supply.total(rows)} for point, rows in table.items()}
    changed = {point: dict(rows) for point, rows in table.items()}
    changed[(-2, -2)][key] += offset
    return changed, found


@pytest.mark.parametrize("offset, misses", [(0.0999, 0), (0.1001, 1), (-0.1001, 1)])
def test_branch_tolerance(offset, misses):
    table, found = bench_rows(offset)
    assert len([miss for miss in supply.compare(table, found) if miss[1] == "dump"]) == misses


@pytest.mark.parametrize("offset, misses", [(0.2999, 0), (0.3001, 1)])
def test_total_tolerance(offset, misses):
    table, found = bench_rows()
    # three branches each within 0.1 uA add to a total just under or just over 0.3 uA
    for key in ("dump", "holder", "bias"):
        table[(-2, -2)][key] += offset / 3
    assert len([miss for miss in supply.compare(table, found) if miss[1] == "total"]) == misses


def test_comparison_names_a_missing_branch():
    table, found = bench_rows()
    del found[(0, 0)]["generator"]
    with pytest.raises(ClassquareError, match="no generator branch"):
        supply.compare(table, found)


@pytest.mark.parametrize("value, passes", [(14.0 - 1e-6, True), (14.0, True), (14.0 + 1e-6, False)])
def test_budget_at_its_limit(value, passes):
    assert supply.within_budget(value) is passes


def test_bench_figures_must_all_be_printed():
    values = ngspice.values(BENCH[TT].read_text())
    del values["holder_0_0_ua"]
    with pytest.raises(ClassquareError, match="holder_0_0_ua"):
        supply.read_bench(values, "a run")


@pytest.mark.parametrize("edges", [4, 6])
def test_valid_must_flag_each_multiplication(edges):
    values = dict(ngspice.values(BENCH[TT].read_text()), valid_edges=float(edges))
    with pytest.raises(ClassquareError, match=f"VALID rose {edges} times"):
        supply.read_points(values, "a run")


def test_measured_branches_from_runs():
    schematic = {f"idd_{name}_ua": 10.0 for name in supply.POINTS.values()}
    schematic.update({"idd_m2p2_ua": 12.0, "idd_ua": 12.0, "generator_m2p2_ua": 0.2, "generator_m2m2_ua": 0.9})
    found = {("schematic", TT.name): schematic, ("extracted", TT.name): {"idd_ua": 13.1}}
    branches = supply.measured_branches(found, (TT,))
    assert branches["generator"][TT.name] == pytest.approx(0.2)
    assert branches["extraction"][TT.name] == pytest.approx(1.1)


def test_measured_file_round_trip(tmp_path, kit):
    branches = {"generator": {"tt_3.3v": 0.18}, "extraction": {"tt_3.3v": 1.01}}
    path = tmp_path / "measured.toml"
    path.write_text(supply.measured_text(kit, branches, "abc1234"))
    assert supply.load_measured(kit, path) == branches


@pytest.mark.parametrize("text, message", [
    ("[generator]\n\"tt_3.3v\" = 0.2\n", r"\[extraction\] is missing"),
    ("[generator]\n\"tt_3.3v\" = \"high\"\n[extraction]\n\"tt_3.3v\" = 1.0\n", "must be a number"),
    ("[generator\n", "not valid TOML"),
])
def test_garbled_measured_file_fails(tmp_path, kit, text, message):
    path = tmp_path / "measured.toml"
    path.write_text(text)
    with pytest.raises(ClassquareError, match=message):
        supply.load_measured(kit, path)


def test_missing_measured_file_names_its_command(tmp_path, kit):
    with pytest.raises(ClassquareError, match="classquare supply --kit sky130"):
        supply.load_measured(kit, tmp_path / "none.toml")


def test_a_case_not_measured_is_named():
    with pytest.raises(ClassquareError, match="no figure at ss_hot_3.3v"):
        supply.measured_value({"generator": {}}, "generator", supply.Case("ss_hot", 3.3))


def test_branches_are_dropped_for_extracted_cells():
    text = (ROOT / "benches" / "supply.sp").read_text()
    kept = supply.drop_branches(text)
    assert "@m." not in kept and "generator_" not in kept
    assert "idd_ua" in kept and "valid_edges" in kept


@pytest.mark.parametrize("text", [
    f"{supply.BRANCHES_BEGIN}a\n{supply.BRANCHES_BEGIN}b\n{supply.BRANCHES_END}\n",
    f"{supply.BRANCHES_END}\n",
    f"{supply.BRANCHES_BEGIN}a\nlet x = 1\n",
])
def test_unbalanced_branch_markers_fail(text):
    with pytest.raises(ClassquareError, match="branches"):
        supply.drop_branches(text)


def test_bench_names_every_device_on_vdd_outside_the_generator(kit, loaded, tmp_path):
    # a branch read from fewer devices than the cell has on VDD would read low; the generator's branch is the rest
    from classquare import render

    text = render.texts(kit, sizing.load(ROOT / "designs" / kit.name / "multiplier.toml", kit))["multiplier"]
    instances = {"squarer": "xsquarer", "memory_cell": "xcell1", "steering": "xsteering", "bias": "xbias"}
    deck = (ROOT / "benches" / "supply.sp").read_text().lower()
    for cell, instance in instances.items():
        body = text[text.index(f".subckt {cell} "):text.index(f".ends {cell}")]
        for line in body.split("\n"):
            fields = line.split()
            if not fields or not fields[0].startswith("X") or len(fields) < 6:
                continue
            name, drain, source, model = fields[0].lower(), fields[1], fields[3], fields[5]
            on_vdd = source == "VDD" if "pfet" in model else drain == "VDD"
            if on_vdd and "cap_mim" not in model:
                assert f"@m.xdut.{instance}.{name}." in deck, f"{cell} {name}"


def test_bench_deck_of_a_missing_bench(kit, tmp_path):
    with pytest.raises(ClassquareError, match="does not exist"):
        decks.bench(kit, "nobench", kit.corner("tt"), tmp_path, root=tmp_path)


def test_extracted_deck_needs_every_cell(kit, tmp_path):
    with pytest.raises(ClassquareError, match="no extracted"):
        supply.deck(kit, TT, ROOT / "build" / "sky130" / "netlist", tmp_path)


# the multiplier's own sizing file and the top cell


def test_summing_node_window_centre():
    found = {("a", 3.3): (1.2, 1.6, {}), ("b", 3.0): (1.25, 1.55, {})}
    assert multiplier.centre(found) == (1.25, 1.55, 1.4)


@pytest.mark.parametrize("found", [
    {("a", 3.3): (1.2, 1.6, {}), ("b", 3.0): (1.61, 1.9, {})},
    {("a", 3.3): (1.2, 1.6, {}), ("b", 3.0): (1.0, 1.19, {})},
])
def test_summing_node_without_a_common_window_fails(found):
    with pytest.raises(ClassquareError, match="no window"):
        multiplier.centre(found)


def test_committed_vout_is_the_window_centre(kit, models, loaded):
    chosen = sizing.load(ROOT / "designs" / kit.name / "multiplier.toml", kit)
    low, high, vout = multiplier.centre(multiplier.windows(kit, models, loaded))
    assert chosen.bias["vout"] == pytest.approx(vout)
    assert low < vout < high


def test_order_must_match_the_generator(kit, loaded):
    chosen = sizing.Sizing(kit.name, "multiplier", {}, {}, {"order": 2, "vout": 1.4})
    with pytest.raises(ClassquareError, match="input order 2"):
        multiplier.check_order(chosen, loaded["phases"])


@pytest.mark.parametrize("text, message", [
    ('kit = "sky130"\ncell = "multiplier"\n[bias]\norder = 4\n', r"\[bias\] must hold exactly order, vout"),
    ('kit = "sky130"\ncell = "multiplier"\n[bias]\norder = 4\nvout = "high"\n', "bias.vout must be a positive number"),
    ('kit = "sky130"\ncell = "multiplier"\n[bias\n', "not valid TOML"),
    ('kit = "sky130"\ncell = "multiplier"\n[devices.m1]\nkind = "nmos"\nw = 1\nl = 1\n[bias]\norder = 4\nvout = 1.4\n', "unknown"),
])
def test_garbled_multiplier_sizing_fails(kit, text, message):
    with pytest.raises(ClassquareError, match=message):
        sizing.parse(text, kit, "multiplier.toml")


def test_missing_multiplier_sizing_fails(kit, tmp_path):
    with pytest.raises(ClassquareError, match="does not exist"):
        sizing.load(tmp_path / "multiplier.toml", kit)


@pytest.mark.parametrize("command", ["size", "render", "supply"])
def test_wrong_kit_is_named(capsys, command):
    extra = ["--extracted", "build"] if command == "supply" else []
    assert cli.main([command, "--kit", "nokit", "--cell", "multiplier", *extra]) == 2
    assert "nokit" in capsys.readouterr().err


def test_top_cell_has_no_ideal_element_and_no_multiplier(kit):
    from classquare import render

    text = render.texts(kit, sizing.load(ROOT / "designs" / kit.name / "multiplier.toml", kit))["multiplier"]
    top = supply.top_cell_text(text)
    for line in top.split("\n"):
        if line and not line.startswith(("*", ".")):
            assert line[0] in "Xx", line
            assert " m=" not in line.lower(), line
    assert top.split("\n")[0] == ".subckt multiplier IX IY IOUT VDD VSS IBIAS CLK RESET_N VALID"
    assert [line.split()[-1] for line in top.split("\n") if line.startswith("X")] == [
        "bias", "phases", "steering", "squarer", "memory_cell", "memory_cell", "output"]


# the supply and headroom check at ff, -40 C and 3.6 V (classquare:supply_headroom_check)
HEADROOM_BENCH = ROOT / "tests" / "cases" / "supply" / f"{supply.HEADROOM.name}.txt"
NODES = {"in": 1.0, "squarer_dp": 2.4, "cell1_d": 1.0, "cell1_dp": 2.4}


def headroom_rows():
    table, found = bench_rows()
    tool = {point: dict(NODES) for point in supply.POINTS}
    bench_nodes = {point: dict(NODES) for point in supply.POINTS}
    return table, found, tool, bench_nodes


@pytest.mark.parametrize("scale, misses", [(1.0999, 0), (1.1001, 1), (0.9001, 0), (0.8999, 1)])
def test_headroom_branch_just_either_side_of_ten_percent(scale, misses):
    table, found, tool, bench_nodes = headroom_rows()
    table[(2, 2)]["cell2"] = found[(2, 2)]["cell2"] * scale
    found_misses = supply.headroom(table, found, tool, bench_nodes, list(supply.SHARED_SIGN))
    assert [miss[:2] for miss in found_misses] == [((2, 2), "cell2")] * misses


@pytest.mark.parametrize("offset, misses", [(0.0499, 0), (0.0501, 1), (-0.0501, 1)])
def test_headroom_node_just_either_side_of_fifty_millivolts(offset, misses):
    table, found, tool, bench_nodes = headroom_rows()
    tool[(-2, -2)]["cell1_d"] += offset
    found_misses = supply.headroom(table, found, tool, bench_nodes, list(supply.SHARED_SIGN))
    assert [miss[:2] for miss in found_misses] == [((-2, -2), "cell1_d")] * misses


def test_headroom_does_not_compare_the_measured_generator():
    table, found, tool, bench_nodes = headroom_rows()
    table[(2, 2)]["generator"] *= 3
    assert supply.headroom(table, found, tool, bench_nodes, list(supply.SHARED_SIGN)) == []


def test_headroom_needs_every_point_and_node():
    table, found, tool, bench_nodes = headroom_rows()
    del tool[(2, 2)]["cell1_dp"]
    with pytest.raises(ClassquareError, match="no cell1_dp node"):
        supply.headroom(table, found, tool, bench_nodes, list(supply.SHARED_SIGN))
    with pytest.raises(ClassquareError, match="no point"):
        supply.headroom(table, found, {}, bench_nodes, list(supply.SHARED_SIGN))


@pytest.mark.parametrize("totals, expected", [((13.0, 13.5), [(1, 0), (-2, -2), (2, 2)]), ((13.5, 13.0), [(0, 0), (-2, -2), (2, 2)])])
def test_headroom_points_in_both_orders(totals, expected):
    assert supply.headroom_points(rows(*totals)) == expected


def test_headroom_points_name_the_worst_once():
    table = {point: {name: 1.0 for name in supply.BRANCHES} for point in supply.POINTS}
    table[(-2, -2)]["dump"] = 2.0
    assert supply.headroom_points(table) == [(-2, -2), (2, 2)]


def test_bench_nodes_must_all_be_printed():
    values = ngspice.values(HEADROOM_BENCH.read_text())
    del values["node_cell1_d_p2p2_v"]
    with pytest.raises(ClassquareError, match="printed no node_cell1_d_p2p2_v"):
        supply.read_nodes(values, "bench")


# listed miss: the steering holder's model reads its standing branch 12 % low at ff, -40 C (0.199 against 0.226 uA, and
# 0.196 against 0.221 uA at 3.3 V) and its dump source 24 % low at (+2, +2) (0.108 against 0.142 uA), so three
# branches miss the 10 % (doc/sky130/headroom_report.md); every node is within 14 mV
@pytest.mark.xfail(strict=True, reason="listed miss: the steering holder's standing branches at ff, -40 C")
@pytest.mark.ngspice
def test_headroom_check_on_the_recorded_bench(kit, models, loaded, squarer_netlists, tmp_path):
    require("ngspice")
    values = ngspice.values(HEADROOM_BENCH.read_text())
    lines = supply.bias_lines(kit, [supply.HEADROOM], tmp_path, squarer_netlists)
    points, *_, misses = supply.headroom_check(kit, models, loaded, values, lines, HEADROOM_BENCH)
    assert points[0] == (-2, -2) and set(supply.SHARED_SIGN) <= set(points)
    assert [miss[1] for miss in misses if miss[1] in multiplier.NODES] == []
    assert misses == []


@pytest.mark.ngspice
def test_headroom_nodes_on_the_recorded_bench(kit, models, loaded, squarer_netlists, tmp_path):
    # the nodes alone, which the listed miss above does not cover
    require("ngspice")
    values = ngspice.values(HEADROOM_BENCH.read_text())
    lines = supply.bias_lines(kit, [supply.HEADROOM], tmp_path, squarer_netlists)
    *_, misses = supply.headroom_check(kit, models, loaded, values, lines, HEADROOM_BENCH)
    assert [miss for miss in misses if miss[1] in multiplier.NODES] == []
    assert sorted(miss[1] for miss in misses) == ["dump", "holder", "holder"]

import re

import pytest

from classquare import sizing
from classquare.errors import ClassquareError
from classquare.layout import rows

# an inverter, a two-input NAND and a latch-like pair over three pairs of rows, with nets that cross pairs
TERMINALS = {
    "n1": ("Y", "A", "VSS"), "p1": ("Y", "A", "VDD"),
    "n2": ("Z", "Y", "m"), "n3": ("m", "B", "VSS"), "p2": ("Z", "Y", "VDD"), "p3": ("Z", "B", "VDD"),
    "n4": ("Q", "Z", "VSS"), "p4": ("Q", "Z", "VDD"), "n5": ("A", "Q", "VSS"), "p5": ("A", "VSS", "VDD"),
}
PAIRS = (rows.Pair(nmos=("n1", "n2", "n3"), pmos=("p1", "p2", "p3")), rows.Pair(nmos=("n4",), pmos=("p4",)),
         rows.Pair(nmos=("n5",), pmos=("p5",)))
PORTS = ("A", "B", "Q", "VDD", "VSS")


def devices(terminals, w=0.42, l=0.5, wide=()):
    return {name: sizing.Device(name, "pmos" if name.startswith("p") else "nmos", 5.0 if name in wide else w, l)
            for name in terminals}


def planned(kit, terminals=TERMINALS, pairs=PAIRS, ports=PORTS, **options):
    chosen = sizing.Sizing("sky130", "test", devices(terminals, **options), {}, {})
    return rows.plan(rows.transistors(kit, chosen, terminals), pairs, ports)


def test_pairs_alternate_and_share_their_rails(kit):
    plan = planned(kit)
    assert [rail.net for rail in plan.rails] == ["VDD", "VSS", "VDD", "VSS"]
    assert [rail.y for rail in plan.rails] == sorted(rail.y for rail in plan.rails)
    for channel in plan.channels:
        tracks = list(channel.tracks.values())
        assert channel.below.y < min(unit.y for unit in channel.lower) < min(tracks)
        assert max(tracks) < min(unit.y for unit in channel.upper) < channel.above.y
        # gate contacts face the channel
        assert all(unit.contact_on_top for unit in channel.lower) and not any(unit.contact_on_top for unit in channel.upper)
    assert [channel.lower[0].kind for channel in plan.channels] == ["pmos", "nmos", "pmos"]
    assert plan.height > plan.rails[-1].y and plan.width > max(unit.x + unit.half_width for unit in plan.units)


def test_nets_that_cross_pairs_get_a_column(kit):
    plan = planned(kit)
    # Z, Q and A cross pairs, VSS drives a gate, and both rails repeat
    assert set(plan.columns) == {"A", "Q", "Z", "VSS", "VDD"}
    assert len(set(plan.columns.values())) == 5
    for net, x in plan.columns.items():
        for channel in plan.channels:
            if net in channel.tracks:
                assert channel.spans[net][0] <= x - rows.VIA2_PAD + 1e-9 and x + rows.VIA2_PAD <= channel.spans[net][1] + 1e-9


def test_tracks_keep_their_spacing_and_constraints(kit):
    for plan in (planned(kit), planned(kit, wide=("n2", "p4"), l=1.0)):
        for channel in plan.channels:
            by_track = {}
            for net, y in channel.tracks.items():
                by_track.setdefault(y, []).append(channel.spans[net])
            for spans in by_track.values():
                spans.sort()
                assert all(later[0] >= earlier[1] + 0.14 for earlier, later in zip(spans, spans[1:]))
            for upper, lower, _ in rows.conflicts(channel.stubs):
                assert channel.tracks[upper] > channel.tracks[lower]


def test_ports_run_to_a_side_and_are_labelled_once(kit):
    plan = planned(kit)
    script = rows.tcl(kit, "test", plan, "test.gds")
    pins = re.findall(r"^ *pin (\S+) (\d+) (\S+) (\S+) \S+ (\S+) ", script, re.M)
    assert [(name, int(index)) for name, index, *_ in pins] == [(name, index) for index, name in enumerate(PORTS, start=1)]
    for name, _, layer, left, right in pins:
        assert layer == ("metal1" if name in ("VDD", "VSS") else "metal2")
        assert float(left) == 0 or float(right) == pytest.approx(plan.width), name


def test_a_cycle_of_constraints_slides_the_lower_row(kit):
    # each strip of the NMOS device sits over the other net's strip of the PMOS device
    terminals = {"n1": ("a", "g", "b"), "p1": ("b", "g", "a")}
    plan = planned(kit, terminals, (rows.Pair(nmos=("n1",), pmos=("p1",)),), ("a", "b", "g", "VDD", "VSS"))
    lower, upper = plan.channels[0].lower[0], plan.channels[0].upper[0]
    assert lower.x > upper.x
    assert not [conflict for conflict in rows.conflicts(plan.channels[0].stubs)
                if plan.channels[0].tracks[conflict[0]] <= plan.channels[0].tracks[conflict[1]]]


@pytest.mark.parametrize("pairs, named", [
    ((rows.Pair(nmos=("n1",), pmos=("p1",)),), r"missing \['n2'"),
    ((rows.Pair(nmos=("n1", "n1", "n2", "n3", "n4", "n5"), pmos=("p1", "p2", "p3", "p4", "p5")),), r"repeated \['n1'\]"),
    ((rows.Pair(nmos=("n1", "p1", "n2", "n3", "n4", "n5"), pmos=("p2", "p3", "p4", "p5")),), "device p1 is pmos, but its row holds nmos"),
    ((rows.Pair(nmos=("n1", "n2", "n3", "n4", "n5"), pmos=("p1", "p2", "p3", "p4", "p5")), rows.Pair(nmos=(), pmos=())),
     "every pair needs devices in both rows"),
    ((), "at least one pair"),
])
def test_bad_rows_are_refused(kit, pairs, named):
    with pytest.raises(ClassquareError, match=named):
        planned(kit, pairs=pairs)


def test_port_on_no_device_is_refused(kit):
    with pytest.raises(ClassquareError, match="port C joins no device"):
        planned(kit, ports=(*PORTS, "C"))


def test_stack_keeps_each_gate_in_one_pair(kit):
    terminals = {"inv_n": ("Y", "A", "VSS"), "inv_p": ("Y", "A", "VDD"),
                 "nand_n1": ("Z", "Y", "nand_1"), "nand_n2": ("nand_1", "B", "VSS"), "nand_p1": ("Z", "Y", "VDD"),
                 "nand_p2": ("Z", "B", "VDD"), "buf_n": ("Q", "Z", "VSS"), "buf_p": ("Q", "Z", "VDD")}
    chosen = sizing.Sizing("sky130", "test", {name: sizing.Device(name, "pmos" if "_p" in name else "nmos", 0.42, 0.5)
                                              for name in terminals}, {}, {})
    units = rows.transistors(kit, chosen, terminals)
    pairs = rows.stack(units, 2)
    assert pairs == (rows.Pair(nmos=("inv_n", "nand_n1", "nand_n2"), pmos=("inv_p", "nand_p1", "nand_p2"),
                               aligned=(("inv_n", "inv_p"), ("nand_n1", "nand_p1"))),
                     rows.Pair(nmos=("buf_n",), pmos=("buf_p",), aligned=(("buf_n", "buf_p"),)))
    assert len(rows.stack(units, 3)) == 3
    assert [pair.aligned for pair in rows.stack(units, 2, align=False)] == [(), ()]

    # each gate starts at the same x in both rows, but for a slide or two that breaks a cycle
    plan = rows.plan(units, pairs, ("A", "B", "Q", "VDD", "VSS"))
    assert len(plan.channels) == 2
    edges = {unit.name: unit.x - unit.half_width for unit in plan.units}
    for pair in pairs:
        for nmos, pmos in pair.aligned:
            slides = abs(edges[nmos] - edges[pmos]) / rows.SLIDE_STEP
            assert slides < 3 and slides == pytest.approx(round(slides), abs=0.05), nmos


def test_columns_that_never_meet_share_a_slot():
    slots = rows.column_slots({"a": (1, 3), "b": (5, 7), "c": (2, 6), "q": (1, 1)}, quiet={"q"})
    assert slots == {"a": 0, "c": 1, "b": 0, "q": 3}


def test_capacitor_joins_its_column_and_its_rail(kit):
    chosen = sizing.Sizing("sky130", "test", devices(TERMINALS), {}, {})
    capacitor = rows.Mim("c1", 2.0, 2.0, "Z")
    plan = rows.plan(rows.transistors(kit, chosen, TERMINALS), PAIRS, PORTS, [capacitor])
    assert capacitor.bottom > plan.rails[-1].y and plan.height > plan.strips["c1"] > capacitor.top
    assert capacitor.right + 1.34 < min(plan.columns.values())
    script = rows.tcl(kit, "test", plan, "test.gds")
    assert re.search(r"^ *device test_c1 \S+cap_mim_m3_1\S* \{w 2 l 2\}$", script, re.M)
    assert re.search(rf"^ *rect via3 .* {plan.strips['c1'] + 0.16:g}$", script, re.M)


def test_capacitor_off_the_top_rail_is_refused(kit):
    chosen = sizing.Sizing("sky130", "test", devices(TERMINALS), {}, {})
    with pytest.raises(ClassquareError, match="capacitor c1 has its bottom plate on VDD, but the top rail is VSS"):
        rows.plan(rows.transistors(kit, chosen, TERMINALS), PAIRS, PORTS, [rows.Mim("c1", 2.0, 2.0, "Z", bottom_net="VDD")])


def test_aligned_devices_off_their_pair_are_refused(kit):
    pairs = (rows.Pair(nmos=("n1", "n2", "n3"), pmos=("p1", "p2", "p3"), aligned=(("n1", "p4"),)), *PAIRS[1:])
    with pytest.raises(ClassquareError, match="aligned devices n1 and p4 are not one in each row of their pair"):
        planned(kit, pairs=pairs)


def test_columns_among_the_rows_keep_their_pitch():
    wanted = {"a": 5.0, "b": 5.0, "c": 5.0, "q": 5.2}
    extents = {"a": (1, 3), "b": (1, 3), "c": (5, 7), "q": (3, 5)}
    placed = rows.place_columns(wanted, extents, quiet={"q"}, least={"c": 6.0})
    assert placed == {"a": 5.0, "b": 4.2, "c": 6.0, "q": 7.6}


def test_columns_among_the_rows_reach_every_track_and_clear_the_capacitor(kit):
    chosen = sizing.Sizing("sky130", "test", devices(TERMINALS), {}, {})
    capacitor = rows.Mim("c1", 2.0, 2.0, "Z")
    plan = rows.plan(rows.transistors(kit, chosen, TERMINALS), PAIRS, PORTS, [capacitor], inside=True)
    outside = max(unit.x + unit.half_width for unit in plan.units)
    assert all(plan.columns[net] < outside for net in ("A", "Q", "Z"))
    assert all(plan.columns[net] > outside for net in ("VDD", "VSS"))
    for net, x in plan.columns.items():
        for channel in plan.channels:
            if net in channel.tracks:
                assert channel.spans[net][0] <= x - rows.VIA2_PAD + 1e-9 and x + rows.VIA2_PAD <= channel.spans[net][1] + 1e-9
    assert capacitor.right + 1.34 <= plan.columns["Z"] - rows.COLUMN_WIDTH / 2
    assert capacitor.left >= rows.EDGE and plan.strips["c1"] > capacitor.top


def test_arranged_rows_hold_every_gate_once_with_the_plate_on_top(kit):
    terminals = {"inv_n": ("Y", "A", "VSS"), "inv_p": ("Y", "A", "VDD"),
                 "nand_n1": ("Z", "Y", "nand_1"), "nand_n2": ("nand_1", "B", "VSS"), "nand_p1": ("Z", "Y", "VDD"),
                 "nand_p2": ("Z", "B", "VDD"), "buf_n": ("Q", "Z", "VSS"), "buf_p": ("Q", "Z", "VDD"),
                 "out_n": ("R", "Q", "VSS"), "out_p": ("R", "Q", "VDD")}
    chosen = sizing.Sizing("sky130", "test", {name: sizing.Device(name, "pmos" if "_p" in name else "nmos", 0.42, 0.5)
                                              for name in terminals}, {}, {})
    units = rows.transistors(kit, chosen, terminals)
    pairs = rows.arrange(units, (1, 3), "out", plates={"Y"}, ports=("A", "B", "R"))
    placed = [name for pair in pairs for name in pair.nmos + pair.pmos]
    assert sorted(placed) == sorted(terminals)
    assert "inv_n" in pairs[-1].nmos and "nand_p1" in pairs[-1].pmos
    with pytest.raises(ClassquareError, match="there is no gate nor to start the rows from"):
        rows.arrange(units, (1,), "nor")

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

import pytest

from classquare import cli, profile, sizing
from classquare.errors import ClassquareError

from .conftest import ROOT, render_with_bias, require

# two windows a period: on from the rising edge to the fall, off from the fall to the next rising edge
TWO = (("on", "rise", 0.0), ("off", "fall", 0.0))
CLOCK = profile.Clock(first=1.0, period=10.0, duty=0.5)

# counted periods 1 to 11 and 11 to 21; boundaries at 1, 6, 11, 16 and 21
TIMES = [0, 1, 2, 4, 6, 9, 11, 13, 16, 18, 21, 22]
# running counts at the stops after points 2 to 12
RUNNING = {point: count for point, count in zip(range(2, 13), [5, 8, 10, 13, 14, 20, 21, 23, 30, 31, 40])}
# a rises between 1 and 2 (at 1.5) and falls between 11 and 13 (at 12), both in on; b never crosses
NODES = {"a": [0, 0, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0], "b": [0.0] * 12}


def by_hand():
    iterations = profile.per_point(RUNNING, len(TIMES))
    return profile.tally(TIMES, iterations, NODES, CLOCK, 0.5, TWO)


def test_per_point_iterations_from_running_counts():
    assert list(profile.per_point(RUNNING, len(TIMES))) == [0, 5, 3, 2, 3, 1, 6, 1, 2, 7, 1, 9]


def test_windows_against_a_hand_count():
    found = by_hand()
    assert found.periods == 2
    on, off = found.windows
    # on holds 2, 4, 6, 13 and 16, off holds 9, 11, 18 and 21; 0, 1 and 22 lie outside the counted periods
    assert (on.name, on.points, on.iterations, on.crossings) == ("on", 5, 3 + 2 + 3 + 1 + 2, {"a": 2})
    assert (off.name, off.points, off.iterations, off.crossings) == ("off", 4, 1 + 6 + 7 + 1, {})
    assert found.points == 12 and found.iterations == 40


def test_summary_rows_by_hand():
    rows = profile.rows(by_hand())
    assert rows[0] == ["on", "2.5", "5.5", "42.3", "a 1"]
    assert rows[1] == ["off", "2.0", "7.5", "57.7", "none"]
    assert rows[2][:4] == ["period", "4.5", "13.0", "100.0"]
    assert "| on | 2.5 | 5.5 | 42.3 | a 1 |" in profile.summary(by_hand(), markdown=True)


@pytest.mark.parametrize("at, window", [(6.0, "on"), (11.0, "off"), (6.5, "off")])
def test_a_point_on_a_boundary_goes_to_the_window_that_ends_there(at, window):
    times = [0.0, at, 22.0]
    found = profile.tally(times, [0, 1, 0], {}, CLOCK, 0.5, TWO)
    assert {one.name: one.points for one in found.windows} == {"on": int(window == "on"), "off": int(window == "off")}


def test_the_standard_windows_follow_each_other():
    assert profile.Clock(0.0, 2.5e-6, 0.45).windows() == [
        ("rise", 0.0, 200e-9), ("high", 200e-9, 1.125e-6), ("fall", 1.125e-6, 1.325e-6), ("low", 1.325e-6, 2.5e-6)]


def test_windows_out_of_order_fail():
    with pytest.raises(ClassquareError, match="do not follow"):
        profile.Clock(0.0, 1.0, 0.5).windows((("late", "fall", 0.0), ("early", "rise", 0.1)))


def test_a_run_shorter_than_a_period_fails():
    with pytest.raises(ClassquareError, match="before one whole period"):
        profile.tally([0.0, 5.0], [0, 1], {}, CLOCK, 0.5, TWO)


def test_a_missing_stop_fails_naming_the_log():
    running = dict(RUNNING)
    del running[7]
    with pytest.raises(ClassquareError, match="run.log .*point 7"):
        profile.per_point(running, len(TIMES), "run.log")


@pytest.mark.parametrize("first, second", [(3, 1), (1, 3)])
def test_nodes_are_ranked_by_crossings_in_either_order(first, second):
    ranked = profile.ranked({"x": first, "y": second})
    assert ranked[0] == (("x", first) if first > second else ("y", second))


def test_missing_or_garbled_raw_fails(tmp_path):
    with pytest.raises(ClassquareError, match="nodes.raw is missing"):
        profile.read_raw(tmp_path / "nodes.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: not a raw file\n")
    with pytest.raises(ClassquareError, match="garbled.raw can't be read"):
        profile.read_raw(garbled)


def test_missing_or_garbled_log_fails(tmp_path):
    with pytest.raises(ClassquareError, match="profile.log is missing"):
        profile.read_log(tmp_path / "profile.log")
    garbled = tmp_path / "garbled.log"
    garbled.write_text("Total analysis time (seconds) = 1.0\n")
    with pytest.raises(ClassquareError, match="garbled.log holds no iteration counts"):
        profile.read_log(garbled)


def test_log_counts_are_read(tmp_path):
    log = tmp_path / "profile.log"
    log.write_text("profile_stop 2\nTotal iterations = 5\nprofile_stop 3\nTotal iterations = 9\n\nTotal iterations = 9\n"
                   "Transient analysis time = 1.5\nTotal elapsed time (seconds) = 2.5 \n")
    assert profile.read_log(log) == ({2: 5, 3: 9}, 9, 2.5, 1.5)


DECK = """title
.option method=gear reltol=1e-4
v1 a 0 1
.control
save v(a)
tran 1n 10u
rusage totiter
.endc
.end"""


def test_a_profiled_deck_stops_at_every_point_and_saves_every_node():
    deck = profile.profiled(DECK, "20n", "reltol=5e-5")
    lines = deck.split("\n")
    assert ".option reltol=5e-5" in lines and "save v(a)" not in lines
    assert lines[lines.index(".control") + 1] == "save all"
    assert "tran 20n 10u" in lines and "stop after 2" in lines and "write nodes.raw" in lines


@pytest.mark.parametrize("deck, message", [(DECK.replace("tran 1n 10u", ""), "one tran line"),
                                           (DECK.replace(".option method=gear reltol=1e-4", ""), "no .option line")])
def test_a_deck_that_can_not_be_profiled_fails(deck, message):
    with pytest.raises(ClassquareError, match=message):
        profile.profiled(deck, options="reltol=5e-5")


def test_edges_keep_the_ends_and_the_crossing():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 0.0, 1.0, 3.0, 3.0, 3.0]
    pairs = profile.edges(times, values, 3.0)
    # 10 % (0.3 V) at 1.3, half (1.5 V) at 2.25, 90 % (2.7 V) at 2.85
    assert [round(moment, 9) for moment, _ in pairs] == [0.0, 1.3, 2.25, 2.85]
    assert [value for _, value in pairs] == [0.0, 0.0, 1.5, 3.0]


NETLIST = """.subckt phases CLK RESET_N VDD VSS BIASN S1A S2A S1B S2B G2 G2B OE OEB XS XSB YS YSB VALID
Xinside a b c d e
.ends phases

.subckt multiplier CLK VDD VSS
Xphases CLK RESET_N VDD VSS BIASN S1A S2A S1B S2B G2 G2B OE OEB XS XSB YS YSB VALID phases
.ends multiplier
"""


def test_the_stand_in_drives_the_ports_and_drops_the_inside(tmp_path):
    path = tmp_path / "multiplier.spice"
    path.write_text(NETLIST)
    recorded = {line: [(0.0, 0.0), (1e-6, 3.3)] for line in profile.phases.LINES}
    text = profile.stand_in(path, recorded, 3.3)
    assert "Xinside" not in text and ".subckt multiplier" in text
    assert "vs1a S1A VSS pwl(0.0000000000e+00 0 1.0000000000e-06 3.3)" in text
    path.write_text(NETLIST.replace(" VALID\n", "\n", 1))
    with pytest.raises(ClassquareError, match="multiplier.spice: the subcircuit phases has the ports"):
        profile.stand_in(path, recorded, 3.3)
    path.write_text(".subckt other A\n.ends other\n")
    with pytest.raises(ClassquareError, match="holds no subcircuit phases"):
        profile.stand_in(path, recorded, 3.3)


@pytest.mark.parametrize("argv, named", [(["profile", "--kit", "sky130", "--cell", "squarer"], "'squarer'"),
                                         (["profile", "--kit", "nokit", "--cell", "phases"], "'nokit'")])
def test_an_unknown_cell_or_kit_fails(argv, named, capsys):
    assert cli.main(argv) == 2
    assert named in capsys.readouterr().err


def test_missing_netlists_are_named(tmp_path, capsys):
    assert cli.main(["profile", "--kit", "sky130", "--cell", "cells", "--build", str(tmp_path)]) == 2
    assert "multiplier.spice is missing" in capsys.readouterr().err


@pytest.mark.ngspice
def test_a_short_profiled_run_of_the_generator(tmp_path, sky130):
    require("ngspice")
    netlists = render_with_bias(sky130, tmp_path / "build", sizing.load(ROOT / "designs/sky130/phases.toml", sky130))
    corner = sky130.corner("tt")
    deck = profile.profiled(profile.phases_deck(sky130, corner, netlists, 1))
    found = profile.run(sky130, deck, tmp_path / "run", profile.phases_clock(), corner.vdd / 2)
    # reset and one multiplication: four periods counted, and CLK crosses twice in each; its crossings lie on
    # window boundaries, so the window they fall in is left to rounding
    assert found.periods == 4
    assert sum(window.crossings.get("clk", 0) for window in found.windows) == 8
    assert 0 < sum(window.iterations for window in found.windows) < found.iterations

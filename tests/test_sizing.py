import pytest

from classquare import cli, render, sizing
from classquare import kit as kits
from classquare.errors import ClassquareError

from .conftest import ROOT

COMMITTED = (ROOT / "designs/sky130/memory_cell.toml").read_text()


def test_committed_sizing_names_its_generator(sky130):
    chosen = sizing.parse(COMMITTED, sky130)
    assert "classquare size --kit sky130" in chosen.header
    assert set(chosen.devices) == set(sizing.CELLS["memory_cell"]["devices"])


def test_round_trip(sky130):
    chosen = sizing.parse(COMMITTED, sky130)
    again = sizing.parse(chosen.to_toml(), sky130)
    assert again.devices == chosen.devices and again.capacitors == chosen.capacitors and again.bias == chosen.bias


def test_unknown_kit_is_named():
    with pytest.raises(ClassquareError, match="unknown kit 'nokit'"):
        kits.load("nokit")


def test_cli_reports_unknown_kit(capsys):
    assert cli.main(["render", "--kit", "nokit"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_missing_sizing_file(tmp_path, sky130):
    with pytest.raises(ClassquareError, match="does not exist"):
        sizing.load(tmp_path / "memory_cell.toml", sky130)


def test_garbled_sizing_file(tmp_path, sky130):
    path = tmp_path / "memory_cell.toml"
    path.write_text(COMMITTED.replace("[devices.mm]", "[devices.mm"))
    with pytest.raises(ClassquareError, match="not valid TOML"):
        sizing.load(path, sky130)


def test_sizing_for_another_kit(sky130):
    with pytest.raises(ClassquareError, match="for kit 'nokit'"):
        sizing.parse(COMMITTED.replace('kit = "sky130"', 'kit = "nokit"'), sky130)


def test_missing_device(sky130):
    text = COMMITTED.replace("[devices.mrn]", "[devices.mrx]")
    with pytest.raises(ClassquareError, match=r"missing \['mrn'\], unknown \['mrx'\]"):
        sizing.parse(text, sky130)


def with_width(name, width):
    chosen = sizing.parse(COMMITTED, kits.load("sky130"))
    lines, inside = [], False
    for line in COMMITTED.split("\n"):
        inside = line == f"[devices.{name}]" or (inside and not line.startswith("["))
        lines.append(f"w = {width}" if inside and line.startswith("w = ") else line)
    assert chosen.devices[name].w != width
    return "\n".join(lines)


def test_least_width_passes_and_just_under_fails(sky130):
    assert sizing.parse(with_width("mc", 0.42), sky130).devices["mc"].w == 0.42
    with pytest.raises(ClassquareError, match="under the kit's least"):
        sizing.parse(with_width("mc", 0.419), sky130)


def test_dummy_switch_must_equal_switch(sky130):
    with pytest.raises(ClassquareError, match="must equal s1"):
        sizing.parse(with_width("s2", 0.5), sky130)


def test_negative_and_text_sizes_fail(sky130):
    for bad in ("-1", '"2"', "nan"):
        with pytest.raises(ClassquareError, match="positive number"):
            sizing.parse(with_width("ma", bad), sky130)


def test_capacitor_side_limits(sky130):
    text = COMMITTED.replace("[capacitors.c1]\nrole = \"C1 on the gate\"\nw = 16", "[capacitors.c1]\nrole = \"C1 on the gate\"\nw = 30.5")
    assert text != COMMITTED
    with pytest.raises(ClassquareError, match="sides must lie within"):
        sizing.parse(text, sky130)


def test_render_keeps_sizes(tmp_path, sky130):
    chosen = sizing.parse(COMMITTED, sky130)
    chosen.path = "designs/sky130/memory_cell.toml"
    written = render.render(sky130, chosen, ROOT / "templates", tmp_path)
    text = written[0].read_text()
    assert ".subckt memory_cell IO VDD VSS PH1 PH2 BIASN BIASP REFN REFP" in text
    mm = chosen.devices["mm"]
    assert f"Xmm d g VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={mm.w} l={mm.l}" in text


def test_render_names_a_missing_template(tmp_path, sky130):
    chosen = sizing.parse(COMMITTED, sky130)
    with pytest.raises(ClassquareError, match="no template"):
        render.render(sky130, chosen, tmp_path, tmp_path)


def test_render_keeps_what_was_built_when_input_is_bad(tmp_path, sky130):
    chosen = sizing.parse(COMMITTED, sky130)
    written = render.render(sky130, chosen, ROOT / "templates", tmp_path)
    before = written[0].read_text()
    with pytest.raises(ClassquareError):
        cli_kit = kits.load("sky130")
        render.render(cli_kit, sizing.parse(COMMITTED.replace("[bias]", "[biass]"), cli_kit), ROOT / "templates", tmp_path)
    assert written[0].read_text() == before


def test_sizes_off_the_layout_grid_fail(sky130):
    assert sizing.parse(with_width("mc", 0.43), sky130).devices["mc"].w == 0.43
    with pytest.raises(ClassquareError, match="not on the 0.01 um grid"):
        sizing.parse(with_width("mc", 0.425), sky130)

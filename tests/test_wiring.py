import pytest

from classquare import wiring
from classquare.errors import ClassquareError

from .conftest import ROOT

CASES = ROOT / "tests/cases/wiring"


def test_capacitance_on_a_net_is_summed_by_its_far_side():
    found = wiring.read(CASES / "known.spice")
    assert len(found) == 5
    assert wiring.total(found) == pytest.approx(3.05e-15)
    on_y = wiring.on_net(found, "Y")
    assert on_y == pytest.approx({"A": 0.15e-15, "VSS": 2.1e-15, "Z": 0.5e-15})
    assert sum(on_y.values()) == pytest.approx(2.75e-15)
    assert wiring.on_net(found, "VDD") == pytest.approx({"Z": 0.3e-15})


def test_report_lists_the_largest_first(capsys):
    assert wiring.main([str(CASES / "known.spice"), "Y"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["wiring 3.05 fF in 5 capacitors", "Y 2.75 fF: VSS 2.10, Z 0.50, A 0.15"]


def test_missing_netlist_fails(tmp_path, capsys):
    with pytest.raises(ClassquareError, match="there is no extracted netlist at .*absent.spice"):
        wiring.read(tmp_path / "absent.spice")
    assert wiring.main([str(tmp_path / "absent.spice")]) == 2
    assert "absent.spice" in capsys.readouterr().err


def test_garbled_value_and_unknown_net_are_named():
    with pytest.raises(ClassquareError, match="capacitance lots is not a number"):
        wiring.read(CASES / "garbled.spice")
    with pytest.raises(ClassquareError, match="net Q carries no extracted capacitance"):
        wiring.report(wiring.read(CASES / "known.spice"), ["Q"])

import pytest

from classquare import ngspice

from .conftest import bench_deck, require

# A stand-in cell that gives back chosen currents in the read phases, so the bench's arithmetic can be checked alone.
STAND_IN = """.subckt memory_cell IO VDD VSS PH1 PH2 BIASN BIASP REFN REFP
vmid mid VSS 1.3
rhold IO mid 1e12
isink IO VSS pwl(0 2u 2.5u 2u 2.51u {read_pos} 5u {read_pos} 5.01u -2u 7.5u -2u 7.51u {read_neg})
.ends memory_cell"""


def error_pct(read_pos, read_neg):
    return 100 * max(abs(read_pos - 2e-6), abs(read_neg + 2e-6)) / 2e-6


def run(kit, folder, netlists, stand_in=None):
    return ngspice.values(ngspice.run(kit, bench_deck(kit, kit.corner("tt"), netlists, stand_in), folder, "memory"))


@pytest.mark.parametrize("read_pos, read_neg, expected", [
    (2.010e-6, -2.004e-6, 0.5),
    (2.004e-6, -2.010e-6, 0.5),
    (1.990e-6, -1.996e-6, 0.5),
    (1.996e-6, -1.990e-6, 0.5),
    (2.0002e-6, -2.0002e-6, 0.01),
])
def test_error_pct_takes_the_larger_error(tmp_path, sky130, netlists, read_pos, read_neg, expected):
    require("ngspice")
    found = run(sky130, tmp_path, netlists, STAND_IN.format(read_pos=read_pos, read_neg=read_neg))
    assert found["read_pos"] == pytest.approx(read_pos, abs=2e-12)
    assert found["read_neg"] == pytest.approx(read_neg, abs=2e-12)
    assert found["error_pct"] == pytest.approx(expected, abs=2e-4)


def test_error_pct_against_hand_calculation(tmp_path, sky130, netlists):
    require("ngspice")
    found = run(sky130, tmp_path, netlists)
    assert 1.9e-6 < found["read_pos"] < 2.1e-6 and -2.1e-6 < found["read_neg"] < -1.9e-6
    assert found["error_pct"] == pytest.approx(error_pct(found["read_pos"], found["read_neg"]), rel=1e-4)

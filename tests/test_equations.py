import math

import pytest

from classquare import equations, ngspice

from .conftest import require

NODES = (1.2, 1.4, 1.6)
HOLD = 0.5e-12


@pytest.mark.ngspice
def test_injected_charge_against_a_switch_transient(kit, models, tmp_path):
    require("ngspice")
    corner = kit.corner("tt")
    rule = kit.devices["nmos"]
    w, l = rule["min_w"], rule["min_l"]
    lines = ["one switch opening onto a hold capacitor", kit.library(corner), f".temp {corner.temp:g}",
             ".param vnode=1.4", "vin in 0 {vnode}", "vgate gate 0 pwl(0 3.3 100n 3.3 110n 0)",
             f"xs in gate hold 0 {kit.model('nmos')} w={w:g} l={l:g}", f"chold hold 0 {HOLD:g}",
             ".option reltol=1e-6 abstol=1e-15 chgtol=1e-19 vntol=1e-8", ".control"]
    for index, node in enumerate(NODES):
        lines += [f"alterparam vnode={node:g}", "reset", "tran 0.1n 300n",
                  "meas tran before find v(hold) at=99n", "meas tran after find v(hold) at=290n",
                  f"let charge{index} = (before - after) * {HOLD:g}", f"print charge{index}"]
    lines += [".endc", ".end"]
    found = ngspice.values(ngspice.run(kit, "\n".join(lines), tmp_path, "switch"))

    switch = models.transistor("nmos", w, l, corner)
    cox = equations.oxide_capacitance(rule["tox_nm"])
    for index, node in enumerate(NODES):
        predicted = equations.injected_charge(w, l, cox, rule["overlap_ff_per_um"] * 1e-15, 3.3, 0.0, node, switch.vt(node))
        assert predicted == pytest.approx(found[f"charge{index}"], rel=0.2), node


def test_channel_charge_stops_at_threshold():
    cox = equations.oxide_capacitance(11.6)
    assert cox == pytest.approx(2.977e-15, rel=1e-3)
    assert equations.channel_charge(1, 1, cox, 3.3, 1.4, 1.1) == pytest.approx(0.8 * cox)
    assert equations.channel_charge(1, 1, cox, 3.3, 2.3, 1.1) == 0.0
    whole = equations.injected_charge(1, 1, cox, 0.3e-15, 3.3, 0.0, 1.4, 1.1)
    assert whole == pytest.approx(0.4 * cox + 0.99e-15)


def test_regulated_cascode_multiplies_by_the_loop_gain():
    gain = equations.loop_gain(2e-6, 1e-8, 1e-8)
    assert gain == pytest.approx(100)
    plain = equations.regulated_output_resistance(40e-6, 0.0, 1e-7, 1e-7, 0.0)
    regulated = equations.regulated_output_resistance(40e-6, 0.0, 1e-7, 1e-7, gain)
    assert plain == pytest.approx(2e7 + 40e-6 * 1e14)
    assert regulated / plain == pytest.approx(101, rel=0.01)


def test_settling_and_error_current():
    tau = equations.settling_tau(0.5e-12, 10e-6)
    assert tau == pytest.approx(50e-9)
    assert equations.settled_error(5 * tau, tau) == pytest.approx(math.exp(-5))
    step = equations.held_step(0.6e-15, 0.5e-12)
    assert equations.error_current(20e-6, step) == pytest.approx(24e-9)


@pytest.mark.parametrize("worst, passes", [(0.1 + 1e-6, True), (0.1, True), (0.1 - 1e-6, False)])
def test_margin_check_at_its_limit(worst, passes):
    assert equations.check_margin({"a": 0.5, "b": worst}, 0.1) == (passes, "b", worst)


def test_margin_check_takes_the_worst_in_either_order():
    assert equations.check_margin({"tt": 0.3, "ss_hot": 0.05}, 0.1) == (False, "ss_hot", 0.05)
    assert equations.check_margin({"ss_hot": 0.05, "tt": 0.3}, 0.1) == (False, "ss_hot", 0.05)
    assert equations.check_margin({"tt": 0.12, "ss_hot": 0.3}, 0.1) == (True, "tt", 0.12)
    assert equations.check_margin({"ss_hot": 0.3, "tt": 0.12}, 0.1) == (True, "tt", 0.12)


def test_margin_check_fails_on_what_it_cannot_read():
    assert equations.check_margin({"tt": 0.3, "ss_hot": math.nan}, 0.1)[:2] == (False, "ss_hot")
    with pytest.raises(ValueError):
        equations.check_margin({}, 0.1)


@pytest.mark.parametrize("tau, passes", [(100e-9 - 1e-12, True), (100e-9, True), (100e-9 + 1e-12, False)])
def test_settling_check_at_its_limit(tau, passes):
    assert equations.check_settling({"tt": 50e-9, "ss_hot": tau}, 0.5e-6) == (passes, "ss_hot", pytest.approx(5 * tau))


def test_settling_check_takes_the_worst_in_either_order():
    assert equations.check_settling({"tt": 60e-9, "ss_hot": 110e-9}, 0.5e-6)[:2] == (False, "ss_hot")
    assert equations.check_settling({"ss_hot": 110e-9, "tt": 60e-9}, 0.5e-6)[:2] == (False, "ss_hot")
    assert equations.check_settling({"tt": 90e-9, "ss_hot": 60e-9}, 0.5e-6)[:2] == (True, "tt")
    assert equations.check_settling({"ss_hot": 60e-9, "tt": 90e-9}, 0.5e-6)[:2] == (True, "tt")
    assert equations.check_settling({"tt": 60e-9, "ss_hot": math.nan}, 0.5e-6)[:2] == (False, "ss_hot")
    with pytest.raises(ValueError):
        equations.check_settling({}, 0.5e-6)


def test_held_output_resistance_against_hand_calculation():
    # 10 nS of gds and 4 uS of gm behind an amplifier of gain 40: 1 / (10 nS + 160 uS)
    assert equations.held_output_resistance(10e-9, 4e-6, 40) == pytest.approx(1 / 160.01e-6)
    assert equations.held_output_resistance(10e-9, 4e-6, 0) == pytest.approx(100e6)


def test_miller_second_pole_against_hand_calculation():
    # with no gate capacitance the pole is gm over the load, and a Miller capacitor much larger than the gates
    # leaves gm over the load and the gates together
    assert equations.miller_second_pole(10e-6, 100e-15, 0.0, 1e-12) == pytest.approx(1e7)
    assert equations.miller_second_pole(10e-6, 1e-9, 20e-15, 1e-12) == pytest.approx(10e-6 / 1.02e-12, rel=1e-3)


@pytest.mark.parametrize("unity, second, margin", [(1.0, 1.0, 45.0), (1.0, math.sqrt(3), 60.0), (math.sqrt(3), 1.0, 30.0)])
def test_phase_margin_of_two_poles(unity, second, margin):
    assert equations.phase_margin(unity, second) == pytest.approx(margin)

from concurrent.futures import ThreadPoolExecutor

import pytest

from classquare import kit as kits
from classquare import points, references, render, sizing
from classquare.cells import memory_cell as memory
from classquare.errors import ClassquareError

from .conftest import ROOT, require

REFN = 0.0625
# cell 2's net reference from references.budget with REFN at 0.0625 uA, set by its cascode's margin at ss and
# -40 C; its write alone would allow 1.25 uA (1.20 uA missed the write budget at 0.407 nA)
CHOSEN = 1.7


@pytest.fixture(scope="module")
def cells(kit):
    return references.load_cells(kit, ROOT)


@pytest.fixture(scope="module")
def laws(kit, models, cells):
    return references.laws(kit, models, cells.squarer)


@pytest.fixture(scope="module")
def rules(kit, models, cells, laws):
    return references.rules(kit, models, cells, REFN, laws)


@pytest.fixture(scope="module")
def multiplier_netlists(tmp_path_factory, kit):
    out = tmp_path_factory.mktemp("build")
    for cell in references.NETLISTS:
        render.render(kit, sizing.load(ROOT / "designs" / kit.name / f"{cell}.toml", kit), ROOT / "templates", out)
    return out / kit.name / "netlist"


def written(current):
    return {"points": {"mm": points.Point(current, 1e-5, 1e-8, 1e-6, 1.0, 0.0, 1.0, 0.2)}}


@pytest.mark.parametrize("order", [1, -1])
def test_least_current_in_either_order(order):
    solutions = [written(2.6e-6), written(1.5e-6), written(1.6e-6)][::order]
    assert references.smallest(solutions).current == 1.5e-6


@pytest.mark.parametrize("order", [1, -1])
def test_each_instance_gets_its_own_least_current(kit, models, cells, order):
    law = dict(zip(references.GRID, [2.55e-6, 2.45e-6, 2.4e-6, 2.5e-6, 2.7e-6][::order]))
    found = {corner.name: law for corner in kit.corners}
    for instance, net in ((1, 0.0), (2, 1.5)):
        low = min(references.writes(law)[instance])
        chosen = references.referenced(cells.memory, net, REFN, cells.output.bias["vout"])
        expected = min(memory.Corner(kit, models, chosen, corner).solve(low)["points"]["mm"].current for corner in kit.corners)
        verdict = references.check(kit, models, cells, instance, net, REFN, found)
        assert verdict.least == pytest.approx(expected, rel=1e-9), instance


def test_instance_ranges_have_their_signs(laws):
    # the squarer of the supply issue: cell 1 writes +1.74 to +2.11 uA, cell 2 -0.18 to 0 uA (doc/bias.md)
    for corner, (low, high) in references.ranges(laws)[1].items():
        assert 1.7e-6 < low < high < 2.15e-6, corner
    for corner, (low, high) in references.ranges(laws)[2].items():
        assert -0.19e-6 < low < -0.17e-6 and high == 0.0, corner


def test_rule_rejects_one_step_below_its_figure(kit, models, cells, laws, rules):
    assert rules[1].net == 0.0 and rules[1].passes
    assert rules[2].passes and rules[2].net <= 1.76
    below = references.check(kit, models, cells, 2, rules[2].net - references.STEP_UA, REFN, laws)
    assert not below.passes


@pytest.mark.parametrize("history, error, passes", [
    (0.499e-9, 0.0, True), (0.501e-9, 0.0, False), (-0.501e-9, 0.0, False),
    (0.0, 0.399e-9, True), (0.0, 0.401e-9, False),
])
def test_history_and_write_error_at_their_limits(history, error, passes):
    reference = (240e-9, -1e-9, 240e-9 - history)
    products = (240e-9, -1e-9 + error, 240e-9 - history)
    assert references.history(products) == pytest.approx(history, abs=1e-15)
    assert references.write_error(products, reference) == pytest.approx(error, abs=1e-15)
    assert references.holds(references.history(products), references.write_error(products, reference)) is passes


def test_missing_inputs_fail(tmp_path, kit, cells):
    with pytest.raises(ClassquareError, match="run `make netlists` first"):
        references.deck(kit, cells, tmp_path, references.reference_currents(0.0, 1.5, REFN))
    with pytest.raises(ClassquareError, match="does not exist"):
        references.load_cells(kit, tmp_path)
    with pytest.raises(ClassquareError, match="unknown kit 'nokit'"):
        kits.load("nokit")
    with pytest.raises(ClassquareError, match="REFN must carry"):
        references.referenced(cells.memory, 1.5, 0.0, 1.3)
    with pytest.raises(ClassquareError, match="first point and its repeat"):
        references.history((240e-9,))
    with pytest.raises(ClassquareError, match="can't be compared"):
        references.write_error((240e-9, 1e-9), (240e-9,))


def test_log_without_figures_or_flag_fails():
    figures = {f"product_{index}": 2.4e-7 for index in range(2)} | {f"valid_{index}": 3.3 for index in range(2)}
    figures |= {"valid_early": 0.0, "reset_2": 6e-7, "first_2": -1e-7}
    log = "\n".join(f"{name} = {value:e}" for name, value in figures.items()) + "\nTotal iterations = 100\n"
    assert references.read(log, 2, 3.3, "log")[1] == 100
    with pytest.raises(ClassquareError, match="printed no product_1"):
        references.read(log.replace("product_1", "other"), 2, 3.3, "log")
    with pytest.raises(ClassquareError, match="does not flag product 1"):
        references.read(log.replace("valid_1 = 3.3", "valid_1 = 0.1"), 2, 3.3, "log")
    with pytest.raises(ClassquareError, match="before the first product"):
        references.read(log.replace("valid_early = 0.0", "valid_early = 3.3"), 2, 3.3, "log")


@pytest.mark.ngspice
def test_failed_ngspice_run(tmp_path, kit, cells, multiplier_netlists):
    require("ngspice")
    broken = tmp_path / "netlist"
    broken.mkdir()
    for name in references.NETLISTS:
        text = (multiplier_netlists / f"{name}.spice").read_text()
        broken.joinpath(f"{name}.spice").write_text(text.replace(kit.model("nmos"), "nosuchmodel") if name == "memory_cell" else text)
    with pytest.raises(ClassquareError, match="ngspice failed"):
        references.transient(kit, cells, broken, references.reference_currents(0.0, 1.5, REFN), tmp_path / "run")


def test_cascode_margin_sets_cell_2(kit, models, cells, laws, rules):
    assert rules[2].net == CHOSEN
    below = references.check(kit, models, cells, 2, CHOSEN - references.STEP_UA, REFN, laws)
    assert not below.headroom_ok and below.stack < references.MARGIN <= rules[2].stack


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason="1.65 uA met both figures in the search (first less repeat -0.039 nA, write error "
                   "0.022 nA): cell 2's reference is set by its cascode's 100 mV margin, not by its write, so one step "
                   "below it does not miss in ngspice")
def test_one_step_below_the_chosen_reference_misses(tmp_path, kit, cells, rules, multiplier_netlists):
    require("ngspice")
    values = (CHOSEN, round(CHOSEN - references.STEP_UA, 4))

    def one(index):
        setting = references.reference_currents(rules[1].net, values[index], REFN)
        return references.transient(kit, cells, multiplier_netlists, setting, tmp_path / f"worker{index + 1}")

    with ThreadPoolExecutor(max_workers=2) as pool:
        kept, lower = pool.map(one, range(2))
    assert references.holds(references.history(kept.products), 0.0)
    run_history, error = references.history(lower.products), references.write_error(lower.products, kept.products)
    assert not references.holds(run_history, error), (lower.net, run_history, error)

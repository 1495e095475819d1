import numpy as np
import pytest

from classquare import refit
from classquare.errors import ClassquareError

SUMS = np.array(refit.SUMS, dtype=float)


def law(c0, c1, c2, c3=0.0):
    return c0 + c1 * SUMS + c2 * SUMS**2 + c3 * SUMS**3


def log_of(outputs, nl_pct):
    lines = [f"{name} = {value:.9e}" for name, value in zip(refit.NAMES, outputs)]
    return "\n".join(["Circuit: squarer bench", *lines, f"nl_pct = {nl_pct:.9e}", ""])


def test_pure_square_law_is_linear():
    percent, a = refit.nonlinearity(law(3e-6, 1e-7, 5e-8))
    assert percent == pytest.approx(0, abs=1e-9)
    assert a == pytest.approx(2 * 5e-8)


def test_cubic_term_against_hand_calculation():
    # the cubic term leaves 3 c3 xy (x + y), which is odd in the grid, so the fit keeps a = 2 c2 and b = 0; its
    # largest size is 48 c3 at (2, 2) against a full scale of 8 c2, which is 600 c3/c2 percent
    percent, a = refit.nonlinearity(law(3e-6, 1e-7, 5e-8, 5e-11))
    assert a == pytest.approx(1e-7)
    assert percent == pytest.approx(600 * 5e-11 / 5e-8)
    assert refit.full_scale(law(3e-6, 1e-7, 5e-8, 5e-11)) == pytest.approx(8 * 5e-8 + 48 * 5e-11)


def brute_force(outputs):
    at = dict(zip(refit.SUMS, outputs))
    rows = [(x * y, at[x + y] - at[x] - at[y] + at[0]) for x in refit.GRID for y in refit.GRID]
    xy, product = (np.array(column) for column in zip(*rows))
    (a, b), *_ = np.linalg.lstsq(np.c_[xy, np.ones_like(xy)], product, rcond=None)
    return 100 * np.abs(product - a * xy - b).max() / np.abs(a * xy).max()


@pytest.mark.parametrize("first, second", [(3e-10, 1e-10), (1e-10, 3e-10)])
def test_largest_residual_is_taken_in_both_orders(first, second):
    outputs = law(3e-6, 0.0, 5e-8)
    outputs[refit.SUMS.index(3)] += first
    outputs[refit.SUMS.index(-3)] += second
    percent, _ = refit.nonlinearity(outputs)
    assert percent == pytest.approx(brute_force(outputs))
    swapped = law(3e-6, 0.0, 5e-8)
    swapped[refit.SUMS.index(3)] += second
    swapped[refit.SUMS.index(-3)] += first
    assert refit.nonlinearity(swapped)[0] == pytest.approx(percent)
    smaller = law(3e-6, 0.0, 5e-8)
    smaller[refit.SUMS.index(3)] += min(first, second)
    assert refit.nonlinearity(smaller)[0] < percent


def test_refit_agrees_with_a_log():
    outputs = law(3e-6, 1e-7, 5e-8, 5e-11)
    bench, own = refit.check(log_of(outputs, 0.6))
    assert bench == pytest.approx(0.6) and own == pytest.approx(0.6)


@pytest.mark.parametrize("offset, passes", [(0.0099, True), (-0.0099, True), (0.0101, False), (-0.0101, False)])
def test_refit_tolerance_at_its_limit(offset, passes):
    text = log_of(law(3e-6, 1e-7, 5e-8, 5e-11), 0.6 + offset)
    if passes:
        refit.check(text)
    else:
        with pytest.raises(ClassquareError, match="the refit gives"):
            refit.check(text)


def test_missing_current_fails():
    text = log_of(law(3e-6, 1e-7, 5e-8), 0.0).replace("iout_p2 =", "iout_q2 =")
    with pytest.raises(ClassquareError, match="lacks iout_p2"):
        refit.check(text)


def test_missing_figure_fails():
    text = "\n".join(line for line in log_of(law(3e-6, 1e-7, 5e-8), 0.0).split("\n") if not line.startswith("nl_pct"))
    with pytest.raises(ClassquareError, match="lacks nl_pct"):
        refit.check(text)


@pytest.mark.parametrize("garbled", ["iout_m1 = 2.6e-06x", "iout_m1 = nan", "iout_m1 = failed"])
def test_garbled_current_fails(garbled):
    lines = log_of(law(3e-6, 1e-7, 5e-8), 0.0).split("\n")
    text = "\n".join(garbled if line.startswith("iout_m1 =") else line for line in lines)
    with pytest.raises(ClassquareError):
        refit.check(text)


def test_empty_log_fails():
    with pytest.raises(ClassquareError, match="lacks"):
        refit.check("")


def test_grid_needs_nine_outputs():
    with pytest.raises(ClassquareError, match="nine|9 sums"):
        refit.nonlinearity(np.ones(8))

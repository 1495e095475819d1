import math
import re

import numpy as np

from .errors import ClassquareError

GRID = (-2, -1, 0, 1, 2)
SUMS = tuple(range(-4, 5))
# names under which benches/squarer.sp prints the squarer's output at each input sum (uA)
NAMES = tuple(f"iout_{'m' if total < 0 else 'p'}{abs(total)}" for total in SUMS)
TOLERANCE_PCT = 0.01
NUMBER = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def products(outputs):
    """f(x+y) - f(x) - f(y) + f(0) on the 5x5 grid, from the outputs at the nine sums; with (x*y, product) arrays."""
    outputs = np.asarray(outputs, dtype=float)
    if outputs.shape[-1] != len(SUMS):
        raise ClassquareError(f"the quarter-square grid needs the output at {len(SUMS)} sums, not {outputs.shape[-1]}")
    at = {total: outputs[..., index] for index, total in enumerate(SUMS)}
    x, y = (axis.ravel() for axis in np.meshgrid(GRID, GRID, indexing="ij"))
    found = np.stack([at[a + b] - at[a] - at[b] + at[0] for a, b in zip(x, y)], axis=-1)
    return (x * y).astype(float), found


def fit(xy, found):
    """Least-squares a and b of a*x*y + b, along the last axis."""
    centred = xy - xy.mean()
    a = (found * centred).sum(axis=-1) / (centred**2).sum()
    b = found.mean(axis=-1) - a * xy.mean()
    return a, b


def nonlinearity(outputs):
    """Largest residual of the fit a*x*y + b over the largest |a*x*y|, in percent, and the fitted a."""
    xy, found = products(outputs)
    if not np.all(np.isfinite(found)):
        raise ClassquareError("the squarer's outputs hold a value that is not a number")
    a, b = fit(xy, found)
    residual = np.abs(found - (a[..., None] * xy + b[..., None])).max(axis=-1)
    scale = np.abs(a) * np.abs(xy).max()
    with np.errstate(divide="ignore", invalid="ignore"):
        percent = np.where(scale > 0, 100 * residual / scale, np.inf)
    return percent, a


def full_scale(outputs):
    """The product at x = y = 2."""
    outputs = np.asarray(outputs, dtype=float)
    at = {total: outputs[..., index] for index, total in enumerate(SUMS)}
    return at[4] - 2 * at[2] + at[0]


def printed(text):
    """{name: value} of the 'name = number' lines of a bench log; a line of that form with no number fails."""
    found = {}
    for line in text.splitlines():
        match = NUMBER.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            found[name.lower()] = float(value)
        except ValueError:
            raise ClassquareError(f"bench log line {line.strip()!r} does not hold a number") from None
    return found


def refit(text):
    """(printed nl_pct, refitted nl_pct) from the log of one squarer bench run."""
    found = printed(text)
    missing = [name for name in (*NAMES, "nl_pct") if name not in found]
    if missing:
        raise ClassquareError(f"the squarer bench log lacks {', '.join(missing)}")
    outputs = [found[name] for name in NAMES]
    if not all(math.isfinite(value) for value in outputs + [found["nl_pct"]]):
        raise ClassquareError("the squarer bench log holds a value that is not a number")
    return found["nl_pct"], float(nonlinearity(outputs)[0])


def check(text, tolerance=TOLERANCE_PCT):
    """The refit agrees with the bench's own nl_pct within tolerance percentage points; returns both."""
    bench, own = refit(text)
    if abs(bench - own) > tolerance:
        raise ClassquareError(f"the bench printed nl_pct = {bench:.4f} %, the refit gives {own:.4f} %")
    return bench, own


# the multiplier's grid benches (classquare/grid.py): the bench's own figures against a refit from its 25 products
GRID_FIGURES = ("nl_pct", "offset_na", "full_scale_na")
GRID_TOLERANCES = {"nl_pct": 0.01, "offset_na": 0.1, "full_scale_na": 0.1}


def grid_figures(points, found):
    """nl_pct, offset_na and full_scale_na of products found (nA) at the grid points (x, y) in uA."""
    x, y = (np.array(axis, dtype=float) for axis in zip(*points))
    found = np.asarray(found, dtype=float)
    if not np.all(np.isfinite(found)):
        raise ClassquareError("the grid's products hold a value that is not a number")
    xy = x * y
    a, b = fit(xy, found)
    scale = abs(a) * np.abs(xy).max()
    residual = np.abs(found - (a * xy + b)).max()
    zero = (x == 0) | (y == 0)
    return {
        "nl_pct": float(100 * residual / scale) if scale > 0 else math.inf,
        "offset_na": float(np.abs(found[zero]).max()),
        "full_scale_na": float(a * np.abs(xy).max()),
    }


def grid_refit(text):
    """(the bench's figures, the refit's) from the log of one grid bench run."""
    from . import grid

    found = printed(text)
    names = [grid.product_name(*point) for point in grid.POINTS]
    missing = [name for name in (*names, *GRID_FIGURES) if name not in found]
    if missing:
        raise ClassquareError(f"the grid bench log lacks {', '.join(missing)}")
    bench = {name: found[name] for name in GRID_FIGURES}
    if not all(math.isfinite(value) for value in bench.values()):
        raise ClassquareError("the grid bench log holds a figure that is not a number")
    return bench, grid_figures(grid.POINTS, [found[name] for name in names])


def grid_check(text):
    """The refit agrees with the grid bench's own figures within GRID_TOLERANCES; returns both."""
    bench, own = grid_refit(text)
    for name in GRID_FIGURES:
        if abs(bench[name] - own[name]) > GRID_TOLERANCES[name]:
            raise ClassquareError(f"the grid bench printed {name} = {bench[name]:.4f}, the refit gives {own[name]:.4f}")
    return bench, own

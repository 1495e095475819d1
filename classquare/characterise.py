import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import ngspice
from .device import PARAMETERS, evaluate, small_signal, thermal_voltage
from .errors import ClassquareError

# (w, l) in um; the cell's geometries, one width per length, and a second width where the cell uses two
GEOMETRIES = {
    "nmos": [(0.42, 0.5), (8, 1), (2, 4), (1, 8), (2, 8), (2, 12), (2, 16)],
    "pmos": [(0.42, 0.5), (4, 1), (2, 2), (1, 4), (2, 4), (4, 4), (0.42, 8), (1, 8), (4, 8)],
}
TOP = 3.3
VGS_STEP = 0.025
VSB_VALUES = (0.0, 0.4, 0.8, 1.2, 1.6)
VDS_VALUES = (0.1, 1.0, 2.0)
OUTPUT_VGS = (0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4)
VDS_STEP = 0.05
QUANTITIES = ("id", "gm", "gds", "vdsat")
WORKERS = 3
# currents per square (A): the cell spans about 0.3 to 23 uA a square
FIT_RANGE = (1e-8, 1e-4)
ACCURACY_RANGE = (1e-7, 3e-5)
FIT_MARGIN = 0.05
# gds errors count a tenth of ID errors in the fit
GDS_WEIGHT = 0.1
MARGIN = 0.1


def instance(kit, kind, index):
    return f"@m.x{kind[0]}{index}.{kit.devices[kind]['instance']}"


def deck(kit, corner):
    lines = [f"characterisation of {kit.name} devices at {corner.name}", kit.library(corner), f".temp {corner.temp:g}",
             "vgs gs 0 0", "vs s 0 0", "vds ds 0 1", "eg g s gs 0 1", "ed d s ds 0 1", f"vtop top 0 {TOP:g}",
             "egp gp top g 0 -1", "esp sp top s 0 -1", "edp dp top d 0 -1"]
    for kind, nodes in (("nmos", "d g s 0"), ("pmos", "dp gp sp top")):
        for index, (w, l) in enumerate(GEOMETRIES[kind]):
            lines.append(f"x{kind[0]}{index} {nodes} {kit.model(kind)} w={w:g} l={l:g}")

    vectors = [f"{instance(kit, kind, index)}[{quantity}]"
               for kind in GEOMETRIES for index in range(len(GEOMETRIES[kind])) for quantity in QUANTITIES]
    sweep = f"dc vgs 0 {TOP:g} {VGS_STEP:g} vs {VSB_VALUES[0]:g} {VSB_VALUES[-1]:g} {VSB_VALUES[1] - VSB_VALUES[0]:g}"
    lines += [".control", "save " + " ".join(vectors)]
    for index, vds in enumerate(VDS_VALUES):
        lines += [f"alter vds {vds:g}", sweep, f"wrdata transfer{index}.txt " + " ".join(vectors)]
    lines += ["alter vds 0",
              f"dc vds 0 {TOP:g} {VDS_STEP:g} vgs {OUTPUT_VGS[0]:g} {OUTPUT_VGS[-1]:g} {OUTPUT_VGS[1] - OUTPUT_VGS[0]:g}",
              "wrdata output.txt " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def grids():
    """The (VGS, VSB, VDS) of every row of each data file, in ngspice's sweep order."""
    vgs = np.arange(round(TOP / VGS_STEP) + 1) * VGS_STEP
    result = {}
    for index, vds in enumerate(VDS_VALUES):
        outer, inner = np.meshgrid(VSB_VALUES, vgs, indexing="ij")
        result[f"transfer{index}.txt"] = (inner.ravel(), outer.ravel(), np.full(inner.size, vds))
    drain = np.arange(round(TOP / VDS_STEP) + 1) * VDS_STEP
    outer, inner = np.meshgrid(OUTPUT_VGS, drain, indexing="ij")
    result["output.txt"] = (outer.ravel(), np.zeros(inner.size), inner.ravel())
    return result


def read(folder, name, count):
    path = Path(folder) / name
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ClassquareError(f"characterisation data {path} is unreadable: {error}") from None
    if table.shape != (count, 2 * len(QUANTITIES) * sum(len(value) for value in GEOMETRIES.values())):
        raise ClassquareError(f"characterisation data {path} has shape {table.shape}, expected {count} rows")
    return table[:, 1::2]


def simulate(kit, corner, folder):
    ngspice.run(kit, deck(kit, corner), folder, "characterise")
    data = {}
    for name, (vgs, vsb, vds) in grids().items():
        table = read(folder, name, vgs.size)
        column = 0
        for kind in GEOMETRIES:
            for geometry in GEOMETRIES[kind]:
                values = {quantity: table[:, column + offset] for offset, quantity in enumerate(QUANTITIES)}
                values["id"] = np.abs(values["id"])
                values["vdsat"] = np.abs(values["vdsat"])
                entry = data.setdefault((kind, geometry), {key: [] for key in ("vgs", "vsb", "vds", *QUANTITIES)})
                for key, value in (("vgs", vgs), ("vsb", vsb), ("vds", vds), *values.items()):
                    entry[key].append(value)
                column += len(QUANTITIES)
    return {key: {name: np.concatenate(parts) for name, parts in entry.items()} for key, entry in data.items()}


def region(data, w, l, low, high, margin):
    """Saturated points whose current per square lies between low and high (A)."""
    per_square = data["id"] * l / w
    return (per_square > low) & (per_square < high) & (data["vds"] > data["vdsat"] + margin)


def fit(kind, w, l, temp, data):
    """Fit the current parameters on log ID and log gds, then the saturation voltage on ngspice's vdsat."""
    used = region(data, w, l, *FIT_RANGE, FIT_MARGIN)
    vgs, vsb, vds, measured, conductance = (data[key][used] for key in ("vgs", "vsb", "vds", "id", "gds"))

    # start from the VGS that gives 100 nA per square at VSB = 0
    first = (vsb == 0) & (vds == VDS_VALUES[-1])
    vt_start = float(np.interp(math.log(1e-7 * w / l), np.log(measured[first]), vgs[first]))
    kp_start = 1e-4 if kind == "nmos" else 3e-5
    # vt0, gamma, phi, n0, log kp, theta, sigma, log lam, log ve
    start = np.array([vt_start, 0.6, 0.8, 1.3, math.log(kp_start), 0.1, 0.01, math.log(0.05), math.log(0.5)])
    lower = np.array([-0.5, 0.0, 0.2, 1.0, math.log(1e-6), 0.0, 0.0, math.log(1e-4), math.log(0.01)])
    upper = np.array([2.5, 3.0, 3.0, 3.0, math.log(1e-2), 5.0, 0.5, math.log(10.0), math.log(100.0)])

    def unpack(x):
        return [*x[:4], math.exp(x[4]), x[5], x[6], math.exp(x[7]), math.exp(x[8])]

    def residual(x):
        current, _, slope, _ = small_signal((*unpack(x), 0.0, 1.0, 0.0), w, l, temp, vgs, vsb, vds)
        return np.concatenate([np.log(np.maximum(current, 1e-30)) - np.log(measured),
                               GDS_WEIGHT * (np.log(np.maximum(slope, 1e-30)) - np.log(conductance))])

    solution = least_squares(residual, start, bounds=(lower, upper), method="trf", x_scale="jac",
                             xtol=1e-12, ftol=1e-12, max_nfev=3000)
    if solution.status <= 0:
        raise ClassquareError(f"fit of {kind} {w:g}/{l:g} at {temp:g} C did not converge: {solution.message}")
    params = unpack(solution.x)

    # saturation voltage, quadratic in the smooth overdrive
    overdrive = evaluate((*params, 0.0, 1.0, 0.0), w, l, temp, data["vgs"], data["vsb"], data["vds"])[1]
    used = region(data, w, l, *FIT_RANGE, MARGIN)
    curve, slope, offset = np.polyfit(overdrive[used], data["vdsat"][used], 2)
    params += [offset / thermal_voltage(temp), slope, curve]
    return dict(zip(PARAMETERS, (float(value) for value in params)))


def accuracy(kind, w, l, temp, params, data):
    """Errors of the fitted model against ngspice over the saturated points of ACCURACY_RANGE."""
    values = tuple(params[key] for key in PARAMETERS)
    current, gm, gds, vdsat = small_signal(values, w, l, temp, data["vgs"], data["vsb"], data["vds"])
    used = region(data, w, l, *ACCURACY_RANGE, MARGIN)
    if not used.any():
        raise ClassquareError(f"{kind} {w:g}/{l:g} at {temp:g} C has no saturated points to check the fit on")

    def spread(model, measured):
        error = 100 * (model[used] / measured[used] - 1)
        return float(np.sqrt(np.mean(error**2))), float(np.max(np.abs(error)))

    figures = {}
    for name, model, measured in (("id", current, data["id"]), ("gm", gm, data["gm"]), ("gds", gds, data["gds"])):
        figures[f"{name}_rms_pct"], figures[f"{name}_max_pct"] = spread(model, measured)
    figures["vdsat_max_mv"] = float(1e3 * np.max(np.abs(vdsat[used] - data["vdsat"][used])))
    figures["points"] = int(used.sum())
    return figures


def characterise(kit, work_folder, out_path):
    work_folder, out_path = Path(work_folder), Path(out_path)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = {corner.name: pool.submit(simulate, kit, corner, work_folder / corner.name) for corner in kit.corners}
        results = {name: run.result() for name, run in runs.items()}

    lines = [f"# generated by `classquare characterise --kit {kit.name}`; EKV-style fit to ngspice DC sweeps, deterministic",
             "# voltages in the device's own sense: VGS, VSB, VDS for nmos and VSG, VBS, VSD for pmos",
             f"# accuracy: percent errors against ngspice where saturated, {ACCURACY_RANGE[0] * 1e6:g} to {ACCURACY_RANGE[1] * 1e6:g} uA a square, VSB 0 to {VSB_VALUES[-1]:g} V",
             f'kit = "{kit.name}"', ""]
    for corner in kit.corners:
        for kind in GEOMETRIES:
            for w, l in GEOMETRIES[kind]:
                data = results[corner.name][(kind, (w, l))]
                params = fit(kind, w, l, corner.temp, data)
                figures = accuracy(kind, w, l, corner.temp, params, data)
                lines += ["[[device]]", f'kind = "{kind}"', f'corner = "{corner.name}"', f"temp = {corner.temp:g}",
                          f"w = {w:g}", f"l = {l:g}"]
                lines += [f"{key} = {value:.6g}" for key, value in params.items()]
                lines += [f"accuracy = {{ {', '.join(f'{key} = {value:.3g}' for key, value in figures.items())} }}", ""]
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text("\n".join(lines))
    return out_path

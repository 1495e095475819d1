import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ngspice, refit, render
from .errors import ClassquareError
from .sizing import CELLS, Capacitor, Device, Sizing

CELL = "squarer"


@dataclass(frozen=True)
class Case:
    corner: str
    vdd: float

    @property
    def name(self):
        return f"{self.corner}_{self.vdd:g}v"


# the three locked corners, and ss at -40 C at 3.0 and 3.3 V
CASES = (Case("tt", 3.3), Case("ss_hot", 3.3), Case("ff_cold", 3.3), Case("ss_cold", 3.0), Case("ss_cold", 3.3))
LOCKED = CASES[:3]
COLD = CASES[3:]
GATE_PCT = 0.5
COLD_GATE_PCT = 0.6
FULL_SCALE_NA = 200.0
SWEEP_UA = refit.SUMS


def derived(chosen):
    """Mirror ratio k, M3's ratio r3 and the replica's current (uA) of a squarer sizing."""
    d = chosen.devices
    return {"k": d["mo"].count / d["mi"].count, "r3": d["m3"].count / d["m1"].count,
            "replica_ua": chosen.bias["io_ua"] / d["m1"].count}


def batch_deck(kit, sizings, case):
    """One deck that sweeps the input of every sizing over the nine sums at one case."""
    corner = kit.corner(case.corner)
    loads = {chosen.bias["vload"] for chosen in sizings}
    if len(loads) != 1:
        raise ClassquareError("a batch of squarer sizings must share one load voltage")
    lines = [f"squarer batch of {len(sizings)} at {case.name}", kit.library(corner), f".temp {corner.temp:g}",
             f"vdd vdd 0 {case.vdd:g}", "vin control 0 0", f"vload load 0 {loads.pop():g}"]
    for index, chosen in enumerate(sizings):
        for text in render.texts(kit, chosen, name=f"sq{index}").values():
            lines += [line for line in text.split("\n") if not line.startswith(".param")]
        lines += [f"xb{index} vdd 0 bq{index} bn{index} vr{index} sq{index}_bias",
                  f"xs{index} in{index} out{index} vdd 0 bq{index} bn{index} vr{index} sq{index}",
                  f"g{index} 0 in{index} control 0 1e-6", f"vm{index} out{index} load 0"]
    probes = []
    for index in range(len(sizings)):
        probes += [f"i(vm{index})", f"v(xs{index}.v2)", f"v(xs{index}.o)", f"v(in{index})"]
    lines += [".option reltol=1e-5 abstol=1e-14", ".control", "set wr_singlescale", "option numdgt=9",
              f"dc vin {SWEEP_UA[0]} {SWEEP_UA[-1]} 1", "wrdata sweep.dat " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path, count):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ClassquareError(f"squarer sweep {path} is unreadable: {error}") from None
    if table.shape != (len(SWEEP_UA), 1 + 4 * count):
        raise ClassquareError(f"squarer sweep {path} has shape {table.shape}, not {(len(SWEEP_UA), 1 + 4 * count)}")
    return table[:, 1:].reshape(len(SWEEP_UA), count, 4).transpose(1, 2, 0)


def simulate(kit, sizings, case, folder):
    """{quantity: array over sizings} at one case; a failed batch is split until the failing sizings are alone."""
    try:
        ngspice.run(kit, batch_deck(kit, sizings, case), folder, "batch")
        data = read_sweep(Path(folder) / "sweep.dat", len(sizings))
    except ClassquareError:
        if len(sizings) == 1:
            return {"outputs": np.full((1, len(SWEEP_UA)), np.nan), "v2": np.full(1, np.nan),
                    "node": np.full(1, np.nan), "input": np.full(1, np.nan)}
        half = len(sizings) // 2
        parts = [simulate(kit, sizings[:half], case, Path(folder) / "a"), simulate(kit, sizings[half:], case, Path(folder) / "b")]
        return {key: np.concatenate([part[key] for part in parts]) for key in parts[0]}
    zero = SWEEP_UA.index(0)
    return {"outputs": data[:, 0, :], "v2": data[:, 1, zero], "node": data[:, 2, zero], "input": data[:, 3, zero]}


def figures(found):
    outputs = found["outputs"]
    valid = np.all(np.isfinite(outputs), axis=1)
    percent = np.full(len(outputs), np.inf)
    scale = np.full(len(outputs), np.nan)
    if valid.any():
        percent[valid] = refit.nonlinearity(outputs[valid])[0]
        scale[valid] = refit.full_scale(outputs[valid]) * 1e9
    return {"nl_pct": percent, "full_scale_na": scale, "v2": found["v2"], "node": found["node"], "input": found["input"]}


def evaluate(kit, sizings, folder, cases=CASES, workers=len(CASES)):
    """{case name: figures over the sizings}, one ngspice process a case, each in a folder of its own."""
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = {case.name: pool.submit(simulate, kit, sizings, case, folder / case.name) for case in cases}
        return {name: figures(run.result()) for name, run in runs.items()}

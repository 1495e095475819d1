from classquare import ngspice, render, sizing

from .conftest import ROOT, bench_deck, require


def memory_error(kit, folder, iref_p_ua):
    chosen = sizing.load(ROOT / "designs/sky130/memory_cell.toml", kit)
    chosen = sizing.Sizing(chosen.kit, chosen.cell, chosen.devices, chosen.capacitors, chosen.bias | {"iref_p_ua": iref_p_ua}, path=chosen.path)
    render.render(kit, chosen, ROOT / "templates", folder)
    deck = bench_deck(kit, kit.corner("tt"), folder / "sky130" / "netlist")
    return ngspice.values(ngspice.run(kit, deck, folder / "run", "memory"))["error_pct"]


def test_budgeted_reference_cannot_store_both_signs(tmp_path, sky130):
    """Second review, case 1: with the 1.5 uA standing reference of the budget, the cell can't hold 2 uA of the sign that the reference must supply."""
    require("ngspice")
    assert memory_error(sky130, tmp_path, 1.5) > 20


def test_reference_port_at_bench_current_stores_both_signs(tmp_path, sky130):
    require("ngspice")
    chosen = sizing.load(ROOT / "designs/sky130/memory_cell.toml", sky130)
    assert chosen.bias["iref_p_ua"] > 2 + chosen.bias["iref_n_ua"]
    assert memory_error(sky130, tmp_path, chosen.bias["iref_p_ua"]) < 0.5

# phases_supply, attempt 4: the rebuilt generator

Row: phases_supply, at most 0.2 uA. The bound is worked through in attempt 1: each fF on a net that switches once a
period costs C V f = 1.32 nA at 3.3 V and 400 kHz, so the row leaves 152 fF, switched once a period, for the devices and
the wiring together.

## What was tried

The generator was rebuilt for its simulated cost (doc/phases.md): static latches in an early and a late count, no kill
window and no dynamic node, ramps whose sense device trips against a weak load on BIASN. Each figure below is the
phase bench's idd_ua at tt, from `signoff sim signoff/multiplier_sky130.toml phases --corner tt` on the tree of the
rebuild while it was drawn.

| Change | Schematic | Extracted |
|---|---|---|
| ramps received by inverters, 32 and 24.5 fF ramp capacitors | 0.89 uA | |
| ramps received by a sense PMOS against a 0.42/16 um load on BIASN | 0.29 uA | 0.83 to 0.89 uA over the corners |
| 8 and 18 fF ramp capacitors | 0.34 uA | 0.765 uA |

The inverter receivers drew their crowbar current for the whole of each slow ramp, about 0.6 uA. The sense device
draws at most its load's 0.03 uA once tripped. The smaller ramp capacitors take the late clock's ramp slower through the
sense device's trip, which costs more on the schematic than they save, but the cell shrank and its wiring with it.

The extracted cell carries 520 fF of wiring. The late count's storage nodes and their complements (fla_m, fla_b,
flb_m, flb_b) carry 34 to 40 fF each, because each drives the decoding gates of most outputs across the cell, and the
count's clocks p and pb carry 32 and 20 fF and switch twice a period.

## Conclusion

The rebuilt generator draws 0.34 uA on the schematic, 258 fF of the measure above, and 0.755 to 0.794 uA extracted over the locked corners and both duties (`make signoff` in the clean-clone CI run of commit 976583b),
against 0.703 to 0.722 uA for the first design, so the rebuild saves nothing here. Its decoding nets are longer than
the first design's. The row is printed as unmet with the rebuilt generator's figures; its limit stays.

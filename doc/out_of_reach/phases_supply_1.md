# phases_supply, attempt 1: the logic and the receivers

Row: phases_supply, the generator's VDD current over the second multiplication, at most 0.2 uA (the supply table's share).

## The bound

A net that switches once a period at 3.3 V and 400 kHz costs C V f = 1.32 nA for each fF. The 0.2 uA row therefore leaves
152 fF, switched once a period, for the generator's devices and its wiring together. The schematic, with no wiring but the
5 fF estimate on each output line, draws 0.206 to 0.213 uA over the three locked corners (doc/phases.md), 156 to 161 fF
of that measure, so the row is missed before the layout adds any wiring. The extracted cell carries 433 fF of wiring,
much of it on nets that switch every period (pre 26 fF, kill 25 fF, open 15 fF), and draws 0.703 to 0.722 uA.

## What was tried

The devices on the nets that switch every period (the two clocks, the counter's flip-flops, the kill window) were taken
to the kit's least size, with longer devices only where CLK and the ramps are received:

| Change | Figure at tt, schematic |
|---|---|
| least-size logic with longer CLK input and ramp receivers | 0.187 uA |
| the receiver's hold device driven from its dynamic node | 0.194 uA |
| ratioed keepers in the flip-flops | 0.208 to 0.224 uA, worse |

The figures were measured before the repair of the S1A pulse, which then added about 27 nA on the schematic (doc/phases.md).
The least of them, 0.187 uA, is 142 fF of the measure above, which leaves 10 fF for the wiring of every net that switches.

# phases_supply, attempt 2: the ramps

Row: phases_supply, at most 0.2 uA. The bound is worked through in attempt 1: 152 fF switched once a period at 3.3 V
and 400 kHz, against 156 to 161 fF for the schematic alone.

## What was tried

The late clock and the S2 delay are ramps: a MIM capacitor precharged to VDD and taken down by a sink on BIASN. Their
recharge is the largest single share of the current.

| Change | Figure, schematic |
|---|---|
| the S2 ramp idled in phase 4, where no S2 delay is needed | 0.189 to 0.203 uA over the corners |
| each ramp stopped where it trips, by a device in series that opens once the receiver has switched | 0.175 to 0.180 uA over the corners |

Both are in the committed generator (doc/phases.md). The repair of the S1A pulse (a kill window that outlasts the
counter's decode, a set-reset S2 and the reset gating) then added about 27 nA on the schematic, mostly the gate
capacitance of the four 0.42/4 um devices in the kill window's delay, giving 0.206 to 0.213 uA.

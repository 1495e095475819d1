# phases_supply, attempt 3: the layout

Row: phases_supply, at most 0.2 uA. The bound is worked through in attempt 1: each fF of wiring on a net that switches
once a period costs 1.32 nA at 3.3 V and 400 kHz, and the schematic alone already takes the row's 152 fF.

## What was tried

| Layout | Wiring | Figure, extracted |
|---|---|---|
| first placement in rows | 565 fF | 1.04 uA |
| quiet ramp nodes and BIASN, kept short and away from the switching lines; columns among the rows; placement by connectivity | 381 fF | 0.67 uA |
| the same after the repair of the S1A pulse | 433 fF | 0.703 to 0.722 uA |

The repair added 27 fF of wiring and about 50 nA on the extracted cell. The 433 fF include the wiring of the thirteen
output lines, which leave the cell for the memory, output and steering cells; the top cell's lines add to them.

## Conclusion

The row's 0.2 uA is below what the schematic draws with no wiring, and the wiring of a generator of this size adds
0.4 to 0.5 uA. The row is printed as unmet with its best figure, 0.703 uA at tt on the extracted cell; its limit stays.

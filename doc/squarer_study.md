# Squarer study (SKY130)

The squarer's gate is its non-linearity with an ideal memory: at most 0.5 % at the three locked corners and 0.6 % at ss and -40 C at 3.0 and 3.3 V, with a full scale of at least 200 nA in all five cases and the whole multiplier's supply table at or under 14.5 uA (doc/squarer.md). The Bult squarer with a held mirror input meets it with a wide margin, so the Wiegerink squarer (thesis, chapter 7) was not tried. It stays open in signoff/pending as the rival design of step 9.

## Sized design

`classquare size --kit sky130 --cell squarer` (TPE, seed 7, 240 trials in batches of 40) chose M1 and M2 of four units of 2.05/8 um, r3 = 1, io = 2.3 uA (Io = 4.6 uA), k = 1/2 and the output node held at 2.36 V. Its supply table is 14.13 uA. The best trial, number 166 of 240, reached 0.1096 %, against 0.1101 % for the hand-equation starting point that was its first trial (the figures of that run's trials).

| Run | Netlist | Worst non-linearity, locked corners | Worst, ss at -40 C, 3.0 and 3.3 V | Least full scale |
|---|---|---|---|---|
| the sizing's own batch simulation | schematic | 0.110 % (tt) | 0.106 % | 241.5 nA |
| `signoff run` in `make signoff` at commit 0b13623 | extracted | 0.110 % (tt) | 0.106 % (3.0 V) | 241.5 nA (ss at 125 C) |

## Recorded attempts

Each attempt holds one lever and lets optuna size the rest under the same objective and constraints (doc/sky130/squarer_study.md, made by `classquare study --kit sky130 --cell squarer` at commit 5602c16, 80 trials an attempt). An attempt's figure is the best that its 80 trials found, so it bounds the lever's effect from above and not tightly.

| Lever | Held at | Worst non-linearity | Finding |
|---|---|---|---|
| io (Io = 2 io) | 2.0 uA | 0.288 % | meets the gate |
| | 2.5 uA | 2.239 % | one trial of 80 kept the supply cap |
| | 3.0 uA | none | no trial kept the supply cap |
| M3 units of four (r3) | 2 and 3 | 4.186 % and 3.896 % | the full-scale floor forces k = 2/3, and the law bends |
| | 4 | 0.110 % | the sized design |
| | 5 | 0.606 % | |
| | 6 | none | no trial kept the supply cap |
| length of M1 to M3 | 4 um | 1.903 % | |
| | 8 um | 0.110 % | |
| | 12 um | 0.169 % | |
| | 16 um | 0.481 % | |
| held output node | 1.9 V | none | the node is under the mirror gate in every trial |
| | 2.1 V | 3.852 % | |
| | 2.3 to 2.7 V | 0.110 to 0.175 % | |
| mirror ratio k | 1/3 | 0.463 % | full scale only 204 nA |
| | 1/2 | 0.110 % | |
| | 2/3 | 0.693 % | |

The supply cap, not the law, bounds Io. At 2 io = 5 uA only one trial of 80 fits the cap, and at 6 uA none does, because every microamp of io costs about 3.2 uA of supply through the mirror input, the k branch and the replica. The sized design therefore sits at Io = 4.6 uA, below the architecture's plan of 5 uA. Long devices help up to 8 um, and 12 um is close behind. The held node must sit at about 2.3 V or above, because the holder's mhs needs its VSD between the node and the mirror gate, which sits near 2 V at 3.3 V (VDD less the mirror's VSG). At 1.9 V the node is under the gate and at 2.1 V mhs keeps no 100 mV margin at ss and 125 C, by the hand equations. M3 at r3 = 1 and k = 1/2 are best: a smaller r3 loses full scale, which k must then buy back with supply, and a larger one costs supply directly.

## TPE against random search

The same file holds three seeds of TPE and of random search at 240 trials each, both without the hand-equation starting point. TPE's best was better for every seed (0.307, 0.079 and 0.569 % against 0.403, 0.507 and 0.810 %). It needed 225, 5 and 189 trials to reach random search's best. For seed 2, random search found its best at its fifth trial, which TPE shares, because TPE's first batch of 40 is drawn at random with the same seed. Without the starting point, one seed in three (seed 3) ended above the 0.5 % gate after 240 trials, so the hand-equation starting point is kept in `classquare size`.

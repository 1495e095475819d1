* a wiring capacitor with no value
.subckt pair A Y VSS
Cw0 A Y lots
.ends pair

* {{ name }}_parameters, rendered by classquare from {{ sizing_file }}
* The load that the squarer's benches hold OUT at, and the mirror ratio k, M3's ratio r3 and the holder's current
* from which the squarer bench gives io.
.param vload_squarer={{ bias.vload }}
.param k_squarer={{ k }} r3_squarer={{ r3 }} ihold_squarer={{ bias.iamp_ua }}u

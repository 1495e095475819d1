* {{ name }}_parameters, rendered by classquare from {{ sizing_file }}
* VOUT, where the multiplier's benches hold IOUT, at the centre of the summing node's window
.param vout_multiplier={{ bias.vout }}

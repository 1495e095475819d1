* output_bias, rendered by classquare from {{ sizing_file }}
* Bench stand-in for the load: the voltage VOUT at which the output path is judged.
.param vout_output={{ bias.vout }}

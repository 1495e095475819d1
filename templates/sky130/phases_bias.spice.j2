* {{ name }}_bias, rendered by classquare from {{ sizing_file }}
* Bench stand-in for the bias cell: the diode that sets BIASN, fed by an ideal current. The parameters are what
* the phase bench checks against and the load on each line.
.param first_need={{ bias.first_need_us }}u lead_need={{ bias.lead_need_us }}u
.param {% for port, load in loads.items() %}load_{{ port }}={{ load }}{{ " " if not loop.last }}{% endfor %}
.subckt {{ name }}_bias VDD VSS BIASN
Xbias BIASN BIASN VSS VSS {{ nmos }} w=1 l=8
Ibias VDD BIASN {{ bias.iramp_ua }}u
.ends {{ name }}_bias

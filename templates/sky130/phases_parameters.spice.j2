* {{ name }}_parameters, rendered by classquare from {{ sizing_file }}
* What the phase bench checks against, and the load on each line.
.param first_need={{ bias.first_need_us }}u lead_need={{ bias.lead_need_us }}u
.param {% for port, load in loads.items() %}load_{{ port }}={{ load }}{{ " " if not loop.last }}{% endfor %}

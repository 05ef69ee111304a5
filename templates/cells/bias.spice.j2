{% from "macros.j2" import fet %}
* Cascode gate bias. Each gate comes from a diode over a narrow device in triode, so that
* every mirror device under a cascode keeps a small VDS that tracks process and temperature.
.subckt vga_bias iin2 vcn vcp vdd vss

* vcp stack
{% for k in range(s.bias.sink_units) %}
{{ fet("xsinkp_%d" % k, "vcp iin2 vss vss", s.bank.unit) }}
{% endfor %}
{{ fet("xptriode", "bp vcp vdd vdd", s.bias.pmos_triode) }}
{{ fet("xpstack", "vcp vcp bp vdd", s.bias.pmos_stack) }}

* vcn stack
{% for k in range(s.bias.sink_units) %}
{{ fet("xsinkn_%d" % k, "pd iin2 vss vss", s.bank.unit) }}
{% endfor %}
{{ fet("xpdiode", "pd pd vdd vdd", s.bias.pmos_diode) }}
{{ fet("xpsource", "vcn pd vdd vdd", s.bias.pmos_diode) }}
{{ fet("xnstack", "vcn vcn bn vss", s.bias.nmos_stack) }}
{{ fet("xntriode", "bn vcn vss vss", s.bias.nmos_triode) }}
.ends vga_bias

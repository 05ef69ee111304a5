* {{ device }} at {{ corner.name }}: drain current, small-signal parameters and drain noise against VGS
* Rendered by `tubrel tables` from templates/tables/sweep.sp.j2.
{# Each length is its own instance on shared gate, drain and body sources, with a 0 V
   ammeter in its drain. The 1 ohm CCVS on the ammeters are stacked in series, so one
   .noise run sees every drain noise current at the top of the stack, and its per-device
   summary gives each instance's own share. A pfet is swept with negative voltages, and
   the table keeps magnitudes. #}
.lib {{ library }} {{ corner.process }}
.temp {{ corner.temp }}

vg g 0 dc 0 ac 1
vd d 0 dc 0
vb b 0 dc 0
{% for length in lengths %}
vm{{ loop.index }} d d{{ loop.index }} 0
x{{ loop.index }} d{{ loop.index }} g 0 b sky130_fd_pr__{{ device }} w={{ finger }} l={{ length }} nf=1
h{{ loop.index }} o{{ loop.index }} {{ 0 if loop.first else 'o' ~ (loop.index - 1) }} vm{{ loop.index }} 1
{% endfor %}

.control
save all{% for length in lengths %}{% set k = loop.index %}{% for name in parameters %} @m.x{{ k }}.msky130_fd_pr__{{ device }}[{{ name }}]{% endfor %}{% endfor %}

set wr_singlescale
set wr_vecnames
{% for bias in biases %}

* vds {{ bias.vds }} V, vsb {{ bias.vsb }} V
alter vd dc = {{ bias.drain }}
alter vb dc = {{ bias.body }}
dc vg {{ gate.start }} {{ gate.stop }} {{ gate.step }}
wrdata {{ bias.file }}{% for length in lengths %}{% set k = loop.index %} i(vm{{ k }}){% for name in parameters %} @m.x{{ k }}.msky130_fd_pr__{{ device }}[{{ name }}]{% endfor %}{% endfor %}

destroy all
foreach gate {{ gate.points }}
  alter vg dc = $gate
  noise v(o{{ lengths | length }}) vg dec 1 100 10k 1
  echo noise {{ bias.index }} $gate{% for length in lengths %} $&noise1.onoise.m.x{{ loop.index }}.msky130_fd_pr__{{ device }}{% endfor %}

  destroy all
end
{% endfor %}
.endc
.end

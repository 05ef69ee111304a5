* {{ device }} at {{ corner.name }}: drain current, small-signal parameters and drain noise against VGS
* Rendered by `tubrel tables` from templates/tables/sweep.sp.j2.
{# Each length is its own instance on shared gate, drain and body sources, with a 0 V
   ammeter in its drain. A 1 ohm CCVS on each ammeter turns the drain noise current into
   a voltage, because .noise only reports node voltages. A pfet is swept with negative
   voltages, and the table keeps magnitudes. #}
.lib {{ library }} {{ corner.process }}
.temp {{ corner.temp }}

vg g 0 dc 0 ac 1
vd d 0 dc 0
vb b 0 dc 0
{% for length in lengths %}
vm{{ loop.index }} d d{{ loop.index }} 0
x{{ loop.index }} d{{ loop.index }} g 0 b sky130_fd_pr__{{ device }} w={{ finger }} l={{ length }} nf=1
h{{ loop.index }} o{{ loop.index }} 0 vm{{ loop.index }} 1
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
{% for length in lengths %}
  noise v(o{{ loop.index }}) vg dec 1 100 10k
  let density = noise1.onoise_spectrum
  let at100 = density[0]
  let at1k = density[1]
  let at10k = density[2]
  echo noise {{ bias.index }} {{ loop.index }} $gate $&at100 $&at1k $&at10k
  destroy all
{% endfor %}
end
{% endfor %}
.endc
.end

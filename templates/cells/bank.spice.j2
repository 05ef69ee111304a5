{% from "macros.j2" import fet %}
* Mirror bank: the iin1 and iin2 references and the four cell tails, in unit devices.
.subckt vga_bank iin1 iin2 tail1 tail2 tail3 tail4 vss
{% for k in range(s.bank.iin1_reference_units) %}
{{ fet("xref1_%d" % k, "iin1 iin1 vss vss", s.bank.unit) }}
{% endfor %}
{% for k in range(s.bank.iin2_reference_units) %}
{{ fet("xref2_%d" % k, "iin2 iin2 vss vss", s.bank.unit) }}
{% endfor %}

* OTA1 tails, slightly wider than the unit to center the gain law
{% for cell in (1, 2, 3) %}
{% for k in range(s.bank.ota1_tail_units) %}
{{ fet("xtail%d_%d" % (cell, k), "tail%d iin1 vss vss" % cell, s.bank.ota1_tail_unit) }}
{% endfor %}
{% endfor %}

* OTA2 tail
{% for k in range(s.bank.ota2_tail_units) %}
{{ fet("xtail4_%d" % k, "tail4 iin2 vss vss", s.bank.unit) }}
{% endfor %}
.ends vga_bank

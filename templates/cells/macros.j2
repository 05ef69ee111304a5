{%- macro fet(name, pins, size) -%}
{{ name }} {{ pins }} sky130_fd_pr__{{ size.device }} w={{ size.w }} l={{ size.l }} nf={{ size.nf }}
{%- endmacro -%}

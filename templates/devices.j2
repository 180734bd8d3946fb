{%- macro fet(name, nets, dev) -%}
{{ name }} {{ nets }} sky130_fd_pr__{{ dev.model }} w={{ dev.w | num }} l={{ dev.l | num }} m={{ dev.nf }} mult={{ dev.nf }}
{%- endmacro -%}
{%- macro res(name, nets, dev) -%}
{%- for unit in range(dev.units) %}
{%- if not loop.first %}
{% endif -%}
{{ name }}{{ "_%d" % unit if dev.units > 1 else "" }} {{ nets }} sky130_fd_pr__{{ dev.model }}{{ " w=%s" % (dev.w | num) if dev.w is defined else "" }} l={{ dev.l | num }} mult=1
{%- endfor %}
{%- endmacro -%}
{%- macro cap(name, nets, dev) -%}
{{ name }} {{ nets }} sky130_fd_pr__{{ dev.model }} w={{ dev.w | num }} l={{ dev.l | num }} m=1
{%- endmacro -%}

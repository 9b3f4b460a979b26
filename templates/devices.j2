{%- macro mos(name, d, g, s, b, size) -%}
{%- for unit in range(size.units) %}
X{{ name }}{{ unit + 1 if size.units > 1 else "" }} {{ d }} {{ g }} {{ s }} {{ b }} sg13_hv_{{ size.model }} w={{ um(size.w) }} l={{ um(size.l) }} ng={{ size.fingers }}
{%- endfor %}
{%- endmacro -%}
{%- macro cmim(name, top, bottom, size) -%}
{%- for unit in range(size.units) %}
X{{ name }}{{ unit + 1 if size.units > 1 else "" }} {{ top }} {{ bottom }} cap_cmim w={{ um(size.w) }} l={{ um(size.l) }}
{%- endfor %}
{%- endmacro -%}
{%- macro inverter(name, output, input) -%}
{{ mos(name ~ "_p", output, input, "VDD", "VDD", s.logic_pmos) }}
{{- mos(name ~ "_n", output, input, "VSS", "VSS", s.logic_nmos) }}
{%- endmacro -%}
{%- macro starved(name, output, input, tail, source) -%}
{{ mos(name ~ "_p", output, input, "VDD", "VDD", s.logic_pmos) }}
{{- mos(name ~ "_n", output, input, tail, "VSS", s.logic_nmos) }}
{{- mos(name ~ "_source", tail, "VDD", "VSS", "VSS", source) }}
{%- endmacro -%}

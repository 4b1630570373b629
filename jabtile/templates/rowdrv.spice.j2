* rowdrv: one row's drivers with the bootstrapped word line, rendered by jabtile.netlists from jabtile/sizes.toml
{%- macro mos(name, d, g, s, size) %}
{%- set size = sizes[size] %}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ "VSS" if size.pcell == "nmos" else "VDD" }} {{ size.device }} w={{ "%g" % size.w_um }}u l={{ "%g" % size.l_um }}u ng={{ size.fingers }} m=1
{%- endmacro %}
{%- macro inv(name, a, y, size) %}
{{- mos(name ~ "_P", y, a, "VDD", size ~ "_P") }}
{{- mos(name ~ "_N", y, a, "VSS", size ~ "_N") }}
{%- endmacro %}
{%- macro nand2(name, a, b, y) %}
{{- mos(name ~ "_PA", y, a, "VDD", "NAND_P") }}
{{- mos(name ~ "_PB", y, b, "VDD", "NAND_P") }}
{{- mos(name ~ "_NA", y, a, name ~ "_M", "NAND_N") }}
{{- mos(name ~ "_NB", name ~ "_M", b, "VSS", "NAND_N") }}
{%- endmacro %}
{%- macro stacked(name, a, y, kind, depth, size) %}
{%- set rail, single, single_rail = ("VSS", "P", "VDD") if kind == "N" else ("VDD", "N", "VSS") %}
{{- mos(name ~ "_" ~ single, y, a, single_rail, size ~ "_" ~ single) }}
{%- for index in range(depth) %}
{%- set drain = y if loop.first else name ~ "_M" ~ index %}
{%- set source = rail if loop.last else name ~ "_M" ~ (index + 1) %}
{{- mos(name ~ "_" ~ kind ~ "ABC"[index], drain, a, source, size ~ "_" ~ kind) }}
{%- endfor %}
{%- endmacro %}

.subckt rowdrv SEL WR PG RD WL WLPU WLPD VVSS VDD VSS
* write enable and its delay, made by stacks that switch slowly and leak little when off
{{- nand2("WEN", "SEL", "WR", "EN_N") }}
{{- inv("EN", "EN_N", "EN", "EN") }}
{{- stacked("D1", "EN", "C1", "N", 3, "DELAY") }}
{{- stacked("D2", "C1", "C2", "P", 2, "DELAY") }}
{{- stacked("D3", "C2", "C3", "N", 3, "DELAY") }}
{{- inv("D4", "C3", "C4", "EN") }}
* word line pulled to VDD until C3 falls, then kicked through CB once C4 rises
{{- nand2("REL", "EN", "C3", "PU_N") }}
{{- nand2("KCK", "EN", "C4", "KICK_N") }}
{{- inv("KICK", "KICK_N", "KICK", "KICK") }}
{{- mos("NOR_PA", "NOR_M", "EN", "VDD", "NOR_P") }}
{{- mos("NOR_PB", "PD", "KICK", "NOR_M", "NOR_P") }}
{{- mos("NOR_NA", "PD", "EN", "VSS", "NOR_N") }}
{{- mos("NOR_NB", "PD", "KICK", "VSS", "NOR_N") }}
{{- mos("MP", "WL", "PU_N", "VDD", "MP") }}
{{- mos("MN", "WL", "PD", "VSS", "MN") }}
{{- mos("CB", "KICK", "WL", "KICK", "CB") }}
* power gates of the row
{{- nand2("PGT", "SEL", "PG", "WLPD") }}
{{- inv("WLPU", "WLPD", "WLPU", "WLPU") }}
* read select
{{- nand2("RSL", "SEL", "RD", "VVSS_N") }}
{{- inv("VVSS", "VVSS_N", "VVSS", "VVSS") }}
.ends rowdrv

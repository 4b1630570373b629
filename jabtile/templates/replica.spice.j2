* replica: replica bitline, detector and sense-enable buffer, rendered by jabtile.netlists from jabtile/sizes.toml
{%- macro mos(name, d, g, s, size) %}
{%- set size = sizes[size] %}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ "VSS" if size.pcell == "nmos" else "VDD" }} {{ size.device }} w={{ "%g" % size.w_um }}u l={{ "%g" % size.l_um }}u ng={{ size.fingers }} m=1
{%- endmacro %}
{%- macro inv(name, a, y, size) %}
{{- mos(name ~ "_P", y, a, "VDD", size ~ "_P") }}
{{- mos(name ~ "_N", y, a, "VSS", size ~ "_N") }}
{%- endmacro %}

.subckt replica SEN ISO SAE VDD VSS
* SEN raises the replica's read select and releases its line
{{- inv("ARM", "SEN", "SEN_N", "ARM") }}
{{- inv("SELECT", "SEN_N", "RSEL", "SELECT") }}
{{- mos("RESET", "RBLR", "SEN_N", "VSS", "RESET") }}
* two always-on read devices charge the replica line
{{- mos("REPLICA_A", "RBLR", "VSS", "RSEL", "REPLICA") }}
{{- mos("REPLICA_B", "RBLR", "VSS", "RSEL", "REPLICA") }}
* eight read devices that stay off load it as the cells load RBL
{%- for row in range(8) %}
{{- mos("LOAD%d" % row, "RBLR", "VDD", "VSS", "MDR") }}
{%- endfor %}
{{- mos("CLINE", "VDD", "RBLR", "VDD", "CLINE") }}
* detector: ISO falls once the line passes its threshold, and SAE follows through the buffer
{{- inv("DETECT", "RBLR", "ISO", "DETECT") }}
{{- inv("DRIVE1", "ISO", "SAE_1", "DRIVE1") }}
{{- inv("DRIVE2", "SAE_1", "SAE_2", "DRIVE2") }}
{{- inv("DRIVE3", "SAE_2", "SAE", "DRIVE3") }}
.ends replica

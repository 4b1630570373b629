* column8: eight pr9t cells on RBL, their references on REF, the foot and the sense amplifier, rendered by jabtile.netlists from jabtile/sizes.toml
{%- macro mos(name, d, g, s, size) %}
{%- set size = sizes[size] %}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ "VSS" if size.pcell == "nmos" else "VDD" }} {{ size.device }} w={{ "%g" % size.w_um }}u l={{ "%g" % size.l_um }}u ng={{ size.fingers }} m=1
{%- endmacro %}

.subckt column8 {% for row in range(8) %}WL{{ row }} WLPU{{ row }} WLPD{{ row }} VVSS{{ row }} {% endfor %}PRE PG DIN ISO SAE DOUT VDD VSS
* four mirrored bitcell pairs on WBL and RBL
{%- for pair in range(4) %}
XCELLS{{ pair }} WBL RBL{% for row in (2 * pair, 2 * pair + 1) %} WL{{ row }} WLPU{{ row }} WLPD{{ row }} VVSS{{ row }}{% endfor %} VDD VSS pr9t2
{%- endfor %}
* one reference device a row, identical to MDR, its gate on VSS and its source on the row's VVSS
{%- for row in range(8) %}
{{- mos("REF%d" % row, "REF", "VSS", "VVSS%d" % row, "MDR") }}
{%- endfor %}
* both bitlines held at VSS while PRE is high
{{- mos("PRE_R", "RBL", "PRE", "VSS", "PRE") }}
{{- mos("PRE_F", "REF", "PRE", "VSS", "PRE") }}
* REF's extra load, so that REF carries twice RBL's capacitance
{{- mos("CREF", "VDD", "REF", "VDD", "CREF") }}
* write driver: WBL follows DIN while PG is high and rests low otherwise. PG encloses WR, so WBL
* holds the written level until the word line has fallen.
{{- mos("NAND_N1", "NAND_M", "DIN", "VSS", "NAND_N") }}
{{- mos("NAND_N2", "WBL_N", "PG", "NAND_M", "NAND_N") }}
{{- mos("NAND_P1", "WBL_N", "DIN", "VDD", "NAND_P") }}
{{- mos("NAND_P2", "WBL_N", "PG", "VDD", "NAND_P") }}
{{- mos("INV_N", "WBL", "WBL_N", "VSS", "INV_N") }}
{{- mos("INV_P", "WBL", "WBL_N", "VDD", "INV_P") }}
XSENSE RBL REF ISO SAE DOUT VDD VSS sense_amp
.ends column8

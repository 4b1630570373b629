* pr9t2: two pr9t rows mirrored about their shared VDD rail, rendered by jabtile.netlists from jabtile/sizes.toml
{%- macro mos(name, row, d, g, s) %}
{%- set size = sizes[name] %}
X{{ name }}_{{ row }} {{ d }} {{ g }} {{ s }} {{ "VSS" if size.pcell == "nmos" else "VDD" }} {{ size.device }} w={{ "%g" % size.w_um }}u l={{ "%g" % size.l_um }}u ng={{ size.fingers }} m=1
{%- endmacro %}

.subckt pr9t2 WBL RBL WL0 WLPU0 WLPD0 VVSS0 WL1 WLPU1 WLPD1 VVSS1 VDD VSS
{%- for row in (0, 1) %}
* row {{ row }}: gated inverter, second inverter, write access, balance and read device
{{- mos("PU1", row, "Q%d" % row, "QB%d" % row, "VP%d" % row) }}
{{- mos("PGP", row, "VP%d" % row, "WLPU%d" % row, "VDD") }}
{{- mos("PD1", row, "Q%d" % row, "QB%d" % row, "VN%d" % row) }}
{{- mos("PGN", row, "VN%d" % row, "WLPD%d" % row, "VSS") }}
{{- mos("PU2", row, "QB%d" % row, "Q%d" % row, "VDD") }}
{{- mos("PD2", row, "QB%d" % row, "Q%d" % row, "VSS") }}
{{- mos("AC1", row, "WBL", "WL%d" % row, "Q%d" % row) }}
{{- mos("MAD", row, "WBL", "VSS", "QB%d" % row) }}
{{- mos("MDR", row, "RBL", "QB%d" % row, "VVSS%d" % row) }}
{%- endfor %}
.ends pr9t2

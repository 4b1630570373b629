* {{ cell }}: PMOS-reading 9T bitcell, rendered by jabtile.netlists from jabtile/sizes.toml
{%- macro mos(name, d, g, s) %}
{%- set size = sizes[name] %}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ "VSS" if size.pcell == "nmos" else "VDD" }} {{ size.device }} w={{ "%g" % size.w_um }}u l={{ "%g" % size.l_um }}u ng={{ size.fingers }} m=1
{%- endmacro %}

.subckt {{ cell }} WBL RBL WL WLPU WLPD VVSS VDD VSS
* gated inverter, driving Q
{{- mos("PU1", "Q", "QB", "VP") }}
{{- mos("PGP", "VP", "WLPU", "VDD") }}
{{- mos("PD1", "Q", "QB", "VN") }}
{{- mos("PGN", "VN", "WLPD", "VSS") }}
* second inverter, driving QB
{{- mos("PU2", "QB", "Q", "VDD") }}
{{- mos("PD2", "QB", "Q", "VSS") }}
* write access and its always-off balance
{{- mos("AC1", "WBL", "WL", "Q") }}
{{- mos("MAD", "WBL", "VSS", "QB") }}
* read device
{{- mos("MDR", "RBL", "QB", "VVSS") }}
.ends {{ cell }}

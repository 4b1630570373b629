* decoder: ADDR[2:0] to the row selects SEL0 to SEL7, rendered by jabtile.netlists from jabtile/sizes.toml
{%- macro mos(name, d, g, s, size) %}
{%- set size = sizes[size] %}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ "VSS" if size.pcell == "nmos" else "VDD" }} {{ size.device }} w={{ "%g" % size.w_um }}u l={{ "%g" % size.l_um }}u ng={{ size.fingers }} m=1
{%- endmacro %}
{%- macro inv(name, a, y, size) %}
{{- mos(name ~ "_P", y, a, "VDD", size ~ "_P") }}
{{- mos(name ~ "_N", y, a, "VSS", size ~ "_N") }}
{%- endmacro %}
{%- macro nand3(name, a, b, c, y) %}
{{- mos(name ~ "_PA", y, a, "VDD", "NAND_P") }}
{{- mos(name ~ "_PB", y, b, "VDD", "NAND_P") }}
{{- mos(name ~ "_PC", y, c, "VDD", "NAND_P") }}
{{- mos(name ~ "_NA", y, a, name ~ "_MA", "NAND_N") }}
{{- mos(name ~ "_NB", name ~ "_MA", b, name ~ "_MB", "NAND_N") }}
{{- mos(name ~ "_NC", name ~ "_MB", c, "VSS", "NAND_N") }}
{%- endmacro %}
{%- macro line(bit, row) %}ADDR{{ bit }}{{ "" if (row // 2 ** bit) % 2 else "_N" }}{% endmacro %}

.subckt decoder ADDR0 ADDR1 ADDR2 {% for row in range(8) %}SEL{{ row }} {% endfor %}VDD VSS
* complements of the address
{%- for bit in range(3) %}
{{- inv("ADDR" ~ bit, "ADDR" ~ bit, "ADDR" ~ bit ~ "_N", "INV") }}
{%- endfor %}
{%- for row in range(8) %}
* row {{ row }}
{{- nand3("NAND" ~ row, line(0, row), line(1, row), line(2, row), "SEL" ~ row ~ "_N") }}
{{- inv("SEL" ~ row, "SEL" ~ row ~ "_N", "SEL" ~ row, "DRIVE") }}
{%- endfor %}
.ends decoder

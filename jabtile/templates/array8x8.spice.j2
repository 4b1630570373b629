* array8x8: decoder, row drivers, eight columns, the replica column and two dummy columns, rendered by jabtile.netlists
.subckt array8x8 ADDR0 ADDR1 ADDR2 {% for bit in range(8) %}DIN{{ bit }} {% endfor %}{% for bit in range(8) %}DOUT{{ bit }} {% endfor %}PRE RD WR PG SEN VDD VSS
XDECODER ADDR0 ADDR1 ADDR2{% for row in range(8) %} SEL{{ row }}{% endfor %} VDD VSS decoder
{%- for row in range(8) %}
XROW{{ row }} SEL{{ row }} WR PG RD WL{{ row }} WLPU{{ row }} WLPD{{ row }} VVSS{{ row }} VDD VSS rowdrv
{%- endfor %}
{%- for column in range(8) %}
XCOLUMN{{ column }} {% for row in range(8) %}WL{{ row }} WLPU{{ row }} WLPD{{ row }} VVSS{{ row }} {% endfor %}PRE PG DIN{{ column }} ISO SAE DOUT{{ column }} VDD VSS column8
{%- endfor %}
XREPLICA SEN ISO SAE VDD VSS replica
* dummy columns: gates on, and the word line high on a write bitline at VSS, so that each cell holds 0
{%- for side in ("LEFT", "RIGHT") %}
{%- for pair in range(4) %}
XDUMMY_{{ side }}{{ pair }} VSS DUMMY_{{ side }}_RBL VDD VSS VDD VSS VDD VSS VDD VSS VDD VSS pr9t2
{%- endfor %}
{%- endfor %}
.ends array8x8

* column8_pair: two columns side by side as the array abuts them, rendered by jabtile.netlists
.subckt column8_pair {% for row in range(8) %}WL{{ row }} WLPU{{ row }} WLPD{{ row }} VVSS{{ row }} {% endfor %}PRE PG DIN0 DIN1 ISO SAE DOUT0 DOUT1 VDD VSS
{%- for column in range(2) %}
XCOLUMN{{ column }} {% for row in range(8) %}WL{{ row }} WLPU{{ row }} WLPD{{ row }} VVSS{{ row }} {% endfor %}PRE PG DIN{{ column }} ISO SAE DOUT{{ column }} VDD VSS column8
{%- endfor %}
.ends column8_pair

* sense_amp: pulsed PMOS-input latch with isolated inputs, rendered by jabtile.netlists from jabtile/sizes.toml
{%- macro mos(name, d, g, s, size) %}
{%- set size = sizes[size] %}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ "VSS" if size.pcell == "nmos" else "VDD" }} {{ size.device }} w={{ "%g" % size.w_um }}u l={{ "%g" % size.l_um }}u ng={{ size.fingers }} m=1
{%- endmacro %}

.subckt sense_amp RBL REF ISO SAE DOUT VDD VSS
* isolation: the pair's gates follow the bitlines while ISO is high and hold them once it falls
{{- mos("ISO_R", "RBL", "ISO", "INR", "ISO") }}
{{- mos("ISO_F", "REF", "ISO", "INF", "ISO") }}
* tail and its enable inverter, one half on each side of the mirrored layout
{{- mos("SAE_P_R", "SAE_N", "SAE", "VDD", "SAE_P") }}
{{- mos("SAE_P_F", "SAE_N", "SAE", "VDD", "SAE_P") }}
{{- mos("SAE_N_R", "SAE_N", "SAE", "VSS", "SAE_N") }}
{{- mos("SAE_N_F", "SAE_N", "SAE", "VSS", "SAE_N") }}
{{- mos("TAIL_R", "TAIL", "SAE_N", "VDD", "TAIL") }}
{{- mos("TAIL_F", "TAIL", "SAE_N", "VDD", "TAIL") }}
* input pair as A B A B on two diffusions, a dummy tied off at each end
{{- mos("PAIR_RA", "XR", "INR", "TAIL", "PAIR_R") }}
{{- mos("PAIR_RB", "XR", "INR", "TAIL", "PAIR_R") }}
{{- mos("PAIR_FA", "XF", "INF", "TAIL", "PAIR_F") }}
{{- mos("PAIR_FB", "XF", "INF", "TAIL", "PAIR_F") }}
{{- mos("DUMMY_L", "VDD", "VDD", "VDD", "DUMMY") }}
{{- mos("DUMMY_R", "VDD", "VDD", "VDD", "DUMMY") }}
* cross-coupled load and the reset that holds both latch nodes low between reads
{{- mos("LOAD_R", "XR", "XF", "VSS", "LOAD") }}
{{- mos("LOAD_F", "XF", "XR", "VSS", "LOAD") }}
{{- mos("RESET_R", "XR", "SAE_N", "VSS", "RESET") }}
{{- mos("RESET_F", "XF", "SAE_N", "VSS", "RESET") }}
* equal inverter loads on both latch nodes, whatever DOUT holds
{{- mos("BUF_RP", "XR_N", "XR", "VDD", "LATCH_P") }}
{{- mos("BUF_RN", "XR_N", "XR", "VSS", "LATCH_N") }}
{{- mos("BUF_FP", "XF_N", "XF", "VDD", "LATCH_P") }}
{{- mos("BUF_FN", "XF_N", "XF", "VSS", "LATCH_N") }}
* output latch: XF high sets DOUT, XR high clears it, both low hold it
{{- mos("OUT_PA", "DOUT", "XF_N", "VDD", "LATCH_P") }}
{{- mos("OUT_PB", "DOUT", "DOUT_N", "VDD", "LATCH_P") }}
{{- mos("OUT_NA", "DOUT", "XF_N", "OUT_M", "LATCH_N") }}
{{- mos("OUT_NB", "OUT_M", "DOUT_N", "VSS", "LATCH_N") }}
{{- mos("OUTN_PA", "DOUT_N", "XR_N", "VDD", "LATCH_P") }}
{{- mos("OUTN_PB", "DOUT_N", "DOUT", "VDD", "LATCH_P") }}
{{- mos("OUTN_NA", "DOUT_N", "XR_N", "OUTN_M", "LATCH_N") }}
{{- mos("OUTN_NB", "OUTN_M", "DOUT", "VSS", "LATCH_N") }}
.ends sense_amp

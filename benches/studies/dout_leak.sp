* Standby leakage of one static DOUT buffer holding 1 against holding 0
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.option gmin=1e-15 abstol=1e-15 noinit

.subckt buffer in out vdd vss
Xp out in vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
Xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends buffer

* output high (input low) and output low (input high)
Xhigh in_high out_high vdd_high 0 buffer
Vdd_high vdd_high 0 {vdd}
Vin_high in_high 0 0
Xlow in_low out_low vdd_low 0 buffer
Vdd_low vdd_low 0 {vdd}
Vin_low in_low 0 {vdd}

.control
set num_threads=1
op
let high_pa = -i(vdd_high) * 1e12
let low_pa = -(i(vdd_low) + i(vin_low)) * 1e12
let eight_ones_pa = 8 * (high_pa - low_pa)
echo dout_high_pa = $&high_pa
echo dout_low_pa = $&low_pa
echo word_ff_less_00_pa = $&eight_ones_pa
.endc
.end

* Load of one extracted column8 on ISO, SAE and a selected VVSS, for the read bench's seven other columns
* After make, from build/ with the kit's start-up file copied there and PDK=ihp-sg13g2:
* cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/ && cd build && ngspice -b ../benches/studies/column_load.sp
.lib cornerMOSlv.lib mos_tt
.include extracted/column8.spice
.temp 25
.param vdd=1.2
.options klu

* PRE high holds both bitlines, every cell at 0 keeps MDR off, and each port moves once
Vdd vdd 0 {vdd}
Vpg pg 0 0
Vdin din 0 0
Vpre pre 0 {vdd}
Viso iso 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
Vsae sae 0 pwl(0 0 1n 0 1.1n {vdd})
Vselect vvss7 0 pwl(0 0 1n 0 1.1n {vdd})
Xcol 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd vvss7
+ pre pg din iso sae dout vdd 0 column8
.ic v(xcol.xcells0_q0)=0 v(xcol.xcells0_q1)=0 v(xcol.xcells1_q0)=0 v(xcol.xcells1_q1)=0
.ic v(xcol.xcells2_q0)=0 v(xcol.xcells2_q1)=0 v(xcol.xcells3_q0)=0 v(xcol.xcells3_q1)=0

.control
set num_threads=1
tran 5p 3n
meas tran q_iso integ i(viso) from=0.9n to=2.9n
meas tran q_sae integ i(vsae) from=0.9n to=2.9n
meas tran q_select integ i(vselect) from=0.9n to=2.9n

* The selected row's reference device conducts into REF, which PRE holds, so VVSS carries a
* steady current once it has risen. That current is taken off before its charge is counted.
meas tran i_steady find i(vselect) at=2.9n
let c_iso = abs(q_iso) / 1.2
let c_sae = abs(q_sae) / 1.2
let c_select = abs(q_select - i_steady * 1.85n) / 1.2
let iso_ff = 1e15 * c_iso
let sae_ff = 1e15 * c_sae
let select_ff = 1e15 * c_select
let seven_iso_ff = 7 * iso_ff
let seven_sae_ff = 7 * sae_ff
let seven_select_ff = 7 * select_ff
echo column_iso_ff = $&iso_ff
echo column_sae_ff = $&sae_ff
echo column_select_ff = $&select_ff
echo seven_iso_ff = $&seven_iso_ff
echo seven_sae_ff = $&seven_sae_ff
echo seven_select_ff = $&seven_select_ff
.endc
.end

* Standby supply current of the extracted sense amplifier, DOUT held at 0 and at 1
* After make, from build/ with the kit's start-up file copied there and PDK=ihp-sg13g2:
* cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/ && cd build && ngspice -b ../benches/studies/sense_amp_leak.sp
.lib cornerMOSlv.lib mos_tt
.include extracted/sense_amp.spice
.temp 25
.param vdd=1.2
.option gmin=1e-15 abstol=1e-15

* between reads ISO is high, SAE low and both bitlines at VSS; one amplifier holds each DOUT level
Vdd_low vdd_low 0 {vdd}
Vdd_high vdd_high 0 {vdd}
Viso iso 0 {vdd}
Vsae sae 0 0
Xlow 0 0 iso sae dout_low vdd_low 0 sense_amp
Xhigh 0 0 iso sae dout_high vdd_high 0 sense_amp
.nodeset v(dout_low)=0 v(dout_high)={vdd}

.control
set num_threads=1
op
let low_pa = -i(vdd_low) * 1e12
let high_pa = -i(vdd_high) * 1e12
echo dout_low = $&v(dout_low) V, dout_high = $&v(dout_high) V
echo dout_low_pa = $&low_pa
echo dout_high_pa = $&high_pa
.endc
.end

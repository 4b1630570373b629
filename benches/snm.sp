* PR9T hold butterfly: each inverter's transfer curve with the loop opened, WBL low and high
* Four cells in standby. In each, a source forces one storage node and the other is read,
* so one cell gives one inverter's curve. jabtile.analysis finds the largest square.

.option gmin=1e-15 abstol=1e-15 reltol=1e-4 vntol=1e-9
.csparam supply = {vdd}

* row and supply in standby
Vdd vdd 0 {vdd}
Vwl wl 0 0
Vwlpu wlpu 0 0
Vwlpd wlpd 0 {vdd}
Vvvss vvss 0 0
Vrbl rbl 0 0
Vwbl_low wbl_low 0 0
Vwbl_high wbl_high 0 {vdd}

* swept storage node
Vsweep sweep 0 0

* WBL low: gated inverter (QB to Q), then the second inverter (Q to QB)
Xfirst_low wbl_low rbl wl wlpu wlpd vvss vdd 0 pr9t
Vforce_first_low xfirst_low.qb sweep 0
Xsecond_low wbl_low rbl wl wlpu wlpd vvss vdd 0 pr9t
Vforce_second_low xsecond_low.q sweep 0

* WBL high
Xfirst_high wbl_high rbl wl wlpu wlpd vvss vdd 0 pr9t
Vforce_first_high xfirst_high.qb sweep 0
Xsecond_high wbl_high rbl wl wlpu wlpd vvss vdd 0 pr9t
Vforce_second_high xsecond_high.q sweep 0

.control
set noaskquit
set wr_singlescale
set wr_vecnames

dc vsweep 0 $&supply 1m
let first_low = v(xfirst_low.q)
let second_low = v(xsecond_low.qb)
let first_high = v(xfirst_high.q)
let second_high = v(xsecond_high.qb)
wrdata butterfly.txt first_low second_low first_high second_high
.endc

.end

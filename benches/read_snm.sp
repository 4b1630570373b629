* PR9T read butterfly: each inverter's transfer curve with the loop opened, in the read condition
* The cells of snm.sp, once with RBL at VSS and once at VDD, with the selected row's VVSS at VDD.

.option gmin=1e-15 abstol=1e-15 reltol=1e-4 vntol=1e-9
.csparam supply = {vdd}

* selected row in a read
Vdd vdd 0 {vdd}
Vwl wl 0 0
Vwlpu wlpu 0 0
Vwlpd wlpd 0 {vdd}
Vvvss vvss 0 {vdd}
Vwbl_low wbl_low 0 0
Vwbl_high wbl_high 0 {vdd}

* RBL is held at each end of its range rather than left floating. A released RBL starts at VSS
* and rises only through MDR, in DC up to VDD while the cell holds 1. With MDR off, a floating RBL
* would sit where MDR's leakage meets gmin, a level no column sees. MDR's gate current into QB
* rises steadily with RBL at any QB, most with QB low and RBL at VDD, where the channel is inverted
* under the whole gate. So the two ends bound the butterfly at every level a read reaches.
Vrbl_vss rbl_vss 0 0
Vrbl_vdd rbl_vdd 0 {vdd}

* swept storage node
Vsweep sweep 0 0

* WBL low, RBL at VSS: gated inverter (QB to Q), then the second inverter (Q to QB)
Xfirst_low_vss wbl_low rbl_vss wl wlpu wlpd vvss vdd 0 pr9t
Vforce_first_low_vss xfirst_low_vss.qb sweep 0
Xsecond_low_vss wbl_low rbl_vss wl wlpu wlpd vvss vdd 0 pr9t
Vforce_second_low_vss xsecond_low_vss.q sweep 0

* WBL low, RBL at VDD
Xfirst_low_vdd wbl_low rbl_vdd wl wlpu wlpd vvss vdd 0 pr9t
Vforce_first_low_vdd xfirst_low_vdd.qb sweep 0
Xsecond_low_vdd wbl_low rbl_vdd wl wlpu wlpd vvss vdd 0 pr9t
Vforce_second_low_vdd xsecond_low_vdd.q sweep 0

* WBL high, RBL at VSS
Xfirst_high_vss wbl_high rbl_vss wl wlpu wlpd vvss vdd 0 pr9t
Vforce_first_high_vss xfirst_high_vss.qb sweep 0
Xsecond_high_vss wbl_high rbl_vss wl wlpu wlpd vvss vdd 0 pr9t
Vforce_second_high_vss xsecond_high_vss.q sweep 0

* WBL high, RBL at VDD
Xfirst_high_vdd wbl_high rbl_vdd wl wlpu wlpd vvss vdd 0 pr9t
Vforce_first_high_vdd xfirst_high_vdd.qb sweep 0
Xsecond_high_vdd wbl_high rbl_vdd wl wlpu wlpd vvss vdd 0 pr9t
Vforce_second_high_vdd xsecond_high_vdd.q sweep 0

.control
set noaskquit
set wr_singlescale
set wr_vecnames

dc vsweep 0 $&supply 1m
let first_low_vss = v(xfirst_low_vss.q)
let second_low_vss = v(xsecond_low_vss.qb)
let first_low_vdd = v(xfirst_low_vdd.q)
let second_low_vdd = v(xsecond_low_vdd.qb)
let first_high_vss = v(xfirst_high_vss.q)
let second_high_vss = v(xsecond_high_vss.qb)
let first_high_vdd = v(xfirst_high_vdd.q)
let second_high_vdd = v(xsecond_high_vdd.qb)
wrdata butterfly.txt first_low_vss second_low_vss first_low_vdd second_low_vdd first_high_vss second_high_vss first_high_vdd second_high_vdd
.endc

.end

* PR9T standby leakage: hold 1 over hold 0, write bitline low and high
* Four cells, one per stored value and WBL level, each fed by its own sources.

.option gmin=1e-15 abstol=1e-15 reltol=1e-4 vntol=1e-9 noinit

* hold 1, WBL low
Xh1l wbl_h1l rbl_h1l wl_h1l wlpu_h1l wlpd_h1l vvss_h1l vdd_h1l 0 pr9t
Vdd_h1l vdd_h1l 0 {vdd}
Vwbl_h1l wbl_h1l 0 0
Vwl_h1l wl_h1l 0 0
Vwlpu_h1l wlpu_h1l 0 0
Vwlpd_h1l wlpd_h1l 0 {vdd}
Vvvss_h1l vvss_h1l 0 0
Vrbl_h1l rbl_h1l 0 0

* hold 0, WBL low
Xh0l wbl_h0l rbl_h0l wl_h0l wlpu_h0l wlpd_h0l vvss_h0l vdd_h0l 0 pr9t
Vdd_h0l vdd_h0l 0 {vdd}
Vwbl_h0l wbl_h0l 0 0
Vwl_h0l wl_h0l 0 0
Vwlpu_h0l wlpu_h0l 0 0
Vwlpd_h0l wlpd_h0l 0 {vdd}
Vvvss_h0l vvss_h0l 0 0
Vrbl_h0l rbl_h0l 0 0

* hold 1, WBL high
Xh1h wbl_h1h rbl_h1h wl_h1h wlpu_h1h wlpd_h1h vvss_h1h vdd_h1h 0 pr9t
Vdd_h1h vdd_h1h 0 {vdd}
Vwbl_h1h wbl_h1h 0 {vdd}
Vwl_h1h wl_h1h 0 0
Vwlpu_h1h wlpu_h1h 0 0
Vwlpd_h1h wlpd_h1h 0 {vdd}
Vvvss_h1h vvss_h1h 0 0
Vrbl_h1h rbl_h1h 0 0

* hold 0, WBL high
Xh0h wbl_h0h rbl_h0h wl_h0h wlpu_h0h wlpd_h0h vvss_h0h vdd_h0h 0 pr9t
Vdd_h0h vdd_h0h 0 {vdd}
Vwbl_h0h wbl_h0h 0 {vdd}
Vwl_h0h wl_h0h 0 0
Vwlpu_h0h wlpu_h0h 0 0
Vwlpd_h0h wlpd_h0h 0 {vdd}
Vvvss_h0h vvss_h0h 0 0
Vrbl_h0h rbl_h0h 0 0

.nodeset v(xh1l.q)={vdd} v(xh1l.qb)=0 v(xh0l.q)=0 v(xh0l.qb)={vdd}
.nodeset v(xh1h.q)={vdd} v(xh1h.qb)=0 v(xh0h.q)=0 v(xh0h.qb)={vdd}
.ic v(xh1l.q)={vdd} v(xh1l.qb)=0 v(xh0l.q)=0 v(xh0l.qb)={vdd}
.ic v(xh1h.q)={vdd} v(xh1h.qb)=0 v(xh0h.q)=0 v(xh0h.qb)={vdd}

.control
set noaskquit

* supply current: every source at the VDD potential, WBL's only when high
op
let half = 0.5 * v(vdd_h1l)
let held = (v(xh1l.q) gt half) & (v(xh0l.q) lt half) & (v(xh1h.q) gt half) & (v(xh0h.q) lt half)
if held = 0
  echo error = a cell lost its stored value in the operating point
  quit 1
end
let i1l = -(i(vdd_h1l) + i(vwlpd_h1l))
let i0l = -(i(vdd_h0l) + i(vwlpd_h0l))
let i1h = -(i(vdd_h1h) + i(vwlpd_h1h) + i(vwbl_h1h))
let i0h = -(i(vdd_h0h) + i(vwlpd_h0h) + i(vwbl_h0h))
let ratio_low = i1l / i0l
let ratio_high = i1h / i0h
let pa1l = i1l * 1e12
let pa0l = i0l * 1e12
let pa1h = i1h * 1e12
let pa0h = i0h * 1e12
echo hold1_pa = $&pa1l
echo hold0_pa = $&pa0l
echo hold1_pa = $&pa1h
echo hold0_pa = $&pa0h
echo ratio = $&ratio_low
echo ratio = $&ratio_high

* second estimate: supply current averaged over a 200 ns standby transient
tran 0.5n 200n
let t1l = -(i(vdd_h1l) + i(vwlpd_h1l))
let t0l = -(i(vdd_h0l) + i(vwlpd_h0l))
let t1h = -(i(vdd_h1h) + i(vwlpd_h1h) + i(vwbl_h1h))
let t0h = -(i(vdd_h0h) + i(vwlpd_h0h) + i(vwbl_h0h))
meas tran a1l avg t1l from=20n to=200n
meas tran a0l avg t0l from=20n to=200n
meas tran a1h avg t1h from=20n to=200n
meas tran a0h avg t0h from=20n to=200n
let tratio_low = a1l / a0l
let tratio_high = a1h / a0h
echo ratio_tran = $&tratio_low
echo ratio_tran = $&tratio_high
.endc

.end

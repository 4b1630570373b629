* Row write through the extracted column8 write driver and rowdrv, judged one cycle later
* Row 7 is written with 1 and then with 0, each from the other value, in the planned write cycle.
* The next cycle is idle, and at its end every cell of the column must hold its value.
* The written 1 must also have flipped the cell before the word line falls.

.param written=1 tick=1.25n start=0.5n
.csparam supply = {vdd}
.csparam tick_length = {tick}
.csparam cycle_start = {start}

.options klu

* supplies, the idle read path and the unselected rows, whose drivers hold them in standby
Vdd vdd 0 {vdd}
Vsel sel 0 {vdd}
Vrd rd 0 0
Vpre pre 0 {vdd}
Viso iso 0 {vdd}
Vsae sae 0 0
Vwl0 wl0 0 0
Vwlpu0 wlpu0 0 0
Vwlpd0 wlpd0 0 {vdd}
Vvvss0 vvss0 0 0
Vwl1 wl1 0 0
Vwlpu1 wlpu1 0 0
Vwlpd1 wlpd1 0 {vdd}
Vvvss1 vvss1 0 0
Vwl2 wl2 0 0
Vwlpu2 wlpu2 0 0
Vwlpd2 wlpd2 0 {vdd}
Vvvss2 vvss2 0 0
Vwl3 wl3 0 0
Vwlpu3 wlpu3 0 0
Vwlpd3 wlpd3 0 {vdd}
Vvvss3 vvss3 0 0
Vwl4 wl4 0 0
Vwlpu4 wlpu4 0 0
Vwlpd4 wlpd4 0 {vdd}
Vvvss4 vvss4 0 0
Vwl5 wl5 0 0
Vwlpu5 wlpu5 0 0
Vwlpd5 wlpd5 0 {vdd}
Vvvss5 vvss5 0 0
Vwl6 wl6 0 0
Vwlpu6 wlpu6 0 0
Vwlpd6 wlpd6 0 {vdd}
Vvvss6 vvss6 0 0

* write cycle: PG rises at tick 0, WR from tick 1 to tick 3, PG falls at tick 4, DIN held for
* the whole cycle; every edge 40 ps
Vpg pg 0 pwl(0 0 {start-20p} 0 {start+20p} {vdd} {start+4*tick-20p} {vdd} {start+4*tick+20p} 0)
Vwr wr 0 pwl(0 0 {start+tick-20p} 0 {start+tick+20p} {vdd} {start+3*tick-20p} {vdd} {start+3*tick+20p} 0)
Vdin din 0 pwl(0 0 {start-20p} 0 {start+20p} {vdd*written} {start+8*tick-20p} {vdd*written} {start+8*tick+20p} 0)

* The seven other columns of the row are written with the same value, so each draws from the row
* driver's four lines what this column draws. A current-controlled source takes seven times each.
Vwl_column wl7 wl7_column 0
Vwlpu_column wlpu7 wlpu7_column 0
Vwlpd_column wlpd7 wlpd7_column 0
Vvvss_column vvss7 vvss7_column 0
Fwl_columns wl7 0 Vwl_column 7
Fwlpu_columns wlpu7 0 Vwlpu_column 7
Fwlpd_columns wlpd7 0 Vwlpd_column 7
Fvvss_columns vvss7 0 Vvvss_column 7

Xrow sel wr pg rd wl7 wlpu7 wlpd7 vvss7 vdd 0 rowdrv
Xcol wl0 wlpu0 wlpd0 vvss0 wl1 wlpu1 wlpd1 vvss1 wl2 wlpu2 wlpd2 vvss2 wl3 wlpu3 wlpd3 vvss3
+ wl4 wlpu4 wlpd4 vvss4 wl5 wlpu5 wlpd5 vvss5 wl6 wlpu6 wlpd6 vvss6 wl7_column wlpu7_column wlpd7_column vvss7_column
+ pre pg din iso sae dout vdd 0 column8

* every cell starts at the other value
.ic v(xcol.xcells3_q1)={vdd*(1-written)} v(xcol.xcells3_qb1)={vdd*written}
.ic v(xcol.xcells3_q0)={vdd*(1-written)} v(xcol.xcells3_qb0)={vdd*written}
.ic v(xcol.xcells2_q1)={vdd*(1-written)} v(xcol.xcells2_qb1)={vdd*written}
.ic v(xcol.xcells2_q0)={vdd*(1-written)} v(xcol.xcells2_qb0)={vdd*written}
.ic v(xcol.xcells1_q1)={vdd*(1-written)} v(xcol.xcells1_qb1)={vdd*written}
.ic v(xcol.xcells1_q0)={vdd*(1-written)} v(xcol.xcells1_qb0)={vdd*written}
.ic v(xcol.xcells0_q1)={vdd*(1-written)} v(xcol.xcells0_qb1)={vdd*written}
.ic v(xcol.xcells0_q0)={vdd*(1-written)} v(xcol.xcells0_qb0)={vdd*written}
.ic v(dout)=0 v(xcol.xsense_dout_n)={vdd}

* standby levels of the driver's inner nodes, as a first guess for the operating point
.nodeset v(xrow.en_n)={vdd} v(xrow.en)=0 v(xrow.c1)={vdd} v(xrow.c2)=0 v(xrow.c3)={vdd} v(xrow.c4)=0
.nodeset v(xrow.pu_n)={vdd} v(xrow.kick_n)={vdd} v(xrow.kick)=0 v(xrow.pd)={vdd} v(xrow.nor_m)={vdd}
.nodeset v(xrow.wen_m)={vdd} v(xrow.rel_m)=0 v(xrow.kck_m)=0 v(xrow.pgt_m)={vdd} v(xrow.rsl_m)={vdd}
.nodeset v(xrow.vvss_n)={vdd} v(xcol.xsense_sae_n)={vdd}
.nodeset v(xcol.wbl_n)={vdd} v(xcol.wbl)=0

.control
set noaskquit
let half = 0.5 * supply
let tick = tick_length
let stop = cycle_start + 16 * tick

foreach value 1 0
  alterparam written = $value
  reset
  tran 20p $&stop

  * a cell counts as wrong unless Q and QB both stand on the expected sides of half the supply
  let last = length(time) - 1
  let selected = $value
  let others = 1 - $value
  let wrong = 0
  let one = (v(xcol.xcells0_q0)[last] gt half) & (v(xcol.xcells0_qb0)[last] lt half)
  let zero = (v(xcol.xcells0_q0)[last] lt half) & (v(xcol.xcells0_qb0)[last] gt half)
  let wrong = wrong + 1 - others * one - (1 - others) * zero
  let one = (v(xcol.xcells0_q1)[last] gt half) & (v(xcol.xcells0_qb1)[last] lt half)
  let zero = (v(xcol.xcells0_q1)[last] lt half) & (v(xcol.xcells0_qb1)[last] gt half)
  let wrong = wrong + 1 - others * one - (1 - others) * zero
  let one = (v(xcol.xcells1_q0)[last] gt half) & (v(xcol.xcells1_qb0)[last] lt half)
  let zero = (v(xcol.xcells1_q0)[last] lt half) & (v(xcol.xcells1_qb0)[last] gt half)
  let wrong = wrong + 1 - others * one - (1 - others) * zero
  let one = (v(xcol.xcells1_q1)[last] gt half) & (v(xcol.xcells1_qb1)[last] lt half)
  let zero = (v(xcol.xcells1_q1)[last] lt half) & (v(xcol.xcells1_qb1)[last] gt half)
  let wrong = wrong + 1 - others * one - (1 - others) * zero
  let one = (v(xcol.xcells2_q0)[last] gt half) & (v(xcol.xcells2_qb0)[last] lt half)
  let zero = (v(xcol.xcells2_q0)[last] lt half) & (v(xcol.xcells2_qb0)[last] gt half)
  let wrong = wrong + 1 - others * one - (1 - others) * zero
  let one = (v(xcol.xcells2_q1)[last] gt half) & (v(xcol.xcells2_qb1)[last] lt half)
  let zero = (v(xcol.xcells2_q1)[last] lt half) & (v(xcol.xcells2_qb1)[last] gt half)
  let wrong = wrong + 1 - others * one - (1 - others) * zero
  let one = (v(xcol.xcells3_q0)[last] gt half) & (v(xcol.xcells3_qb0)[last] lt half)
  let zero = (v(xcol.xcells3_q0)[last] lt half) & (v(xcol.xcells3_qb0)[last] gt half)
  let wrong = wrong + 1 - others * one - (1 - others) * zero
  let one = (v(xcol.xcells3_q1)[last] gt half) & (v(xcol.xcells3_qb1)[last] lt half)
  let zero = (v(xcol.xcells3_q1)[last] lt half) & (v(xcol.xcells3_qb1)[last] gt half)
  let wrong = wrong + 1 - selected * one - (1 - selected) * zero

  * WBL must still hold a written 1 when the word line is already below a tenth of the supply
  if $value = 1
    let wl_low = 0.1 * supply
    let wbl_high = 0.9 * supply
    meas tran wl_off when v(wl7)=$&wl_low fall=last
    meas tran wbl_off when v(xcol.wbl)=$&wbl_high fall=last
    let release = 1e12 * (wbl_off - wl_off)
    set release = $&release

    * The cell must have flipped while the word line is still high. If it has not, the power gates'
    * return settles it later from wherever Q and QB stand, and either value can come out.
    meas tran qb_wl_fall find v(xcol.xcells3_qb1) when v(wl7)=$&half fall=last
    let flip = 100 * (supply - qb_wl_fall) / supply
    set flip = $&flip
  end
  set wrong = $&wrong
  setplot const
  destroy all
  echo errors = $wrong
  if $value = 1
    echo release_ps = $release
    echo qb_fall_pct = $flip
  end
end
rusage cputime

.endc

.end

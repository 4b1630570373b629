* Read of the extracted column8, with ISO and SAE from the extracted replica and row 7 selected through the extracted rowdrv
* Four reads (read 1 and read 0, the seven other cells at 1 and at 0), then the sample's offset at their sampled
* levels, then the read current and the unselected cells' leakage for the dynamic range. The figures come from
* python3 -m jabtile.analysis read, which reads the files that this deck writes.

.param selected=1 others=1 tick0=0.3n tick1=1.55n
.csparam supply = {vdd}
.csparam read_start = {tick1}
.csparam tick_length = {tick1-tick0}

.options klu

* supplies and the unselected rows, whose drivers hold them in standby
Vdd vdd 0 {vdd}
Vwr wr 0 0
Vdin din 0 0
Vpg pg 0 0
Vsel sel 0 {vdd}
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

* read cycle: PRE falls at tick 0, RD and SEN rise at tick 1
Vpre pre 0 pwl(0 {vdd} {tick0-20p} {vdd} {tick0+20p} 0)
Vrd rd 0 pwl(0 0 {tick1-20p} 0 {tick1+20p} {vdd})
Vsen sen 0 pwl(0 0 {tick1-20p} 0 {tick1+20p} {vdd})

Xrow sel wr pg rd wl7 wlpu7 wlpd7 vvss7 vdd 0 rowdrv
Xreplica sen iso sae vdd 0 replica
Xcol wl0 wlpu0 wlpd0 vvss0 wl1 wlpu1 wlpd1 vvss1 wl2 wlpu2 wlpd2 vvss2 wl3 wlpu3 wlpd3 vvss3
+ wl4 wlpu4 wlpd4 vvss4 wl5 wlpu5 wlpd5 vvss5 wl6 wlpu6 wlpd6 vvss6 wl7 wlpu7 wlpd7 vvss7_column
+ pre pg din iso_column sae_column dout vdd 0 column8

* The seven other columns of the array read the same value, so each draws from ISO, SAE and the
* selected VVSS what this column draws. A current-controlled source takes seven times each pin's
* current, read and reference currents on VVSS included.
Viso_column iso iso_column 0
Vsae_column sae sae_column 0
Vvvss_column vvss7 vvss7_column 0
Fiso_columns iso 0 Viso_column 7
Fsae_columns sae 0 Vsae_column 7
Fvvss_columns vvss7 0 Vvvss_column 7

* This column stands as column 7, the array's last, beside the replica. A VSS line in the replica
* shields its REF from RBLR as the next column's WBL shields the others, but 0.24 fF to RBLR stays.
* Both come from the array's extraction, less what the column's own extraction already holds. The
* replica's own extraction already loads RBLR at its edge, so the coupling is driven from a copy of
* RBLR and does not load it twice.
Erblr rblr_copy 0 xreplica.rblr 0 1
Cneighbour xcol.ref rblr_copy 0.24f
Cshield xcol.ref 0 2.07f

* While held, both bitlines are driven from sources through switches of 1 ohm; open, 1 Tohm.
.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e12
Vheld held 0 0
Vrbl_level rbl_source 0 0
Vref_level ref_source 0 0
Srbl rbl_source xcol.rbl held 0 hold
Sref ref_source xcol.ref held 0 hold

* row 7 holds the selected value and the other rows the others' value; DOUT starts at the other value
.ic v(xcol.xcells3_q1)={vdd*selected} v(xcol.xcells3_qb1)={vdd*(1-selected)}
.ic v(xcol.xcells3_q0)={vdd*others} v(xcol.xcells3_qb0)={vdd*(1-others)}
.ic v(xcol.xcells2_q1)={vdd*others} v(xcol.xcells2_qb1)={vdd*(1-others)}
.ic v(xcol.xcells2_q0)={vdd*others} v(xcol.xcells2_qb0)={vdd*(1-others)}
.ic v(xcol.xcells1_q1)={vdd*others} v(xcol.xcells1_qb1)={vdd*(1-others)}
.ic v(xcol.xcells1_q0)={vdd*others} v(xcol.xcells1_qb0)={vdd*(1-others)}
.ic v(xcol.xcells0_q1)={vdd*others} v(xcol.xcells0_qb1)={vdd*(1-others)}
.ic v(xcol.xcells0_q0)={vdd*others} v(xcol.xcells0_qb0)={vdd*(1-others)}
.ic v(dout)={vdd*(1-selected)} v(xcol.xsense_dout_n)={vdd*selected}

* Standby levels of the drivers' inner nodes, as a first guess for each operating point: without
* them ngspice needs dynamic gmin stepping and four times the iterations for every transient.
.nodeset v(xrow.en_n)={vdd} v(xrow.en)=0 v(xrow.c1)={vdd} v(xrow.c2)=0 v(xrow.c3)={vdd} v(xrow.c4)=0
.nodeset v(xrow.pu_n)={vdd} v(xrow.kick_n)={vdd} v(xrow.kick)=0 v(xrow.pd)={vdd} v(xrow.nor_m)={vdd}
.nodeset v(xrow.wen_m)={vdd} v(xrow.rel_m)=0 v(xrow.kck_m)=0 v(xrow.pgt_m)={vdd} v(xrow.rsl_m)={vdd}
.nodeset v(xrow.vvss_n)={vdd} v(xreplica.sen_n)={vdd} v(xreplica.rsel)=0 v(xreplica.rblr)=0 v(iso)={vdd}
.nodeset v(xreplica.sae_1)=0 v(xreplica.sae_2)={vdd} v(sae)=0 v(xcol.xsense_sae_n)={vdd}
.nodeset v(xcol.xsense_xr)=0 v(xcol.xsense_xf)=0 v(xcol.xsense_xr_n)={vdd} v(xcol.xsense_xf_n)={vdd}
.nodeset v(xcol.wbl_n)={vdd} v(xcol.wbl)=0

.control
set noaskquit
set wr_singlescale
set wr_vecnames
let half = 0.5 * supply
let start = read_start
echo supply $&supply > read_meta.txt
echo read_start $&start >> read_meta.txt
echo tick $&tick_length >> read_meta.txt

* The first read runs 2.6 ns past tick 1 and later reads stop 0.6 ns after the latest valid DOUT so
* far. A read whose DOUT has not reached its rail by then runs again to 4 ns past tick 1.
let stop = start + 2.6n
let slowest = start + 4n
let latest = 0
let latest_split = 0
let count = 0
let cm_sum = 0

foreach case 11 10 01 00
  if $case = 11
    set value = 1
    set others = 1
    set waves = read_11.txt
  end
  if $case = 10
    set value = 1
    set others = 0
    set waves = read_10.txt
  end
  if $case = 01
    set value = 0
    set others = 1
    set waves = read_01.txt
  end
  if $case = 00
    set value = 0
    set others = 0
    set waves = read_00.txt
  end
  alterparam selected = $value
  alterparam others = $others
  reset
  tran 20p $&stop
  let dout_end = v(dout)[length(v(dout)) - 1]
  if $value = 1
    let right = dout_end gt 0.9 * supply
  else
    let right = dout_end lt 0.1 * supply
  end
  set right = $&right
  if $right = 0
    setplot const
    destroy all
    tran 20p $&slowest
    let dout_end = v(dout)[length(v(dout)) - 1]
    if $value = 1
      let right = dout_end gt 0.9 * supply
    else
      let right = dout_end lt 0.1 * supply
    end
  end
  meas tran iso_fall when v(iso)=$&half fall=1
  meas tran rbl_at_iso find v(xcol.rbl) at=iso_fall
  meas tran ref_at_iso find v(xcol.ref) at=iso_fall
  meas tran dout_valid when v(dout)=$&half cross=last

  * the losing latch node where the read ends, which its buffer must see as low
  let read_end = time[length(time) - 1] - 1p
  if $value = 1
    meas tran loser find v(xcol.xsense_xr) at=$&read_end
  else
    meas tran loser find v(xcol.xsense_xf) at=$&read_end
  end

  * the winning latch node's buffer through half the supply
  if $value = 1
    meas tran split when v(xcol.xsense_xf_n)=$&half fall=1
  else
    meas tran split when v(xcol.xsense_xr_n)=$&half fall=1
  end
  if $case = 11
    set rbl_read = $&rbl_at_iso
    echo level $&rbl_at_iso > currents.txt
  end
  wrdata $waves v(iso) v(xcol.rbl) v(xcol.ref) v(vvss7) v(dout) v(sae)
  let common = 0.5 * (rbl_at_iso + ref_at_iso)
  set right = $&right
  set common = $&common
  set dout_valid = $&dout_valid
  set split = $&split
  setplot const
  destroy all
  if $right = 0
    echo error: reading $value with the others at $others left DOUT at the other value
    quit 1
  end
  let cm_sum = cm_sum + $common
  let count = count + 1
  if $dout_valid > latest
    let latest = $dout_valid
  end
  if $split > latest_split
    let latest_split = $split
  end
  let stop = latest + 0.6n

  * With the selected cell at 1 and the others at 0 RBL takes the read current, and with the
  * selected cell at 0 and the others at 1 it gives the unselected cells' leakage. Both are taken
  * with RBL held at its level at ISO's fall in the first read, PRE low and the selected VVSS at
  * VDD from the start.
  if $value ne $others
    alter vheld dc = 1
    alter vrbl_level dc = $rbl_read
    alter vref_level dc = $rbl_read
    alter @vpre[pwl] = [ 0 0 1n 0 ]
    alter @vrd[pwl] = [ 0 $&supply 1n $&supply ]
    tran 1p 10p
    let into_rbl = i(vrbl_level)[length(time) - 1]
    set into_rbl = $&into_rbl
    setplot const
    destroy all
    echo current $case $into_rbl >> currents.txt
  end
end

* Offset at the mean sampled common mode of the four reads, with the bitlines held from the start,
* no row selected, and SEN 1.35 ns earlier, so that the replica gives the same ISO and SAE edges.
let level = cm_sum / count
let decision_start = 0.2n
let observe = decision_start + latest_split - start
let decision_stop = observe + 20p
echo level $&level > search.txt
echo observe $&observe >> search.txt
alter vheld dc = 1
alter @vpre[pwl] = [ 0 $&supply 0.08n $&supply 0.12n 0 ]
alter @vrd[pwl] = [ 0 0 1n 0 ]
alter @vsen[pwl] = [ 0 0 0.18n 0 0.22n $&supply ]

* RBL - REF over 0.2 V each way: both ends first, which must give clear and opposite decisions,
* then a bisection judged by which latch node is higher. The latch is judged at the time at which
* the slowest read's winning node had driven its buffer through half the supply, and counts as
* decided when its nodes are a quarter of the supply apart.
let span = 0.2
let low = -span
let high = span
let run = 0
repeat 10
  if run = 0
    let diff = low
  else
    if run = 1
      let diff = high
    else
      let diff = 0.5 * (low + high)
    end
  end
  let rbl_held = level + 0.5 * diff
  let ref_held = level - 0.5 * diff
  alter vrbl_level dc = $&rbl_held
  alter vref_level dc = $&ref_held
  tran 20p $&decision_stop
  meas tran xf find v(xcol.xsense_xf) at=$&observe
  meas tran xr find v(xcol.xsense_xr) at=$&observe
  let decided = abs(xf - xr) gt 0.25 * supply
  let above = xf gt xr
  set decided = $&decided
  set above = $&above
  setplot const
  destroy all
  echo step $&diff $decided $above >> search.txt
  if run < 2
    if $decided = 0
      echo error: the latch did not decide with RBL $&diff V from REF
      quit 1
    end
  end
  if run = 0
    if $above = 1
      echo error: RBL $&span V below REF still reads above it, so the offset is outside the search
      quit 1
    end
  end
  if run = 1
    if $above = 0
      echo error: RBL $&span V above REF still reads below it, so the offset is outside the search
      quit 1
    end
  end
  if run > 1
    if $above = 1
      let high = diff
    else
      let low = diff
    end
  end
  let run = run + 1
end
rusage cputime

.endc

.end

* PR9T write trip: normal write sequence with the write bitline short of the rail
* One cell is written from 1 to 0 and one from 0 to 1 in each transient. Each bitline level is
* found by bisection between a level that writes and one that does not.

.param wl_boost=1.15
.csparam supply = {vdd}
.option reltol=1e-4

* write cycle in ticks of 1.25 ns from 0.5 ns: gates off at tick 0, boosted WL from tick 1 to
* tick 3, gates on at tick 4
Vdd vdd 0 {vdd}
Vwlpu wlpu 0 pulse(0 {vdd} 0.5n 40p 40p 4.96n 20n)
Vwlpd wlpd 0 pulse({vdd} 0 0.5n 40p 40p 4.96n 20n)
Vwl wl 0 pulse(0 {wl_boost*vdd} 1.75n 40p 40p 2.46n 20n)
Vvvss vvss 0 0
Vrbl rbl 0 0

* written to 0 from 1, and to 1 from 0
Xzero wbl_zero rbl wl wlpu wlpd vvss vdd 0 pr9t
Vwbl_zero wbl_zero 0 0
Xone wbl_one rbl wl wlpu wlpd vvss vdd 0 pr9t
Vwbl_one wbl_one 0 {vdd}

.ic v(xzero.q)={vdd} v(xzero.qb)=0 v(xone.q)=0 v(xone.qb)={vdd}

.control
set noaskquit

* WBL levels known to write and known not to
let pass_zero = 0
let fail_zero = supply
let pass_one = supply
let fail_one = 0
let gate = 0

* run 0 at the written rails, run 1 at the opposite rails, then 12 halvings
let run = 0
repeat 14
  if run = 0
    let level_zero = pass_zero
    let level_one = pass_one
  else
    if run = 1
      let level_zero = fail_zero
      let level_one = fail_one
    else
      let level_zero = 0.5 * (pass_zero + fail_zero)
      let level_one = 0.5 * (pass_one + fail_one)
    end
  end
  alter vwbl_zero dc = $&level_zero
  alter vwbl_one dc = $&level_one
  tran 2p 8n

  * stored value once the gates are back on
  let last = length(time) - 1
  let half = 0.5 * supply
  let wrote_zero = (v(xzero.q)[last] lt half) & (v(xzero.qb)[last] gt half)
  let wrote_one = (v(xone.q)[last] gt half) & (v(xone.qb)[last] lt half)

  * gate against both channel terminals of every device, both cells
  let stress = vector(30) * 0
  let stress[0] = vecmax(abs(v(xzero.qb) - v(xzero.q)))
  let stress[1] = vecmax(abs(v(xzero.qb) - v(xzero.vp)))
  let stress[2] = vecmax(abs(v(wlpu) - v(xzero.vp)))
  let stress[3] = vecmax(abs(v(wlpu) - v(vdd)))
  let stress[4] = vecmax(abs(v(xzero.qb) - v(xzero.vn)))
  let stress[5] = vecmax(abs(v(wlpd) - v(xzero.vn)))
  let stress[6] = vecmax(abs(v(wlpd)))
  let stress[7] = vecmax(abs(v(xzero.q) - v(vdd)))
  let stress[8] = vecmax(abs(v(xzero.q)))
  let stress[9] = vecmax(abs(v(wl) - v(wbl_zero)))
  let stress[10] = vecmax(abs(v(wl) - v(xzero.q)))
  let stress[11] = vecmax(abs(v(wbl_zero)))
  let stress[12] = vecmax(abs(v(xzero.qb)))
  let stress[13] = vecmax(abs(v(xzero.qb) - v(rbl)))
  let stress[14] = vecmax(abs(v(xzero.qb) - v(vvss)))
  let stress[15] = vecmax(abs(v(xone.qb) - v(xone.q)))
  let stress[16] = vecmax(abs(v(xone.qb) - v(xone.vp)))
  let stress[17] = vecmax(abs(v(wlpu) - v(xone.vp)))
  let stress[18] = vecmax(abs(v(wlpu) - v(vdd)))
  let stress[19] = vecmax(abs(v(xone.qb) - v(xone.vn)))
  let stress[20] = vecmax(abs(v(wlpd) - v(xone.vn)))
  let stress[21] = vecmax(abs(v(wlpd)))
  let stress[22] = vecmax(abs(v(xone.q) - v(vdd)))
  let stress[23] = vecmax(abs(v(xone.q)))
  let stress[24] = vecmax(abs(v(wl) - v(wbl_one)))
  let stress[25] = vecmax(abs(v(wl) - v(xone.q)))
  let stress[26] = vecmax(abs(v(wbl_one)))
  let stress[27] = vecmax(abs(v(xone.qb)))
  let stress[28] = vecmax(abs(v(xone.qb) - v(rbl)))
  let stress[29] = vecmax(abs(v(xone.qb) - v(vvss)))
  let worst = vecmax(stress)
  let boost = vecmax(v(wl)) / supply

  * Vectors made in the transient's plot vanish with it, so the results go to const.
  set zero_written = $&wrote_zero
  set one_written = $&wrote_one
  set worst = $&worst
  set boost = $&boost
  setplot const
  destroy all
  if $worst gt gate
    let gate = $worst
  end

  if run = 0
    if $zero_written = 0
      echo error: the cell is not written to 0 with WBL at VSS
      quit 1
    end
    if $one_written = 0
      echo error: the cell is not written to 1 with WBL at VDD
      quit 1
    end
  else
    if run = 1
      if $zero_written = 1
        echo error: the cell is written to 0 even with WBL at VDD, so there is no trip level
        quit 1
      end
      if $one_written = 1
        echo error: the cell is written to 1 even with WBL at VSS, so there is no trip level
        quit 1
      end
    else
      if $zero_written = 1
        let pass_zero = level_zero
      else
        let fail_zero = level_zero
      end
      if $one_written = 1
        let pass_one = level_one
      else
        let fail_one = level_one
      end
    end
  end
  let run = run + 1
end

* margins from the last levels that still wrote
let zero_mv = 1000 * pass_zero
let one_mv = 1000 * (supply - pass_one)
let trip_mv = zero_mv
if one_mv lt zero_mv
  let trip_mv = one_mv
end
echo write0_mv = $&zero_mv
echo write1_mv = $&one_mv
echo trip_margin_mv = $&trip_mv
echo max_gate_v = $&gate
echo wl_boost = $boost
.endc

.end

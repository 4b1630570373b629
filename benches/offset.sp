* Sense amplifier input offset by bisection of single decisions, then its kickback
* Each transient samples RBL and REF through the isolation devices, drops ISO, fires SAE and reads
* which latch node won. The differential RBL - REF at which the decision turns is the offset.

.param cm=0.2 shift=0 span=0.2
.csparam common = {cm}
.csparam span = {span}

* ISO falls at 0.6 ns, SAE high from 0.8 ns to 1.8 ns
Vdd vdd 0 {vdd}
Viso iso 0 pulse({vdd} 0 0.6n 40p 40p 5n 10n)
Vsae sae 0 pulse(0 {vdd} 0.8n 40p 40p 1n 10n)

* bitlines of 10 fF, driven through switches that stay closed while searching and open at 0.5 ns
* in the kickback run; a series source in RBL serves the cross-check, and the step sources move
* one bitline after ISO has fallen
.model drive sw vt=0.5 vh=0.1 ron=1 roff=1e12
Vdrive drive 0 pulse(1 1 0.5n 10p 10p 10n 20n)
Vrbl rbl_source 0 {cm}
Vshift rbl_shifted rbl_source {shift}
Vrbl_step rbl_drive rbl_shifted pulse(0 0 0.66n 40p 40p 10n 20n)
Srbl rbl_drive rbl drive 0 drive
Crbl rbl 0 10f
Vref ref_source 0 {cm}
Vref_step ref_drive ref_source pulse(0 0 0.66n 40p 40p 10n 20n)
Sref ref_drive ref drive 0 drive
Cref ref 0 10f
Xdut rbl ref iso sae dout vdd 0 sense_amp

.control
set noaskquit

let low = -span
let high = span
let run = 0
repeat 11
  if run = 0
    let diff = low
  else
    if run = 1
      let diff = high
    else
      let diff = 0.5 * (low + high)
    end
  end
  let rbl_level = common + 0.5 * diff
  let ref_level = common - 0.5 * diff
  alter vrbl dc = $&rbl_level
  alter vref dc = $&ref_level
  tran 5p 2n

  * XF above XR means RBL read above REF
  meas tran xf find v(xdut.xf) at=1.7n
  meas tran xr find v(xdut.xr) at=1.7n
  let decided = abs(xf - xr) gt 0.25 * v(vdd)[0]
  let above = xf gt xr
  set decided = $&decided
  set above = $&above
  setplot const
  destroy all

  * Near the offset the latch resolves slowly, so only the two ends must be clear decisions.
  if run < 2
    if $decided = 0
      echo error: the latch did not decide at a differential of $&diff V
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

* kickback onto each floating bitline when ISO falls and when SAE rises
alter vrbl dc = $&common
alter vref dc = $&common
alter @vdrive[pulse] = [ 1 0 0.5n 10p 10p 10n 20n ]
tran 5p 2n
meas tran rbl_start find v(rbl) at=0.55n
meas tran ref_start find v(ref) at=0.55n
meas tran rbl_held find v(rbl) at=0.75n
meas tran ref_held find v(ref) at=0.75n
meas tran rbl_sensed find v(rbl) at=1.7n
meas tran ref_sensed find v(ref) at=1.7n
let kick_iso_rbl = 1000 * (rbl_held - rbl_start)
let kick_iso_ref = 1000 * (ref_held - ref_start)
let kick_sae_rbl = 1000 * (rbl_sensed - rbl_held)
let kick_sae_ref = 1000 * (ref_sensed - ref_held)

* The kick figures are kept as variables, since each transient below starts a plot of its own.
set kick_iso_rbl = $&kick_iso_rbl
set kick_iso_ref = $&kick_iso_ref
set kick_sae_rbl = $&kick_sae_rbl
set kick_sae_ref = $&kick_sae_ref

* share of a 100 mV bitline step after ISO falls that reaches the held differential, one
* bitline at a time, read before SAE rises
alter @vdrive[pulse] = [ 1 1 0.5n 10p 10p 10n 20n ]
alter @vrbl_step[pulse] = [ 0 -0.1 0.66n 40p 40p 10n 20n ]
tran 5p 0.78n
meas tran inr_before find v(xdut.inr) at=0.65n
meas tran inf_before find v(xdut.inf) at=0.65n
meas tran inr_after find v(xdut.inr) at=0.77n
meas tran inf_after find v(xdut.inf) at=0.77n
let share = 100 * ((inr_after - inf_after) - (inr_before - inf_before)) / -0.1
set hold_rbl = $&share

alter @vrbl_step[pulse] = [ 0 0 0.66n 40p 40p 10n 20n ]
alter @vref_step[pulse] = [ 0 -0.1 0.66n 40p 40p 10n 20n ]
tran 5p 0.78n
meas tran inr_before find v(xdut.inr) at=0.65n
meas tran inf_before find v(xdut.inf) at=0.65n
meas tran inr_after find v(xdut.inr) at=0.77n
meas tran inf_after find v(xdut.inf) at=0.77n
let share = 100 * ((inf_after - inr_after) - (inf_before - inr_before)) / -0.1
set hold_ref = $&share

* the offset in both signs, so that a maximum bounds either side
let offset = 500 * (low + high)
let negation = -offset
let common_mv = 1000 * common
echo offset_mv = $&offset
echo offset_neg_mv = $&negation
echo common_mode_mv = $&common_mv
echo kick_iso_rbl_mv = $kick_iso_rbl
echo kick_iso_ref_mv = $kick_iso_ref
echo kick_sae_rbl_mv = $kick_sae_rbl
echo kick_sae_ref_mv = $kick_sae_ref
echo hold_rbl_pct = $hold_rbl
echo hold_ref_pct = $hold_ref
.endc

.end

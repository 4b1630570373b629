* Sense amplifier input offset by bisection of single decisions, with its kickback
* Each transient samples RBL and REF through the isolation devices, drops ISO, fires SAE and reads
* which latch node won. The differential RBL - REF at which the decision turns is the offset.

.param cm=0.2 shift=0 span=0.2
.csparam common = {cm}
.csparam span = {span}

* ISO falls at 0.6 ns, SAE high from 0.8 ns to 1.8 ns
Vdd vdd 0 {vdd}
Viso iso 0 pulse({vdd} 0 0.6n 40p 40p 5n 10n)
Vsae sae 0 pulse(0 {vdd} 0.8n 40p 40p 1n 10n)

* decision cell: RBL and REF from sources, with a series source in RBL for the cross-check
Vrbl rbl_source 0 {cm}
Vshift rbl rbl_source {shift}
Vref ref 0 {cm}
Xdut rbl ref iso sae dout vdd 0 sense_amp

* kickback cell: 10 fF on each input, left floating at the common mode
Xkick kick_rbl kick_ref iso sae kick_dout vdd 0 sense_amp
Ckick_rbl kick_rbl 0 10f
Ckick_ref kick_ref 0 10f
.ic v(kick_rbl)={cm} v(kick_ref)={cm}

.control
set noaskquit

let low = -span
let high = span
let run = 0
repeat 13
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
  let decided = abs(xf - xr) gt 0.5 * v(vdd)[0]
  let above = xf gt xr
  if run = 0
    meas tran kick_rbl_iso find v(kick_rbl) at=0.75n
    meas tran kick_ref_iso find v(kick_ref) at=0.75n
    meas tran kick_rbl_sae find v(kick_rbl) at=1.7n
    meas tran kick_ref_sae find v(kick_ref) at=1.7n
    let kick_iso_rbl = 1000 * (kick_rbl_iso - common)
    let kick_iso_ref = 1000 * (kick_ref_iso - common)
    let kick_sae_rbl = 1000 * (kick_rbl_sae - kick_rbl_iso)
    let kick_sae_ref = 1000 * (kick_ref_sae - kick_ref_iso)
    set kicks = ( $&kick_iso_rbl $&kick_iso_ref $&kick_sae_rbl $&kick_sae_ref )
  end
  set decided = $&decided
  set above = $&above
  setplot const
  destroy all

  if $decided = 0
    echo error: the latch did not decide at a differential of $&diff V
    quit 1
  end
  if run = 0
    if $above = 1
      echo error: RBL $&span V below REF still reads above it, so the offset is outside the search
      quit 1
    end
  else
    if run = 1
      if $above = 0
        echo error: RBL $&span V above REF still reads below it, so the offset is outside the search
        quit 1
      end
    else
      if $above = 1
        let high = diff
      else
        let low = diff
      end
    end
  end
  let run = run + 1
end

* the offset in both signs, so that a maximum bounds either side; then the input level and kickback
let offset = 500 * (low + high)
let negation = -offset
let common_mv = 1000 * common
echo offset_mv = $&offset
echo offset_mv = $&negation
echo common_mode_mv = $&common_mv
echo kick_iso_mv = $kicks[1]
echo kick_iso_mv = $kicks[2]
echo kick_sae_mv = $kicks[3]
echo kick_sae_mv = $kicks[4]
.endc

.end

dt_restore characterisation with an ideal MCML tap
* ============================================================================
* restore_char.sp    dt_restore levels and delays at 1.3 and 1.8 V
* ============================================================================

* ----------------------------------------------------------------------------
* Tap train and loads
* ----------------------------------------------------------------------------

* Linear ramps of 75 ps give 60 ps from 10 to 90 %. The third period is
* measured, its rising tap crossing at 5.2375 ns.
.param swing = 0.3    period = 2.5n    ramp = 75p    first = 0.2n

* T carries 30 fF of pair gate and wiring, the gates of dt_edge XPASS and
* XPULL and dt_edge_bar XRAISE (16.0 fF) and the pass terminals of both
* gates (6.3 fF). TB carries 30 fF and the dt_edge_bar XPASS gates (9.7 fF).
* Gate figures are sizing/restore.tcl's at tt and 1.5 V.
.param load_t = 52.3f    load_tb = 39.7f

* ----------------------------------------------------------------------------
* Supply, bias and tap
* ----------------------------------------------------------------------------

VDD  vdd  0 {vdd}
VSS  vss  0 0
IREF vdd  vbn 10u
XBIAS vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5

* Taps hang from VDD, so that an alter of the supply moves them too
VTP  vdd  inp pulse({swing} 0 {first} {ramp} {ramp} {period/2-ramp} {period})
VTN  vdd  inn pulse(0 {swing} {first} {ramp} {ramp} {period/2-ramp} {period})

* ----------------------------------------------------------------------------
* Restorer
* ----------------------------------------------------------------------------

XDUT inp inn t tb vbn vdd vss dt_restore
CT   t  0 {load_t}
CTB  tb 0 {load_tb}

.control
set noaskquit

* T levels at the end of each state, delays from the tap crossing to VDD/2
* A failed meas leaves its vector as it was, so each result is first set
* to a two-element vector and counts as not found while it stays so.  No
* figure is printed that rests on a result not found.
foreach supply 1.3 1.8
  alter vdd dc = $supply
  tran 1p 7.8n 0 2p
  let half = $supply / 2
  let tap = v(inp) - v(inn)
  foreach name tap_rise tap_fall t_rise t_fall t_high t_low
    let $name = vector(2)
  end
  meas tran tap_rise when tap=0 rise=3
  meas tran tap_fall when tap=0 fall=3
  meas tran t_rise when v(t)=$&half rise=3
  meas tran t_fall when v(t)=$&half fall=3
  meas tran t_high find v(t) at=6.44n
  meas tran t_low  find v(t) at=7.69n
  if $supply = 1.3
    set tag = "1v3"
  else
    set tag = "1v8"
  end
  if length(t_low) = 1
    echo "t_low_{$tag}_v = $&t_low"
  end
  if length(t_high) = 1
    echo "t_high_{$tag}_v = $&t_high"
  end
  if length(tap_rise) + length(t_rise) = 2
    let rise = (t_rise - tap_rise) * 1e12
    echo "t_rise_{$tag}_ps = $&rise"
  end
  if length(tap_fall) + length(t_fall) = 2
    let fall = (t_fall - tap_fall) * 1e12
    echo "t_fall_{$tag}_ps = $&fall"
  end
  destroy all
end
.endc

.end

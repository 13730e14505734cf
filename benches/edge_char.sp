dt_edge and dt_edge_bar in the four input states
* ============================================================================
* edge_char.sp    edge gates through states 00 10 11 01 00
* ============================================================================

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

.param   state = 1n    edge = 60p    load = 30f
.csparam half  = {vdd/2}

* ----------------------------------------------------------------------------
* Supply and inputs
* ----------------------------------------------------------------------------

* T(n-1) rises at 1 ns and falls at 3 ns, T(n) follows 1 ns later, so the
* states run 00, 10, 11, 01 and back to 00, each 1 ns long
VDD vdd 0 {vdd}
VSS vss 0 0
VA  a   0 pulse(0 {vdd} {state-edge/2} {edge} {edge} {2*state-edge} {10*state})
VAB ab  0 pulse({vdd} 0 {state-edge/2} {edge} {edge} {2*state-edge} {10*state})
VB  b   0 pulse(0 {vdd} {2*state-edge/2} {edge} {edge} {2*state-edge} {10*state})

* ----------------------------------------------------------------------------
* Gates and pair loads
* ----------------------------------------------------------------------------

XE a b c vdd vss dt_edge
XB a ab b cb vdd vss dt_edge_bar
CC  c  0 {load}
CCB cb 0 {load}

.control
set noaskquit
tran 1p 5n

* A failed meas leaves its vector as it was, so each result is first set
* to a two-element vector and counts as not found while it stays so.  No
* figure is printed that rests on a result not found.  The timing rests on
* the levels and is measured only when all ten are found, which also puts
* the slope windows inside the run.
foreach name c_start cb_start c10 cb10 c11 cb11 c01 cb01 c00 cb00
  let $name = vector(2)
end
foreach name c_rise c_fall cb_fall cb_rise c_rise_slew c_fall_slew cb_fall_slew cb_rise_slew
  let $name = vector(2)
end
foreach name c_rise_steep c_fall_steep cb_fall_steep cb_rise_steep
  let $name = vector(2)
end

* levels at the end of each state, 00 after the whole sequence
meas tran c_start  find v(c)  at=0.95n
meas tran cb_start find v(cb) at=0.95n
meas tran c10  find v(c)  at=1.95n
meas tran cb10 find v(cb) at=1.95n
meas tran c11  find v(c)  at=2.95n
meas tran cb11 find v(cb) at=2.95n
meas tran c01  find v(c)  at=3.95n
meas tran cb01 find v(cb) at=3.95n
meas tran c00  find v(c)  at=4.95n
meas tran cb00 find v(cb) at=4.95n
let lost = 0
foreach name c_start cb_start c10 cb10 c11 cb11 c01 cb01 c00 cb00
  if length($name) > 1
    let lost = lost + 1
  end
end

if lost = 0
  * delays from the input crossing to the middle of the output's own swing
  let c_rise_mid  = (c_start + c10) / 2
  let c_fall_mid  = (c10 + c11) / 2
  let cb_fall_mid = (cb_start + cb10) / 2
  let cb_rise_mid = (cb10 + cb11) / 2
  meas tran c_rise  trig v(a)  val=$&half rise=1 targ v(c)  val=$&c_rise_mid  td=0.9n rise=1
  meas tran c_fall  trig v(b)  val=$&half rise=1 targ v(c)  val=$&c_fall_mid  td=1.9n fall=1
  meas tran cb_fall trig v(ab) val=$&half fall=1 targ v(cb) val=$&cb_fall_mid td=0.9n fall=1
  meas tran cb_rise trig v(b)  val=$&half rise=1 targ v(cb) val=$&cb_rise_mid td=1.9n rise=1

  * 10-90 % transition times between the same settled levels
  let c_rise_10  = c_start + 0.1 * (c10 - c_start)
  let c_rise_90  = c_start + 0.9 * (c10 - c_start)
  let c_fall_90  = c11 + 0.9 * (c10 - c11)
  let c_fall_10  = c11 + 0.1 * (c10 - c11)
  let cb_fall_90 = cb10 + 0.9 * (cb_start - cb10)
  let cb_fall_10 = cb10 + 0.1 * (cb_start - cb10)
  let cb_rise_10 = cb10 + 0.1 * (cb11 - cb10)
  let cb_rise_90 = cb10 + 0.9 * (cb11 - cb10)
  meas tran c_rise_slew  trig v(c)  val=$&c_rise_10  td=0.9n rise=1 targ v(c)  val=$&c_rise_90  td=0.9n rise=1
  meas tran c_fall_slew  trig v(c)  val=$&c_fall_90  td=1.9n fall=1 targ v(c)  val=$&c_fall_10  td=1.9n fall=1
  meas tran cb_fall_slew trig v(cb) val=$&cb_fall_90 td=0.9n fall=1 targ v(cb) val=$&cb_fall_10 td=0.9n fall=1
  meas tran cb_rise_slew trig v(cb) val=$&cb_rise_10 td=1.9n rise=1 targ v(cb) val=$&cb_rise_90 td=1.9n rise=1

  * Steepest slope of each edge, in V/ns.  The CB fall creeps for a long
  * time towards the level the pass device holds, so its 10-90 % time says
  * little about how fast it steers a pair.
  let c_slope  = deriv(v(c))
  let cb_slope = deriv(v(cb))
  meas tran c_rise_steep  max c_slope  from=0.9n to=1.9n
  meas tran c_fall_steep  min c_slope  from=1.9n to=2.9n
  meas tran cb_fall_steep min cb_slope from=0.9n to=1.9n
  meas tran cb_rise_steep max cb_slope from=1.9n to=2.9n
end
let late = 0
foreach name c_rise c_fall cb_fall cb_rise c_rise_slew c_fall_slew cb_fall_slew cb_rise_slew
  if length($name) > 1
    let late = late + 1
  end
end
foreach name c_rise_steep c_fall_steep cb_fall_steep cb_rise_steep
  if length($name) > 1
    let late = late + 1
  end
end

if lost = 0
  echo "c00_v = $&c00"
  echo "c10_v = $&c10"
  echo "c11_v = $&c11"
  echo "c01_v = $&c01"
  echo "cb00_v = $&cb00"
  echo "cb10_v = $&cb10"
  echo "cb11_v = $&cb11"
  echo "cb01_v = $&cb01"
end
if late = 0
  let c_rise_ps  = c_rise * 1e12
  let c_fall_ps  = c_fall * 1e12
  let cb_fall_ps = cb_fall * 1e12
  let cb_rise_ps = cb_rise * 1e12
  let c_rise_rate  = c_rise_steep * 1e-9
  let c_fall_rate  = -c_fall_steep * 1e-9
  let cb_fall_rate = -cb_fall_steep * 1e-9
  let cb_rise_rate = cb_rise_steep * 1e-9
  let c_rise_slew_ps  = c_rise_slew * 1e12
  let c_fall_slew_ps  = c_fall_slew * 1e12
  let cb_fall_slew_ps = cb_fall_slew * 1e12
  let cb_rise_slew_ps = cb_rise_slew * 1e12
  echo "c_rise_ps = $&c_rise_ps"
  echo "c_fall_ps = $&c_fall_ps"
  echo "cb_fall_ps = $&cb_fall_ps"
  echo "cb_rise_ps = $&cb_rise_ps"
  echo "c_rise_slew_ps = $&c_rise_slew_ps"
  echo "c_fall_slew_ps = $&c_fall_slew_ps"
  echo "cb_fall_slew_ps = $&cb_fall_slew_ps"
  echo "cb_rise_slew_ps = $&cb_rise_slew_ps"
  echo "c_rise_rate_v_per_ns = $&c_rise_rate"
  echo "c_fall_rate_v_per_ns = $&c_fall_rate"
  echo "cb_fall_rate_v_per_ns = $&cb_fall_rate"
  echo "cb_rise_rate_v_per_ns = $&cb_rise_rate"
end
.endc

.end

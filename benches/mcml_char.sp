dt_mcml characterisation chain
* ============================================================================
* mcml_char.sp    dt_mcml chain in the 400 MHz steady state
* ============================================================================

* ----------------------------------------------------------------------------
* Operating points
* ----------------------------------------------------------------------------

.csparam vctrl_100 = 0.7108
.csparam vbp_100   = 0.4840
.csparam vctrl_150 = 0.6330
.csparam vbp_150   = 0.7976
.param   swing     = 0.3    period = 2.5n    edge = 50p

* ----------------------------------------------------------------------------
* Supply, bias and trigger
* ----------------------------------------------------------------------------

VDD  vdd  0 {vdd}
VSS  vss  0 0
VCTL ctrl 0 0.75
VBP  bp   0 0.70

VTP  tp 0 pulse({vdd-swing} {vdd} 0 {edge} {edge} {period/2-edge} {period})
VTN  tn 0 pulse({vdd} {vdd-swing} 0 {edge} {edge} {period/2-edge} {period})

* ----------------------------------------------------------------------------
* Chain
* ----------------------------------------------------------------------------

X0 tp tn o0p o0n bp ctrl vdd vss dt_mcml
X1 o0p o0n o1p o1n bp ctrl vdd vss dt_mcml
X2 o1p o1n o2p o2n bp ctrl vdd vss dt_mcml
X3 o2p o2n o3p o3n bp ctrl vdd vss dt_mcml
X4 o3p o3n o4p o4n bp ctrl vdd vss dt_mcml
X5 o4p o4n o5p o5n bp ctrl vdd vss dt_mcml

.control
set noaskquit

* stage delay from stage 1 to stage 3 over both edges of the third period
* swing of stage 2 over the same period
* A failed meas leaves its vector as it was, so each result is first set
* to a two-element vector and counts as not found while it stays so.  A
* max or min over a window past the end of the run is not reported as
* failed, so the swing is printed only when the run reaches 7.5 ns, less
* 1 fs for the rounding of its last time point.
foreach point 100 150
  if $point = 100
    alter vctl dc = $&vctrl_100
    alter vbp dc = $&vbp_100
  else
    alter vctl dc = $&vctrl_150
    alter vbp dc = $&vbp_150
  end
  tran 1p 7.5n 0 5p
  let ending = time[length(time) - 1]
  let out1 = v(o1p) - v(o1n)
  let out3 = v(o3p) - v(o3n)
  foreach name rise1 rise3 fall1 fall3 high2 low2
    let $name = vector(2)
  end
  meas tran rise1 when out1=0 rise=3
  meas tran rise3 when out3=0 rise=3
  meas tran fall1 when out1=0 fall=3
  meas tran fall3 when out3=0 fall=3
  meas tran high2 max v(o2p) from=5n to=7.5n
  meas tran low2  min v(o2p) from=5n to=7.5n

  let late = 0
  foreach name rise1 rise3 fall1 fall3
    if length($name) > 1
      let late = late + 1
    end
  end
  let lost = 0
  if ending < 7.5n - 1f
    let lost = 1
  end
  foreach name high2 low2
    if length($name) > 1
      let lost = lost + 1
    end
  end

  if late = 0
    let delay = ((rise3 - rise1) + (fall3 - fall1)) / 4 * 1e12
    echo "delay_{$point}_ps = $&delay"
  end
  if lost = 0
    let level = (high2 - low2) * 1e3
    echo "swing_{$point}_mv = $&level"
  end
  destroy all
end
.endc

.end

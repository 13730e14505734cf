dt_line_16 characterisation
* ============================================================================
* line16_char.sp    dt_line_16 in the 400 MHz steady state
* ============================================================================

* ----------------------------------------------------------------------------
* Operating points, sizing/mcml/seeds.tsv at tt
* ----------------------------------------------------------------------------

.csparam vctrl_100 = 0.7108
.csparam vbp_100   = 0.4840
.csparam vctrl_150 = 0.6330
.csparam vbp_150   = 0.7976
.csparam step      = 5p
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
* Line
* ----------------------------------------------------------------------------

XL tp tn p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7 p8 n8 p9 n9 p10 n10 p11 n11 p12 n12 p13 n13 p14 n14 p15 n15 p16 n16 bp ctrl vdd vss dt_line_16

.control
set noaskquit

* Stage 1 sees the ideal trigger edge, so the delay is taken over stages 3
* to 16, from stage 2 to stage 16, on both edges of the third period.  The
* swing of every output is taken over one period from its third rise.
* A failed meas leaves its vector as it was, so each result is first set
* to a two-element vector and counts as not found while it stays so.  No
* figure is printed that rests on a result not found or on a period that
* runs past the end of the run, allowing 1 fs for the rounding of its
* last time point.
foreach point 100 150
  if $point = 100
    alter vctl dc = $&vctrl_100
    alter vbp dc = $&vbp_100
    tran 1p 10.5n 0 $&step
  else
    alter vctl dc = $&vctrl_150
    alter vbp dc = $&vbp_150
    tran 1p 12n 0 $&step
  end
  let ending = time[length(time) - 1]

  * delay from stage 2 to stage 16
  foreach name rise2 rise16 fall2 fall16
    let $name = vector(2)
  end
  meas tran rise2  when v(p2)=v(n2) rise=3
  meas tran rise16 when v(p16)=v(n16) rise=3
  meas tran fall2  when v(p2)=v(n2) fall=3
  meas tran fall16 when v(p16)=v(n16) fall=3
  let late = 0
  foreach name rise2 rise16 fall2 fall16
    if length($name) > 1
      let late = late + 1
    end
  end
  if late = 0
    let delay = ((rise16 - rise2) + (fall16 - fall2)) / 28 * 1e12
  end

  * swing of both outputs of every stage
  let lost = 0
  let levels = vector(32)
  let slot = 0
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    let onset = vector(2)
    meas tran onset when v(p$k)=v(n$k) rise=3
    if length(onset) > 1
      let lost = lost + 1
    else
      let until = onset + 2.5n
      if until > ending + 1f
        let lost = lost + 1
      end
    end
    foreach side p n
      let high = vector(2)
      let low = vector(2)
      if lost = 0
        meas tran high max v($side$k) from=$&onset to=$&until
        meas tran low  min v($side$k) from=$&onset to=$&until
      end
      if length(high) + length(low) > 2
        let lost = lost + 1
      else
        let levels[slot] = high - low
      end
      let slot = slot + 1
    end
  end
  if lost = 0
    let lowest = vecmin(levels) * 1e3
    let highest = vecmax(levels) * 1e3
  end

  if late = 0
    echo "delay_{$point}_ps = $&delay"
  end
  if lost = 0
    echo "swing_{$point}_mv = $&lowest"
    echo "swing_max_{$point}_mv = $&highest"
  end
  destroy all
end
.endc

.end

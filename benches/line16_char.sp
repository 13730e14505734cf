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
  meas tran rise2  when v(p2)=v(n2) rise=3
  meas tran rise16 when v(p16)=v(n16) rise=3
  meas tran fall2  when v(p2)=v(n2) fall=3
  meas tran fall16 when v(p16)=v(n16) fall=3
  let delay = ((rise16 - rise2) + (fall16 - fall2)) / 28 * 1e12
  let lowest = 1
  let highest = 0
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    meas tran onset when v(p$k)=v(n$k) rise=3
    let until = onset + 2.5n
    foreach side p n
      meas tran high max v($side$k) from=$&onset to=$&until
      meas tran low  min v($side$k) from=$&onset to=$&until
      let level = high - low
      if level < lowest
        let lowest = level
      end
      if level > highest
        let highest = level
      end
    end
  end
  let lowest = lowest * 1e3
  let highest = highest * 1e3
  echo "delay_{$point}_ps = $&delay"
  echo "swing_{$point}_mv = $&lowest"
  echo "swing_max_{$point}_mv = $&highest"
  destroy all
end
.endc

.end

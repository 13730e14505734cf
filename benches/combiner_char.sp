dt_taps_7 tap weights, signs and steering into 100 ohm
* ============================================================================
* combiner_char.sp    dt_taps_7 driven by ideal gate pulses
* ============================================================================

* ----------------------------------------------------------------------------
* Tap inputs
* ----------------------------------------------------------------------------

* itap_max (I_TAP_MAX of the dubtile sizing report, section 8.1) and the
* g(n) of both settings, written by make from sizing/budget/tap_max.tsv and
* sizing/taps/weights.tsv
.include $ROOT/benches/combiner_taps.inc
.param gauss5 = 0

* ----------------------------------------------------------------------------
* Gate pulses
* ----------------------------------------------------------------------------

* Steepest slopes of the extracted dt_edge and dt_edge_bar at tt, in V/ns,
* and the delays from each gate input to the middle of its output's swing.
* make ramps writes them from a run of the edge bench at tt, and make test
* holds them within 5 % of the edge figures of its sign-off run.
* Each edge is a linear ramp at its slope between the combiner's tt gate
* levels, centred one delay after its input edge.  T(n-1) and its
* complement switch at t0 + n tau and T(n) one tau later, so C rises before
* CB falls and CB rises before C falls, as the extracted gates do.
.include $ROOT/benches/combiner_ramps.inc

.param tau = 200p    t0 = 0.5n    lo = 0.45    swing = {vdd - lo}
.param c_rise  = {swing / c_rise_rate * 1n}    c_fall  = {swing / c_fall_rate * 1n}
.param cb_fall = {swing / cb_fall_rate * 1n}   cb_rise = {swing / cb_rise_rate * 1n}
.func  launch(n) {t0 + n * tau}

* ----------------------------------------------------------------------------
* Bench constants for the control block
* ----------------------------------------------------------------------------

.param   rload = 100    cm_drop = 0.508
.csparam itap  = {itap_max}
.csparam rdiff = {rload}
.csparam start = {t0}
.csparam high  = {vdd}
.csparam low   = {lo}

* ----------------------------------------------------------------------------
* Supplies and tap inputs
* ----------------------------------------------------------------------------

VDD vdd 0 {vdd}
VSS vss 0 0

I1 vdd i1 dc {itap_max * (gauss5 ? gauss5_g1 : mono_g1)}
I2 vdd i2 dc {itap_max * (gauss5 ? gauss5_g2 : mono_g2)}
I3 vdd i3 dc {itap_max * (gauss5 ? gauss5_g3 : mono_g3)}
I4 vdd i4 dc {itap_max * (gauss5 ? gauss5_g4 : mono_g4)}
I5 vdd i5 dc {itap_max * (gauss5 ? gauss5_g5 : mono_g5)}
I6 vdd i6 dc {itap_max * (gauss5 ? gauss5_g6 : mono_g6)}
I7 vdd i7 dc {itap_max * (gauss5 ? gauss5_g7 : mono_g7)}

* ----------------------------------------------------------------------------
* Gates, one pulse each, C low and CB at VDD at rest
* ----------------------------------------------------------------------------

VC1  c1  0 pulse({lo}  {vdd} {launch(1)+c_rise_delay-c_rise/2}  {c_rise}  {c_fall}  {tau+c_fall_delay-c_rise_delay-(c_rise+c_fall)/2}  1)
VC2  c2  0 pulse({lo}  {vdd} {launch(2)+c_rise_delay-c_rise/2}  {c_rise}  {c_fall}  {tau+c_fall_delay-c_rise_delay-(c_rise+c_fall)/2}  1)
VC3  c3  0 pulse({lo}  {vdd} {launch(3)+c_rise_delay-c_rise/2}  {c_rise}  {c_fall}  {tau+c_fall_delay-c_rise_delay-(c_rise+c_fall)/2}  1)
VC4  c4  0 pulse({lo}  {vdd} {launch(4)+c_rise_delay-c_rise/2}  {c_rise}  {c_fall}  {tau+c_fall_delay-c_rise_delay-(c_rise+c_fall)/2}  1)
VC5  c5  0 pulse({lo}  {vdd} {launch(5)+c_rise_delay-c_rise/2}  {c_rise}  {c_fall}  {tau+c_fall_delay-c_rise_delay-(c_rise+c_fall)/2}  1)
VC6  c6  0 pulse({lo}  {vdd} {launch(6)+c_rise_delay-c_rise/2}  {c_rise}  {c_fall}  {tau+c_fall_delay-c_rise_delay-(c_rise+c_fall)/2}  1)
VC7  c7  0 pulse({lo}  {vdd} {launch(7)+c_rise_delay-c_rise/2}  {c_rise}  {c_fall}  {tau+c_fall_delay-c_rise_delay-(c_rise+c_fall)/2}  1)

VCB1 cb1 0 pulse({vdd} {lo}  {launch(1)+cb_fall_delay-cb_fall/2} {cb_fall} {cb_rise} {tau+cb_rise_delay-cb_fall_delay-(cb_fall+cb_rise)/2} 1)
VCB2 cb2 0 pulse({vdd} {lo}  {launch(2)+cb_fall_delay-cb_fall/2} {cb_fall} {cb_rise} {tau+cb_rise_delay-cb_fall_delay-(cb_fall+cb_rise)/2} 1)
VCB3 cb3 0 pulse({vdd} {lo}  {launch(3)+cb_fall_delay-cb_fall/2} {cb_fall} {cb_rise} {tau+cb_rise_delay-cb_fall_delay-(cb_fall+cb_rise)/2} 1)
VCB4 cb4 0 pulse({vdd} {lo}  {launch(4)+cb_fall_delay-cb_fall/2} {cb_fall} {cb_rise} {tau+cb_rise_delay-cb_fall_delay-(cb_fall+cb_rise)/2} 1)
VCB5 cb5 0 pulse({vdd} {lo}  {launch(5)+cb_fall_delay-cb_fall/2} {cb_fall} {cb_rise} {tau+cb_rise_delay-cb_fall_delay-(cb_fall+cb_rise)/2} 1)
VCB6 cb6 0 pulse({vdd} {lo}  {launch(6)+cb_fall_delay-cb_fall/2} {cb_fall} {cb_rise} {tau+cb_rise_delay-cb_fall_delay-(cb_fall+cb_rise)/2} 1)
VCB7 cb7 0 pulse({vdd} {lo}  {launch(7)+cb_fall_delay-cb_fall/2} {cb_fall} {cb_rise} {tau+cb_rise_delay-cb_fall_delay-(cb_fall+cb_rise)/2} 1)

* ----------------------------------------------------------------------------
* Taps and loads
* ----------------------------------------------------------------------------

XT outp outn c1 c2 c3 c4 c5 c6 c7 cb1 cb2 cb3 cb4 cb5 cb6 cb7 i1 i2 i3 i4 i5 i6 i7 vss dt_taps_7

RL outp outn {rload}

* The bench load holds the output common mode at VDD - 0.508 V, the
* reference of the combiner sizing. It injects the same current into both
* outputs, so the differential load is RL alone.
VREF vdd ref {cm_drop}
ECM  cm  0 value = {(v(outp) + v(outn)) / 2}
GP   vdd outp ref cm 1
GN   vdd outn ref cm 1

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* Steering of pair 4 alone, from rest to fully steered.  A failed op
* keeps the last plot's vectors, so each result starts two long and is
* printed only once an op has replaced it.  An op that ngspice finds only
* by its transient fallback holds the pulse sources at their time-zero
* levels, so the steered op must also show C4 and CB4 at their altered
* levels.
alter i1 dc = 0
alter i2 dc = 0
alter i3 dc = 0
alter i4 dc = $&itap
alter i5 dc = 0
alter i6 dc = 0
alter i7 dc = 0
let rest = vector(2)
op
let rest = v(outp) - v(outn)
if length(rest) = 1
  set rest = "$&rest"
  alter vc4 dc = $&high
  alter vcb4 dc = $&low
  destroy all
  let steer_eta = vector(2)
  op
  let steer_eta = (v(outp) - v(outn) - $rest) / (16 * itap * rdiff)
  let gates = abs(v(c4) - high) + abs(v(cb4) - low)
  if length(steer_eta) = 1 & gates < 1e-6
    echo "steer_eta = $&steer_eta"
  end
end

* One train from rest for each setting and width. The reset brings back the
* netlist's tap currents and gate levels.
foreach width 200 300
  foreach shape 0 1
    if $shape = 1
      set setting = gauss5
    else
      set setting = monocycle
    end
    alterparam tau = {$width}p
    alterparam gauss5 = $shape
    reset
    let stop = start + 11 * $width * 1e-12
    tran 1p $&stop 0 5p
    wrdata combiner_{$setting}_{$width}.txt v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(cb1) v(cb2) v(cb3) v(cb4) v(cb5) v(cb6) v(cb7) v(outp) v(outn)
    destroy all
  end
end
.endc

.end

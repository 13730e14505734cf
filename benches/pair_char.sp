dt_pair input offset under mismatch
* ============================================================================
* pair_char.sp    dt_pair offset at the 0.8 mA design tail
* ============================================================================

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------

.param tail = 0.8m    load = 500    vcm = 0.9

* ----------------------------------------------------------------------------
* Supply, tail, loads and inputs
* ----------------------------------------------------------------------------

VDD  vdd  0 {vdd}
VSS  vss  0 0
ITL  tail vss {tail}
RLP  vdd  dc  {load}
RLN  vdd  dcb {load}

VCM  cm   0 {vcm}
VID  id   0 0
EP   c    cm id 0 0.5
EN   cb   cm id 0 -0.5

* ----------------------------------------------------------------------------
* Pair
* ----------------------------------------------------------------------------

X1 dc dcb c cb tail vss dt_pair

.control
set noaskquit

* input offset: the gate difference C - CB at which the drain currents balance
* An offset outside the sweep is not found and prints no figure
dc vid -0.05 0.05 0.1m
let out = v(dc) - v(dcb)
let vos = vector(2)
meas dc vos when out=0
if length(vos) = 1
  let offset = vos * 1e3
  echo "vos_mv = $&offset"
end
.endc

.end

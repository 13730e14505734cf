dt_mirror_16 copy accuracy and output headroom
* ============================================================================
* mirror16_char.sp    dt_mirror_16 copy error and lowest output voltage
* ============================================================================

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------

* One tail at its design current: 50 uA into IN gives 0.8 mA at OUT, with
* OUT at the combiner pair's common source (vs_sim_v = 0.6062 V at tt in
* sizing/combiner/report.tsv).
.param iunit = 50u
.param ratio = 16
.param vtail = 0.6062

* ----------------------------------------------------------------------------
* Supply, reference and output
* ----------------------------------------------------------------------------

VDD  vdd 0 {vdd}
VSS  vss 0 0
IREF vdd in {iunit}
VOUT out 0 {vtail}

X1 out in vss dt_mirror_16

.control
set noaskquit

* Each result is first set to a two-element vector, which a failed
* analysis leaves in place.  No figure is printed that rests on a result
* still that long.

* Copy error at the tail drain voltage
op
let iout = vector(2)
let vin = vector(2)
let iout = -i(vout)
let vin = v(in)
if length(iout) + length(vin) = 2
  let copy = (iout / (16 * 50e-6) - 1) * 100
  echo "copy_error_pct = $&copy"
  echo "vin_v = $&vin"
end

* Lowest OUT voltage at which the output stays within 2 % of its current
* at the tail drain voltage, sweeping down from there.  The departure must
* be found inside the sweep, so a copy that holds down to 0 V, or one
* already off at the first point, prints no figure.
if length(iout) = 1
  set iop = "$&iout"
  dc vout 0.606 0 -0.002
  let iswept = -i(vout)
  let vswept = v(out)
  let vmin = vector(2)
  let held = 1
  let k = 0
  while k < length(vswept)
    if held > 0
      if abs(iswept[k] / $iop - 1) > 0.02
        let held = 0
      else
        let vmin = vswept[k]
      end
    end
    let k = k + 1
  end
  if held = 0
    if length(vmin) = 1
      echo "vout_min_v = $&vmin"
    end
  end
end
.endc

.end

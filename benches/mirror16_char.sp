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

* Copy error at the tail drain voltage
op
let iout = -i(vout)
let copy = (iout / (16 * 50e-6) - 1) * 100
let vin = v(in)
echo "copy_error_pct = $&copy"
echo "vin_v = $&vin"

* Lowest OUT voltage at which the output stays within 2 % of its current
* at the tail drain voltage, sweeping down from there
set iop = "$&iout"
dc vout 0.606 0 -0.002
let iswept = -i(vout)
let vswept = v(out)
let vmin = vswept[0]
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
echo "vout_min_v = $&vmin"
.endc

.end

dt_mirror_unit copy accuracy
* ============================================================================
* mirror_char.sp    dt_mirror_unit copy error at the tail drain voltage
* ============================================================================

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------

* The output drain sits at the combiner pair's common source, which
* sizing/combiner/report.tsv gives as vs_sim_v = 0.6062 V at tt.
.param iunit = 50u
.param vtail = 0.6062

* ----------------------------------------------------------------------------
* Supply, reference and output
* ----------------------------------------------------------------------------

VDD  vdd 0 {vdd}
VSS  vss 0 0
IREF vdd g {iunit}
VD   d   0 {vtail}

XR g g vss dt_mirror_unit
XO d g vss dt_mirror_unit

.control
set noaskquit

* A failed operating point leaves both results as two-element vectors
op
let iout = vector(2)
let vref = vector(2)
let iout = -i(vd)
let vref = v(g)
if length(iout) + length(vref) = 2
  let copy = (iout / 50e-6 - 1) * 100
  echo "copy_error_pct = $&copy"
  echo "vgs_ref_v = $&vref"
end
.endc

.end

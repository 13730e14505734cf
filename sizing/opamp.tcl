# ============================================================================
# opamp.tcl    replica-bias op-amp sizing and loop-gain runs
# ============================================================================

source [file join [file dirname [file normalize [info script]]] gmid.tcl]

namespace eval opamp {
    namespace import ::kit::number ::kit::read_file ::kit::read_table ::kit::write_table ::kit::commit
    variable script [file normalize [info script]]
    variable root   [file dirname [file dirname $script]]

    # Loop and line
    variable taus       {200 300}
    variable swing      0.3
    variable stages     16
    variable bias       5e-6
    variable supply     1.5
    variable variants   {miller fc}

    # Limits
    variable gain_floor     50
    variable margin_floor   55
    variable shift_floor    0.45
    variable headroom_floor 0.0

    # Estimate against probe: crossover within a factor of 1.5, margin
    # within 12 degrees
    variable ugf_ratio      1.5
    variable margin_spread  12

    # AC sweep
    variable sweep_from  1
    variable sweep_to    10e9
    variable sweep_steps 20
    variable gain_at     1

    variable jobs_limit 3
}

# ----------------------------------------------------------------------------
# Size table
# ----------------------------------------------------------------------------

namespace eval opamp {
    # cell          instance  device          w     l     fingers
    variable sizes {
        dt_opamp     XFOLP     nfet_03v3_nvt   0.42  0.9   1
        dt_opamp     XFOLN     nfet_03v3_nvt   0.42  0.9   1
        dt_opamp     XSINKP    nfet_01v8_lvt   2     1     2
        dt_opamp     XSINKN    nfet_01v8_lvt   2     1     2
        dt_opamp     XBIAS     nfet_01v8_lvt   2     1     1
        dt_opamp     XBN       nfet_01v8_lvt   2     1     1
        dt_opamp     XBP       pfet_01v8_lvt   5     1     4
        dt_opamp     XTAIL     pfet_01v8_lvt   5     1     4
        dt_opamp     XPAIRP    pfet_01v8_lvt   5     1     4
        dt_opamp     XPAIRN    pfet_01v8_lvt   5     1     4
        dt_opamp     XMIRA     nfet_01v8_lvt   5     1.2   2
        dt_opamp     XMIRB     nfet_01v8_lvt   5     1.2   2
        dt_opamp     XDRIVE    nfet_01v8_lvt   5     1.2   8
        dt_opamp     XLOAD     pfet_01v8_lvt   5     1     8
        dt_opamp     XNULL     nfet_01v8_lvt   1.5   1     1
        dt_opamp     XCC       cap_mim_m3_1    10    10    6
        dt_opamp_fc  XFOLP     nfet_03v3_nvt   0.42  0.9   1
        dt_opamp_fc  XFOLN     nfet_03v3_nvt   0.42  0.9   1
        dt_opamp_fc  XSINKP    nfet_01v8_lvt   2     1     2
        dt_opamp_fc  XSINKN    nfet_01v8_lvt   2     1     2
        dt_opamp_fc  XBIAS     nfet_01v8_lvt   2     1     1
        dt_opamp_fc  XBN       nfet_01v8_lvt   2     1     1
        dt_opamp_fc  XBP       pfet_01v8_lvt   5     1     4
        dt_opamp_fc  XTAIL     pfet_01v8_lvt   5     1     8
        dt_opamp_fc  XPAIRP    pfet_01v8_lvt   5     1     4
        dt_opamp_fc  XPAIRN    pfet_01v8_lvt   5     1     4
        dt_opamp_fc  XFOLDA    nfet_01v8_lvt   2     1     2
        dt_opamp_fc  XFOLDB    nfet_01v8_lvt   2     1     2
        dt_opamp_fc  XCASNA    nfet_01v8_lvt   2     0.5   1
        dt_opamp_fc  XCASNB    nfet_01v8_lvt   2     0.5   1
        dt_opamp_fc  XTOPA     pfet_01v8_lvt   5     1     4
        dt_opamp_fc  XTOPB     pfet_01v8_lvt   5     1     4
        dt_opamp_fc  XCASPA    pfet_01v8_lvt   2     0.5   1
        dt_opamp_fc  XCASPB    pfet_01v8_lvt   2     0.5   1
        dt_opamp_fc  XVCNP     pfet_01v8_lvt   5     1     4
        dt_opamp_fc  XVCN      nfet_01v8_lvt   0.42  2     1
        dt_opamp_fc  XVCPN     nfet_01v8_lvt   2     1     1
        dt_opamp_fc  XVCP      pfet_01v8_lvt   0.5   1     1
    }

    # Pins of each instance: drain, gate, source, body (MIM: top, bottom).
    # The INP follower feeds the pair device whose drain is the first-stage
    # output, so INP is the non-inverting input and VR goes to it. The pair
    # body is on VDD, because its body effect lifts the common source where
    # the follower shift is largest (fs_low_hot) and the pair would
    # otherwise leave saturation.
    variable cells {
        dt_opamp {
            ports  {INP INN OUT IB VDD VSS}
            XFOLP  {VDD INP FP VSS}
            XFOLN  {VDD INN FN VSS}
            XSINKP {FP IB VSS VSS}
            XSINKN {FN IB VSS VSS}
            XBIAS  {IB IB VSS VSS}
            XBN    {PB IB VSS VSS}
            XBP    {PB PB VDD VDD}
            XTAIL  {TS PB VDD VDD}
            XPAIRP {O1 FP TS VDD}
            XPAIRN {D1 FN TS VDD}
            XMIRA  {D1 D1 VSS VSS}
            XMIRB  {O1 D1 VSS VSS}
            XDRIVE {OUT O1 VSS VSS}
            XLOAD  {OUT PB VDD VDD}
            XNULL  {O1 VDD CZ VSS}
            XCC    {OUT CZ}
        }
        dt_opamp_fc {
            ports  {INP INN OUT IB VDD VSS}
            XFOLP  {VDD INP FP VSS}
            XFOLN  {VDD INN FN VSS}
            XSINKP {FP IB VSS VSS}
            XSINKN {FN IB VSS VSS}
            XBIAS  {IB IB VSS VSS}
            XBN    {PB IB VSS VSS}
            XBP    {PB PB VDD VDD}
            XTAIL  {TS PB VDD VDD}
            XPAIRP {FA FP TS VDD}
            XPAIRN {FB FN TS VDD}
            XFOLDA {FA IB VSS VSS}
            XFOLDB {FB IB VSS VSS}
            XCASNA {CA VCN FA VSS}
            XCASNB {OUT VCN FB VSS}
            XTOPA  {PA CA VDD VDD}
            XTOPB  {PC CA VDD VDD}
            XCASPA {CA VCP PA VDD}
            XCASPB {OUT VCP PC VDD}
            XVCNP  {VCN PB VDD VDD}
            XVCN   {VCN VCN VSS VSS}
            XVCPN  {VCP IB VSS VSS}
            XVCP   {VCP VCP VDD VDD}
        }
    }

    variable comments {
        XFOLP "input followers" XSINKP "follower sinks" XBIAS "bias mirror" XTAIL "tail"
        XPAIRP "input pair" XMIRA "mirror load" XDRIVE "second stage" XNULL "nulling resistor"
        XCC "Miller capacitor" XFOLDA "folding sinks" XCASNA "NMOS cascodes" XTOPA "PMOS mirror"
        XCASPA "PMOS cascodes" XVCNP "cascode bias"
    }

    # Devices of each cell that run in triode by design
    variable triode {XNULL}
}

# ----------------------------------------------------------------------------
# Files and tables
# ----------------------------------------------------------------------------

proc opamp::header {title} {
    variable script
    return [kit::heading $title $script]
}

proc opamp::banner {name text} {
    variable script
    return [list "* [string repeat = 76]" "* $name    $text" "* [string repeat = 76]" \
        "* generator  sizing/[file tail $script]" ""]
}

# ----------------------------------------------------------------------------
# Sizes and cells
# ----------------------------------------------------------------------------

proc opamp::size_rows {{table {}}} {
    variable sizes
    if {$table eq ""} {
        set table $sizes
    }
    return [kit::size_rows $table {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt cap_mim_m3_1}]
}

proc opamp::size {cell instance {table {}}} {
    return [kit::size_of [size_rows $table] $cell $instance]
}

proc opamp::fingers {cell instance {table {}}} {
    return [dict get [size $cell $instance $table] fingers]
}

# Drain and source areas as the gm/ID sweep drew them
proc opamp::geometry {w} {
    set area [format %.4g [expr {0.29 * $w}]]
    set perimeter [format %.4g [expr {2 * ($w + 0.29)}]]
    return "ad=$area as=$area pd=$perimeter ps=$perimeter"
}

proc opamp::device_line {name pins device w l} {
    if {$device eq "cap_mim_m3_1"} {
        return "$name [join $pins] sky130_fd_pr__$device w=$w l=$l"
    }
    return "$name [join $pins] sky130_fd_pr__$device w=$w l=$l [geometry $w]"
}

# The replica is the OUTP half of dt_mcml: every device on OUTP or on the
# tail's common source, with the INN gate tied to VDD and OUTP named VR.
proc opamp::replica_lines {path} {
    set text [read_file $path]
    if {![regexp {(?s)\.subckt\s+dt_mcml\s+([^\n]*)\n(.*?)\.ends} $text -> ports body]} {
        error "no dt_mcml subcircuit in $path"
    }
    if {[lsort $ports] ne [lsort {INP INN OUTP OUTN VBP VCTRL VDD VSS}]} {
        error "dt_mcml ports are '$ports', expected INP INN OUTP OUTN VBP VCTRL VDD VSS"
    }
    set lines {}
    set kinds {}
    foreach line [split $body \n] {
        if {![regexp {^X(\S+)\s+(.*?)\s+(sky130_fd_pr__\S+)\s+(.*)$} $line -> name pins model rest]} {
            continue
        }
        if {"OUTN" in $pins || "INP" in $pins} {
            continue
        }
        if {"OUTP" ni $pins && "CS" ni $pins} {
            continue
        }
        set pins [lmap pin $pins {string map {OUTP VR INN VDD} $pin}]
        lappend lines "X$name [join $pins] $model $rest"
        dict incr kinds $model
    }
    foreach model {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__res_high_po_0p69} {
        if {![dict exists $kinds $model]} {
            error "dt_mcml half in $path has no $model"
        }
    }
    return $lines
}

proc opamp::replica_loads {path} {
    set count 0
    foreach line [replica_lines $path] {
        if {[string match *VBP*pfet_01v8_lvt* $line]} {
            incr count
        }
    }
    return $count
}

proc opamp::mcml_path {} {
    variable root
    return [file join $root netlist dt_mcml.spice]
}

# Cells netlist; half takes half of the Miller cap units, for the
# halved-cap run only.
proc opamp::cells_text {{table {}} {half 0}} {
    variable cells
    variable comments
    set title [expr {$half ? "op-amps with the Miller cap halved, replica half" \
        : "replica-bias op-amps and replica half"}]
    set lines [banner cells.spice $title]
    dict for {cell pins} $cells {
        lappend lines ".subckt $cell [dict get $pins ports]"
        dict for {instance nodes} $pins {
            if {$instance eq "ports"} {
                continue
            }
            if {[dict exists $comments $instance]} {
                lappend lines "" "* [dict get $comments $instance]"
            }
            set row [size $cell $instance $table]
            set count [dict get $row fingers]
            if {$half && $cell eq "dt_opamp" && $instance eq "XCC"} {
                if {$count % 2} {
                    error "Miller cap of $count units cannot be halved"
                }
                set count [expr {$count / 2}]
            }
            for {set finger 1} {$finger <= $count} {incr finger} {
                lappend lines [device_line $instance$finger $nodes [dict get $row device] \
                    [dict get $row w] [dict get $row l]]
            }
        }
        lappend lines "" ".ends $cell" ""
    }
    lappend lines ".subckt dt_replica VR VBP VCTRL VDD VSS" "" "* half of dt_mcml"
    lappend lines {*}[replica_lines [mcml_path]] "" ".ends dt_replica" ""
    return [join $lines \n]
}

# Design currents from the bias by width ratio
proc opamp::ratio {cell top bottom {table {}}} {
    set a [size $cell $top $table]
    set b [size $cell $bottom $table]
    return [expr {double([dict get $a w] * [dict get $a fingers]) / ([dict get $b w] * [dict get $b fingers])}]
}

proc opamp::currents {cell {table {}}} {
    variable bias
    set follower [expr {$bias * [ratio $cell XSINKP XBIAS $table]}]
    set pmos [expr {$bias * [ratio $cell XBN XBIAS $table]}]
    set tail [expr {$pmos * [ratio $cell XTAIL XBP $table]}]
    set result [dict create follower $follower pmos $pmos tail $tail]
    if {$cell eq "dt_opamp"} {
        dict set result stage [expr {$pmos * [ratio $cell XLOAD XBP $table]}]
    } else {
        set fold [expr {$bias * [ratio $cell XFOLDA XBIAS $table]}]
        dict set result fold $fold
        dict set result branch [expr {$fold - $tail / 2}]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Seeds and replica gain
# ----------------------------------------------------------------------------

proc opamp::seeds {{path {}}} {
    variable root
    if {$path eq ""} {
        set path [file join $root sizing mcml seeds.tsv]
    }
    set seeds {}
    foreach row [read_table [read_file $path] {corner tau_ps vctrl vbp}] {
        foreach key {vctrl vbp} {
            if {![number [dict get $row $key]]} {
                error "$path: $key of [dict get $row corner] is not a number: '[dict get $row $key]'"
            }
        }
        dict set seeds [dict get $row corner] [dict get $row tau_ps] $row
    }
    return $seeds
}

proc opamp::replica_gains {{path {}}} {
    variable root
    if {$path eq ""} {
        set path [file join $root sizing mcml report.tsv]
    }
    set gains {}
    foreach row [read_table [read_file $path] {corner tau_ps gain}] {
        if {![number [dict get $row gain]] || [dict get $row gain] <= 0} {
            error "$path: gain of [dict get $row corner] is not a positive number"
        }
        dict set gains [dict get $row corner] [dict get $row tau_ps] [dict get $row gain]
    }
    return $gains
}

proc opamp::seed {seeds corner tau key} {
    if {![dict exists $seeds $corner $tau]} {
        error "no seed for $corner, $tau ps"
    }
    return [dict get $seeds $corner $tau $key]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Kinds of run at each corner: the follower and MIM unit run, the supply
# run at 1.5 V, and the loop runs of each variant and width.
proc opamp::run_kinds {variant} {
    variable taus
    set kinds {follower supply}
    foreach tau $taus {
        if {$variant in {miller both}} {
            lappend kinds miller_$tau half_$tau
        }
        if {$variant in {fc both}} {
            lappend kinds fc_$tau
        }
    }
    return $kinds
}

proc opamp::kind_parts {kind} {
    if {![regexp {^(miller|half|fc)_([0-9]+)$} $kind -> variant tau]} {
        error "unknown run kind '$kind'"
    }
    return [list $variant $tau]
}

proc opamp::echo {names} {
    return [lmap name $names {format {echo "value %s = $&%s"} $name $name}]
}

# Lone follower at the design current, gate at VDD - V_SW, and one MIM unit
proc opamp::follower_deck {corner {table {}}} {
    variable swing
    set row [size dt_opamp XFOLP $table]
    set unit [size dt_opamp XCC $table]
    set current [dict get [currents dt_opamp $table] follower]
    set path @m.xf.msky130_fd_pr__nfet_03v3_nvt
    set lines [list "* Follower and MIM unit, $corner" [kit::header $corner] "" \
        "vd d 0 {vdd}" "vg g 0 {vdd - $swing}" \
        [device_line xf {d g s 0} nfet_03v3_nvt [dict get $row w] [dict get $row l]] \
        "isink s 0 [format %g $current]" \
        "vc c 0 dc 0 ac 1" [device_line xc {c 0} cap_mim_m3_1 [dict get $unit w] [dict get $unit l]] \
        "" .control op "let vgs = v(g) - v(s)" "let gm = $path\[gm\]" "let gmb = $path\[gmbs\]" \
        "let gds = $path\[gds\]" {*}[echo {vgs gm gmb gds}] "ac lin 1 1e6 1e6" \
        "let cunit = mag(vc#branch) / (2 * pi * 1e6)" {*}[echo cunit] .endc .end]
    return [join $lines \n]
}

proc opamp::follower_names {} {
    return {vgs gm gmb gds cunit}
}

# Headroom paths: finger 1 of every saturated device of a cell
proc opamp::headroom_devices {cell} {
    variable cells
    variable triode
    set devices {}
    dict for {instance pins} [dict get $cells $cell] {
        if {$instance eq "ports" || $instance in $triode || [llength $pins] != 4} {
            continue
        }
        lappend devices $instance
    }
    return $devices
}

proc opamp::operating_names {cell} {
    set names {vr vbp vfp vfn iamp}
    foreach instance [headroom_devices $cell] {
        lappend names [string tolower $instance]_vds [string tolower $instance]_vdsat
    }
    return $names
}

proc opamp::loop_names {} {
    return {loop_gain_db ugf pm found}
}

proc opamp::cell_of {variant} {
    return [expr {$variant eq "fc" ? "dt_opamp_fc" : "dt_opamp"}]
}

# Bench: the op-amp closes VBP through a Tian probe between VBP_OUT and VBP,
# with the replica and 16 line stages on VBP. Each stage has INP at VDD and
# INN at VDD - V_SW, so one side of every pair is on.
proc opamp::bench {point vctrl variant cells {title {}}} {
    variable swing
    variable stages
    variable bias
    set cell [cell_of $variant]
    set lines [list "* Replica-bias loop, $variant, $title" [kit::header_for $point] \
        ".include [mcml_path]" ".include $cells" "" \
        "vdd vdd 0 {vdd}" "vamp vdda 0 {vdd}" "vref vref 0 {vdd - $swing}" \
        "vlow vlow 0 {vdd - $swing}" "vctrl vctrl 0 [format %.4f $vctrl]" \
        "ibias vdda ib [format %g $bias]" "" \
        "xamp vr vref vbp_out ib vdda 0 $cell" \
        "vprobe vbp vbp_out dc 0 ac 0" "iprobe 0 vbp dc 0 ac 0" \
        "xrep vr vbp vctrl vdd 0 dt_replica"]
    for {set stage 1} {$stage <= $stages} {incr stage} {
        lappend lines "xl$stage vdd vlow outp$stage outn$stage vbp vctrl vdd 0 dt_mcml"
    }
    lappend lines "" .control op "let vr = v(vr)" "let vbp = v(vbp)" "let vfp = v(xamp.fp)" \
        "let vfn = v(xamp.fn)" "let iamp = -vamp#branch"
    foreach instance [headroom_devices $cell] {
        set device [dict get [size $cell $instance] device]
        set path "@m.xamp.[string tolower $instance]1.msky130_fd_pr__$device"
        set name [string tolower $instance]
        lappend lines "let ${name}_vds = $path\[vds\]" "let ${name}_vdsat = $path\[vdsat\]"
    }
    lappend lines {*}[echo [operating_names $cell]]
    return $lines
}

# Tian's method: Tv from the voltage run, Ti from the current run, and
# T = (Tv Ti - 1) / (Tv + Ti + 2), so that negative feedback reads as a
# positive real T at low frequency.
proc opamp::probe_lines {} {
    variable sweep_from
    variable sweep_to
    variable sweep_steps
    variable gain_at
    set sweep "ac dec $sweep_steps [format %g $sweep_from] [format %g $sweep_to]"
    return [list "alter @vprobe\[acmag\] = 1" $sweep "alter @vprobe\[acmag\] = 0" \
        "alter @iprobe\[acmag\] = 1" $sweep \
        "let tv = -ac1.v(vbp_out) / ac1.v(vbp)" "let ib = -vprobe#branch" "let ti = -ib / (ib + 1)" \
        "let loop = (tv * ti - 1) / (tv + ti + 2)" "let loop_mag = mag(loop)" \
        "let loop_db = db(loop)" "let loop_phase = 180 / pi * cph(loop)" \
        "meas ac loop_gain_db find loop_db at=[format %g $gain_at]" \
        "if loop_mag\[0\] > 1 & vecmin(loop_mag) < 1" \
        "meas ac ugf when loop_mag=1 fall=1" "meas ac crossing_phase find loop_phase when loop_mag=1 fall=1" \
        "let pm = 180 + crossing_phase" "let found = 1" "else" "let ugf = 0" "let pm = 0" \
        "let found = 0" "end" {*}[echo [loop_names]]]
}

proc opamp::loop_deck {corner tau variant cells} {
    set seeds [seeds]
    set lines [bench [kit::corner $corner] [seed $seeds $corner $tau vctrl] $variant $cells \
        "$corner, tau $tau ps"]
    lappend lines {*}[probe_lines] .endc .end
    return [join $lines \n]
}

# Op-amp current at 1.5 V at the corner's process and temperature, with
# VCTRL at its 200 ps seed
proc opamp::supply_deck {corner cells} {
    variable supply
    set point [dict merge [kit::corner $corner] [dict create vdd $supply]]
    set lines [bench $point [seed [seeds] $corner 200 vctrl] miller $cells "$corner at $supply V"]
    lappend lines .endc .end
    return [join $lines \n]
}

proc opamp::names_of {kind} {
    if {$kind eq "follower"} {
        return [follower_names]
    }
    if {$kind eq "supply"} {
        return [operating_names dt_opamp]
    }
    lassign [kind_parts $kind] variant
    return [concat [operating_names [cell_of $variant]] [loop_names]]
}

proc opamp::parse {text kind} {
    set values [kit::values $text [names_of $kind] {value\s+}]
    if {[dict exists $values found] && [dict get $values found] ni {0 1 0.0 1.0}} {
        error "flag found is neither 0 nor 1: [dict get $values found]"
    }
    return $values
}

proc opamp::deck_of {corner kind scratch} {
    set cells [file join $scratch cells.spice]
    if {$kind eq "follower"} {
        return [follower_deck $corner]
    }
    if {$kind eq "supply"} {
        return [supply_deck $corner $cells]
    }
    lassign [kind_parts $kind] variant tau
    if {$variant eq "half"} {
        set cells [file join $scratch cells_half.spice]
    }
    return [loop_deck $corner $tau $variant $cells]
}

# One run, in the job's own folder; its log is read back by the parent
proc opamp::run_job {job scratch} {
    lassign [split $job /] corner kind
    set folder [file join $scratch $corner $kind]
    file delete -force $folder
    set text [kit::ngspice $folder [deck_of $corner $kind $scratch]]
    if {[catch {parse $text $kind} message]} {
        error "$corner $kind: $message"
    }
    return $folder
}

proc opamp::read_run {scratch corner kind} {
    set path [file join $scratch $corner $kind run.log]
    if {[catch {parse [read_file $path] $kind} values]} {
        error "bad run $path: $values"
    }
    return $values
}

# ----------------------------------------------------------------------------
# Hand figures
# ----------------------------------------------------------------------------

proc opamp::clip {device corner name value} {
    set axis [dict get [gmid::table $device $corner] $name]
    return [expr {min([lindex $axis end], max([lindex $axis 0], $value))}]
}

# Table point of one instance carrying a current, scaled to its fingers
proc opamp::carrying {row corner vds current} {
    set device [dict get $row device]
    set fingers [dict get $row fingers]
    set vds [clip $device $corner vds $vds]
    set vgs [gmid::vgs_carrying $device $corner [dict get $row w] [dict get $row l] $vds \
        [expr {$current / $fingers}]]
    set point [gmid::at $device $corner [dict get $row w] [dict get $row l] $vgs $vds]
    foreach figure {id gm gds cgg cgd cdb} {
        dict set point $figure [expr {[dict get $point $figure] * $fingers}]
    }
    dict set point vgs $vgs
    return $point
}

proc opamp::biased {row corner vgs vds} {
    set device [dict get $row device]
    set point [gmid::at $device $corner [dict get $row w] [dict get $row l] \
        [clip $device $corner vgs $vgs] [clip $device $corner vds $vds]]
    foreach figure {id gm gds cgg cgd cdb} {
        dict set point $figure [expr {[dict get $point $figure] * [dict get $row fingers]}]
    }
    return $point
}

# Gate load on VBP: every line and replica load at the seed, the on side
# at V_SW of drop and the off side at the table's least Vds
proc opamp::load_capacitance {corner vbp} {
    variable stages
    variable swing
    set vdd [dict get [kit::corner $corner] vdd]
    set loads [replica_loads [mcml_path]]
    set row [dict create device pfet_01v8_lvt w 2.5 l 0.8 fingers 1]
    set on [dict get [biased $row $corner [expr {$vdd - $vbp}] $swing] cgg]
    set off [dict get [biased $row $corner [expr {$vdd - $vbp}] 0.05] cgg]
    return [expr {($stages + 1) * $loads * $on + $stages * $loads * $off}]
}

# Follower gain from the lone follower run
proc opamp::follower_gain {run} {
    dict with run {}
    return [expr {$gm / ($gm + $gmb + $gds)}]
}

# Two poles, a zero and the DC gain: crossover and margin. The zero is
# given as a time constant, positive for a right-half-plane zero.
proc opamp::two_pole {gain p1 p2 zero} {
    set bottom 1.0
    set top 1e12
    if {$gain <= 1} {
        return [list 0 0]
    }
    for {set step 0} {$step < 80} {incr step} {
        set middle [expr {sqrt($bottom * $top)}]
        set magnitude [expr {$gain * hypot(1, $middle * $zero) \
            / (hypot(1, $middle / $p1) * hypot(1, $middle / $p2))}]
        if {$magnitude > 1} {
            set bottom $middle
        } else {
            set top $middle
        }
    }
    set omega [expr {sqrt($bottom * $top)}]
    set phase [expr {-atan($omega * $zero) - atan($omega / $p1) - atan($omega / $p2)}]
    return [list [expr {$omega / (2 * acos(-1))}] [expr {180 + $phase * 180 / acos(-1)}]]
}

# Hand figures of one variant at a corner and width, from the tables, the
# follower run and the replica gain. Stage bias points come from the
# design currents at the seed's VBP; the first-stage output sits at the
# mirror's Vgs.
proc opamp::estimate {variant corner tau follower replica {table {}} {half 0}} {
    set cell [cell_of $variant]
    set vdd [dict get [kit::corner $corner] vdd]
    set vbp [seed [seeds] $corner $tau vbp]
    set flow [currents $cell $table]
    set tail [dict get $flow tail]
    set follow [follower_gain $follower]
    set load [load_capacitance $corner $vbp]
    set pair [carrying [size $cell XPAIRP $table] $corner 0.4 [expr {$tail / 2}]]
    set gm1 [dict get $pair gm]
    set result [dict create follower_gain $follow replica_gain $replica load_pf \
        [expr {$load * 1e12}] gm1_us [expr {$gm1 * 1e6}]]

    if {$cell eq "dt_opamp"} {
        set stage [dict get $flow stage]
        set mirror [carrying [size $cell XMIRB $table] $corner 0.5 [expr {$tail / 2}]]
        set level [dict get $mirror vgs]
        set drive [carrying [size $cell XDRIVE $table] $corner $vbp $stage]
        set upper [carrying [size $cell XLOAD $table] $corner [expr {$vdd - $vbp}] $stage]
        set null [biased [size $cell XNULL $table] $corner [expr {$vdd - $level}] 0.05]
        set units [fingers $cell XCC $table]
        if {$half} {
            set units [expr {$units / 2}]
        }
        set cc [expr {$units * [dict get $follower cunit]}]
        set gm6 [dict get $drive gm]
        set c1 [expr {[dict get $drive cgg] + [dict get $mirror cdb] + [dict get $pair cdb]}]
        set cl [expr {$load + [dict get $drive cdb] + [dict get $upper cdb] + [dict get $upper cgd]}]
        set first [expr {$gm1 / ([dict get $pair gds] + [dict get $mirror gds])}]
        set second [expr {$gm6 / ([dict get $drive gds] + [dict get $upper gds])}]
        set gain [expr {$replica * $follow * $first * $second}]
        set unity [expr {$replica * $follow * $gm1 / $cc}]
        set p2 [expr {$gm6 * $cc / ($c1 * $cl + $cc * ($c1 + $cl))}]
        set rz [expr {1.0 / [dict get $null gds]}]
        set zero [expr {$cc * (1.0 / $gm6 - $rz)}]
        dict set result cc_pf [expr {$cc * 1e12}]
        dict set result rz_kohm [expr {$rz / 1e3}]
        dict set result gm6_us [expr {$gm6 * 1e6}]
        dict set result p2_mhz [expr {$p2 / 2 / acos(-1) / 1e6}]
    } else {
        set fold [dict get $flow fold]
        set branch [dict get $flow branch]
        set sink [carrying [size $cell XFOLDA $table] $corner 0.25 $fold]
        set cascode [carrying [size $cell XCASNB $table] $corner [expr {max(0.1, $vbp - 0.25)}] $branch]
        set top [carrying [size $cell XTOPB $table] $corner 0.3 $branch]
        set upper [carrying [size $cell XCASPB $table] $corner [expr {max(0.1, $vdd - $vbp - 0.3)}] $branch]
        set down [expr {[dict get $cascode gm] / [dict get $cascode gds] \
            / ([dict get $sink gds] + [dict get $pair gds])}]
        set up [expr {[dict get $upper gm] / [dict get $upper gds] / [dict get $top gds]}]
        set rout [expr {1.0 / (1.0 / $down + 1.0 / $up)}]
        set cl [expr {$load + [dict get $cascode cdb] + [dict get $upper cdb]}]
        set cfold [expr {[dict get $sink cdb] + [dict get $pair cdb] + [dict get $cascode cgg]}]
        set gain [expr {$replica * $follow * $gm1 * $rout}]
        set unity [expr {$replica * $follow * $gm1 / $cl}]
        set p2 [expr {[dict get $cascode gm] / $cfold}]
        set zero 0.0
        dict set result p2_mhz [expr {$p2 / 2 / acos(-1) / 1e6}]
    }
    set p1 [expr {$unity / $gain}]
    lassign [two_pole $gain $p1 $p2 $zero] ugf pm
    dict set result gain_db [expr {20 * log10($gain)}]
    dict set result ugf_mhz [expr {$ugf / 1e6}]
    dict set result pm_deg $pm
    return $result
}

# ----------------------------------------------------------------------------
# Figures and flags
# ----------------------------------------------------------------------------

# One report row from a loop run, with headroom of every saturated device
proc opamp::figures {values corner tau variant} {
    variable swing
    set vdd [dict get [kit::corner $corner] vdd]
    set cell [cell_of $variant]
    set row [dict create corner $corner tau_ps $tau variant $variant vdd $vdd]
    dict set row vr [dict get $values vr]
    dict set row vbp [dict get $values vbp]
    dict set row swing_error_mv [expr {1e3 * ($vdd - [dict get $values vr] - $swing)}]
    dict set row shift_p [expr {[dict get $values vr] - [dict get $values vfp]}]
    dict set row shift_n [expr {$vdd - $swing - [dict get $values vfn]}]
    dict set row iamp_ua [expr {1e6 * [dict get $values iamp]}]
    set least {}
    foreach instance [headroom_devices $cell] {
        set name [string tolower $instance]
        set room [expr {abs([dict get $values ${name}_vds]) - abs([dict get $values ${name}_vdsat])}]
        dict set row room_$instance $room
        if {$least eq "" || $room < [lindex $least 1]} {
            set least [list $instance $room]
        }
    }
    dict set row least_room [lindex $least 1]
    dict set row least_device [lindex $least 0]
    if {[dict exists $values found]} {
        dict set row found [expr {[dict get $values found] > 0.5}]
        dict set row loop_gain_db [dict get $values loop_gain_db]
        dict set row ugf_mhz [expr {[dict get $values ugf] / 1e6}]
        dict set row pm_deg [dict get $values pm]
    }
    return $row
}

# Names of every limit a row fails
proc opamp::flags {row} {
    variable gain_floor
    variable margin_floor
    variable shift_floor
    variable headroom_floor
    foreach column {loop_gain_db pm_deg shift_p shift_n least_room found} {
        if {![dict exists $row $column]} {
            error "row has no column '$column'"
        }
        if {![number [dict get $row $column]]} {
            error "$column is not a number: '[dict get $row $column]'"
        }
    }
    set flags {}
    if {[dict get $row loop_gain_db] < $gain_floor} {
        lappend flags gain
    }
    if {![dict get $row found]} {
        lappend flags no_crossing
    } elseif {[dict get $row pm_deg] < $margin_floor} {
        lappend flags margin
    }
    if {min([dict get $row shift_p], [dict get $row shift_n]) < $shift_floor} {
        lappend flags shift
    }
    if {[dict get $row least_room] < $headroom_floor} {
        lappend flags headroom
    }
    return $flags
}

# ----------------------------------------------------------------------------
# Picks
# ----------------------------------------------------------------------------

# The row with the largest (max) or smallest (min) value of a column; ties
# go to the row listed first
proc opamp::pick {order rows column} {
    return [kit::pick $order $rows $column]
}

# Follower shift: the least over corners of the lone follower's Vgs
proc opamp::least_shift {followers} {
    set values {}
    dict for {corner run} $followers {
        dict set values $corner [dict get $run vgs]
    }
    return [gmid::worst min $values]
}

# ----------------------------------------------------------------------------
# Hand sizing checks
# ----------------------------------------------------------------------------

# Each rule of the size table, with the figure that it holds. The gain rule
# holds the DC estimate at the smallest replica gain, the compensation rule
# the margin estimate at the largest.
proc opamp::hand_checks {followers gains {table {}}} {
    variable shift_floor
    variable gain_floor
    variable margin_floor
    set checks {}
    lassign [least_shift $followers] corner shift
    lappend checks [list "follower shift" [format "%.3f V at %s" $shift $corner] \
        [expr {$shift >= $shift_floor ? "yes" : "no"}] [format ">= %g V" $shift_floor]]
    set least {}
    set most {}
    dict for {name widths} $gains {
        if {![dict exists $followers $name]} {
            continue
        }
        dict for {tau gain} $widths {
            if {$least eq "" || $gain < [lindex $least 2]} {
                set least [list $name $tau $gain]
            }
            if {$most eq "" || $gain > [lindex $most 2]} {
                set most [list $name $tau $gain]
            }
        }
    }
    if {$least ne ""} {
        lassign $least name tau gain
        set hand [estimate miller $name $tau [dict get $followers $name] $gain $table]
        set value [dict get $hand gain_db]
        lappend checks [list "loop gain, smallest replica gain" \
            [format "%.1f dB at %s, %s ps (gain %g)" $value $name $tau $gain] \
            [expr {$value >= $gain_floor ? "yes" : "no"}] [format ">= %g dB" $gain_floor]]
        lassign $most name tau gain
        set hand [estimate miller $name $tau [dict get $followers $name] $gain $table]
        set value [dict get $hand pm_deg]
        lappend checks [list "margin, largest replica gain" \
            [format "%.1f deg at %s, %s ps (gain %g)" $value $name $tau $gain] \
            [expr {$value >= $margin_floor ? "yes" : "no"}] [format ">= %g deg" $margin_floor]]
    }
    return $checks
}

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

proc opamp::fixed {value digits} {
    return [format %.${digits}f $value]
}

proc opamp::report_columns {} {
    return {corner tau_ps variant vdd vctrl replica_gain vr vbp swing_error_mv loop_gain_db ugf_mhz
        pm_deg est_gain_db est_ugf_mhz est_pm_deg shift_p_v shift_n_v hand_shift_v iamp_ua
        least_room_v least_device flags}
}

proc opamp::report_text {rows} {
    set lines [header "Replica-bias loop runs, one row a corner, width and variant"]
    lappend lines "# variant    miller is dt_opamp, miller_half the same bench with the Miller cap\
        units halved, fc is dt_opamp_fc" \
        "# probe      Tian's double injection between VBP_OUT and VBP, gain at 1 Hz" \
        "# estimate   hand two-pole figures from the gm/ID tables, the follower run and the\
        replica gain of sizing/mcml/report.tsv" \
        "# flags      gain under 50 dB, margin under 55 deg, shift under 0.45 V, headroom\
        under 0 V on a saturated device, no_crossing"
    set table {}
    foreach row $rows {
        lappend table [dict create corner [dict get $row corner] tau_ps [dict get $row tau_ps] \
            variant [dict get $row variant] vdd [dict get $row vdd] \
            vctrl [dict get $row vctrl] replica_gain [dict get $row replica_gain] \
            vr [fixed [dict get $row vr] 4] vbp [fixed [dict get $row vbp] 4] \
            swing_error_mv [fixed [dict get $row swing_error_mv] 3] \
            loop_gain_db [fixed [dict get $row loop_gain_db] 2] \
            ugf_mhz [fixed [dict get $row ugf_mhz] 3] pm_deg [fixed [dict get $row pm_deg] 2] \
            est_gain_db [fixed [dict get $row est_gain_db] 2] \
            est_ugf_mhz [fixed [dict get $row est_ugf_mhz] 3] \
            est_pm_deg [fixed [dict get $row est_pm_deg] 2] \
            shift_p_v [fixed [dict get $row shift_p] 4] shift_n_v [fixed [dict get $row shift_n] 4] \
            hand_shift_v [fixed [dict get $row hand_shift] 4] \
            iamp_ua [fixed [dict get $row iamp_ua] 2] \
            least_room_v [fixed [dict get $row least_room] 4] least_device [dict get $row least_device] \
            flags [expr {[llength [dict get $row flags]] ? [join [dict get $row flags] ,] : "ok"}]]
    }
    return [write_table $lines [report_columns] $table]
}

proc opamp::sizes_text {} {
    set lines [header "Replica-bias op-amp sizes, um; XCC fingers are MIM units"]
    return [write_table $lines {cell instance device w l fingers} [size_rows]]
}

proc opamp::budget_rows {rows supplies} {
    variable bias
    set budget {}
    foreach corner [kit::corner_names] {
        if {[dict exists $supplies $corner]} {
            lappend budget [list $corner opamp_ma [format %.4f [expr {[dict get $supplies $corner iamp] * 1e3}]] \
                mA "op-amp, followers and IB at 1.5 V"]
        }
        set mine [lmap row $rows {expr {[dict get $row corner] eq $corner
            && [dict get $row variant] eq "miller" ? $row : [continue]}}]
        if {![llength $mine]} {
            continue
        }
        set row [pick min $mine loop_gain_db]
        lappend budget [list $corner loop_gain_db [fixed [dict get $row loop_gain_db] 2] dB \
            "worst width, [dict get $row tau_ps] ps"]
        set row [pick min $mine pm_deg]
        lappend budget [list $corner loop_pm_deg [fixed [dict get $row pm_deg] 2] deg \
            "worst width, [dict get $row tau_ps] ps"]
    }
    lappend budget [list all miller_cap_ff [format %.1f [miller_cap]] fF \
        "[fingers dt_opamp XCC] MIM units of [dict get [size dt_opamp XCC] w] x [dict get [size dt_opamp XCC] l] um, [cap_corner]"]
    lappend budget [list all bias_ua [format %g [expr {$bias * 1e6}]] uA "IB into the op-amp, ideal in the benches"]
    return $budget
}

namespace eval opamp {
    variable unit_caps {}
}

# The Miller cap in fF at tt, or at the first corner run when tt was not
proc opamp::cap_corner {} {
    variable unit_caps
    if {![dict size $unit_caps]} {
        error "no MIM unit figure from any corner"
    }
    return [expr {[dict exists $unit_caps tt] ? "tt" : [lindex [dict keys $unit_caps] 0]}]
}

proc opamp::miller_cap {{corner {}}} {
    variable unit_caps
    if {$corner eq ""} {
        set corner [cap_corner]
    }
    if {![dict exists $unit_caps $corner]} {
        error "no MIM unit figure for $corner"
    }
    return [expr {[fingers dt_opamp XCC] * [dict get $unit_caps $corner] * 1e15}]
}

proc opamp::budget_text {budget} {
    set lines [header "Replica-bias op-amp budget figures, one row a corner and item"]
    return [write_table $lines {corner item value unit note} \
        [lmap entry $budget {lassign $entry corner item value unit note
            dict create corner $corner item $item value $value unit $unit note $note}]]
}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

proc opamp::row_of {rows corner tau variant} {
    foreach row $rows {
        if {[dict get $row corner] eq $corner && [dict get $row tau_ps] == $tau
                && [dict get $row variant] eq $variant} {
            return $row
        }
    }
    return {}
}

proc opamp::loop_table {rows variant} {
    set lines [list [format "  %-14s %-6s %-9s %-9s %-8s %-9s %-9s %s" corner tau "gain dB" \
        "ugf MHz" "pm deg" "error mV" "replica" flags]]
    foreach row $rows {
        if {[dict get $row variant] ne $variant} {
            continue
        }
        lappend lines [format "  %-14s %-6s %-9.1f %-9.2f %-8.1f %-9.2f %-9s %s" [dict get $row corner] \
            [dict get $row tau_ps] [dict get $row loop_gain_db] [dict get $row ugf_mhz] \
            [dict get $row pm_deg] [dict get $row swing_error_mv] [dict get $row replica_gain] \
            [expr {[llength [dict get $row flags]] ? [join [dict get $row flags] {, }] : "ok"}]]
    }
    return $lines
}

proc opamp::headroom_table {rows vdd} {
    set corners [lmap corner [kit::corner_names] {
        expr {[dict get [kit::corner $corner] vdd] == $vdd ? $corner : [continue]}}]
    set corners [lmap corner $corners {
        expr {[llength [row_of $rows $corner 200 miller]] ? $corner : [continue]}}]
    if {![llength $corners]} {
        return {}
    }
    set lines [list [format "  %-10s %s" device [join [lmap corner $corners {format %-13s $corner}] ""]]]
    foreach instance [headroom_devices dt_opamp] {
        set fields {}
        foreach corner $corners {
            set least [expr {min([dict get [row_of $rows $corner 200 miller] room_$instance],
                [dict get [row_of $rows $corner 300 miller] room_$instance])}]
            lappend fields [format %-13.3f $least]
        }
        lappend lines [format "  %-10s %s" $instance [join $fields ""]]
    }
    foreach {label column} {"shift VR" shift_p "shift VREF" shift_n} {
        set fields {}
        foreach corner $corners {
            set least [expr {min([dict get [row_of $rows $corner 200 miller] $column],
                [dict get [row_of $rows $corner 300 miller] $column])}]
            lappend fields [format %-13.3f $least]
        }
        lappend lines [format "  %-10s %s" $label [join $fields ""]]
    }
    return $lines
}

proc opamp::summary_text {rows checks budget options elapsed runs} {
    variable bias
    variable supply
    variable ugf_ratio
    variable margin_spread
    set lines [list "Replica-bias op-amp sizing summary" "Generator: sizing/opamp.tcl" ""]
    set flow [currents dt_opamp]
    set fc [currents dt_opamp_fc]

    lappend lines "1. Design" ""
    lappend lines "dt_opamp is a two-stage Miller op-amp. VR and VREF pass through matched\
        nfet_03v3_nvt source followers, each sinking [format %g [expr {[dict get $flow follower] * 1e6}]] uA,\
        into a PMOS pair of [format %g [expr {[dict get $flow tail] * 1e6}]] uA with an NMOS mirror\
        load. The NMOS second stage carries [format %g [expr {[dict get $flow stage] * 1e6}]] uA and\
        drives VBP_OUT. The Miller capacitor is [fingers dt_opamp XCC] MIM units of\
        [dict get [size dt_opamp XCC] w] x [dict get [size dt_opamp XCC] l] um\
        ([format %.0f [miller_cap]] fF at [cap_corner]) in series with a triode nfet_01v8_lvt whose gate is\
        at VDD. Every current is mirrored from IB = [format %g [expr {$bias * 1e6}]] uA, which is an\
        ideal source in the benches."
    lappend lines "dt_opamp_fc has the same followers and bias, a [format %g [expr {[dict get $fc tail] * 1e6}]] uA\
        PMOS pair folded into NMOS sinks of [format %g [expr {[dict get $fc fold] * 1e6}]] uA and a\
        PMOS cascode mirror. It has one stage and is compensated by the gate load on VBP."
    lappend lines "The replica dt_replica is the OUTP half of dt_mcml with its INN device held on\
        at VDD. In every bench, 16 dt_mcml stages with INP at VDD and INN at VDD - 0.3 V and the\
        replica load VBP, VREF is an ideal source at VDD - 0.3 V, and VCTRL is the seed of\
        sizing/mcml/seeds.tsv."
    lappend lines ""

    lappend lines "2. Sizes" ""
    lappend lines "The devices are given in the following table as fingers times finger width over\
        length, in um. XCC fingers are MIM units."
    lappend lines "" [format "  %-12s %-8s %-15s %s" cell instance device size]
    foreach row [size_rows] {
        lappend lines [format "  %-12s %-8s %-15s %s" [dict get $row cell] [dict get $row instance] \
            [dict get $row device] "[dict get $row fingers] x [dict get $row w]/[dict get $row l]"]
    }
    lappend lines "" "The hand rules are checked in the following table."
    lappend lines "" [format "  %-34s %-50s %-10s %s" rule "hand figure" limit holds]
    foreach check $checks {
        lassign $check rule figure holds limit
        lappend lines [format "  %-34s %-50s %-10s %s" $rule $figure $limit $holds]
    }
    lappend lines ""

    lappend lines "3. Headroom" ""
    foreach vdd {1.3 1.8} {
        set table [headroom_table $rows $vdd]
        if {[llength $table]} {
            lappend lines "The headroom of dt_opamp at the $vdd V corners is given in the following\
                table as Vds less Vdsat in V, the lesser of the two widths, with the follower\
                shifts. XNULL is in triode by design and is left out."
            lappend lines "" {*}$table ""
        }
    }

    lappend lines "4. Loop" ""
    foreach {variant text} {miller "dt_opamp" fc "dt_opamp_fc (stretch rows)"} {
        if {![llength [lmap row $rows {expr {[dict get $row variant] eq $variant ? $row : [continue]}}]]} {
            continue
        }
        lappend lines "The loop of $text by corner and width is given in the following table. The\
            error is VDD - VR - 0.3 V."
        lappend lines "" {*}[loop_table $rows $variant] ""
    }

    set miller [lmap row $rows {expr {[dict get $row variant] eq "miller" ? $row : [continue]}}]
    if {[llength $miller]} {
        lappend lines "The probe runs of dt_opamp against the two-pole estimate are given in the\
            following table. The test holds the crossover within a factor of $ugf_ratio and the\
            margin within $margin_spread degrees."
        lappend lines "" [format "  %-14s %-6s %-10s %-10s %-10s %-10s %-9s %s" corner tau "ugf MHz" \
            "est MHz" "pm deg" "est deg" "gain dB" "est dB"]
        foreach row $miller {
            lappend lines [format "  %-14s %-6s %-10.2f %-10.2f %-10.1f %-10.1f %-9.1f %.1f" \
                [dict get $row corner] [dict get $row tau_ps] [dict get $row ugf_mhz] \
                [dict get $row est_ugf_mhz] [dict get $row pm_deg] [dict get $row est_pm_deg] \
                [dict get $row loop_gain_db] [dict get $row est_gain_db]]
        }
        lappend lines ""
    }

    set half [lmap row $rows {expr {[dict get $row variant] eq "miller_half" ? $row : [continue]}}]
    if {[llength $half]} {
        set keeps [lmap row $half {expr {[dict get $row found] && [dict get $row pm_deg] >= 55
            ? "[dict get $row corner] [dict get $row tau_ps]" : [continue]}}]
        lappend lines "The same bench with the Miller cap units halved gives the margins in the\
            following table. The halved cap keeps 55 degrees at [llength $keeps] of\
            [llength $half] corner and width settings."
        lappend lines "" [format "  %-14s %-6s %-10s %-10s %s" corner tau "pm deg" "ugf MHz" "keeps 55"]
        foreach row $half {
            lappend lines [format "  %-14s %-6s %-10.1f %-10.2f %s" [dict get $row corner] \
                [dict get $row tau_ps] [dict get $row pm_deg] [dict get $row ugf_mhz] \
                [expr {[dict get $row found] && [dict get $row pm_deg] >= 55 ? "yes" : "no"}]]
        }
        lappend lines ""
    }

    lappend lines "5. Supply" ""
    set supplies [lmap entry $budget {expr {[lindex $entry 1] eq "opamp_ma" ? $entry : [continue]}}]
    if {[llength $supplies]} {
        lappend lines "The supply current of dt_opamp with its followers and IB at $supply V is given\
            in the following table in mA, at each locked corner's process and temperature."
        lappend lines ""
        foreach entry $supplies {
            lappend lines [format "  %-14s %s" [lindex $entry 0] [lindex $entry 2]]
        }
        lappend lines ""
    }

    lappend lines "6. Run" ""
    lappend lines "The runs took [format %.1f $elapsed] s of wall time for $runs ngspice runs,\
        [dict get $options jobs] at a time."
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------

proc opamp::usage {} {
    return "usage: tclsh sizing/opamp.tcl ?--jobs n? ?--out folder? ?--scratch folder?\
        ?--only corner? ?--variant miller|fc|both?"
}

proc opamp::options {arguments} {
    variable root
    variable jobs_limit
    set options [dict create jobs $jobs_limit out [file join $root sizing opamp] \
        scratch [file join $root build sizing opamp] only {} variant both job {}]
    foreach {option value} [kit::option_pairs $arguments \
            {--jobs --out --scratch --only --variant --job} [usage]] {
        if {$option eq "--jobs"} {
            kit::jobs $value $jobs_limit
        }
        dict set options [string range $option 2 end] $value
    }
    set only [dict get $options only]
    if {$only ne ""} {
        kit::corner $only
        dict set options corners [list $only]
    } else {
        dict set options corners [kit::corner_names]
    }
    if {[dict get $options variant] ni {miller fc both}} {
        error "--variant must be miller, fc or both, got '[dict get $options variant]'"
    }
    set job [dict get $options job]
    if {$job ne ""} {
        lassign [split $job /] corner kind
        kit::corner $corner
        if {$kind ni [run_kinds both]} {
            error "unknown run kind '$kind' (known: [join [run_kinds both] {, }])"
        }
    }
    foreach key {out scratch} {
        dict set options $key [file normalize [dict get $options $key]]
    }
    return $options
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc opamp::run_all {options} {
    variable script
    set scratch [dict get $options scratch]
    commit [dict create [file join $scratch cells.spice] [cells_text] \
        [file join $scratch cells_half.spice] [cells_text {} 1]]
    set jobs {}
    foreach corner [dict get $options corners] {
        foreach kind [run_kinds [dict get $options variant]] {
            lappend jobs [list $corner/$kind [list [info nameofexecutable] $script \
                --job $corner/$kind --scratch $scratch]]
        }
    }
    lassign [kit::pool opamp [dict get $options jobs] $jobs] failed waiting
    if {[llength $failed]} {
        error "[llength $failed] runs failed ([join $failed {, }]), $waiting not started"
    }
    return [llength $jobs]
}

proc opamp::collect {options} {
    variable unit_caps
    set scratch [dict get $options scratch]
    set gains [replica_gains]
    set seeds [seeds]
    set followers {}
    set supplies {}
    set rows {}
    foreach corner [dict get $options corners] {
        set follower [read_run $scratch $corner follower]
        dict set followers $corner $follower
        dict set unit_caps $corner [dict get $follower cunit]
        dict set supplies $corner [read_run $scratch $corner supply]
        foreach kind [run_kinds [dict get $options variant]] {
            if {$kind in {follower supply}} {
                continue
            }
            lassign [kind_parts $kind] variant tau
            set values [read_run $scratch $corner $kind]
            set name [expr {$variant eq "half" ? "miller_half" : $variant}]
            set row [figures $values $corner $tau [expr {$variant eq "half" ? "miller" : $variant}]]
            dict set row variant $name
            set replica [dict get $gains $corner $tau]
            set hand [estimate [expr {$variant eq "fc" ? "fc" : "miller"}] $corner $tau $follower \
                $replica {} [expr {$variant eq "half"}]]
            dict set row replica_gain $replica
            dict set row vctrl [seed $seeds $corner $tau vctrl]
            dict set row est_gain_db [dict get $hand gain_db]
            dict set row est_ugf_mhz [dict get $hand ugf_mhz]
            dict set row est_pm_deg [dict get $hand pm_deg]
            dict set row hand_shift [dict get $follower vgs]
            dict set row flags [flags $row]
            puts [format "%-14s %-11s probe %6.1f dB %8.3f MHz %6.1f deg   estimate %6.1f dB %8.3f MHz %6.1f deg" \
                $corner $kind [dict get $row loop_gain_db] [dict get $row ugf_mhz] [dict get $row pm_deg] \
                [dict get $hand gain_db] [dict get $hand ugf_mhz] [dict get $hand pm_deg]]
            lappend rows $row
        }
    }
    return [list $rows $followers $supplies $gains]
}

proc opamp::finish {options rows followers supplies gains elapsed runs} {
    set checks [hand_checks $followers $gains]
    set budget [budget_rows $rows $supplies]
    set out [dict get $options out]
    set files [dict create \
        [file join $out report.tsv]  [report_text $rows] \
        [file join $out sizes.tsv]   [sizes_text] \
        [file join $out cells.spice] [cells_text] \
        [file join $out budget.tsv]  [budget_text $budget] \
        [file join $out summary.txt] [summary_text $rows $checks $budget $options $elapsed $runs]]
    commit $files
    return "opamp: wrote [join [lmap path [dict keys $files] {file tail $path}] {, }] in $out"
}

proc opamp::main {arguments} {
    set options [kit::start opamp opamp::options opamp::run_job $arguments]

    # Tables, seeds and cells first, so that a missing input stops the
    # program before the runs
    if {[catch {gmid::require; seeds; replica_gains; cells_text} message]} {
        puts stderr "opamp: $message"
        exit 2
    }

    set begin [clock milliseconds]
    if {[catch {run_all $options} runs]} {
        puts stderr "opamp: $runs"
        exit 1
    }
    set elapsed [expr {([clock milliseconds] - $begin) / 1000.0}]
    if {[catch {collect $options} collected]} {
        puts stderr "opamp: $collected"
        exit 1
    }
    lassign $collected rows followers supplies gains
    if {[catch {finish $options $rows $followers $supplies $gains $elapsed $runs} message]} {
        puts stderr "opamp: $message"
        exit 1
    }
    puts $message
    puts [format "opamp: runs took %.1f s" $elapsed]
    exit 0
}

package provide dubtile::opamp 1.0

if {[info exists ::argv0] && [file normalize $::argv0] eq $::opamp::script} {
    opamp::main $::argv
}

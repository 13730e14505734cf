# ============================================================================
# write_gds.tcl    write one layout cell as GDS
# ============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# Magic keeps running after a Tcl error in a script given on its command
# line, so every failure leaves through this proc with a nonzero status.
proc fail {message} {
    puts stderr "write_gds: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

# Magic reads further command-line words as layouts, so the cell and the
# output come in through the environment.
if {![info exists env(DT_CELL)] || ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $env(DT_CELL)]} {
    fail "DT_CELL must name a cell (letters, digits and underscores)"
}
set cell $env(DT_CELL)

if {[info exists env(DT_GDS)] && $env(DT_GDS) ne ""} {
    set output [file normalize $env(DT_GDS)]
} else {
    set output [file join $root build gds $cell.gds]
}
if {[file extension $output] ne ".gds"} {
    fail "output must end in .gds: $output"
}

# Search path, the first folder holding the cell wins
set folders {}
if {[info exists env(DT_MAG_PATH)] && $env(DT_MAG_PATH) ne ""} {
    foreach folder [split $env(DT_MAG_PATH) :] {
        lappend folders [file normalize $folder]
    }
}
foreach folder {mag build build/rings build/strips} {
    lappend folders [file join $root $folder]
}

set source ""
foreach folder $folders {
    if {[file isfile [file join $folder $cell.mag]]} {
        set source $folder
        break
    }
}
if {$source eq ""} {
    fail "no $cell.mag in [join $folders {, }]"
}

# ----------------------------------------------------------------------------
# Load
# ----------------------------------------------------------------------------

# Magic creates an empty cell for a subcell it cannot read and only warns,
# so the hierarchy is walked here first and every subcell must have a file.
proc find_mag {name parent hint folders root} {
    set places {}
    if {$hint ne ""} {
        lappend places [file join $parent $hint] [file join $root $hint]
    }
    foreach place [concat $places $folders] {
        if {[file isfile [file join $place $name.mag]]} {
            return [file join $place $name.mag]
        }
    }
    return ""
}

set found [dict create $cell [file join $source $cell.mag]]
set pending [list $cell]
while {[llength $pending]} {
    set pending [lassign $pending name]
    set path [dict get $found $name]
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    foreach line $lines {
        if {![regexp {^use\s+(\S+)\s+\S+(?:\s+(\S+))?} $line -> child hint]} {
            continue
        }
        if {[dict exists $found $child]} {
            continue
        }
        set file [find_mag $child [file dirname $path] $hint $folders $root]
        if {$file eq ""} {
            fail "subcell $child of $name has no .mag file"
        }
        dict set found $child $file
        lappend pending $child
    }
}

foreach folder $folders {
    if {[file isdirectory $folder]} {
        addpath $folder
    }
}
cd $source
if {[catch {load $cell} message]} {
    fail "cannot load $cell: $message"
}
if {[cellname list self] ne $cell} {
    fail "loaded [cellname list self] instead of $cell"
}
foreach name [cellname list allcells] {
    if {$name ne "(UNNAMED)" && ![dict exists $found $name]} {
        fail "Magic holds cell $name, which is not in the hierarchy of $cell"
    }
}

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------

file mkdir [file dirname $output]
file delete -force $output
select top cell
if {[catch {gds write $output} message]} {
    fail "gds write failed: $message"
}
if {![file isfile $output] || [file size $output] == 0} {
    fail "no GDS written to $output"
}
puts "write_gds: $cell from $source to $output"
quit -noprompt

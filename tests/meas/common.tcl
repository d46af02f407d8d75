# ============================================================================
# common.tcl    shared setup of the measurement tests
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases meas]
source [file join $root meas raw.tcl]
source [file join $root meas signal.tcl]

set pi 3.14159265358979323846

# ----------------------------------------------------------------------------
# Matchers
# ----------------------------------------------------------------------------

# Expected result {value tolerance}, absolute
customMatch within [list apply {{expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual]
          && abs($actual - $value) <= $tolerance}
}}]

# Expected result {value tolerance}, relative to value
customMatch relative [list apply {{expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual]
          && abs($actual - $value) <= $tolerance * abs($value)}
}}]

# ----------------------------------------------------------------------------
# Scratch files
# ----------------------------------------------------------------------------

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    meas-test-[pid]]
file mkdir $scratch

proc scratchFile {name} {
    return [file join $::scratch $name]
}

proc removeScratch {} {
    file delete -force $::scratch
}

proc readBytes {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

proc writeBytes {path data} {
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

proc fixture {name} {
    set path [file join $::cases $name]
    if {![file isfile $path]} {
        error "fixture $path is missing, run make meas-cases"
    }
    return [readBytes $path]
}

# Replaces the first occurrence only, and fails when the text is absent so
# that a broken setup cannot pass for the expected error.
proc replaceFirst {data old new} {
    set at [string first $old $data]
    if {$at < 0} {
        error "setup: \"$old\" not found"
    }
    return [string replace $data $at [expr {$at + [string length $old] - 1}] $new]
}

# Byte offset of the data after the n-th Binary: line (n from 0)
proc binaryData {data n} {
    set at -1
    for {set i 0} {$i <= $n} {incr i} {
        set at [string first "Binary:\n" $data [expr {$at + 1}]]
        if {$at < 0} {
            error "setup: no Binary: section $n"
        }
    }
    return [expr {$at + 8}]
}

# ----------------------------------------------------------------------------
# Signals
# ----------------------------------------------------------------------------

# Non-uniform time grid from t0 to t1 with steps between 0.3 and 1.7 of the
# mean step. The seed is fixed, so every run sees the same grid.
proc unevenGrid {t0 t1 count seed} {
    expr {srand($seed)}
    set steps {}
    set total 0.0
    for {set i 0} {$i < $count} {incr i} {
        set step [expr {0.3 + 1.4 * rand()}]
        lappend steps $step
        set total [expr {$total + $step}]
    }
    set grid [list [expr {double($t0)}]]
    set sum 0.0
    foreach step [lrange $steps 0 end-1] {
        set sum [expr {$sum + $step}]
        lappend grid [expr {$t0 + ($t1 - $t0) * $sum / $total}]
    }
    lappend grid [expr {double($t1)}]
    return $grid
}

proc uniformGrid {t0 t1 count} {
    set grid {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend grid [expr {$t0 + ($t1 - $t0) * $i / double($count)}]
    }
    return $grid
}

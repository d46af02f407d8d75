# ============================================================================
# post.tcl    bench post-processing, prints figures
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here raw.tcl]
source [file join $here signal.tcl]
source [file join $here figures.tcl]

namespace eval post {}

proc folder {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    return $::env(SIGNOFF_DIR)
}

proc wave {name vector} {
    set data [raw::read [file join [folder] $name] [list time $vector]]
    return [list [dict get $data time] [dict get $data $vector]]
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

proc post::channel {} {
    lassign [wave channel.raw i(vread)] t x
    figure reject_db [figure::reject $t $x 1e3 32e3 650e-6 2.65e-3]
}

proc post::tones {} {
    lassign [wave tones.raw i(vread)] t x
    set t0 400e-6
    set t1 [expr {$t0 + 2e-3}]
    set tones {}
    foreach freq {2000 5000 6500 8000 9500 11000 13000} {
        lappend tones [list $freq $t $x $t0 $t1]
    }
    figure f3db_khz [expr {[figure::cutoff $tones] / 1e3}]
}

proc post::thd {} {
    lassign [wave thd.raw i(vread)] t x
    figure thd_db [signal::thd $t $x 1e3 1.15e-3 5 10]
}

proc post::wake {} {
    lassign [wave wake.raw i(vread)] t x
    set ia [expr {[read_number ia.txt]}]
    set settle [figure::wake $t $x 5e-6 [expr {0.01 * $ia}] 50e-6]
    figure settle_us [expr {$settle * 1e6}]
}

proc read_number {name} {
    set channel [open [file join [folder] $name]]
    set text [string trim [read $channel]]
    close $channel
    if {![string is double -strict $text]} {
        error "$name holds no number: \"$text\""
    }
    return $text
}

set bench [lindex $argv 0]
if {[info commands post::$bench] eq ""} {
    puts stderr "post.tcl: unknown bench \"$bench\""
    exit 2
}
if {[catch {post::$bench} message]} {
    puts stderr "post.tcl $bench: $message"
    exit 1
}

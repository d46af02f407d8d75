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

# Stimuli start at 100 us, after the wake-up, and every window opens 250 us
# later, once the filter's own transient has decayed.

proc post::channel {} {
    lassign [wave channel.raw i(vread)] t x
    figure reject_db [figure::reject $t $x 1e3 32e3 350e-6 1.35e-3]
}

proc post::tones {} {
    lassign [wave tones.raw i(vread)] t x
    set t0 350e-6
    set t1 [expr {$t0 + 1e-3}]
    set tones {}
    foreach freq {1000 3000 5000 7000 9000 11000 13000} {
        lappend tones [list $freq $t $x $t0 $t1]
    }
    figure f3db_khz [expr {[figure::cutoff $tones] / 1e3}]
}

proc post::thd {} {
    lassign [wave thd.raw i(vread)] t x
    figure thd_db [signal::thd $t $x 1e3 350e-6 5 10]
}

proc post::wake {} {
    lassign [wave wake.raw i(vread)] t x
    set ia [read_number ia.txt]
    set release [read_number release.txt]
    set settle [figure::wake $t $x $release [expr {0.01 * $ia}] 50e-6]
    figure settle_us [expr {$settle * 1e6}]
}

# The floquet bench runs a 6 kHz tone and disturbs channel b at two periods
# for 2 us. The difference is read at whole periods from 0.2 periods later.
proc post::floquet {} {
    set frequency 6e3
    set data [raw::read [file join [folder] floquet.raw] {time i(vread_a) i(vread_b)}]
    set t [dict get $data time]
    set difference [lmap a [dict get $data i(vread_a)] b [dict get $data i(vread_b)] {
        expr {$b - $a}
    }]
    set t0 [expr {2.2 / $frequency}]
    figure exponent_per_s [signal::decay $t $difference [expr {1.0 / $frequency}] $t0 3]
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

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
    figure thd_db [signal::thd $t $x 1e3 350e-6 3 10]
}

proc post::wake {} {
    lassign [wave wake.raw i(vread)] t x
    set ia [read_number ia.txt]
    set release [read_number release.txt]
    set settle [figure::wake $t $x $release [expr {0.01 * $ia}] 50e-6]
    figure settle_us [expr {$settle * 1e6}]
}

# The floquet bench writes its tone frequency to tone.txt and disturbs
# channel b for 6 us at one period. The difference of the outputs is
# sampled at whole periods, at nine phases from 0.2 to 0.6 periods after
# the pulse, and each phase gives the slope of ln|difference| over the
# samples that stay 10 times above the floor, the largest difference in the
# 0.2 periods before the pulse. A complex pair of multipliers turns the
# difference from period to period, so the slope depends on the phase and
# the median over the phases is the figure.
proc post::floquet {} {
    set frequency [read_number tone.txt]
    set period    [expr {1.0 / $frequency}]
    set pulse     $period
    set data [raw::read [file join [folder] floquet.raw] {time i(v.xa.vread) i(v.xb.vread)}]
    set t [dict get $data time]
    set a [dict get $data i(v.xa.vread)]
    set b [dict get $data i(v.xb.vread)]
    set d [lmap x $a y $b {expr {$y - $x}}]
    set last [lindex $t end]
    if {$last < $pulse + 1.6 * $period * (1.0 - 1e-9)} {
        error "the run ends at $last s, before 1.6 periods after the pulse"
    }

    set floor 0.0
    foreach time $t value $d {
        if {$time >= $pulse - 0.2 * $period && $time < $pulse} {
            set floor [expr {max($floor, abs($value))}]
        }
    }

    # reference trajectory periodic over the sampled phases
    set cycle [window $t $a $pulse [expr {$pulse + $period}]]
    set swing [expr {[signal::worst $cycle max] - [signal::worst $cycle min]}]
    set drift 0.0
    for {set step 0} {$step <= 8} {incr step} {
        set time [expr {$pulse + (0.2 + 0.05 * $step) * $period}]
        set change [expr {[signal::interp $t $a [expr {$time + $period}]] - [signal::interp $t $a $time]}]
        set drift [expr {max($drift, abs($change))}]
    }
    if {$swing <= 0.0 || $drift > 0.01 * $swing} {
        error "channel a changes by [format %.3g $drift] A from one period to\
            the next, more than 1% of its swing of [format %.3g $swing] A"
    }
    puts [format "floquet: floor %.3g A, channel a repeats within %.2g%% of its swing" \
        $floor [expr {100.0 * $drift / $swing}]]

    set slopes {}
    for {set step 0} {$step <= 8} {incr step} {
        set phase [expr {0.2 + 0.05 * $step}]
        set samples {}
        for {set k 0} {$pulse + ($phase + $k) * $period <= $last} {incr k} {
            set value [signal::interp $t $d [expr {$pulse + ($phase + $k) * $period}]]
            if {abs($value) <= 10.0 * $floor} {
                break
            }
            lappend samples $value
        }
        puts [format "floquet: phase %.2f, samples %s A" $phase \
            [join [lmap value $samples {format %.3g $value}] " "]]
        if {[llength $samples] >= 2} {
            lappend slopes [expr {[slope [lmap value $samples {expr {log(abs($value))}}]] / $period}]
        }
    }
    if {[llength $slopes] < 5} {
        error "only [llength $slopes] of 9 phases stay 10 times above the floor\
            of [format %.3g $floor] A for one period"
    }
    figure exponent_per_s [median $slopes]
}

# Values of x at the samples inside [from, to]
proc window {t x from to} {
    set values {}
    foreach time $t value $x {
        if {$time >= $from && $time <= $to} {
            lappend values $value
        }
    }
    return $values
}

# Least-squares slope of y against its index
proc slope {y} {
    set count [llength $y]
    set meanK [expr {($count - 1) / 2.0}]
    set meanY [expr {[tcl::mathop::+ {*}$y] / double($count)}]
    set sumKY 0.0
    set sumKK 0.0
    for {set k 0} {$k < $count} {incr k} {
        set sumKY [expr {$sumKY + ($k - $meanK) * ([lindex $y $k] - $meanY)}]
        set sumKK [expr {$sumKK + ($k - $meanK) ** 2}]
    }
    return [expr {$sumKY / $sumKK}]
}

proc median {values} {
    set sorted [lsort -real $values]
    set count  [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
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

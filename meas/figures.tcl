# ============================================================================
# figures.tcl    bench figures from waveforms
# ============================================================================

package require Tcl 8.6
package provide meas::figures 1.0
package require meas::signal 1.0

namespace eval figure {}

# ----------------------------------------------------------------------------
# Channel rejection
# ----------------------------------------------------------------------------
# Two tones share one window that holds whole periods of both.

proc figure::reject {t x lowFreq highFreq t0 t1} {
    set low  [dict get [signal::tone $t $x $lowFreq  $t0 $t1] amplitude]
    set high [dict get [signal::tone $t $x $highFreq $t0 $t1] amplitude]
    # A missing tone fits as rounding residue, never as an exact zero.
    if {$high <= 1e-6 * $low} {
        error "figure::reject: no output at $highFreq Hz"
    }
    return [expr {20.0 * log10($low / $high)}]
}

# ----------------------------------------------------------------------------
# Cutoff from tones
# ----------------------------------------------------------------------------
# tones is a list of {frequency t x t0 t1}; the lowest frequency is the
# reference for the -3 dB level.

proc figure::cutoff {tones} {
    if {[llength $tones] < 3} {
        error "figure::cutoff: fewer than three tones"
    }
    set sorted [lsort -real -index 0 $tones]
    set freqs {}
    set gains {}
    foreach tone $sorted {
        lassign $tone freq t x t0 t1
        set amplitude [dict get [signal::tone $t $x $freq $t0 $t1] amplitude]
        if {$amplitude <= 0.0} {
            error "figure::cutoff: no output at $freq Hz"
        }
        lappend freqs $freq
        lappend gains [expr {20.0 * log10($amplitude)}]
    }
    set reference [lindex $gains 0]
    if {[lindex $gains end] - $reference < -120.0} {
        error "figure::cutoff: no output at [lindex $freqs end] Hz"
    }
    set relative {}
    foreach gain $gains {
        lappend relative [expr {$gain - $reference}]
    }
    return [signal::crossing $freqs $relative -3.0]
}

# ----------------------------------------------------------------------------
# Settling after wake-up
# ----------------------------------------------------------------------------
# The final value is the mean of the last tail seconds of the run.

proc figure::wake {t x release band tail} {
    set end [lindex $t end]
    set final [signal::mean $t $x [expr {$end - $tail}] $end]
    return [signal::settle $t $x $final $band $release]
}

# ============================================================================
# logic.tcl    sequencer checks on bridged waveforms and logs
# ============================================================================

package require Tcl 8.6
package provide meas::logic 1.0
package require meas::signal 1.0

namespace eval logic {
    namespace export params figure edges level dwell sequence deviation

    variable outputs {bias_en boost pre iso ready}

    # outputs in the order above while each phase is under way
    variable phases {
        bias  {1 1 0 1 0}
        pre   {1 0 1 1 0}
        gap   {1 0 0 1 0}
        ready {1 0 0 0 1}
    }
}

proc logic::Fail {command message} {
    return -code error -level 2 "logic::$command: $message"
}

proc logic::ReadText {command path} {
    if {![file isfile $path]} {
        Fail $command "no such file: $path"
    }
    if {[catch {open $path r} channel]} {
        Fail $command "cannot read $path: $channel"
    }
    try {
        set text [read $channel]
    } finally {
        close $channel
    }
    return $text
}

# ----------------------------------------------------------------------------
# Source and log readers
# ----------------------------------------------------------------------------

# Integer localparams of a SystemVerilog file, each declared exactly once.
proc logic::params {path names} {
    set text [ReadText params $path]
    set result {}
    foreach name $names {
        set pattern "(?n)^\\s*localparam\\s+(?:int\\s+)?${name}\\s*=\\s*(\[^;\]*);"
        set found [regexp -all -inline $pattern $text]
        if {[llength $found] == 0} {
            Fail params "no localparam $name in $path"
        }
        if {[llength $found] > 2} {
            Fail params "localparam $name is declared more than once in $path"
        }
        set value [string trim [lindex $found 1]]
        if {![regexp {^[0-9]+$} $value]} {
            Fail params "localparam $name in $path is not a plain integer: \"$value\""
        }
        dict set result $name [scan $value %d]
    }
    return $result
}

# The value of the one line "name = N" of a log, N a whole number.
proc logic::figure {path name} {
    set text [ReadText figure $path]
    set found [regexp -all -inline -line "^[string map {. \\.} $name] = (.*)\$" $text]
    if {[llength $found] == 0} {
        Fail figure "no line \"$name = N\" in $path"
    }
    if {[llength $found] > 2} {
        Fail figure "more than one line \"$name = N\" in $path"
    }
    set value [string trim [lindex $found 1]]
    if {![regexp {^[0-9]+$} $value]} {
        Fail figure "$name in $path is not a whole number: \"$value\""
    }
    return [scan $value %d]
}

# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

# Crossings of threshold as {time rising} pairs, the time interpolated.
proc logic::edges {t x threshold} {
    if {[llength $t] != [llength $x]} {
        Fail edges "time has [llength $t] samples, data [llength $x]"
    }
    if {[llength $t] < 2} {
        Fail edges "fewer than two samples"
    }
    set result {}
    set previousTime  [lindex $t 0]
    set previousValue [lindex $x 0]
    foreach time [lrange $t 1 end] value [lrange $x 1 end] {
        if {$time < $previousTime} {
            Fail edges "time descends at $time"
        }
        set above [expr {$value > $threshold}]
        if {$above != ($previousValue > $threshold)} {
            if {$time == $previousTime} {
                set crossing $time
            } else {
                set crossing [expr {$previousTime + double($threshold - $previousValue)
                    / ($value - $previousValue) * ($time - $previousTime)}]
            }
            lappend result [list $crossing $above]
        }
        set previousTime  $time
        set previousValue $value
    }
    return $result
}

proc logic::level {t x threshold time} {
    return [expr {[signal::interp $t $x $time] > $threshold}]
}

# Stretches {from to} longer than longest that x spends inside (low, high),
# where a bridge puts an unknown bit.
proc logic::dwell {t x low high longest} {
    if {[llength $t] != [llength $x]} {
        Fail dwell "time has [llength $t] samples, data [llength $x]"
    }
    set result {}
    set from {}
    foreach time $t value $x {
        set inside [expr {$value > $low && $value < $high}]
        if {$inside && $from eq ""} {
            set from $time
        } elseif {!$inside && $from ne ""} {
            if {$time - $from > $longest} {
                lappend result [list $from $time]
            }
            set from {}
        }
    }
    if {$from ne "" && [lindex $t end] - $from > $longest} {
        lappend result [list $from [lindex $t end]]
    }
    return $result
}

# Times of the edges of one direction inside the open window (from, to).
proc logic::Within {edges rising from to} {
    set result {}
    foreach edge $edges {
        lassign $edge time direction
        if {$direction == $rising && $time > $from && $time < $to} {
            lappend result $time
        }
    }
    return $result
}

# Number of times at or before time.
proc logic::Before {times time} {
    set count 0
    foreach value $times {
        if {$value <= $time} {
            incr count
        }
    }
    return $count
}

# ----------------------------------------------------------------------------
# Wake-up sequence
# ----------------------------------------------------------------------------

# waves holds {t x} for clk, pd, clk_seq and every output, and cycles holds
# sync, bias, pre and gap in clock cycles. plan names the phase in which pd
# is asserted after each release (bias, pre, gap or ready), and end for the
# last one, which runs on to the end of the data. Returns the number of
# failed checks and their messages. A stimulus that does not follow the
# plan leaves the checks undecided and raises an error.
proc logic::sequence {waves threshold period cycles plan} {
    variable outputs
    variable phases

    foreach name [concat clk pd clk_seq $outputs] {
        if {![dict exists $waves $name]} {
            Fail sequence "no waveform $name"
        }
        lassign [dict get $waves $name] t x
        dict set edges $name [edges $t $x $threshold]
    }
    foreach name {sync bias pre gap} {
        if {![dict exists $cycles $name]
                || ![string is integer -strict [dict get $cycles $name]]
                || [dict get $cycles $name] < 1} {
            Fail sequence "cycles has no positive whole $name"
        }
    }
    if {[llength $plan] == 0 || [lindex $plan end] ne "end"} {
        Fail sequence "plan must end with end: \"$plan\""
    }
    foreach phase [lrange $plan 0 end-1] {
        if {![dict exists $phases $phase]} {
            Fail sequence "unknown phase \"$phase\" in the plan"
        }
    }

    # sampled level of a waveform
    set sample [list apply {{waves threshold name time} {
        lassign [dict get $waves $name] t x
        logic::level $t $x $threshold $time
    }} $waves $threshold]

    # data span common to every waveform
    set start -Inf
    set stop  Inf
    dict for {name wave} $waves {
        lassign $wave t
        set start [expr {max($start, [lindex $t 0])}]
        set stop  [expr {min($stop, [lindex $t end])}]
    }

    # releases and assertions of pd
    if {![{*}$sample pd $start]} {
        Fail sequence "pd is low at the start of the data"
    }
    set releases   [Within [dict get $edges pd] 0 -Inf Inf]
    set assertions [Within [dict get $edges pd] 1 -Inf Inf]
    if {[llength $releases] != [llength $plan]
            || [llength $assertions] != [llength $plan] - 1} {
        Fail sequence "pd falls [llength $releases] and rises [llength $assertions]\
            times, the plan has [llength $plan] releases"
    }

    # phase edges in clock cycles from the release
    lassign [lmap name {sync bias pre gap} {dict get $cycles $name}] sync bias pre gap
    set expected [list \
        [list bias_en 1 $sync] \
        [list boost   1 $sync] \
        [list iso     1 $sync] \
        [list boost   0 [expr {$sync + $bias}]] \
        [list pre     1 [expr {$sync + $bias}]] \
        [list pre     0 [expr {$sync + $bias + $pre}]] \
        [list iso     0 [expr {$sync + $bias + $pre + $gap}]] \
        [list ready   1 [expr {$sync + $bias + $pre + $gap}]]]

    set failures 0
    set messages {}
    set margin   [expr {0.1 * $period}]

    # unknown bits, which the bridges hold at mid-rail
    foreach name [concat $outputs clk_seq] {
        lassign [dict get $waves $name] t x
        foreach stretch [dwell $t $x [expr {0.5 * $threshold}] [expr {1.5 * $threshold}] \
                [expr {0.01 * $period}]] {
            incr failures
            lappend messages [format "%s unknown from %.4g to %.4g us" $name \
                [expr {[lindex $stretch 0] * 1e6}] [expr {[lindex $stretch 1] * 1e6}]]
        }
    }

    # power-up reset
    set release [lindex $releases 0]
    set low [lmap name $outputs {{*}$sample $name [expr {$release - $margin}]}]
    if {$low ne {0 0 0 0 0}} {
        incr failures
        lappend messages "outputs [join $low {}] before the first release, all low expected"
    }

    for {set index 0} {$index < [llength $plan]} {incr index} {
        set phase   [lindex $plan $index]
        set release [lindex $releases $index]
        set name    "wake-up [expr {$index + 1}]"
        if {$phase eq "end"} {
            set until $stop
        } else {
            set until [lindex $assertions $index]
        }
        if {$until <= $release} {
            Fail sequence "$name: pd rises before it falls"
        }
        set clocks [Within [dict get $edges clk] 1 $release $until]

        # edges against the expected ones that fall inside the window
        set wanted {}
        foreach event $expected {
            if {[lindex $event 2] <= [llength $clocks]} {
                lappend wanted $event
            }
        }
        set seen {}
        foreach output $outputs {
            foreach edge [dict get $edges $output] {
                lassign $edge time rising
                if {$time > $release && $time < $until} {
                    lappend seen [list $output $rising [Before $clocks $time]]
                }
            }
        }
        foreach event $wanted {
            set at [lsearch -exact $seen $event]
            if {$at >= 0} {
                set seen [lreplace $seen $at $at]
            } else {
                incr failures
                lassign $event output rising cycle
                lappend messages "$name: $output [expr {$rising ? "rise" : "fall"}]\
                    on clock edge $cycle not seen"
            }
        }
        foreach event $seen {
            incr failures
            lassign $event output rising cycle
            lappend messages "$name: $output [expr {$rising ? "rise" : "fall"}]\
                on clock edge $cycle not expected"
        }

        # gated clock after ready
        if {$phase in {ready end}} {
            set readyRise [Within [dict get $edges ready] 1 $release $until]
            if {[llength $readyRise] == 0} {
                incr failures
                lappend messages "$name: ready never rose, so the clock stop is not shown"
            } else {
                set readyRise [lindex $readyRise 0]
                if {[llength [Within [dict get $edges clk] 1 $readyRise $until]] < 2} {
                    Fail sequence "$name: fewer than two clock edges after ready"
                }
                set gated [Within [dict get $edges clk_seq] 1 $readyRise $until]
                if {[llength $gated] > 0
                        || [{*}$sample clk_seq [expr {$until - $margin}]]} {
                    incr failures
                    lappend messages "$name: gated clock runs after ready,\
                        [llength $gated] rising edges"
                }
            }
        }
        if {$phase eq "end"} {
            continue
        }

        # state where pd rises
        set state [lmap output $outputs {{*}$sample $output [expr {$until - $margin}]}]
        if {$state ne [dict get $phases $phase]} {
            incr failures
            lappend messages "$name: outputs [join $state {}] where pd rises,\
                [join [dict get $phases $phase] {}] of the $phase phase expected"
        }

        # reset until the next release
        set next [lindex $releases [expr {$index + 1}]]
        if {[llength [Within [dict get $edges clk] 1 [expr {$until + $margin}] $next]] == 0} {
            Fail sequence "$name: no clock edge while pd is high"
        }
        set low [lmap output $outputs {{*}$sample $output [expr {$until + $margin}]}]
        set moved 0
        foreach output $outputs {
            incr moved [llength [Within [dict get $edges $output] 1 [expr {$until + $margin}] $next]]
            incr moved [llength [Within [dict get $edges $output] 0 [expr {$until + $margin}] $next]]
        }
        set gated [llength [Within [dict get $edges clk_seq] 1 $until $next]]
        if {$low ne {0 0 0 0 0} || $moved > 0 || $gated > 0} {
            incr failures
            lappend messages "$name: reset not clean, outputs [join $low {}] after pd rises,\
                $moved output edges and $gated gated clock edges while it is high"
        }
    }
    return [list $failures $messages]
}

# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

# Largest distance between two waveforms on one time axis inside [from, to].
proc logic::deviation {t x y from to} {
    if {[llength $t] != [llength $x] || [llength $t] != [llength $y]} {
        Fail deviation "time and data differ in length"
    }
    if {$from >= $to} {
        Fail deviation "empty window \[$from, $to\]"
    }
    if {$from < [lindex $t 0] || $to > [lindex $t end]} {
        Fail deviation "window \[$from, $to\] lies outside the data\
            \[[lindex $t 0], [lindex $t end]\]"
    }
    set worst [expr {abs([signal::interp $t $x $from] - [signal::interp $t $y $from])}]
    foreach time $t a $x b $y {
        if {$time > $from && $time < $to} {
            set worst [expr {max($worst, abs($a - $b))}]
        }
    }
    return [expr {max($worst, abs([signal::interp $t $x $to] - [signal::interp $t $y $to]))}]
}

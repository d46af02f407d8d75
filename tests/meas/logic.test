# ============================================================================
# logic.test    tests of the sequencer checks
# ============================================================================

source [file join [file dirname [info script]] common.tcl]
source [file join $root meas logic.tcl]

set period 1e-6
set high   1.2

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

# Piecewise-linear wave from 0 to stop, with 1 ns edges at the given times
# of a list of {time level} changes. A change at 0 sets the initial level,
# and changes at or after stop are left out.
proc wave {changes stop} {
    set level 0
    set changes [lsort -real -index 0 $changes]
    if {[llength $changes] > 0 && [lindex $changes 0 0] == 0.0} {
        set level [lindex $changes 0 1]
    }
    set t [list 0.0]
    set x [list [expr {$level * $::high}]]
    foreach change $changes {
        lassign $change time next
        if {$next == $level || $time + 1e-9 >= $stop} {
            continue
        }
        lappend t $time [expr {$time + 1e-9}]
        lappend x [expr {$level * $::high}] [expr {$next * $::high}]
        set level $next
    }
    lappend t $stop
    lappend x [expr {$level * $::high}]
    return [list $t $x]
}

# Cycle model of lf_seq: clk rises at whole periods, pd is high from 0 and
# toggles at the times in toggles. Outputs change 5 ns after their edge.
# extra lengthens the precharge, as a faulty sequencer would.
proc sequencer {biasCycles preCycles gapCycles toggles stop {extra 0}} {
    set delay 5e-9
    set events {}
    foreach time $toggles {
        lappend events [list $time pd]
    }
    for {set k 1} {$k * $::period < $stop} {incr k} {
        lappend events [list [expr {$k * $::period}] rise]
        lappend events [list [expr {($k + 0.5) * $::period}] fall]
    }
    set events [lsort -real -index 0 $events]

    foreach name {clk pd bias_en boost pre iso ready clk_seq} {
        dict set changes $name {}
    }
    dict set changes pd [list {0.0 1}]
    set pd 1
    set state [dict create sync0 0 sync1 0 bias_en 0 boost 0 pre 0 iso 0 ready 0 count 0 idle 0]
    foreach event $events {
        lassign $event time kind
        set before $state
        switch -- $kind {
            pd {
                set pd [expr {!$pd}]
                dict lappend changes pd [list $time $pd]
                if {$pd} {
                    set state [dict map {key value} $state {expr 0}]
                }
            }
            rise {
                dict lappend changes clk [list $time 1]
                if {$pd || [dict get $state idle]} {
                    continue
                }
                dict lappend changes clk_seq [list $time 1]
                dict with state {
                    set next [list $sync0 $sync1 $bias_en $boost $pre $iso $ready $count]
                    lassign $next n0 n1 nb nbo np ni nr nc
                    set n0 1
                    set n1 $sync0
                    if {$sync1 && !$ready} {
                        if {!$bias_en} {
                            set nb 1; set nbo 1; set ni 1
                        } elseif {$boost} {
                            if {$count == $biasCycles - 1} {
                                set nbo 0; set np 1; set nc 0
                            } else {
                                set nc [expr {$count + 1}]
                            }
                        } elseif {$pre} {
                            if {$count == $preCycles - 1 + $extra} {
                                set np 0; set nc 0
                            } else {
                                set nc [expr {$count + 1}]
                            }
                        } elseif {$count == $gapCycles - 1} {
                            set ni 0; set nr 1
                        } else {
                            set nc [expr {$count + 1}]
                        }
                    }
                    lassign [list $n0 $n1 $nb $nbo $np $ni $nr $nc] \
                        sync0 sync1 bias_en boost pre iso ready count
                }
            }
            fall {
                dict lappend changes clk [list $time 0]
                if {!$pd && ![dict get $state idle]} {
                    dict lappend changes clk_seq [list $time 0]
                    dict set state idle [dict get $state ready]
                }
            }
        }
        foreach name {bias_en boost pre iso ready} {
            if {[dict get $state $name] != [dict get $before $name]} {
                dict lappend changes $name [list [expr {$time + $delay}] [dict get $state $name]]
            }
        }
    }
    set waves {}
    dict for {name list} $changes {
        dict set waves $name [wave $list $stop]
    }
    return $waves
}

# Releases 0.7 of a period and assertions 0.3 after an edge: pd in ready,
# then in the bias phase, then a last wake-up. Phases of 4, 3 and 1 cycles.
set toggles [lmap k {2.7 20.3 23.7 29.3 32.7} {expr {$k * $period}}]
set stop    [expr {52 * $period}]
set cycles  {sync 3 bias 4 pre 3 gap 1}
set plan    {ready bias end}

# ----------------------------------------------------------------------------
# Source and log readers
# ----------------------------------------------------------------------------

test logic-1.1 "localparams of a module" -body {
    set path [writeBytes [scratchFile params.sv] \
        "module m;\n    localparam int BIAS_CYCLES = 32;\n    localparam PRE_CYCLES  = 24;\nendmodule\n"]
    logic::params $path {PRE_CYCLES BIAS_CYCLES}
} -result {PRE_CYCLES 24 BIAS_CYCLES 32}

test logic-1.2 "missing source" -body {
    logic::params [scratchFile absent.sv] {BIAS_CYCLES}
} -returnCodes error -match glob -result "logic::params: no such file: *"

test logic-1.3 "missing localparam" -body {
    set path [writeBytes [scratchFile params.sv] "module m;\n    localparam int PRE_CYCLES = 24;\n"]
    logic::params $path {BIAS_CYCLES}
} -returnCodes error -match glob -result "logic::params: no localparam BIAS_CYCLES in *"

test logic-1.4 "localparam that is not a plain integer" -body {
    set path [writeBytes [scratchFile params.sv] "    localparam int BIAS_CYCLES = 4 * 8;\n"]
    logic::params $path {BIAS_CYCLES}
} -returnCodes error -match glob -result "*is not a plain integer: \"4 \\* 8\""

test logic-1.5 "localparam declared twice" -body {
    set path [writeBytes [scratchFile params.sv] \
        "localparam int GAP_CYCLES = 1;\nlocalparam int GAP_CYCLES = 2;\n"]
    logic::params $path {GAP_CYCLES}
} -returnCodes error -match glob -result "*declared more than once*"

test logic-1.6 "figure of a log" -body {
    set path [writeBytes [scratchFile reset.log] "note: x = 3 here\nunknowns = 12\n"]
    logic::figure $path unknowns
} -result 12

test logic-1.7 "log without the figure" -body {
    set path [writeBytes [scratchFile reset.log] "FATAL: ready not reached\n"]
    logic::figure $path unknowns
} -returnCodes error -match glob -result "logic::figure: no line \"unknowns = N\" in *"

test logic-1.8 "empty log" -body {
    logic::figure [writeBytes [scratchFile reset.log] ""] unknowns
} -returnCodes error -match glob -result "logic::figure: no line*"

test logic-1.9 "garbled figure" -body {
    logic::figure [writeBytes [scratchFile reset.log] "unknowns = x\n"] unknowns
} -returnCodes error -match glob -result "*is not a whole number: \"x\""

test logic-1.10 "figure printed twice" -body {
    logic::figure [writeBytes [scratchFile reset.log] "unknowns = 0\nunknowns = 0\n"] unknowns
} -returnCodes error -match glob -result "logic::figure: more than one line*"

# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

test logic-2.1 "crossings of a pulse" -body {
    lmap edge [logic::edges {0 1 2 3 4} {0 0 1.2 1.2 0} 0.6] {
        format "%.2f %d" {*}$edge
    }
} -result {{1.50 1} {3.50 0}}

test logic-2.2 "edges of unequal lists" -body {
    logic::edges {0 1 2} {0 1} 0.6
} -returnCodes error -result "logic::edges: time has 3 samples, data 2"

test logic-2.3 "edges of a single sample" -body {
    logic::edges {0} {0} 0.6
} -returnCodes error -result "logic::edges: fewer than two samples"

test logic-2.4 "stretches at mid-rail" -body {
    logic::dwell {0 1 2 3 4 5 6} {0 0.6 0.6 0 0.6 1.2 1.2} 0.3 0.9 1.5
} -result {{1 3}}

# ----------------------------------------------------------------------------
# Wake-up sequence
# ----------------------------------------------------------------------------

test logic-3.1 "clean sequencer" -body {
    set waves [sequencer 4 3 1 $toggles $stop]
    logic::sequence $waves 0.6 $period $cycles $plan
} -result {0 {}}

test logic-3.2 "precharge one cycle long" -body {
    set waves [sequencer 4 3 1 $toggles $stop 1]
    lassign [logic::sequence $waves 0.6 $period $cycles $plan] failures messages
    list $failures [lindex $messages 0]
} -result {12 {wake-up 1: pre fall on clock edge 10 not seen}}

test logic-3.3 "gated clock left running" -body {
    set waves [sequencer 4 3 1 $toggles $stop]
    lassign [dict get $waves clk] t x
    dict set waves clk_seq [list $t $x]
    lassign [logic::sequence $waves 0.6 $period $cycles $plan] failures messages
    list $failures [lsearch -all -inline $messages "*gated clock*"]
} -match glob -result {4 {{wake-up 1: gated clock runs after ready, 7 rising edges}\
    {wake-up 1: reset not clean*3 gated clock edges*}\
    {wake-up 2: reset not clean*3 gated clock edges*}\
    {wake-up 3: gated clock runs after ready, 8 rising edges}}}

test logic-3.4 "unknown output" -body {
    set waves [sequencer 4 3 1 $toggles $stop]
    lassign [dict get $waves pre] t x
    dict set waves pre [list $t [lmap value $x {expr {$value == 0 ? 0.6 : $value}}]]
    lassign [logic::sequence $waves 0.6 $period $cycles $plan] failures messages
    list [expr {$failures > 0}] [lindex $messages 0]
} -result {1 {pre unknown from 0 to 9.006 us}}

test logic-3.5 "run cut before the last release" -body {
    set waves [sequencer 4 3 1 $toggles [expr {30 * $period}]]
    logic::sequence $waves 0.6 $period $cycles $plan
} -returnCodes error -match glob -result "logic::sequence: pd falls 2 and rises 2 times*"

test logic-3.6 "no clock while pd is high" -body {
    set waves [sequencer 4 3 1 $toggles $stop]
    lassign [dict get $waves clk] t x
    set x [lmap time $t value $x {
        expr {$time > 20.3e-6 && $time < 23.7e-6 ? 0.0 : $value}
    }]
    dict set waves clk [list $t $x]
    logic::sequence $waves 0.6 $period $cycles $plan
} -returnCodes error -result "logic::sequence: wake-up 1: no clock edge while pd is high"

test logic-3.7 "missing waveform" -body {
    set waves [sequencer 4 3 1 $toggles $stop]
    logic::sequence [dict remove $waves clk_seq] 0.6 $period $cycles $plan
} -returnCodes error -result "logic::sequence: no waveform clk_seq"

test logic-3.8 "plan without its end" -body {
    set waves [sequencer 4 3 1 $toggles $stop]
    logic::sequence $waves 0.6 $period $cycles {ready bias}
} -returnCodes error -match glob -result "logic::sequence: plan must end with end*"

# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

test logic-4.1 "largest distance in a window" -body {
    logic::deviation {0 1 2 3 4} {1 2 3 2 1} {1 1 1 1 1} 0.5 2.5
} -match within -result {2.0 1e-12}

test logic-4.2 "window beyond the data" -body {
    logic::deviation {0 1 2} {1 1 1} {1 1 1} 1 3
} -returnCodes error -match glob -result "logic::deviation: window*lies outside the data*"

removeScratch
cleanupTests

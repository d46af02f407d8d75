#!/usr/bin/env tclsh
# ============================================================================
# lf_seq_flow.tcl    routed lf_seq: DRC count and corner slacks
# ============================================================================
# Run from the repository root as: tclsh flow/lf_seq_flow.tcl
# openroad runs this same file once for each corner, with LF_SEQ_CORNER set.

set results build/orfs/results/ihp-sg13g2/lf_seq/base
set reports build/orfs/reports/ihp-sg13g2/lf_seq/base
set logs    build/orfs
set sdc     flow/lf_seq/constraint.sdc
set derate  0.05

# Liberty and wire scaling of each corner. The extraction rules hold one
# nominal corner, so the slow corner takes 11 % more resistance and
# capacitance and the fast corner 11 % less.
set corners {
    slow {lib sg13g2_stdcell_slow_1p08V_125C.lib rc 1.11}
    fast {lib sg13g2_stdcell_fast_1p32V_m40C.lib rc 0.89}
}

# ----------------------------------------------------------------------------
# Corner session (inside openroad)
# ----------------------------------------------------------------------------

if {[info exists ::env(LF_SEQ_CORNER)]} {
    set corner $::env(LF_SEQ_CORNER)
    set lib    [dict get $corners $corner lib]
    set rc     [dict get $corners $corner rc]

    read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/$lib
    read_db      $results/6_final.odb
    read_sdc     $sdc
    set_propagated_clock [all_clocks]

    extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules
    adjust_rc -res_factor $rc -cc_factor $rc -gndc_factor $rc
    write_spef $logs/lf_seq_$corner.spef
    read_spef  $logs/lf_seq_$corner.spef

    set_timing_derate -early [expr {1.0 - $derate}]
    set_timing_derate -late  [expr {1.0 + $derate}]

    # A signal net with two or more pins and no wire is unrouted.
    set unrouted 0
    foreach net [[ord::get_db_block] getNets] {
        if {[$net getSigType] in {POWER GROUND}} continue
        set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
        if {$pins >= 2 && [$net getWire] eq "NULL"} { incr unrouted }
    }

    # worst_slack_cmd is in seconds, and far out of range with no path.
    foreach {name side} {setup max hold min} {
        set slack [expr {[sta::worst_slack_cmd $side] * 1e9}]
        if {abs($slack) > 1e6} { error "no constrained $name path at $corner" }
        puts [format "lf_seq_flow %s %s %.4f" $corner $name $slack]
    }
    puts "lf_seq_flow $corner unrouted $unrouted"
    exit 0
}

# ----------------------------------------------------------------------------
# Bench (inside tclsh)
# ----------------------------------------------------------------------------

set tool lf_seq_flow
source [file join [file dirname [info script]] text.tcl]

foreach program {make openroad} {
    if {[auto_execok $program] eq ""} { fail "$program is not installed" }
}
foreach variable {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($variable)]} { fail "$variable is not set" }
}

# Flow
file mkdir build
if {[catch {exec make flow >& build/lf_seq_flow.make.log}]} {
    fail "make flow failed, see build/lf_seq_flow.make.log"
}

# Routing DRC: each violation opens with a 'violation type' line, followed by
# its sources and its box.
set report $reports/5_route_drc.rpt
if {[catch {open $report r} handle]} { fail "cannot read $report" }
set drc 0
foreach line [split [read $handle] "\n"] {
    if {[string trim $line] eq ""} continue
    if {[regexp {^\s*violation type:} $line]} {
        incr drc
    } elseif {![regexp {^\s*(srcs:|bbox\s*=|comment:)} $line]} {
        close $handle
        fail "unparsed line in $report: $line"
    }
}
close $handle

# Corners, one Liberty each
set setup {}
set hold {}
set unrouted {}
dict for {corner values} $corners {
    set log $logs/lf_seq_$corner.sta.log
    set ::env(LF_SEQ_CORNER) $corner
    set status [catch {exec openroad -exit -no_init -no_splash -threads 1 [info script] > $log 2>@1}]
    unset ::env(LF_SEQ_CORNER)
    if {$status} { fail "openroad failed at $corner, see $log" }

    set found {}
    set handle [open $log r]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^lf_seq_flow (\S+) (setup|hold|unrouted) (\S+)$} $line -> name kind value]} {
            if {$name ne $corner || ![string is double -strict $value]} {
                close $handle
                fail "unparsed line in $log: $line"
            }
            dict set found $kind $value
        }
    }
    close $handle
    foreach kind {setup hold unrouted} {
        if {![dict exists $found $kind]} { fail "no $kind figure in $log" }
    }
    lappend setup    [dict get $found setup]
    lappend hold     [dict get $found hold]
    lappend unrouted [dict get $found unrouted]
    puts stderr [format "lf_seq_flow: %-4s setup %.4f ns, hold %.4f ns" $corner \
        [dict get $found setup] [dict get $found hold]]
}

# Figures
puts "violations = [expr {$drc + [tcl::mathfunc::max {*}$unrouted]}]"
puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]

#!/usr/bin/env tclsh
# ============================================================================
# logic.tcl    sequencer RTL around the filter model, reset test
# ============================================================================
# Run from the repository root. The model holds no kit device and no corner
# bears on the bench, so the deck written here leaves out $SIGNOFF_HEADER.

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set meas [file join [file dirname $here] meas]
source [file join $meas raw.tcl]
source [file join $meas signal.tcl]
source [file join $meas logic.tcl]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc note {message} {
    puts "logic: $message"
}

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

set vdd_d     1.2
set period    1e-6
set edge      5e-9
set i0        50e-9
set clock_lag 1.0e-6

# Clock cycles, with the release in the low half of clk. bias_en rises on
# the third edge, after the two synchroniser flops.
set sync      3
set idle      6
set hold      3

# The model has no precharge, so its capacitors start from the power-down
# operating point when en first rises, and the output then takes about
# 190 us from the release to come within 0.1 I0 of its input. The output is
# therefore judged 150 to 170 us after ready in the first wake-up, which is
# the only one that starts from that point.
set settle_from 150e-6
set settle_to   170e-6
set settle_band [expr {0.1 * $i0}]

set plan {ready bias ready pre ready gap end}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

if {[catch {exec make -s logic-bench >@ stderr 2>@ stderr} message]} {
    fail "make logic-bench failed: $message"
}
foreach path {build/lf_seq_probe.vvp build/lf_seq_reset_rtl.vvp
              build/lf_seq_reset_cells.vvp build/lf_filter.osdi} {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
}

if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work build/logic
}
file mkdir $work
set work [file normalize $work]

if {[catch {logic::params rtl/lf_seq.sv {BIAS_CYCLES PRE_CYCLES GAP_CYCLES}} lengths]} {
    fail $lengths
}
set cycles [dict create \
    sync  $sync \
    bias  [dict get $lengths BIAS_CYCLES] \
    pre   [dict get $lengths PRE_CYCLES] \
    gap   [dict get $lengths GAP_CYCLES]]
note "phases from rtl/lf_seq.sv: bias [dict get $cycles bias],\
    precharge [dict get $cycles pre], gap [dict get $cycles gap] cycles"

# ----------------------------------------------------------------------------
# Reset from unknown, Icarus
# ----------------------------------------------------------------------------

set unknowns 0
foreach view {rtl cells} {
    set log [file join $work reset_$view.log]
    if {[catch {exec vvp -n -N build/lf_seq_reset_$view.vvp > $log 2>@1} message]} {
        fail "reset test of the $view view failed, see $log: $message"
    }
    if {[catch {logic::figure $log unknowns} count]} {
        fail $count
    }
    note "$count unknown output samples in the $view view"
    incr unknowns $count
}

# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------
# Clock edges are counted from the first at clock_lag. Every release falls
# 0.7 of a period after an edge and every assertion of pd 0.3 after one.

set bias_cycles [dict get $cycles bias]
set pre_cycles  [dict get $cycles pre]
set gap_cycles  [dict get $cycles gap]
set to_ready    [expr {$bias_cycles + $pre_cycles + $gap_cycles}]

set settle_cycles [expr {int(ceil($settle_to / $period)) + 1}]

set pd_points [list 0 $vdd_d]
set start 2
set index 0
foreach phase $plan {
    set release [expr {$clock_lag + ($start + 0.7) * $period}]
    lappend pd_points $release $vdd_d [expr {$release + $edge}] 0
    set first [expr {$start + $sync}]
    switch -- $phase {
        bias  { set cut [expr {$first + $bias_cycles / 2}] }
        pre   { set cut [expr {$first + $bias_cycles + $pre_cycles / 2}] }
        gap   { set cut [expr {$first + $bias_cycles + $pre_cycles + ($gap_cycles - 1) / 2}] }
        ready {
            set wait [expr {$index == 0 ? $settle_cycles : $idle}]
            set cut  [expr {$first + $to_ready + $wait}]
        }
        end   { set last_ready [expr {$first + $to_ready}] }
    }
    if {$phase ne "end"} {
        set assertion [expr {$clock_lag + ($cut + 0.3) * $period}]
        lappend pd_points $assertion 0 [expr {$assertion + $edge}] $vdd_d
        set start [expr {$cut + $hold}]
    }
    incr index
}
set pulses [expr {$last_ready + $idle + 1}]
set tend   [expr {$clock_lag + ($last_ready + $idle + 2) * $period}]

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

set osdi [file normalize build/lf_filter.osdi]
set vvp  [file normalize build/lf_seq_probe.vvp]

set deck "* logic bench: lf_seq RTL in Icarus drives the filter model\n"
append deck [format {
.param vdd_d  = %g
.param i0     = %g
.param period = %g
.param edge   = %g

* ============================================================================
* Stimulus
* ============================================================================

* clk from a 1 kOhm driver into the pin, stopped at its source after ready
Vclk     clk_src 0      pulse(0 {vdd_d} %g {edge} {edge} {period/2 - edge} {period} %d)
Rclk     clk_src clk    1k
Cclk     clk     0      20f
Vpd      pd      0      pwl(%s)

* 0.5 I0 step on top of the class-A bias
Iin      0       src    pwl(0 {i0} 1u {i0} 1.1u {1.5*i0})
Vin      src     in     0

* ============================================================================
* Sequencer
* ============================================================================

Ain      [clk pd] [clk_d pd_d] logic_in
Arst     pd_d    rst_b_d logic_not
Aseq     [clk_d rst_b_d] [bias_en_d boost_d pre_d iso_d ready_d clk_seq_d] logic_seq
Aout     [bias_en_d boost_d pre_d iso_d ready_d clk_seq_d]
+        [bias_en boost pre iso ready clk_seq] logic_out

* One threshold at half of vdd_d, because a band would read as unknown on
* every edge.
.model logic_in  adc_bridge in_low={0.5*vdd_d} in_high={0.5*vdd_d}
+                rise_delay=1n fall_delay=1n
.model logic_not d_inverter rise_delay=1n fall_delay=1n
.model logic_out dac_bridge out_low=0 out_high={vdd_d} out_undef={0.5*vdd_d}
+                t_rise={edge} t_fall={edge}
.model logic_seq d_cosim simulation="ivlng" sim_args=["%s"]

* ============================================================================
* Filter
* ============================================================================

N1       in      out    bias_en lf_filter_m
Vout     out     0      0
.model lf_filter_m lf_filter i0={i0} c1=8.21p c2=31.75p cpar=0.28p nfut=26.68m ven=0.6

* ============================================================================
* Analysis
* ============================================================================

.control
pre_osdi %s
set num_threads=1
save v(clk) v(pd) v(bias_en) v(boost) v(pre) v(iso) v(ready) v(clk_seq) i(vin) i(vout)
tran 10n %g 0 %g
write logic.raw
.endc
.end
} $vdd_d $i0 $period $edge $clock_lag $pulses [join $pd_points] $vvp $osdi $tend [expr {$period / 10}]]

set deck_path [file join $work logic.sp]
set channel [open $deck_path w]
puts -nonewline $channel $deck
close $channel

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

# -n keeps a .spiceinit of the run folder out, and ngspice's exit code does
# not show every error, so the log is searched as well.
set log [file join $work logic.log]
file delete -force [file join $work logic.raw]
set env(OMP_NUM_THREADS) 1
if {[catch {exec sh -c {cd "$1" && exec ngspice -n -b logic.sp} sh $work > $log 2>@1} message]} {
    fail "ngspice failed, see $log: $message"
}
set channel [open $log r]
set text [read $channel]
close $channel
foreach line [split $text "\n"] {
    if {[regexp -nocase {error|abort|timestep too small|cannot|not found|unknown} $line]} {
        fail "ngspice reports \"[string trim $line]\", see $log"
    }
}

if {[catch {raw::read [file join $work logic.raw]} data]} {
    fail $data
}
set t [dict get $data time]
if {[lindex $t end] < $tend * (1.0 - 1e-9)} {
    fail "the transient stopped at [lindex $t end] s, before $tend s"
}

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

set waves {}
foreach name {clk pd bias_en boost pre iso ready clk_seq} {
    dict set waves $name [list $t [dict get $data v($name)]]
}
if {[catch {logic::sequence $waves [expr {0.5 * $vdd_d}] $period $cycles $plan} result]} {
    fail $result
}
lassign $result failures messages
foreach message $messages {
    note $message
}

# output against input after the first wake-up, until pd rises again
set threshold [expr {0.5 * $vdd_d}]
set pd_rise   [lindex [lsearch -inline -index 1 [logic::edges $t [dict get $data v(pd)] $threshold] 1] 0]
set ready_rise [lindex [lsearch -inline -index 1 [logic::edges $t [dict get $data v(ready)] $threshold] 1] 0]
if {$ready_rise eq "" || $ready_rise > $pd_rise} {
    incr failures
    note "ready did not rise in the first wake-up, output settling not shown"
} else {
    set from [expr {$ready_rise + $settle_from}]
    set to   [expr {min($ready_rise + $settle_to, $pd_rise - 0.1 * $period)}]
    if {$to <= $from} {
        incr failures
        note "pd rises less than [expr {$settle_from * 1e6}] us after ready, output settling not shown"
    } else {
        set iin  [dict get $data i(vin)]
        set iout [lmap value [dict get $data i(vout)] {expr {-$value}}]
        if {[catch {logic::deviation $t $iout $iin $from $to} worst]} {
            fail $worst
        }
        note [format "output within %.3g nA of the input from %.1f to %.1f us after ready" \
            [expr {$worst * 1e9}] [expr {($from - $ready_rise) * 1e6}] [expr {($to - $ready_rise) * 1e6}]]
        if {$worst > $settle_band} {
            incr failures
            note [format "output off the input by more than %.3g nA" [expr {$settle_band * 1e9}]]
        }
    }
}

puts "failures = $failures"
puts "unknowns = $unknowns"

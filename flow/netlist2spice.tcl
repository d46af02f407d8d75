#!/usr/bin/env tclsh
# ============================================================================
# netlist2spice.tcl    Yosys JSON netlist to SPICE subcircuit
# ============================================================================
# Usage: tclsh flow/netlist2spice.tcl NETLIST.json TOP CELLS.spice OUT.spice
#        [POWER GROUND]

package require Tcl 8.6
package require json

set tool netlist2spice
source [file join [file dirname [info script]] text.tcl]

proc spice_name {name} {
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return [string trimright $name _]
}

# A netlist read with the kit's cells as blackboxes lists only the connected
# pins of an instance, so the others take the direction of the blackbox.
proc cell_pin_direction {design info type pin} {
    if {[dict exists $info port_directions $pin]} {
        return [dict get $info port_directions $pin]
    }
    if {[dict exists $design modules $type ports $pin direction]} {
        return [dict get $design modules $type ports $pin direction]
    }
    return ""
}

if {[llength $argv] ni {4 6}} {
    fail "usage: netlist2spice.tcl NETLIST.json TOP CELLS.spice OUT.spice \[POWER GROUND\]"
}
lassign $argv netlist_path top cells_path out_path power ground
if {$power eq ""} { set power vdd_d }
if {$ground eq ""} { set ground vss }

# ----------------------------------------------------------------------------
# Kit pin order
# ----------------------------------------------------------------------------

# Continuation lines are joined first, because a long .subckt line may wrap.
set kit_text [regsub -all {\n\+} [read_text $cells_path] " "]
set pin_order [dict create]
foreach line [split $kit_text "\n"] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        set pins [lsearch -all -inline -not -regexp [regexp -all -inline {\S+} $pins] {=}]
        dict set pin_order $cell $pins
    }
}
if {[dict size $pin_order] == 0} { fail "no subcircuits in $cells_path" }

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

set design [json::json2dict [read_text $netlist_path]]
if {![dict exists $design modules $top]} { fail "module $top not in $netlist_path" }
set module [dict get $design modules $top]

# Port names first, then public nets, then generated names.
set net_names [dict create]
set used_names [dict create]
set port_names {}
dict for {port info} [dict get $module ports] {
    set bits [dict get $info bits]
    if {[llength $bits] != 1} { fail "port $port is a bus, only scalar ports are supported" }
    set name [spice_name $port]
    dict set net_names [lindex $bits 0] $name
    dict set used_names $name 1
    lappend port_names $name
}
foreach hidden {0 1} {
    dict for {net info} [dict get $module netnames] {
        if {[dict get $info hide_name] != $hidden} continue
        set bits [dict get $info bits]
        set index 0
        foreach bit $bits {
            if {[string is integer -strict $bit] && ![dict exists $net_names $bit]} {
                set name [spice_name $net]
                if {[llength $bits] > 1} { append name _$index }
                if {$hidden || [dict exists $used_names $name]} { set name net$bit }
                dict set net_names $bit $name
                dict set used_names $name 1
            }
            incr index
        }
    }
}

# ----------------------------------------------------------------------------
# Instances
# ----------------------------------------------------------------------------

set lines {}
set count 0
dict for {cell info} [dict get $module cells] {
    set type [dict get $info type]
    if {![dict exists $pin_order $type]} { fail "cell $type of $cell has no subcircuit in $cells_path" }
    set connections [dict get $info connections]
    set nodes {}
    foreach pin [dict get $pin_order $type] {
        switch -- $pin {
            VDD { lappend nodes $power; continue }
            VSS { lappend nodes $ground; continue }
        }
        if {![dict exists $connections $pin]} {
            if {[cell_pin_direction $design $info $type $pin] ne "output"} {
                fail "input $pin of $cell ($type) is not connected"
            }
            lappend nodes [spice_name nc_${count}_$pin]
            continue
        }
        set bits [dict get $connections $pin]
        set bit [lindex $bits 0]
        if {[llength $bits] != 1 || ![dict exists $net_names $bit]} {
            fail "pin $pin of $cell ($type) is tied to '$bits', map constants to tie cells"
        }
        lappend nodes [dict get $net_names $bit]
    }
    foreach pin [dict keys $connections] {
        if {$pin ni [dict get $pin_order $type]} { fail "pin $pin of $type is not in $cells_path" }
    }
    lappend lines "X[incr count]_[regsub {^sg13g2_} $type {}] [join $nodes] $type"
}
if {$count == 0} { fail "module $top has no cells" }

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

set handle [open $out_path w]
puts $handle "* Generated by flow/netlist2spice.tcl from [file tail $netlist_path] (Yosys), do not edit"
puts $handle "* $count cells of [file tail $cells_path]"
puts $handle ".include [file normalize $cells_path]"
puts $handle ""
puts $handle ".subckt $top [join $port_names] $power $ground"
foreach line $lines { puts $handle $line }
puts $handle ".ends $top"
close $handle

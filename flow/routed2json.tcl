# ============================================================================
# routed2json.tcl    routed lf_seq netlist to Yosys JSON
# ============================================================================
# Run from the repository root as: yosys -c flow/routed2json.tcl

yosys -import

set kit     $::env(PDK_ROOT)/ihp-sg13g2
set cells   $kit/libs.ref/sg13g2_stdcell
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set spice   $cells/spice/sg13g2_stdcell.spice
set results build/orfs/results/ihp-sg13g2/lf_seq/base
set build   [expr {[info exists ::env(LF_BUILD)] ? $::env(LF_BUILD) : "build"}]

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ----------------------------------------------------------------------------
# Cells left out of the final Verilog
# ----------------------------------------------------------------------------

# The flow's final Verilog leaves out physical-only cells (fill, and tap,
# decap or antenna cells where the flow places them). Each one must have a
# subcircuit without a single device, or else it would be missing from the
# cells view. Here they are the filler cells, whose subcircuits are empty.
set devices [dict create]
set subcircuit ""
foreach line [split [regsub -all {\n\+} [read_text $spice] " "] "\n"] {
    set line [string trim $line]
    if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
        set subcircuit $name
        dict set devices $name 0
    } elseif {[regexp -nocase {^\.ends} $line]} {
        set subcircuit ""
    } elseif {$subcircuit ne "" && [regexp {^[A-Za-z]} $line]} {
        dict incr devices $subcircuit
    }
}

set instantiated [dict create]
foreach {line master} [regexp -all -inline -line {^\s*(\w+)\s+\S+\s*\(} [read_text $results/6_final.v]] {
    dict set instantiated $master 1
}

set def [read_text $results/6_final.def]
if {![regexp {\nCOMPONENTS\s+(\d+)\s*;(.*?)\nEND COMPONENTS} $def -> count components]} {
    error "no COMPONENTS in $results/6_final.def"
}
set placed [regexp -all -inline -line {^\s*-\s+\S+\s+(\w+)} $components]
if {[llength $placed] != 2 * $count} {
    error "read [expr {[llength $placed] / 2}] of $count components in $results/6_final.def"
}

set dropped [dict create]
foreach {line master} $placed {
    if {[dict exists $instantiated $master]} continue
    if {![dict exists $devices $master]} {
        error "$master is placed but has no subcircuit in $spice"
    }
    if {[dict get $devices $master] > 0} {
        error "$master holds devices but is not in $results/6_final.v"
    }
    dict incr dropped $master
}
dict for {master number} $dropped {
    log "Left out of the cells view: $number $master (no devices)"
}

# ----------------------------------------------------------------------------
# Port order
# ----------------------------------------------------------------------------

# The flow writes the ports in alphabetical order. The benches instantiate
# lf_seq by position, so the header takes the order of the synthesised
# netlist again.
set header {module\s+lf_seq\s*\(([^)]*)\)\s*;}
set routed [read_text $results/6_final.v]
if {![regexp $header [read_text $build/lf_seq.v] -> ports] || ![regexp $header $routed -> routed_ports]} {
    error "no lf_seq header in $build/lf_seq.v or $results/6_final.v"
}
set ports [regexp -all -inline {[^\s,]+} $ports]
if {[lsort $ports] ne [lsort [regexp -all -inline {[^\s,]+} $routed_ports]]} {
    error "the ports of $results/6_final.v differ from $build/lf_seq.v"
}
regsub $header $routed "module lf_seq ([join $ports {, }]);" routed
set handle [open $build/lf_seq_routed.v w]
puts -nonewline $handle $routed
close $handle

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

read_liberty -lib $liberty
read_verilog $build/lf_seq_routed.v
hierarchy -check -top lf_seq
select -assert-none t:\$*

tee -o $build/lf_seq_routed.stat stat
write_json $build/lf_seq_routed.json

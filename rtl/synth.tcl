# ============================================================================
# synth.tcl    Yosys synthesis of lf_seq onto sg13g2 cells
# ============================================================================
# Run from the repository root as: yosys -c rtl/synth.tcl

yosys -import

# ----------------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------------

set kit      $::env(PDK_ROOT)/ihp-sg13g2
set cells    $kit/libs.ref/sg13g2_stdcell
set liberty  $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set spice    $cells/spice/sg13g2_stdcell.spice
set excluded $kit/libs.tech/librelane/sg13g2_stdcell/synth_exclude.cells
set build    [expr {[info exists ::env(LF_BUILD)] ? $::env(LF_BUILD) : "build"}]

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ----------------------------------------------------------------------------
# Don't-use list
# ----------------------------------------------------------------------------

# The stock exclude list, the clock-gate cells by name in case that list
# changes, and every Liberty cell that has no subcircuit in the kit's SPICE
# file, because build/lf_seq.spice could not be simulated with it.
set dont_use [list sg13g2_lgcp_1 sg13g2_slgcp_1]
foreach name [split [read_text $excluded] "\n"] {
    set name [string trim $name]
    if {$name ne ""} { lappend dont_use $name }
}

set subcircuits {}
foreach {line name} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} [read_text $spice]] {
    dict set subcircuits $name 1
}
set liberty_cells 0
foreach {line name} [regexp -all -inline -line {^\s*cell\s*\(\s*"?(\w+)"?\s*\)} [read_text $liberty]] {
    incr liberty_cells
    if {![dict exists $subcircuits $name]} { lappend dont_use $name }
}
if {[dict size $subcircuits] == 0 || $liberty_cells == 0} {
    error "no cells found in $spice or $liberty"
}
set dont_use [lsort -unique $dont_use]

set dont_use_args {}
foreach name $dont_use { lappend dont_use_args -dont_use $name }

# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

read_liberty -lib $liberty
read_slang rtl/lf_seq.sv --top lf_seq
hierarchy -check -top lf_seq
synth -top lf_seq -flatten

# dfflibmap puts a separate inverter on the reset of every flop. They are
# merged before abc, which would otherwise map each of them.
dfflibmap -liberty $liberty {*}$dont_use_args
opt_merge
abc -liberty $liberty {*}$dont_use_args
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# ----------------------------------------------------------------------------
# Checks and output
# ----------------------------------------------------------------------------

check -assert -noinit
select -assert-none t:\$*
foreach name $dont_use {
    select -assert-none t:$name
}

tee -o $build/lf_seq.stat stat -liberty $liberty
write_json $build/lf_seq.json
write_verilog -noattr $build/lf_seq.v

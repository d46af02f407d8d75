# ============================================================================
# dynrange.tcl    dynamic range from the model and the transistors
# ============================================================================

set tool dynrange
source [file join [pwd] model run.tcl]
need_signoff

# 1 kHz tones from 50% to 120% of IA. Above 100% the class-A input turns
# negative and THD rises steeply, so the grid is finest there.
set modulations {0.5 0.6 0.7 0.8 0.85 0.9 0.95 1.0 1.025 1.05 1.1 1.2}

if {[catch {
    set parameters [block_parameters]
    set sweep [model_thd thd $parameters $modulations 1e3]
    set largest [model::limit $sweep -40.0]

    set noise [model::figures [run_deck noise model/channel_noise.sp {}] {in_rms_pa}]
    set noise_pa [dict get $noise in_rms_pa]
    if {$noise_pa <= 0.0} {
        error "input noise of $noise_pa pA"
    }
} message]} {
    fail $message
}

show_parameters $parameters
foreach point $sweep {
    lassign $point modulation thd
    if {$thd ne ""} {
        show [format thd_%03d_db [expr {round($modulation * 100)}]] $thd
    }
}
set amplitude [expr {$largest * [dict get $parameters iin]}]
show largest_pct [expr {$largest * 100}]
show in_rms_pa   $noise_pa
show dr_db       [expr {20.0 * log10($amplitude / sqrt(2.0) / ($noise_pa * 1e-12))}]

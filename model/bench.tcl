# ============================================================================
# bench.tcl    Verilog-A model against the transistors
# ============================================================================

set tool model
source [file join [pwd] model run.tcl]
need_signoff

if {[catch {
    set parameters [block_parameters]

    run_deck model_tones model/model_tones.sp $parameters
    set model_khz [expr {[cutoff [file join $folder model_tones.raw] i(vout)] / 1e3}]

    run_deck channel_tones model/channel_tones.sp {}
    set channel_khz [expr {[cutoff [file join $folder tones.raw] i(vread)] / 1e3}]
} message]} {
    fail $message
}

show_parameters $parameters
show model_khz      $model_khz
show channel_khz    $channel_khz
show f3db_error_pct [model::error_pct $model_khz $channel_khz]

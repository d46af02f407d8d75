# ============================================================================
# run.tcl    decks and block runs of the model benches
# ============================================================================

set root [pwd]
source [file join $root meas raw.tcl]
source [file join $root meas signal.tcl]
source [file join $root meas figures.tcl]
source [file join $root meas model.tcl]
source [file join $root flow text.tcl]

proc need_signoff {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD_D} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set"
        }
    }
    set ::folder $::env(SIGNOFF_DIR)
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# A deck is the body's title, the corner's header and netlist, the given
# parameters and the body, whose placeholders map replaces. Project paths in
# its includes are made absolute, because ngspice runs in the run folder.
# Outside the sign-off a model-only deck has no header, so vdd_d is set here.

proc run_deck {name body parameters {netlist 1} {map {}}} {
    global root
    set lines [split [read_text [file join $root $body]] "\n"]
    set text "[lindex $lines 0]\n"
    if {[info exists ::env(SIGNOFF_HEADER)]} {
        append text ".include $::env(SIGNOFF_HEADER)\n"
        if {$netlist} {
            append text ".include $::env(SIGNOFF_NETLIST)\n"
        }
    } else {
        append text ".param vdd_d = 1.2\n"
    }
    if {[llength $parameters] > 0} {
        append text ".param"
        dict for {key value} $parameters {
            append text " $key=[format %.10g $value]"
        }
        append text "\n"
    }
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+((circuits|build|benches|model)/\S+)$} $line -> path]} {
            set line ".include [file join $root $path]"
        }
        append text "[string map $map $line]\n"
    }
    append text ".end\n"
    return [run_text $name $text]
}

proc run_text {name text} {
    global folder
    write_text [file join $folder $name.sp] $text
    set log [file join $folder $name.log]
    if {[catch {exec -ignorestderr sh -c "cd '$folder' && ngspice -b '$name.sp'" > $log 2>@1} message]} {
        error "ngspice stopped on $name.sp ($message), see $log"
    }
    return [read_text $log]
}

# The tones start with the run and are read over 1 ms from 250 us.
proc cutoff {raw vector} {
    set data [raw::read $raw [list time $vector]]
    set t [dict get $data time]
    set x [dict get $data $vector]
    set tones {}
    foreach freq {1000 3000 5000 7000 9000 11000 13000 15000 17000} {
        lappend tones [list $freq $t $x 250e-6 1.25e-3]
    }
    return [figure::cutoff $tones]
}

proc show {name value} {
    puts [format "%s = %.6g" $name $value]
}

# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------
# I0 from lf_bias and lf_src, then the node capacitances, one junction array
# and the enabled core's ratios. The model's class-A input (iin) is the core
# input current that lf_in passes with IA at I0.

proc block_parameters {} {
    set bias [model::figures [run_deck bias model/bias.sp {}] {i0 vbnc}]
    set blocks [model::figures \
        [run_deck blocks model/blocks.sp [dict create i0 [dict get $bias i0] vbnc [dict get $bias vbnc]]] \
        {core_in core_out v_c1 v_c2 junction_i c1 gm cpar c2}]

    set i0   [dict get $bias i0]
    set nfut [expr {[dict get $blocks junction_i] / [dict get $blocks gm]}]
    set ratios [model::ratios $i0 [dict get $blocks core_in] [dict get $blocks core_out] \
        [dict get $blocks v_c1] [dict get $blocks v_c2] $nfut]

    return [dict create \
        i0      $i0 \
        c1      [dict get $blocks c1] \
        c2      [dict get $blocks c2] \
        cpar    [dict get $blocks cpar] \
        nfut    $nfut \
        sink    [dict get $ratios sink] \
        divider [dict get $ratios divider] \
        iin     [dict get $blocks core_in]]
}

proc show_parameters {parameters} {
    show i0_na   [expr {[dict get $parameters i0] * 1e9}]
    show c1_pf   [expr {[dict get $parameters c1] * 1e12}]
    show c2_pf   [expr {[dict get $parameters c2] * 1e12}]
    show cpar_pf [expr {[dict get $parameters cpar] * 1e12}]
    show nfut_mv [expr {[dict get $parameters nfut] * 1e3}]
    show sink    [dict get $parameters sink]
    show divider [dict get $parameters divider]
    show iin_na  [expr {[dict get $parameters iin] * 1e9}]
}

# ----------------------------------------------------------------------------
# THD of the model
# ----------------------------------------------------------------------------
# One ngspice run takes a tone of each modulation at one frequency. Each
# tone starts at 100 us and THD is taken over three periods from 350 us, as
# in the thd bench. Returns a list of {modulation thd_db}; a run that ngspice
# could not finish gives an empty THD.

proc model_thd {name parameters modulations frequency} {
    global folder
    set start   350e-6
    set periods 3
    set stop [expr {$start + double($periods) / $frequency}]
    set step [format %.4g [expr {min(0.5e-6, 0.5e-3 / $frequency)}]]
    set runs ""
    foreach modulation $modulations {
        set tag [format %04d [expr {round($modulation * 1000)}]]
        append runs "alterparam modulation = $modulation\nreset\n"
        append runs "tran $step $stop 0 $step\n"
        append runs "write ${name}_$tag.raw i(vout)\n"
    }
    set parameters [dict merge $parameters [dict create ftone $frequency]]
    catch {run_deck $name model/model_thd.sp $parameters 0 [list @RUNS@ $runs]}

    set results {}
    foreach modulation $modulations {
        set tag [format %04d [expr {round($modulation * 1000)}]]
        set raw [file join $folder ${name}_$tag.raw]
        set thd ""
        if {[file exists $raw]} {
            catch {
                set data [raw::read $raw {time i(vout)}]
                set thd [signal::thd [dict get $data time] [dict get $data i(vout)] \
                    $frequency $start $periods 10]
            }
        }
        lappend results [list $modulation $thd]
    }
    return $results
}

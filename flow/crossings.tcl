#!/usr/bin/env tclsh
# ============================================================================
# crossings.tcl    block benches at the corner crossings
# ============================================================================
# Usage: tclsh flow/crossings.tcl run CORNER BENCH
#        tclsh flow/crossings.tcl table
#
# run copies one hand deck of benches/blocks/ into build/crossings/CORNER/
# BENCH/ with the corner's model sections, temperature and supplies, runs it
# and writes figures.txt. table collects every figures.txt, those of the
# sign-off benches included, into build/crossings/table.md.

package require Tcl 8.6

set tool crossings
source [file join [file dirname [info script]] text.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root meas raw.tcl]
source [file join $root meas signal.tcl]

set config    [file join $root flow crossings.toml]
set out_root  [file join $root build crossings]
set kit       [file join $env(PDK_ROOT) ihp-sg13g2]

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Reads the [[corner]] tables of the configuration and of every file that it
# includes, in order. Only the keys that corners use are understood.

proc read_corners {path} {
    global root
    set corners {}
    set inside 0
    foreach line [split [read_text $path] \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} { continue }
        if {[regexp {^include\s*=\s*"([^"]+)"$} $line -> included]} {
            lappend corners {*}[read_corners [file join $root $included]]
            continue
        }
        if {[string match {\[*} $line]} {
            if {$inside} { lappend corners $current }
            set inside [expr {$line eq {[[corner]]}}]
            set current [dict create]
            continue
        }
        if {!$inside} { continue }
        if {[regexp {^params\s*=\s*\{(.*)\}$} $line -> items]} {
            foreach item [split $items ,] {
                if {![regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $item -> key value]} {
                    fail "$path: cannot read corner parameter \"$item\""
                }
                dict set current $key $value
            }
        } elseif {[regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set current $key $value
        } else {
            fail "$path: cannot read corner line \"$line\""
        }
    }
    if {$inside} { lappend corners $current }
    return $corners
}

proc corner {name} {
    global config
    foreach item [read_corners $config] {
        if {[dict get $item name] eq $name} {
            foreach key {res cap hbt} {
                if {![dict exists $item $key]} { dict set item $key typ }
            }
            foreach key {name process vdd temp vdd_d} {
                if {![dict exists $item $key]} { fail "corner $name has no $key" }
            }
            return $item
        }
    }
    fail "no corner $name in $config"
}

# Core node levels for the precharge bench, from the loops bench at 0, 27
# and 70 C; they follow the temperature far more than the process.
proc node_level {temp} {
    if {$temp <= 10} { return 0.56 }
    if {$temp >= 50} { return 0.45 }
    return 0.50
}

# ----------------------------------------------------------------------------
# Deck substitution
# ----------------------------------------------------------------------------
# Every pattern must match exactly once, so a deck that changes shape stops
# the run instead of running at the wrong corner.

proc substitute {text pattern replacement} {
    set count [regsub -all -line $pattern $text $replacement result]
    if {$count != 1} {
        fail "pattern \"$pattern\" matched $count times"
    }
    return $result
}

proc param_line {name value} {
    return [list "^\\.param\\s+$name\\s*=.*\$" ".param $name = $value"]
}

proc corner_deck {bench item inputs} {
    global root
    set deck [dict get {
        bias       bias.sp
        input      input.sp
        core       core.sp
        pre_switch pre_switch.sp
        lshift     lshift.sp
    } $bench]
    set text [read_text [file join $root benches blocks $deck]]

    set mos   mos_[dict get $item process]
    set lines [list \
        {^\.lib\s+cornerMOShv\.lib\s+\S+$} ".lib cornerMOShv.lib $mos" \
        {^\.temp\s+\S+$}                   ".temp [dict get $item temp]"]
    if {$bench eq "lshift"} {
        lappend lines {^\.lib\s+cornerMOSlv\.lib\s+\S+$} ".lib cornerMOSlv.lib $mos"
        lappend lines {^\.lib\s+cornerCAP\.lib\s+\S+$} ".lib cornerCAP.lib cap_[dict get $item cap]"
        lappend lines {*}[param_line vdd_v   [dict get $item vdd]]
        lappend lines {*}[param_line vdd_d_v [dict get $item vdd_d]]
    } else {
        foreach {lib key} {cornerRES res cornerCAP cap cornerHBT hbt} {
            lappend lines "^\\.lib\\s+$lib\\.lib\\s+\\S+\$" \
                ".lib $lib.lib ${key}_[dict get $item $key]"
        }
        lappend lines {*}[param_line vdd [dict get $item vdd]]
    }
    switch $bench {
        input {
            lappend lines {*}[param_line i0 [dict get $inputs i0]]
        }
        core {
            lappend lines {*}[param_line i0   [dict get $inputs i0]]
            lappend lines {*}[param_line vbnc [dict get $inputs vbnc]]
        }
        pre_switch {
            lappend lines {*}[param_line vnode [node_level [dict get $item temp]]]
        }
    }
    foreach {pattern replacement} $lines {
        set text [substitute $text $pattern $replacement]
    }

    set circuits [file join $root circuits]
    return [string map [list ../../circuits/ $circuits/] $text]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc read_figures {path} {
    set figures [dict create]
    if {![file exists $path]} { return $figures }
    foreach line [split [read_text $path] \n] {
        if {[regexp {^(\w+)\s+(\S.*)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc log_figures {log} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp "^\\s*(\[A-Za-z_\]\\w*)\\s*=\\s*($number)(\\s|\$)" $line -> name value]} {
            if {$name ne "Stack"} { dict set figures $name $value }
        } elseif {[regexp {^\w+ \w+: (.*)$} $line -> pairs]} {
            # sign-off bench summary, as "tones slow: f3db_khz=6.2"
            foreach pair $pairs {
                if {[regexp "^(\\w+)=($number),?\$" $pair -> name value]} {
                    dict set figures $name $value
                }
            }
        } elseif {[regexp "THD: ($number) %" $line -> value]} {
            dict set figures thd_pct $value
        }
    }
    return $figures
}

proc deck_param {text name} {
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\[0-9.\]+)u\\s*\$" $text -> value]} {
        fail "no .param $name in microseconds"
    }
    return [expr {$value * 1e-6}]
}

# I0 settling to 1% after en, from the raw file, read before en falls
proc bias_settling {folder deck} {
    set ten [deck_param $deck ten]
    set tpd [deck_param $deck tpd]
    set data [raw::read [file join $folder bias.raw] {time i(vd)}]
    set t {}
    set x {}
    foreach time [dict get $data time] value [dict get $data i(vd)] {
        if {$time > $tpd - 1e-6} { break }
        lappend t $time
        lappend x $value
    }
    set final [lindex $x end]
    return [expr {[signal::settle $t $x $final [expr {0.01 * abs($final)}] $ten] * 1e6}]
}

# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

proc run {corner_name bench} {
    global out_root kit env
    set item   [corner $corner_name]
    set folder [file join $out_root $corner_name $bench]
    file mkdir $folder
    file delete -force [file join $folder figures.txt]

    # I0 and vbnc of the same corner feed the input and core benches
    set inputs [dict create]
    if {$bench in {input core}} {
        set bias [read_figures [file join $out_root $corner_name bias figures.txt]]
        if {![dict exists $bias i0_na] || ![dict exists $bias vbnc_v]} {
            fail "$corner_name: the bias bench has no I0 or vbnc yet"
        }
        dict set inputs i0   [format %.4gn [dict get $bias i0_na]]
        dict set inputs vbnc [dict get $bias vbnc_v]
    }

    set deck [corner_deck $bench $item $inputs]
    if {$bench eq "bias"} {
        set deck [substitute $deck {^\.end$} ".control\nrun\nwrite bias.raw i(vd)\nquit\n.endc\n.end"]
    }
    write_text [file join $folder $bench.sp] $deck
    file copy -force [file join $kit libs.tech ngspice .spiceinit] $folder

    # times gives the CPU time of ngspice as a child of the shell
    set env(PDK) ihp-sg13g2
    set env(OMP_NUM_THREADS) 1
    set script "ngspice -b $bench.sp > $bench.log 2>&1; code=\$?; times > cpu.txt; exit \$code"
    set code [catch {exec bash -c "cd '$folder' && $script"}]

    set log [read_text [file join $folder $bench.log]]
    set figures [log_figures $log]
    set cpu [lindex [split [read_text [file join $folder cpu.txt]] \n] 1]
    if {[regexp {^(\d+)m([0-9.]+)s} $cpu -> minutes seconds]} {
        dict set figures cpu_s [format %.0f [expr {60 * $minutes + $seconds}]]
    }

    # A run that stops is recorded with its reason, so that the table shows it
    set status ok
    if {$code} {
        set status "ngspice exit"
    }
    foreach {pattern reason} {
        {timestep too small}   "timestep too small"
        {simulation\(s\) aborted} "aborted"
        {[Ee]rror}             "error in the log"
        {failed}               "measurement failed"
    } {
        if {[regexp -line ".*$pattern.*" $log found]} {
            set status "$reason: [string trim $found]"
            break
        }
    }
    if {$status eq "ok" && $bench eq "bias"} {
        if {[catch {bias_settling $folder $deck} settle]} {
            set status "settling: $settle"
        } else {
            dict set figures settle_us [format %.2f $settle]
        }
    }
    dict set figures status $status

    set lines {}
    dict for {name value} $figures {
        lappend lines "$name $value"
    }
    write_text [file join $folder figures.txt] "[join $lines \n]\n"
    puts "$corner_name $bench: $status"
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
# One row a figure, one column a corner, the specification's corners first.

set shown {
    bias       {i0_na settle_us i0_ratio_50us bias_ua idd_ua idd_pd_na vbnc_v cpu_s}
    input      {icore_na icore_bias_err_pct icore_step_pct ireg_v ireg_bias_err_pct
                i0_step_pct in_on_ua in_pd_na all_on_ua cpu_s}
    core       {dc_gain f3db_khz thd_pct cpu_s}
    pre_switch {copy1_mv copy2_mv slew2_us drop1_mv drop2_mv kick1_mv kick2_mv cpu_s}
    lshift     {delay_rise_ns delay_fall_ns delay_b_rise_ns delay_b_fall_ns
                idd_low_na idd_high_na y_high_v y_b_high_v y_during_vdd_d_ramp_v
                y_with_vdd_d_off_v vdd_d_trip_v cpu_s}
    seqblock   {vdds_at_reset_ratio flops_not_reset shifter_high_in_pd phase_errors
                vdds_droop_pct reset_release_us cpu_user_s}
    tones      {f3db_khz cpu_user_s}
    thd        {thd_db cpu_user_s}
}

proc table {} {
    global out_root config shown
    set names {}
    foreach item [read_corners $config] { lappend names [dict get $item name] }

    set failed 0
    set text ""
    dict for {bench figures} $shown {
        set columns {}
        set results [dict create]
        foreach name $names {
            set folder [file join $out_root $name $bench]
            set path [file join $folder figures.txt]
            set log  [file join $folder sim.log]
            if {[file exists $path]} {
                set found [read_figures $path]
            } elseif {[file exists $log]} {
                set found [log_figures [read_text $log]]
                dict set found status [expr {[dict exists $found [lindex [dict get $shown $bench] 0]] ? "ok" : "no figures"}]
            } else {
                continue
            }
            lappend columns $name
            dict set results $name $found
            if {[dict get $found status] ne "ok"} { incr failed }
        }
        if {[llength $columns] == 0} { continue }

        append text "\n## $bench\n\n| Figure | [join $columns { | }] |\n"
        append text "|---|[string repeat ---| [llength $columns]]\n"
        foreach figure [concat status [dict get $shown $bench]] {
            set cells {}
            foreach name $columns {
                set found [dict get $results $name]
                lappend cells [expr {[dict exists $found $figure] ? [dict get $found $figure] : ""}]
            }
            append text "| $figure | [join $cells { | }] |\n"
        }
    }
    write_text [file join $out_root table.md] $text
    puts -nonewline $text
    if {$failed} { fail "$failed run(s) did not finish" }
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

switch -- [lindex $argv 0] {
    run {
        if {[llength $argv] != 3} { fail "usage: crossings.tcl run CORNER BENCH" }
        run [lindex $argv 1] [lindex $argv 2]
    }
    table {
        table
    }
    default {
        fail "usage: crossings.tcl run CORNER BENCH | table"
    }
}

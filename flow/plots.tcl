#!/usr/bin/env tclsh
# ============================================================================
# plots.tcl    datasheet plots from bench runs and model sweeps
# ============================================================================
# Usage: tclsh flow/plots.tcl response PNG CORNER...
#        tclsh flow/plots.tcl wake PNG CORNER...
#        tclsh flow/plots.tcl thd PNG CORNER...

package require Tcl 8.6

set tool plots
source [file join [file dirname [info script]] text.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root meas raw.tcl]
source [file join $root meas signal.tcl]
source [file join $root meas figures.tcl]

set plot_root  [file join $root build plots]
set sweep_root [file join $root build sweeps]

set colours {typical #1f4e9c slow #c0392b fast #2e8b57}
set terminal "set terminal pngcairo size 640,400 font 'DejaVu Sans,10' noenhanced"

# ----------------------------------------------------------------------------
# Run folders and gnuplot
# ----------------------------------------------------------------------------

# signoff sim --out FOLDER keeps each deck's files under spec/BENCH/CORNER.
proc run_folder {bench corner} {
    global plot_root
    set folder [file join $plot_root ${bench}_$corner spec $bench $corner]
    if {![file isdirectory $folder]} {
        fail "no run of $bench at $corner in $folder; make plots runs\
            signoff sim signoff/lerlogfilter.toml $bench --corner $corner\
            --samples 0 --out build/plots/${bench}_$corner"
    }
    return $folder
}

proc read_number {path} {
    set text [string trim [read_text $path]]
    if {![string is double -strict $text]} {
        fail "$path holds no number: \"$text\""
    }
    return $text
}

proc colour {corner} {
    global colours
    if {[dict exists $colours $corner]} {
        return [dict get $colours $corner]
    }
    return #555555
}

proc datablock {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows {
        append text [join $row " "] \n
    }
    append text "EOD\n"
    return $text
}

proc gnuplot {script png} {
    global terminal
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is missing; on Debian install it with\
            apt-get install -y gnuplot-nox"
    }
    file mkdir [file dirname $png]
    set partial $png.part
    set script "$terminal\nset output '$partial'\n$script\nunset output\n"
    if {[catch {exec -ignorestderr gnuplot << $script 2>@ stderr} message]} {
        file delete -force $partial
        fail "gnuplot: $message"
    }
    file rename -force $partial $png
}

# ----------------------------------------------------------------------------
# Frequency response from the tones bench
# ----------------------------------------------------------------------------
# Same tones and window as post::tones. The input holds the seven tones at
# one amplitude, so each gain is taken relative to the 1 kHz tone.

proc plot_response {png corners} {
    set frequencies {1000 3000 5000 7000 9000 11000 13000}
    set t0 350e-6
    set t1 [expr {$t0 + 1e-3}]

    set script ""
    set curves {}
    foreach corner $corners {
        set raw [file join [run_folder tones $corner] tones.raw]
        if {[catch {raw::read $raw {time i(vread)}} data]} { fail $data }
        set t [dict get $data time]
        set x [dict get $data i(vread)]

        set gains {}
        foreach frequency $frequencies {
            set amplitude [dict get [signal::tone $t $x $frequency $t0 $t1] amplitude]
            lappend gains [expr {20.0 * log10($amplitude)}]
        }
        set reference [lindex $gains 0]
        set rows {}
        set relative {}
        foreach frequency $frequencies gain $gains {
            lappend relative [expr {$gain - $reference}]
            lappend rows [list [expr {$frequency / 1e3}] [format %.4f [lindex $relative end]]]
        }
        set cutoff [expr {[signal::crossing $frequencies $relative -3.0] / 1e3}]
        puts [format "response: %-8s -3 dB at %.2f kHz" $corner $cutoff]

        append script [datablock $corner $rows]
        lappend curves [format {$%s with linespoints lw 2 pt 7 ps 0.8 lc rgb '%s' title '%s, -3 dB at %.2f kHz'} \
            $corner [colour $corner] $corner $cutoff]
    }

    append script {
set logscale x
set xrange [0.9:14]
set yrange [-14:2]
set xtics (1, 2, 3, 5, 7, 9, 11, 13)
set xlabel 'Frequency (kHz)'
set ylabel 'Gain relative to 1 kHz (dB)'
set grid
set key bottom left box opaque
set arrow from graph 0, first -3 to graph 1, first -3 nohead dt 2 lc rgb '#777777'
set label '-3 dB' at 0.95, -2.4 tc rgb '#777777'
}
    append script "plot [join $curves {, }]\n"
    gnuplot $script $png
}

# ----------------------------------------------------------------------------
# Wake-up from the wake bench
# ----------------------------------------------------------------------------
# Upper panel the output current, lower panel its distance from the final
# value in % of IA, which the bench takes as I0, with the 1% band. Final
# value and band are those of post::wake.

proc plot_wake {png corners} {
    set script ""
    set upper {}
    set lower {}
    foreach corner $corners {
        set folder  [run_folder wake $corner]
        set ia      [read_number [file join $folder ia.txt]]
        set release [read_number [file join $folder release.txt]]
        if {[catch {raw::read [file join $folder wake.raw] {time i(vread)}} data]} { fail $data }
        set t [dict get $data time]
        set x [dict get $data i(vread)]

        set end   [lindex $t end]
        set final [signal::mean $t $x [expr {$end - 50e-6}] $end]
        set settle [expr {1e6 * [figure::wake $t $x $release [expr {0.01 * $ia}] 50e-6]}]
        puts [format "wake: %-8s IA %.2f nA, settles in %.1f us" $corner [expr {$ia * 1e9}] $settle]

        set rows {}
        foreach time $t value $x {
            if {$time < $release} { continue }
            lappend rows [list [format %.4f [expr {($time - $release) * 1e6}]] \
                [format %.5f [expr {$value * 1e9}]] \
                [format %.5f [expr {100.0 * ($value - $final) / $ia}]]]
        }
        append script [datablock $corner $rows]
        set style [format "lw 1.5 lc rgb '%s'" [colour $corner]]
        lappend upper [format {$%s using 1:2 with lines %s title '%s'} $corner $style $corner]
        lappend lower [format {$%s using 1:3 with lines %s title '%s, settles in %.1f µs'} $corner $style $corner $settle]
    }

    append script {
set multiplot
set grid
set xrange [0:*]
set lmargin 11
set rmargin 2

set size 1, 0.48
set origin 0, 0.52
set format x ''
set xlabel ''
set tmargin 1
set bmargin 0.5
set yrange [-30:70]
set ylabel 'Output (nA)'
set key bottom right
}
    append script "plot [join $upper {, }]\n"
    append script {
set size 1, 0.52
set origin 0, 0
set format x '%g'
set xlabel 'Time after pd release (µs)'
set tmargin 0.5
set bmargin 3
set yrange [-5:5]
set ylabel 'From final (% of I0)'
set object 1 rectangle from graph 0, first -1 to graph 1, first 1 behind fc rgb '#dddddd' fs solid noborder
set key top right box opaque
}
    append script "plot [join $lower {, }]\nunset multiplot\n"

    gnuplot $script $png
}

# ----------------------------------------------------------------------------
# THD against amplitude from the model sweep
# ----------------------------------------------------------------------------
# Each sweep file holds one header line starting with # and then two
# columns, modulation in % and THD in dBc.

proc read_sweep {path} {
    if {![file exists $path]} {
        fail "no model sweep $path; the THD plot needs the model's THD\
            against amplitude at this corner"
    }
    set lines [split [string trim [read_text $path]] \n]
    if {![string match #* [lindex $lines 0]]} {
        fail "$path: the first line must be a header starting with #"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2
                || ![string is double -strict [lindex $fields 0]]
                || ![string is double -strict [lindex $fields 1]]} {
            fail "$path: \"$line\" is not two numbers"
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        fail "$path holds fewer than two points"
    }
    return $rows
}

proc plot_thd {png corners} {
    global sweep_root
    set script ""
    set curves {}
    foreach corner $corners {
        set rows [read_sweep [file join $sweep_root thd_amplitude_$corner.txt]]
        append script [datablock $corner $rows]
        lappend curves [format {$%s with linespoints lw 2 pt 7 ps 0.6 lc rgb '%s' title '%s'} \
            $corner [colour $corner] $corner]
    }

    append script {
set xlabel 'Modulation, input peak over IA (%)'
set ylabel 'THD (dBc)'
set grid
set key bottom right box opaque
set arrow from graph 0, first -40 to graph 1, first -40 nohead dt 2 lc rgb '#777777'
set label '-40 dBc' at graph 0.02, first -38.5 tc rgb '#777777'
}
    append script "plot [join $curves {, }]\n"
    gnuplot $script $png
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

set corners [lassign $argv kind png]
if {$png eq "" || [llength $corners] == 0} {
    fail "usage: tclsh flow/plots.tcl response|wake|thd PNG CORNER..."
}
switch -- $kind {
    response { plot_response $png $corners }
    wake     { plot_wake $png $corners }
    thd      { plot_thd $png $corners }
    default  { fail "unknown plot \"$kind\"" }
}

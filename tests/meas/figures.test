# ============================================================================
# figures.test    tests of the bench figures and post-processing
# ============================================================================

source [file join [file dirname [info script]] common.tcl]
source [file join $root meas figures.tcl]

set post [file join $root meas post.tcl]

# Offset plus sines, components as {amplitude frequency phase}
proc sines {t offset components} {
    lmap time $t {
        set value $offset
        foreach {amplitude freq phase} $components {
            set value [expr {$value + $amplitude * sin(2.0 * $::pi * $freq * $time + $phase)}]
        }
        set value
    }
}

# Held at final + step until release, then decays to final
proc settling {t final step release tau} {
    lmap time $t {
        expr {$final + $step * exp(-max($time - $release, 0.0) / $tau)}
    }
}

# Second-order Butterworth magnitude
proc butterworth {freq corner} {
    expr {1.0 / sqrt(1.0 + ($freq / $corner) ** 4)}
}

# ----------------------------------------------------------------------------
# Raw files and post.tcl runs
# ----------------------------------------------------------------------------

# ngspice ascii raw layout
proc rawText {t x} {
    append text "Title: * figures.test\n" \
        "Date: Thu Jan  1 00:00:00  1970\n" \
        "Plotname: Transient Analysis\n" \
        "Flags: real\n" \
        "No. Variables: 2\n" \
        "No. Points: [llength $t]\n" \
        "Variables:\n" \
        "\t0\ttime\ttime\n" \
        "\t1\ti(vread)\tcurrent\n" \
        "Values:\n"
    set point 0
    foreach time $t value $x {
        append text [format " %d\t%.15e\n\t%.15e\n\n" $point $time $value]
        incr point
    }
    return $text
}

# The same with two channels, as the floquet bench writes them
proc rawPair {t a b} {
    append text "Title: * figures.test\n" \
        "Date: Thu Jan  1 00:00:00  1970\n" \
        "Plotname: Transient Analysis\n" \
        "Flags: real\n" \
        "No. Variables: 3\n" \
        "No. Points: [llength $t]\n" \
        "Variables:\n" \
        "\t0\ttime\ttime\n" \
        "\t1\ti(v.xa.vread)\tcurrent\n" \
        "\t2\ti(v.xb.vread)\tcurrent\n" \
        "Values:\n"
    set point 0
    foreach time $t x $a y $b {
        append text [format " %d\t%.15e\n\t%.15e\n\t%.15e\n\n" $point $time $x $y]
        incr point
    }
    return $text
}

# Empty folder for one post.tcl run
proc benchFolder {name} {
    set folder [scratchFile $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Returns {status stdout stderr}; an empty folder leaves SIGNOFF_DIR unset.
proc runPost {folder args} {
    set output [scratchFile [file tail $folder].stdout]
    set errors [scratchFile [file tail $folder].stderr]
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {$folder ne ""} {
        set ::env(SIGNOFF_DIR) $folder
    }
    set status 0
    try {
        exec [info nameofexecutable] $::post {*}$args >$output 2>$errors
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } finally {
        unset -nocomplain ::env(SIGNOFF_DIR)
        array set ::env $saved
    }
    return [list $status [readBytes $output] [readBytes $errors]]
}

# Lines of the form "name = value"
proc figureLines {text} {
    regexp -all -inline -line {^\s*\S+\s*=.*$} $text
}

# Figure of a successful run
proc postFigure {folder bench name} {
    lassign [runPost $folder $bench] status output errors
    if {$status != 0} {
        error "post.tcl $bench exited with $status: [string trim $errors]"
    }
    set lines [figureLines $output]
    if {[llength $lines] != 1
            || ![regexp {^(\S+) = (\S+)$} [lindex $lines 0] -> printed value]
            || $printed ne $name} {
        error "post.tcl $bench printed \"[string trim $output]\", expected one $name line"
    }
    return $value
}

# Failure without a printed figure
proc postFailure {folder args} {
    lassign [runPost $folder {*}$args] status output errors
    list [expr {$status != 0}] [figureLines $output] [expr {[string trim $errors] ne ""}]
}

# ----------------------------------------------------------------------------
# Bench waveforms
# ----------------------------------------------------------------------------

# Start-up transient before the windows
proc startup {t x} {
    lmap time $t value $x {expr {$value + 1e-6 * exp(-$time / 20e-6)}}
}

set channelTime [unevenGrid 0.0 1.35e-3 2700 51]
set channelWave [startup $channelTime \
    [sines $channelTime 50e-9 {20e-9 1e3 0.3 1e-9 32e3 1.1}]]

# 1% second and 0.5% third harmonic
set thdTime [unevenGrid 0.0 5.35e-3 5350 52]
set thdWave [startup $thdTime \
    [sines $thdTime 50e-9 {20e-9 1e3 0.2 0.2e-9 2e3 0.7 0.1e-9 3e3 1.9}]]
set thdExpected [expr {20.0 * log10(sqrt(1e-4 + 0.25e-4))}]

# Rises from zero to 0.5 ia, tau 8 us
set ia 5e-8
set wakeTau 8e-6
set wakeTime [unevenGrid 0.0 250e-6 500 53]
set wakeWave [settling $wakeTime [expr {0.5 * $ia}] [expr {-0.5 * $ia}] 2e-6 $wakeTau]
set wakeExpected [expr {$wakeTau * log(0.5 * $ia / (0.01 * $ia)) * 1e6}]

set toneFreqs {1000 3000 5000 7000 9000 11000 13000}

# 64 points a period, four periods after 350 us, as the tones bench
proc toneRun {freq corner} {
    set t1 [expr {100e-6 + 250e-6 + 4.0 / $freq}]
    set t [uniformGrid 0.0 $t1 [expr {round($t1 * 64 * $freq)}]]
    list $t [sines $t 50e-9 [list [expr {5e-9 * [butterworth $freq $corner]}] $freq 0.4]]
}

# all tones of the tones bench in one 1.35 ms run, as that bench writes it
proc toneSum {freqs corner} {
    set t [uniformGrid 0.0 1.35e-3 6750]
    set parts {}
    set phase 0.4
    foreach freq $freqs {
        lappend parts [expr {5e-9 * [butterworth $freq $corner]}] $freq $phase
        set phase [expr {$phase + 0.7}]
    }
    list $t [sines $t 50e-9 $parts]
}

# ----------------------------------------------------------------------------
# figure::reject
# ----------------------------------------------------------------------------

test figures-1.1 "rejection of 20 nA at 1 kHz against 1 nA at 32 kHz" -body {
    figure::reject $channelTime $channelWave 1e3 32e3 350e-6 1.35e-3
} -match within -result [list [expr {20.0 * log10(20.0)}] 0.05]

test figures-1.2 "larger high tone gives a negative rejection" -body {
    set x [sines $channelTime 50e-9 {1e-9 1e3 0.3 20e-9 32e3 1.1}]
    figure::reject $channelTime $x 1e3 32e3 350e-6 1.35e-3
} -match within -result [list [expr {-20.0 * log10(20.0)}] 0.05]

test figures-1.3 "missing high tone" -body {
    set x [sines $channelTime 50e-9 {20e-9 1e3 0.3 0.0 32e3 1.1}]
    figure::reject $channelTime $x 1e3 32e3 350e-6 1.35e-3
} -returnCodes error -match glob -result {figure::reject: no output at*}

test figures-1.4 "rejection window outside the data" -body {
    figure::reject $channelTime $channelWave 1e3 32e3 350e-6 2.35e-3
} -returnCodes error -match glob -result {*outside the data*}

# ----------------------------------------------------------------------------
# figure::cutoff
# ----------------------------------------------------------------------------

set tones [lmap freq $toneFreqs {
    lassign [toneRun $freq 8e3] t x
    list $freq $t $x 350e-6 [lindex $t end]
}]

test figures-2.1 "cutoff of a second-order Butterworth at 8 kHz" -body {
    figure::cutoff $tones
} -match relative -result {8e3 0.02}

test figures-2.2 "cutoff does not depend on the order of the tones" -body {
    set shuffled [lmap index {3 6 0 5 1 4 2} {lindex $tones $index}]
    expr {[figure::cutoff $shuffled] == [figure::cutoff $tones]}
} -result 1

test figures-2.3 "cutoff from two tones" -body {
    figure::cutoff [lrange $tones 0 1]
} -returnCodes error -match glob -result {figure::cutoff: fewer than three tones}

test figures-2.4 "tones that never fall 3 dB" -body {
    set flat [lmap freq $toneFreqs {
        lassign [toneRun $freq 1e6] t x
        list $freq $t $x 350e-6 [lindex $t end]
    }]
    figure::cutoff $flat
} -returnCodes error -match glob -result {*never falls below -3.0 dB*}

# ----------------------------------------------------------------------------
# figure::wake
# ----------------------------------------------------------------------------

# 25 nA step, tau 10 us, 0.5 nA band
set t [unevenGrid 0.0 400e-6 1600 61]
set expected [expr {10e-6 * log(25e-9 / 0.5e-9)}]

test figures-3.1 "settling of an exponential from above" -body {
    figure::wake $t [settling $t 50e-9 25e-9 5e-6 10e-6] 5e-6 0.5e-9 50e-6
} -match relative -result [list $expected 0.01]

test figures-3.2 "settling of an exponential from below" -body {
    figure::wake $t [settling $t 50e-9 -25e-9 5e-6 10e-6] 5e-6 0.5e-9 50e-6
} -match relative -result [list $expected 0.01]

test figures-3.3 "both approaches settle alike" -body {
    set above [figure::wake $t [settling $t 50e-9 25e-9 5e-6 10e-6] 5e-6 0.5e-9 50e-6]
    set below [figure::wake $t [settling $t 50e-9 -25e-9 5e-6 10e-6] 5e-6 0.5e-9 50e-6]
    expr {abs($above - $below) / $above}
} -match within -result {0.0 1e-9}

test figures-3.4 "settling is counted from the release" -body {
    figure::wake $t [settling $t 50e-9 25e-9 25e-6 10e-6] 25e-6 0.5e-9 50e-6
} -match relative -result [list $expected 0.01]

# tau 1 ms: the last sample lies 1.7 nA from the tail mean
test figures-3.5 "still outside the band at the end" -body {
    figure::wake $t [settling $t 50e-9 100e-9 5e-6 1e-3] 5e-6 0.5e-9 50e-6
} -returnCodes error -match glob -result {*outside the band at the last sample*}

# ----------------------------------------------------------------------------
# post.tcl benches
# ----------------------------------------------------------------------------

test figures-4.1 "post.tcl channel" -setup {
    set folder [benchFolder channel]
    writeBytes [file join $folder channel.raw] [rawText $channelTime $channelWave]
} -body {
    postFigure $folder channel reject_db
} -match within -result [list [expr {20.0 * log10(20.0)}] 0.05]

test figures-4.2 "post.tcl thd" -setup {
    set folder [benchFolder thd]
    writeBytes [file join $folder thd.raw] [rawText $thdTime $thdWave]
} -body {
    postFigure $folder thd thd_db
} -match within -result [list $thdExpected 0.1]

test figures-4.3 "post.tcl wake" -setup {
    set folder [benchFolder wake]
    writeBytes [file join $folder wake.raw] [rawText $wakeTime $wakeWave]
    writeBytes [file join $folder ia.txt] "[format %e $ia]\n"
    writeBytes [file join $folder release.txt] "2e-06\n"
} -body {
    postFigure $folder wake settle_us
} -match relative -result [list $wakeExpected 0.01]

# The same waveform counted from a release 20 us later
test figures-4.3b "post.tcl wake counts from release.txt" -setup {
    set folder [benchFolder wake]
    set late [settling $wakeTime [expr {0.5 * $ia}] [expr {-0.5 * $ia}] 22e-6 $wakeTau]
    writeBytes [file join $folder wake.raw] [rawText $wakeTime $late]
    writeBytes [file join $folder ia.txt] "[format %e $ia]\n"
    writeBytes [file join $folder release.txt] "22e-06\n"
} -body {
    postFigure $folder wake settle_us
} -match relative -result [list $wakeExpected 0.01]

test figures-4.4 "post.tcl tones" -setup {
    set folder [benchFolder tones]
    writeBytes [file join $folder tones.raw] [rawText {*}[toneSum $toneFreqs 8e3]]
} -body {
    postFigure $folder tones f3db_khz
} -match relative -result {8.0 0.02}

# Channel b carries a disturbance from one period on that decays at sigma,
# with a ripple at twice the 6 kHz tone that whole periods remove. Before
# the pulse the channels differ by a floor of 1 fA, as in a real run.
set floquetTime [unevenGrid 0.0 [expr {2.7 / 6e3}] 2700 71]
set floquetA [sines $floquetTime 50e-9 {40e-9 6e3 0.0}]
proc floquetB {a sigma {floor 1e-15}} {
    lmap time $::floquetTime value $a {
        set start [expr {1.0 / 6e3}]
        if {$time < $start} {
            expr {$value + $floor * sin(2.0 * $::pi * 37e3 * $time)}
        } else {
            expr {$value + 1e-9 * exp(-$sigma * ($time - $start))
                * (1.0 + 0.5 * sin(2.0 * $::pi * 12e3 * $time))}
        }
    }
}

# bench folder with the tone frequency that the deck writes
proc floquetFolder {name} {
    set folder [benchFolder $name]
    writeBytes [file join $folder tone.txt] "6000\n"
    return $folder
}

test figures-4.5 "post.tcl floquet" -setup {
    set folder [floquetFolder floquet]
    writeBytes [file join $folder floquet.raw] \
        [rawPair $floquetTime $floquetA [floquetB $floquetA 3e4]]
} -body {
    postFigure $folder floquet exponent_per_s
} -match relative -result {-3e4 0.01}

test figures-4.6 "post.tcl floquet of a growing disturbance" -setup {
    set folder [floquetFolder floquet]
    writeBytes [file join $folder floquet.raw] \
        [rawPair $floquetTime $floquetA [floquetB $floquetA -2e3]]
} -body {
    postFigure $folder floquet exponent_per_s
} -match relative -result {2e3 0.01}

# A floor of 1 pA leaves no sample one period after the pulse above it.
test figures-4.7 "post.tcl floquet with the disturbance down at the floor" -setup {
    set folder [floquetFolder floquet]
    writeBytes [file join $folder floquet.raw] \
        [rawPair $floquetTime $floquetA [floquetB $floquetA 3e4 1e-12]]
} -body {
    postFailure $folder floquet
} -result {1 {} 1}

# Channel a still carries its start-up transient, 3% of its swing a period.
test figures-4.8 "post.tcl floquet on a trajectory that is not yet periodic" -setup {
    set folder [floquetFolder floquet]
    set a [lmap time $floquetTime value $floquetA {
        expr {$value + 20e-9 * exp(-$time / 100e-6)}
    }]
    writeBytes [file join $folder floquet.raw] [rawPair $floquetTime $a [floquetB $a 3e4]]
} -body {
    postFailure $folder floquet
} -result {1 {} 1}

test figures-4.9 "post.tcl floquet on a run that ends too early" -setup {
    set folder [floquetFolder floquet]
    set count [expr {[llength $floquetTime] * 2 / 3}]
    writeBytes [file join $folder floquet.raw] \
        [rawPair [lrange $floquetTime 0 $count] [lrange $floquetA 0 $count] \
            [lrange [floquetB $floquetA 3e4] 0 $count]]
} -body {
    postFailure $folder floquet
} -result {1 {} 1}

# A complex pair turns the difference by 0.6 of a cycle from one period to
# the next, so single phases give slopes far off sigma. The median over the
# phases lands 11% on the slow side.
test figures-4.10 "post.tcl floquet of a turning disturbance" -setup {
    set folder [floquetFolder floquet]
    set b [lmap time $floquetTime value $floquetA {
        set start [expr {1.0 / 6e3}]
        if {$time < $start} {
            expr {$value + 1e-15 * sin(2.0 * $::pi * 37e3 * $time)}
        } else {
            expr {$value + 1e-9 * exp(-3e4 * ($time - $start))
                * cos(2.0 * $::pi * 3.6e3 * ($time - $start))}
        }
    }]
    writeBytes [file join $folder floquet.raw] [rawPair $floquetTime $floquetA $b]
} -body {
    postFigure $folder floquet exponent_per_s
} -match relative -result {-3e4 0.15}

test figures-4.11 "post.tcl floquet without tone.txt" -setup {
    set folder [benchFolder floquet]
    writeBytes [file join $folder floquet.raw] \
        [rawPair $floquetTime $floquetA [floquetB $floquetA 3e4]]
} -body {
    postFailure $folder floquet
} -result {1 {} 1}

test figures-4.12 "post.tcl floquet on a garbled raw file" -setup {
    set folder [floquetFolder floquet]
    set text [rawPair $floquetTime $floquetA [floquetB $floquetA 3e4]]
    set middle [expr {[string length $text] / 2}]
    writeBytes [file join $folder floquet.raw] \
        [string replace $text $middle [expr {$middle + 7}] "x?\x01-e+#"]
} -body {
    postFailure $folder floquet
} -result {1 {} 1}

# ----------------------------------------------------------------------------
# post.tcl failures
# ----------------------------------------------------------------------------

foreach bench {channel thd wake tones floquet} {
    test figures-5.1-$bench "post.tcl $bench without raw files" -setup {
        set folder [benchFolder empty]
        writeBytes [file join $folder ia.txt] "[format %e $ia]\n"
        writeBytes [file join $folder release.txt] "2e-06\n"
    } -body {
        postFailure $folder $bench
    } -result {1 {} 1}
}

foreach {bench time wave} [list channel $channelTime $channelWave \
        thd $thdTime $thdWave wake $wakeTime $wakeWave] {
    test figures-5.2-$bench "post.tcl $bench on a truncated raw file" -setup {
        set folder [benchFolder truncated]
        set text [rawText $time $wave]
        writeBytes [file join $folder $bench.raw] \
            [string range $text 0 [expr {[string length $text] / 2}]]
        writeBytes [file join $folder ia.txt] "[format %e $ia]\n"
        writeBytes [file join $folder release.txt] "2e-06\n"
    } -body {
        postFailure $folder $bench
    } -result {1 {} 1}
}

test figures-5.2-floquet "post.tcl floquet on a truncated raw file" -setup {
    set folder [floquetFolder truncated]
    set text [rawPair $floquetTime $floquetA [floquetB $floquetA 3e4]]
    writeBytes [file join $folder floquet.raw] \
        [string range $text 0 [expr {[string length $text] / 2}]]
} -body {
    postFailure $folder floquet
} -result {1 {} 1}

test figures-5.3 "post.tcl tones with the highest tone missing" -setup {
    set folder [benchFolder missing]
    writeBytes [file join $folder tones.raw] [rawText {*}[toneSum [lrange $toneFreqs 0 end-1] 8e3]]
} -body {
    postFailure $folder tones
} -result {1 {} 1}

test figures-5.4 "post.tcl wake without ia.txt" -setup {
    set folder [benchFolder current]
    writeBytes [file join $folder wake.raw] [rawText $wakeTime $wakeWave]
    writeBytes [file join $folder release.txt] "2e-06\n"
} -body {
    postFailure $folder wake
} -result {1 {} 1}

test figures-5.4b "post.tcl wake without release.txt" -setup {
    set folder [benchFolder current]
    writeBytes [file join $folder wake.raw] [rawText $wakeTime $wakeWave]
    writeBytes [file join $folder ia.txt] "[format %e $ia]\n"
} -body {
    postFailure $folder wake
} -result {1 {} 1}

test figures-5.4c "post.tcl wake with a garbled release.txt" -setup {
    set folder [benchFolder current]
    writeBytes [file join $folder wake.raw] [rawText $wakeTime $wakeWave]
    writeBytes [file join $folder ia.txt] "[format %e $ia]\n"
    writeBytes [file join $folder release.txt] "2e-0x6\n"
} -body {
    postFailure $folder wake
} -result {1 {} 1}

test figures-5.5 "post.tcl with an unknown bench" -setup {
    set folder [benchFolder unknown]
} -body {
    postFailure $folder noise
} -result {1 {} 1}

test figures-5.6 "post.tcl without a bench" -setup {
    set folder [benchFolder unknown]
} -body {
    postFailure $folder
} -result {1 {} 1}

test figures-5.7 "post.tcl without SIGNOFF_DIR" -body {
    postFailure "" channel
} -result {1 {} 1}

removeScratch
cleanupTests

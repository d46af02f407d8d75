# ============================================================================
# signal.test    tests of the waveform measurements
# ============================================================================

source [file join [file dirname [info script]] common.tcl]

set omega [expr {2.0 * $pi * 1e3}]

# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

test signal-1.1 "time and data of unequal length" -body {
    signal::mean {0 1 2} {0 1} 0 1
} -returnCodes error -match glob -result {signal::mean: time has 3 samples, data 2}

test signal-1.2 "descending time" -body {
    signal::mean {0 2 1 3} {0 0 0 0} 0 1
} -returnCodes error -match glob -result {signal::mean: time descends at sample 2}

test signal-1.3 "single sample" -body {
    signal::interp {0} {1} 0
} -returnCodes error -match glob -result {*fewer than two samples}

test signal-1.4 "non-numeric time" -body {
    signal::interp {0 x 2} {0 1 2} 1
} -returnCodes error -match glob -result {*time value "x" at sample 1 is not a finite number}

test signal-1.5 "non-numeric data" -body {
    signal::mean {0 1 2} {0 1 y} 0 1
} -returnCodes error -match glob -result {*data value "y" at sample 2 is not a finite number}

# ----------------------------------------------------------------------------
# interp
# ----------------------------------------------------------------------------

test signal-2.1 "interpolation on uneven steps" -body {
    lmap tq {0 0.5 1 2 3 2.999} {signal::interp {0 1 3} {0 10 -30} $tq}
} -match glob -result {0.0 5.0 10.0 -10.0 -30.0 -29.9*}

test signal-2.2 "interpolation at a repeated time takes the later value" -body {
    signal::interp {0 1 1 2} {0 1 5 5} 1
} -result 5.0

test signal-2.3 "interpolation before the data" -body {
    signal::interp {0 1 3} {0 10 30} -0.1
} -returnCodes error -match glob -result {*outside the data*}

test signal-2.4 "interpolation after the data" -body {
    signal::interp {0 1 3} {0 10 30} 3.1
} -returnCodes error -match glob -result {*outside the data*}

# ----------------------------------------------------------------------------
# mean
# ----------------------------------------------------------------------------

# 1 kHz square wave, +1 in the first half period, with each edge held as two
# samples at the same time
set squareTime  {}
set squareValue {}
for {set half 0} {$half < 12} {incr half} {
    set level [expr {$half % 2 ? -1.0 : 1.0}]
    for {set i 0} {$i <= 5} {incr i} {
        lappend squareTime  [expr {0.5e-3 * ($half + $i / 5.0)}]
        lappend squareValue $level
    }
}

set grid [unevenGrid 0.0 1.0 400 11]

test signal-3.1 "mean of a ramp over a partial window" -body {
    signal::mean $grid $grid 0.2 0.7
} -match within -result {0.45 1e-12}

test signal-3.2 "mean of a parabola" -body {
    signal::mean $grid [lmap t $grid {expr {$t * $t}}] 0.0 1.0
} -match within -result {0.3333333 2e-5}

test signal-3.3 "mean of a sine with offset over whole periods" -body {
    set t [unevenGrid 0.0 3e-3 3000 12]
    set x [lmap time $t {expr {2e-6 + 3e-8 * sin($omega * $time + 0.4)}}]
    signal::mean $t $x 0.5e-3 2.5e-3
} -match within -result {2e-6 1e-13}

test signal-3.4 "mean over uneven steps weights by time" -body {
    signal::mean {0 0.1 1} {0 0 9} 0 1
} -match within -result {4.05 1e-12}

test signal-3.5 "mean of a square wave across its edges" -body {
    list [signal::mean $squareTime $squareValue 0.0 0.5e-3] \
        [signal::mean $squareTime $squareValue 0.25e-3 0.75e-3] \
        [signal::mean $squareTime $squareValue 0.5e-3 0.625e-3]
} -result {1.0 0.0 -1.0}

test signal-3.6 "mean window before the data" -body {
    signal::mean $grid $grid -0.1 0.5
} -returnCodes error -match glob -result {*outside the data*}

test signal-3.7 "mean window after the data" -body {
    signal::mean $grid $grid 0.5 1.1
} -returnCodes error -match glob -result {*outside the data*}

test signal-3.8 "mean window reversed" -body {
    signal::mean $grid $grid 0.7 0.2
} -returnCodes error -match glob -result {*empty window*}

# ----------------------------------------------------------------------------
# tone
# ----------------------------------------------------------------------------

set t [unevenGrid 0.0 5e-3 5000 21]
set x [lmap time $t {expr {1e-6 + 3e-8 * cos($omega * $time + 0.6)}}]

test signal-4.1 "tone amplitude on uneven steps, 1.65 periods" -body {
    dict get [signal::tone $t $x 1e3 0.4e-3 2.05e-3] amplitude
} -match relative -result {3e-8 1e-4}

test signal-4.2 "tone phase" -body {
    dict get [signal::tone $t $x 1e3 0.4e-3 2.05e-3] phase
} -match within -result {0.6 1e-4}

test signal-4.3 "tone mean" -body {
    dict get [signal::tone $t $x 1e3 0.4e-3 2.05e-3] mean
} -match relative -result {1e-6 1e-7}

test signal-4.4 "tone phase sign of a sine" -body {
    set y [lmap time $t {expr {sin($omega * $time)}}]
    dict get [signal::tone $t $y 1e3 1e-3 3e-3] phase
} -match within -result [list [expr {-$pi / 2}] 1e-4]

test signal-4.5 "tone at twice the frequency over whole periods" -body {
    dict get [signal::tone $t $x 2e3 0.4e-3 3.4e-3] amplitude
} -match within -result {0.0 3e-12}

test signal-4.6 "tone of a square wave with repeated time points" -body {
    set fit [signal::tone $squareTime $squareValue 1e3 0.3e-3 4.3e-3]
    list [expr {abs([dict get $fit amplitude] / (4 / $pi) - 1) < 1e-9}] \
        [expr {abs([dict get $fit phase] + $pi / 2) < 1e-9}] \
        [expr {abs([dict get $fit mean]) < 1e-9}]
} -result {1 1 1}

test signal-4.7 "tone window shorter than a period" -body {
    signal::tone $t $x 1e3 1e-3 1.9e-3
} -returnCodes error -match glob -result {*less than one period*}

test signal-4.8 "tone window outside the data" -body {
    signal::tone $t $x 1e3 4.5e-3 5.5e-3
} -returnCodes error -match glob -result {*outside the data*}

# ----------------------------------------------------------------------------
# thd
# ----------------------------------------------------------------------------

# 1 kHz at 3e-8 with 1% second, 0.5% third and 10% fifth harmonic
set t [unevenGrid 0.0 12e-3 12000 31]
set x [lmap time $t {
    set wt [expr {$omega * $time}]
    expr {1e-6 + 3e-8 * cos($wt + 0.2) + 3e-10 * cos(2 * $wt + 0.3)
          + 1.5e-10 * sin(3 * $wt) + 3e-9 * cos(5 * $wt + 1.0)}
}]

test signal-5.1 "THD up to the third harmonic" -body {
    signal::thd $t $x 1e3 0.37e-3 10 3
} -match within -result [list [expr {20 * log10(sqrt(1e-4 + 0.25e-4))}] 0.1]

test signal-5.2 "THD up to the fifth harmonic" -body {
    signal::thd $t $x 1e3 0.37e-3 10 5
} -match within -result [list [expr {20 * log10(sqrt(1e-4 + 0.25e-4 + 1e-2))}] 0.1]

test signal-5.3 "THD of the second harmonic alone" -body {
    signal::thd $t $x 1e3 0.37e-3 10 2
} -match within -result {-40.0 0.1}

test signal-5.4 "THD of a square wave up to the seventh harmonic" -body {
    signal::thd $squareTime $squareValue 1e3 0.3e-3 4 7
} -match within -result [list [expr {20 * log10(sqrt(1 / 9.0 + 1 / 25.0 + 1 / 49.0))}] 1e-6]

test signal-5.5 "THD periods beyond the data" -body {
    signal::thd $t $x 1e3 2.5e-3 10 3
} -returnCodes error -match glob -result {*outside the data*}

test signal-5.6 "THD needs whole periods" -body {
    signal::thd $t $x 1e3 0.0 2.5 3
} -returnCodes error -match glob -result {*periods must be a positive integer*}

test signal-5.7 "THD needs a harmonic" -body {
    signal::thd $t $x 1e3 0.0 2 1
} -returnCodes error -match glob -result {*harmonics must be an integer of at least 2*}

# ----------------------------------------------------------------------------
# settle
# ----------------------------------------------------------------------------

set tau 10e-6
set t [uniformGrid 0.0 100e-6 10000]
set rise [lmap time $t {expr {1.0 - exp(-$time / $tau)}}]

test signal-6.1 "settling of an exponential into 1%" -body {
    signal::settle $t $rise 1.0 0.01 0.0
} -match relative -result [list [expr {$tau * log(100)}] 1e-4]

test signal-6.2 "settling is counted from tstart" -body {
    signal::settle $t $rise 1.0 0.01 $tau
} -match relative -result [list [expr {$tau * (log(100) - 1)}] 1e-4]

test signal-6.3 "last entry into the band, not the first" -body {
    signal::settle {0 1 2 3 4} {0 0.95 1.3 1.0 1.0} 1.0 0.1 0
} -match within -result [list [expr {2 + 2.0 / 3}] 1e-12]

test signal-6.4 "settling from above crosses the upper edge" -body {
    signal::settle {0 1 2 3} {2 1.5 1.05 1} 1.0 0.1 0
} -match within -result [list [expr {1 + 0.4 / 0.45}] 1e-12]

test signal-6.5 "settling from below crosses the lower edge" -body {
    signal::settle {0 1 2 3} {0 0.5 0.95 1} 1.0 0.1 0
} -match within -result [list [expr {1 + 0.4 / 0.45}] 1e-12]

test signal-6.6 "inside the band from tstart on" -body {
    list [signal::settle {0 1 2 3 4} {0 5 1.02 0.98 1.0} 1.0 0.1 2] \
        [signal::settle {0 1 2 3 4} {0 5 1.02 0.98 1.0} 1.0 0.1 2.5]
} -result {0.0 0.0}

test signal-6.7 "outside at tstart between samples" -body {
    signal::settle {0 1 2 3 4} {0 5 1.02 0.98 1.0} 1.0 0.1 1.5
} -match within -result [list [expr {(5 - 1.1) / (5 - 1.02) - 0.5}] 1e-12]

test signal-6.8 "outside the band at the last sample" -body {
    signal::settle {0 1 2 3} {0 1 1 1.2} 1.0 0.1 0
} -returnCodes error -match glob -result {*outside the band at the last sample*undecided}

test signal-6.9 "tstart outside the data" -body {
    signal::settle {0 1 2 3} {0 1 1 1} 1.0 0.1 4
} -returnCodes error -match glob -result {*outside the data*}

# ----------------------------------------------------------------------------
# decay
# ----------------------------------------------------------------------------

set t [unevenGrid 0.0 10e-3 20000 41]

test signal-7.1 "decay of a modulated exponential" -body {
    set d [lmap time $t {
        expr {-5e-9 * exp(-1.5e4 * $time) * (1.0 + 0.5 * cos($omega * $time))}
    }]
    signal::decay $t $d 1e-3 0.25e-3 6
} -match relative -result {-1.5e4 0.01}

test signal-7.2 "growth keeps its sign" -body {
    set d [lmap time $t {expr {1e-12 * exp(3e3 * $time) * (1.2 + sin($omega * $time))}}]
    signal::decay $t $d 1e-3 0.1e-3 9
} -match relative -result {3e3 0.01}

test signal-7.3 "decay needs three samples" -body {
    signal::decay $t $t 1e-3 0.0 2
} -returnCodes error -match glob -result {*count must be an integer of at least 3*}

test signal-7.4 "decay sample at zero" -body {
    signal::decay {0 1 2 3 4} {1 0.5 0 0.5 1} 1 0 3
} -returnCodes error -match glob -result {*zero sample at 2*}

test signal-7.5 "decay samples beyond the data" -body {
    signal::decay $t $t 1e-3 2e-3 10
} -returnCodes error -match glob -result {*outside the data*}

test signal-7.6 "decay data not finite" -body {
    signal::decay {0 1 2 3} {1 0.5 Inf 0.1} 1 0 3
} -returnCodes error -match glob -result {signal::decay: data value "Inf" at sample 2 is not a finite number}

# ----------------------------------------------------------------------------
# crossing
# ----------------------------------------------------------------------------

set corner 8e3
set freqs {}
for {set i 0} {$i <= 40} {incr i} {
    lappend freqs [expr {100.0 * 10 ** ($i / 10.0)}]
}
set gains [lmap f $freqs {expr {-10 * log10(1 + ($f / $corner) ** 2)}}]

test signal-8.1 "-3 dB point of a first-order roll-off" -body {
    signal::crossing $freqs $gains [expr {-10 * log10(2)}]
} -match relative -result [list $corner 0.01]

test signal-8.2 "-20 dB point of a first-order roll-off" -body {
    signal::crossing $freqs $gains -20
} -match relative -result [list [expr {$corner * sqrt(99)}] 0.01]

test signal-8.3 "first fall below the level, not a later one" -body {
    signal::crossing {1 10 100 1000} {0 -5 2 -10} -3
} -match within -result [list [expr {10 ** 0.6}] 1e-9]

test signal-8.4 "later fall when the first dip is shallower" -body {
    signal::crossing {1 10 100 1000} {0 -2 2 -10} -3
} -match within -result [list [expr {10 ** (2 + 5.0 / 12)}] 1e-9]

test signal-8.5 "gain never falls below the level" -body {
    signal::crossing $freqs $gains -100
} -returnCodes error -match glob -result {*never falls below -100 dB*}

test signal-8.6 "first point already below the level" -body {
    signal::crossing {1 10 100} {-4 -5 -6} -3
} -returnCodes error -match glob -result {*at the first point 1 Hz is already below -3 dB}

test signal-8.7 "frequencies out of order" -body {
    signal::crossing {1 100 10} {0 -1 -5} -3
} -returnCodes error -match glob -result {*positive and ascending*}

# ----------------------------------------------------------------------------
# worst
# ----------------------------------------------------------------------------

test signal-9.1 "worst minimum" -body {
    list [signal::worst {3 -1 7 2} min] [signal::worst {2 7 -1 3} min]
} -result {-1 -1}

test signal-9.2 "worst maximum" -body {
    list [signal::worst {3 -1 7 2} max] [signal::worst {2 7 -1 3} max]
} -result {7 7}

test signal-9.3 "worst of one value" -body {
    signal::worst {-0.5} max
} -result -0.5

test signal-9.4 "worst of an empty list" -body {
    signal::worst {} min
} -returnCodes error -match glob -result {*empty list}

test signal-9.5 "worst of an unknown kind" -body {
    signal::worst {1 2} mean
} -returnCodes error -match glob -result {*kind must be min or max*}

test signal-9.6 "worst of a non-numeric value" -body {
    signal::worst {1 x 2} max
} -returnCodes error -match glob -result {*non-numeric value "x"}

removeScratch
cleanupTests

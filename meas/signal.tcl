# ============================================================================
# signal.tcl    measurements on sampled waveforms
# ============================================================================

package require Tcl 8.6
package provide meas::signal 1.0

namespace eval signal {
    namespace export mean tone thd settle decay crossing worst interp

    variable pi 3.14159265358979323846
}

# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

proc signal::Fail {command message} {
    return -code error -level 2 "signal::$command: $message"
}

proc signal::Number {command name value} {
    if {![string is double -strict $value]
            || [catch {expr {abs($value) <= 1.7976931348623157e308}} finite]
            || !$finite} {
        Fail $command "$name is not a finite number: \"$value\""
    }
}

# Time must ascend, although equal neighbours (breakpoints) are allowed.
proc signal::Series {command t x} {
    set count [llength $t]
    if {$count != [llength $x]} {
        Fail $command "time has $count samples, data [llength $x]"
    }
    if {$count < 2} {
        Fail $command "fewer than two samples"
    }
    set previous -Inf
    set index 0
    foreach time $t value $x {
        foreach name {time data} number [list $time $value] {
            if {[catch {expr {abs($number) <= 1.7976931348623157e308}} finite]
                    || !$finite} {
                Fail $command "$name value \"$number\" at sample $index is not a finite number"
            }
        }
        if {$time < $previous} {
            Fail $command "time descends at sample $index"
        }
        set previous $time
        incr index
    }
}

# Returns the window clamped to the data. An overshoot of 1e-9 of the data
# span is taken as rounding, so a window ending at t0 + n*period still fits a
# run that stopped exactly there.
proc signal::Inside {command t from to} {
    set first [lindex $t 0]
    set last  [lindex $t end]
    set slack [expr {1e-9 * ($last - $first)}]
    if {$from < $first - $slack || $to > $last + $slack} {
        Fail $command "window \[$from, $to\] lies outside the data \[$first, $last\]"
    }
    return [list [expr {max($from, $first)}] [expr {min($to, $last)}]]
}

# ----------------------------------------------------------------------------
# Piecewise-linear helpers
# ----------------------------------------------------------------------------

# Index of the last sample at or before time, the final sample excluded.
proc signal::Locate {t time} {
    set low  0
    set high [expr {[llength $t] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $t $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc signal::Value {t x time} {
    set index [Locate $t $time]
    set ta [lindex $t $index]
    set tb [lindex $t [expr {$index + 1}]]
    set xa [lindex $x $index]
    set xb [lindex $x [expr {$index + 1}]]
    if {$tb == $ta} {
        return [expr {double($xb)}]
    }
    return [expr {$xa + ($xb - $xa) * double($time - $ta) / ($tb - $ta)}]
}

# Flat list {ta xa tb xb ...} of the segments clipped to [from, to].
proc signal::Segments {t x from to} {
    set segments {}
    set index [expr {[Locate $t $from] + 1}]
    set count [llength $t]
    set ta $from
    set xa [Value $t $x $from]
    while {$index < $count && [lindex $t $index] < $to} {
        set tb [lindex $t $index]
        set xb [lindex $x $index]
        if {$tb > $ta} {
            lappend segments $ta $xa $tb $xb
        }
        set ta $tb
        set xa $xb
        incr index
    }
    # The end value comes from the segment that reaches to, so a jump at to
    # is left out, just as Value takes the later sample at a jump at from.
    if {$to > $ta} {
        set tp [lindex $t [expr {$index - 1}]]
        set xp [lindex $x [expr {$index - 1}]]
        set tn [lindex $t $index]
        set xn [lindex $x $index]
        lappend segments $ta $xa $to [expr {$xp + ($xn - $xp) * double($to - $tp) / ($tn - $tp)}]
    }
    return $segments
}

proc signal::Area {segments} {
    set area 0.0
    foreach {ta xa tb xb} $segments {
        set area [expr {$area + 0.5 * ($xa + $xb) * ($tb - $ta)}]
    }
    return $area
}

# Exact integrals of x*cos(w*t) and x*sin(w*t) for piecewise-linear x. The
# end terms telescope, so they are taken once at the window edges and at
# jumps (repeated time points), and each segment adds a sinc-weighted step.
# This stays accurate for steps far shorter than a period.
proc signal::Projection {segments omega} {
    lassign [lrange $segments 0 1]       t0 x0
    lassign [lrange $segments end-1 end] t1 x1
    set cosine [expr {($x1 * sin($omega * $t1) - $x0 * sin($omega * $t0)) / $omega}]
    set sine   [expr {($x0 * cos($omega * $t0) - $x1 * cos($omega * $t1)) / $omega}]
    set previous $x0
    foreach {ta xa tb xb} $segments {
        if {$xa != $previous} {
            set cosine [expr {$cosine + ($previous - $xa) * sin($omega * $ta) / $omega}]
            set sine   [expr {$sine + ($xa - $previous) * cos($omega * $ta) / $omega}]
        }
        set half   [expr {0.5 * $omega * ($tb - $ta)}]
        set centre [expr {0.5 * $omega * ($ta + $tb)}]
        set step   [expr {($xb - $xa) * sin($half) / $half / $omega}]
        set cosine [expr {$cosine - $step * sin($centre)}]
        set sine   [expr {$sine + $step * cos($centre)}]
        set previous $xb
    }
    return [list $cosine $sine]
}

# ----------------------------------------------------------------------------
# Interpolation and averages
# ----------------------------------------------------------------------------

proc signal::interp {t x tq} {
    Series interp $t $x
    Number interp tq $tq
    set tq [lindex [Inside interp $t $tq $tq] 0]
    return [Value $t $x $tq]
}

proc signal::mean {t x t0 t1} {
    Series mean $t $x
    Number mean t0 $t0
    Number mean t1 $t1
    if {$t1 <= $t0} {
        Fail mean "empty window \[$t0, $t1\]"
    }
    lassign [Inside mean $t $t0 $t1] t0 t1
    return [expr {[Area [Segments $t $x $t0 $t1]] / ($t1 - $t0)}]
}

# ----------------------------------------------------------------------------
# Tone fit and distortion
# ----------------------------------------------------------------------------

# Continuous least-squares fit of the linear interpolant over [t0, t1]:
# x ~ mean + amplitude*cos(2*pi*freq*t + phase), phase referred to t = 0.
proc signal::tone {t x freq t0 t1} {
    variable pi
    Series tone $t $x
    foreach name {freq t0 t1} {
        Number tone $name [set $name]
    }
    if {$freq <= 0} {
        Fail tone "frequency must be positive: $freq"
    }
    if {($t1 - $t0) * $freq < 1.0 - 1e-9} {
        Fail tone "window \[$t0, $t1\] holds less than one period of $freq Hz"
    }
    lassign [Inside tone $t $t0 $t1] t0 t1

    set omega    [expr {2.0 * $pi * $freq}]
    set segments [Segments $t $x $t0 $t1]
    set span     [expr {$t1 - $t0}]

    # Basis integrals
    set c  [expr {(sin($omega * $t1) - sin($omega * $t0)) / $omega}]
    set s  [expr {(cos($omega * $t0) - cos($omega * $t1)) / $omega}]
    set d  [expr {(sin(2.0 * $omega * $t1) - sin(2.0 * $omega * $t0)) / (4.0 * $omega)}]
    set cc [expr {0.5 * $span + $d}]
    set ss [expr {0.5 * $span - $d}]
    set cs [expr {(sin($omega * $t1) ** 2 - sin($omega * $t0) ** 2) / (2.0 * $omega)}]

    # Data integrals
    set area [Area $segments]
    lassign [Projection $segments $omega] xc xs

    set solution [Solve3 \
        [list $span $c $s  $c $cc $cs  $s $cs $ss] \
        [list $area $xc $xs]]
    lassign $solution offset a b

    return [dict create \
        amplitude [expr {hypot($a, $b)}] \
        phase     [expr {atan2(-$b, $a)}] \
        mean      $offset]
}

proc signal::Solve3 {matrix vector} {
    lassign $matrix a11 a12 a13 a21 a22 a23 a31 a32 a33
    set det [expr {$a11 * ($a22 * $a33 - $a23 * $a32)
                 - $a12 * ($a21 * $a33 - $a23 * $a31)
                 + $a13 * ($a21 * $a32 - $a22 * $a31)}]
    set result {}
    for {set column 0} {$column < 3} {incr column} {
        set m $matrix
        for {set row 0} {$row < 3} {incr row} {
            lset m [expr {3 * $row + $column}] [lindex $vector $row]
        }
        lassign $m b11 b12 b13 b21 b22 b23 b31 b32 b33
        lappend result [expr {($b11 * ($b22 * $b33 - $b23 * $b32)
                             - $b12 * ($b21 * $b33 - $b23 * $b31)
                             + $b13 * ($b21 * $b32 - $b22 * $b31)) / $det}]
    }
    return $result
}

proc signal::thd {t x f0 t0 periods harmonics} {
    variable pi
    Series thd $t $x
    Number thd f0 $f0
    Number thd t0 $t0
    if {$f0 <= 0} {
        Fail thd "frequency must be positive: $f0"
    }
    if {![string is integer -strict $periods] || $periods < 1} {
        Fail thd "periods must be a positive integer: $periods"
    }
    if {![string is integer -strict $harmonics] || $harmonics < 2} {
        Fail thd "harmonics must be an integer of at least 2: $harmonics"
    }
    set t1 [expr {$t0 + double($periods) / $f0}]
    lassign [Inside thd $t $t0 $t1] t0 t1

    # Over whole periods the harmonics are orthogonal, so each amplitude is
    # a plain projection.
    set segments [Segments $t $x $t0 $t1]
    set scale    [expr {2.0 / ($t1 - $t0)}]
    set power    0.0
    for {set order 1} {$order <= $harmonics} {incr order} {
        lassign [Projection $segments [expr {2.0 * $pi * $f0 * $order}]] xc xs
        set amplitude [expr {$scale * hypot($xc, $xs)}]
        if {$order == 1} {
            set fundamental $amplitude
        } else {
            set power [expr {$power + $amplitude ** 2}]
        }
    }
    if {$fundamental == 0.0} {
        Fail thd "no fundamental at $f0 Hz"
    }
    if {$power == 0.0} {
        Fail thd "no harmonic content, THD is minus infinity"
    }
    return [expr {20.0 * log10(sqrt($power) / $fundamental)}]
}

# ----------------------------------------------------------------------------
# Settling and decay
# ----------------------------------------------------------------------------

# Returns the time from tstart to the last crossing into the band.
proc signal::settle {t x final band tstart} {
    Series settle $t $x
    foreach name {final band tstart} {
        Number settle $name [set $name]
    }
    if {$band < 0} {
        Fail settle "band must not be negative: $band"
    }
    set tstart [lindex [Inside settle $t $tstart $tstart] 0]

    set count [llength $t]
    if {abs([lindex $x end] - $final) > $band} {
        Fail settle "outside the band at the last sample ([lindex $t end]),\
            settling is undecided"
    }

    set index [expr {$count - 1}]
    while {$index > 0 && [lindex $t [expr {$index - 1}]] > $tstart
            && abs([lindex $x [expr {$index - 1}]] - $final) <= $band} {
        incr index -1
    }
    if {$index == 0 || [lindex $t [expr {$index - 1}]] <= $tstart} {
        # The sample before lies at or before tstart, so only the value at
        # tstart itself can still be outside.
        set ta $tstart
        set xa [Value $t $x $tstart]
        if {abs($xa - $final) <= $band} {
            return 0.0
        }
    } else {
        set ta [lindex $t [expr {$index - 1}]]
        set xa [lindex $x [expr {$index - 1}]]
    }
    set tb [lindex $t $index]
    set xb [lindex $x $index]

    set edge [expr {$xa > $final ? $final + $band : $final - $band}]
    set crossing [expr {$ta + double($edge - $xa) / ($xb - $xa) * ($tb - $ta)}]
    return [expr {$crossing - $tstart}]
}

proc signal::decay {t d period t0 count} {
    Series decay $t $d
    Number decay period $period
    Number decay t0 $t0
    if {![string is integer -strict $count] || $count < 3} {
        Fail decay "count must be an integer of at least 3: $count"
    }
    if {$period <= 0} {
        Fail decay "period must be positive: $period"
    }
    set t1 [expr {$t0 + ($count - 1) * $period}]
    Inside decay $t $t0 $t1

    set sumK  0.0
    set sumY  0.0
    set sumKK 0.0
    set sumKY 0.0
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {$t0 + $k * $period}]
        set value [Value $t $d $time]
        if {$value == 0.0} {
            Fail decay "zero sample at $time"
        }
        set y [expr {log(abs($value))}]
        set sumK  [expr {$sumK + $k}]
        set sumY  [expr {$sumY + $y}]
        set sumKK [expr {$sumKK + $k * $k}]
        set sumKY [expr {$sumKY + $k * $y}]
    }
    set slope [expr {($count * $sumKY - $sumK * $sumY) / ($count * $sumKK - $sumK ** 2)}]
    return [expr {$slope / $period}]
}

# ----------------------------------------------------------------------------
# Frequency response and extremes
# ----------------------------------------------------------------------------

proc signal::crossing {freqs gains_db level_db} {
    set count [llength $freqs]
    if {$count != [llength $gains_db]} {
        Fail crossing "$count frequencies, [llength $gains_db] gains"
    }
    if {$count < 2} {
        Fail crossing "fewer than two points"
    }
    Number crossing level_db $level_db
    set previous 0.0
    foreach freq $freqs gain $gains_db {
        Number crossing frequency $freq
        Number crossing gain $gain
        if {$freq <= $previous} {
            Fail crossing "frequencies must be positive and ascending at $freq"
        }
        set previous $freq
    }

    if {[lindex $gains_db 0] < $level_db} {
        Fail crossing "gain [lindex $gains_db 0] dB at the first point\
            [lindex $freqs 0] Hz is already below $level_db dB"
    }
    for {set index 1} {$index < $count} {incr index} {
        set gb [lindex $gains_db $index]
        if {$gb < $level_db} {
            set fa [lindex $freqs [expr {$index - 1}]]
            set fb [lindex $freqs $index]
            set ga [lindex $gains_db [expr {$index - 1}]]
            set fraction [expr {double($level_db - $ga) / ($gb - $ga)}]
            return [expr {exp(log($fa) + $fraction * (log($fb) - log($fa)))}]
        }
    }
    Fail crossing "gain never falls below $level_db dB up to [lindex $freqs end] Hz"
}

proc signal::worst {values kind} {
    if {[llength $values] == 0} {
        Fail worst "empty list"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            Fail worst "non-numeric value \"$value\""
        }
    }
    switch -- $kind {
        min { return [tcl::mathfunc::min {*}$values] }
        max { return [tcl::mathfunc::max {*}$values] }
        default {
            Fail worst "kind must be min or max: \"$kind\""
        }
    }
}

# ============================================================================
# model.tcl    model parameters from block runs
# ============================================================================

namespace eval model {}

# ----------------------------------------------------------------------------
# Figures from a log
# ----------------------------------------------------------------------------
# Each name must be printed once as "name = number", with a finite number.

proc model::figures {text names} {
    set found [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $found $name]} {
            error "model::figures: $name is printed twice"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
            error "model::figures: $name is not a number: $value"
        }
        dict set found $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "model::figures: $name is missing"
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Core ratios from the enabled core's ports
# ----------------------------------------------------------------------------
# With I0 into both diodes (Q3, Q7), the output current gives the C1 state,
# the voltage from n_c1 to n_c2 gives I4, and the input current gives I2.
# KCL at each capacitor node then gives the sink and Q6 at DC:
#   sink    = (I4 + I0) / (2 I0)
#   divider = I6 I4 / (2 I0 I0),  I6 = I2 + I0

proc model::ratios {i0 core_in core_out v_c1 v_c2 nfut} {
    foreach {name value} [list i0 $i0 core_in $core_in core_out $core_out nfut $nfut] {
        if {$value <= 0.0} {
            error "model::ratios: $name must be positive, not $value"
        }
    }
    set slope [expr {2.0 * $nfut}]
    set x1 [expr {$slope * log($core_out / $i0)}]
    set i4 [expr {$i0 * exp(($v_c2 - $v_c1) / $slope)}]
    set x2 [expr {$x1 + $v_c2 - $v_c1}]
    set i2 [expr {$core_in * exp(-$x2 / $slope)}]
    set i6 [expr {$i2 + $i0}]
    return [dict create \
        sink    [expr {($i4 + $i0) / (2.0 * $i0)}] \
        divider [expr {$i6 * $i4 / (2.0 * $i0 * $i0)}] \
        i2 $i2 i4 $i4 i6 $i6]
}

# ----------------------------------------------------------------------------
# Relative error
# ----------------------------------------------------------------------------

proc model::error_pct {model transistors} {
    if {$transistors <= 0.0} {
        error "model::error_pct: transistor figure must be positive, not $transistors"
    }
    return [expr {100.0 * abs($model - $transistors) / $transistors}]
}

# ----------------------------------------------------------------------------
# Largest input within a THD limit
# ----------------------------------------------------------------------------
# points is a list of {amplitude thd_db} in any order. The answer lies
# between the last amplitude within the limit and the first above it, by
# linear interpolation in dB. A failed point (empty THD) below that, or no
# crossing inside the sweep, leaves the answer undecided, which fails.

proc model::limit {points limit_db} {
    set sorted [lsort -real -index 0 $points]
    if {[llength $sorted] < 2} {
        error "model::limit: fewer than two points"
    }
    set previous {}
    foreach point $sorted {
        lassign $point amplitude thd
        if {![string is double -strict $thd]} {
            error "model::limit: no THD at amplitude $amplitude"
        }
        if {$thd > $limit_db} {
            if {$previous eq {}} {
                error "model::limit: the smallest amplitude $amplitude is already above $limit_db dB"
            }
            lassign $previous a0 t0
            return [expr {$a0 + ($amplitude - $a0) * ($limit_db - $t0) / ($thd - $t0)}]
        }
        set previous $point
    }
    error "model::limit: THD stays within $limit_db dB up to amplitude [lindex $previous 0]"
}

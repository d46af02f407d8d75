# ============================================================================
# model.test    tests of the model parameter extraction
# ============================================================================

source [file join [file dirname [info script]] common.tcl]
source [file join $root meas model.tcl]

# Port figures of a core whose currents are known: the diodes carry i0,
# and I4, I2 and the output follow the compound junction law.
proc corePorts {i0 i4 i2 iout nfut} {
    set slope [expr {2.0 * $nfut}]
    set x1 [expr {$slope * log($iout / $i0)}]
    set x2 [expr {$x1 + $slope * log($i4 / $i0)}]
    set core_in [expr {$i2 * exp($x2 / $slope)}]
    set v_c1 [expr {0.5 + $x1}]
    set v_c2 [expr {0.5 + $x2}]
    return [list $i0 $core_in $iout $v_c1 $v_c2 $nfut]
}

# ----------------------------------------------------------------------------
# Figures from a log
# ----------------------------------------------------------------------------

test model-figures-1 {every name read, other lines passed over} -body {
    set found [model::figures "Circuit: x\ni0 = 5.0e-08\nnoise line\nvbnc = 2.3\n" {i0 vbnc}]
    list [dict get $found i0] [dict get $found vbnc]
} -result {5e-8 2.3}

test model-figures-2 {a missing name fails} -body {
    model::figures "i0 = 5.0e-08\n" {i0 vbnc}
} -returnCodes error -match glob -result {*vbnc is missing*}

test model-figures-3 {a garbled number fails} -body {
    model::figures "i0 = 5.0e-0x8\nvbnc = 2\n" {i0 vbnc}
} -returnCodes error -match glob -result {*i0 is not a number*}

test model-figures-4 {nan fails} -body {
    model::figures "i0 = nan\nvbnc = 2\n" {i0 vbnc}
} -returnCodes error -match glob -result {*not a number*}

test model-figures-5 {a name printed twice fails} -body {
    model::figures "i0 = 1\ni0 = 2\nvbnc = 2\n" {i0 vbnc}
} -returnCodes error -match glob -result {*printed twice*}

test model-figures-6 {an empty log fails} -body {
    model::figures "" {i0}
} -returnCodes error -match glob -result {*i0 is missing*}

# ----------------------------------------------------------------------------
# Core ratios
# ----------------------------------------------------------------------------

test model-ratios-1 {an ideal core gives unit ratios} -body {
    set r [model::ratios {*}[corePorts 50e-9 50e-9 50e-9 50e-9 0.0266]]
    list [format %.6f [dict get $r sink]] [format %.6f [dict get $r divider]]
} -result {1.000000 1.000000}

# I4 = 1.2 I0 needs a sink of 2.2 I0, and I2 = 0.8 I0 makes I6 = 1.8 I0,
# so the divider's product is 1.8 * 1.2 / 2 of its ideal value.
test model-ratios-2 {known sink and divider} -body {
    set r [model::ratios {*}[corePorts 50e-9 60e-9 40e-9 45e-9 0.0266]]
    list [format %.6f [dict get $r sink]] [format %.6f [dict get $r divider]]
} -result {1.100000 1.080000}

# The same error on the other side: I4 = 0.8 I0, I2 = 1.2 I0
test model-ratios-3 {sign of the node voltages} -body {
    set r [model::ratios {*}[corePorts 50e-9 40e-9 60e-9 55e-9 0.0266]]
    list [format %.6f [dict get $r sink]] [format %.6f [dict get $r divider]]
} -result {0.900000 0.880000}

test model-ratios-4 {the slope counts twice per compound junction} -body {
    lassign [corePorts 50e-9 60e-9 40e-9 45e-9 0.0266] i0 core_in iout v_c1 v_c2
    set r [model::ratios $i0 $core_in $iout $v_c1 $v_c2 0.0532]
    expr {abs([dict get $r sink] - 1.1) > 0.01}
} -result 1

test model-ratios-5 {a zero current fails} -body {
    model::ratios 50e-9 0 50e-9 0.5 0.5 0.0266
} -returnCodes error -match glob -result {*core_in must be positive*}

# ----------------------------------------------------------------------------
# Relative error
# ----------------------------------------------------------------------------

test model-error-1 {model above the transistors} -body {
    model::error_pct 8.4 8.0
} -match within -result {5.0 1e-9}

test model-error-2 {below the transistors} -body {
    model::error_pct 7.6 8.0
} -match within -result {5.0 1e-9}

test model-error-3 {a zero transistor figure fails} -body {
    model::error_pct 8.0 0.0
} -returnCodes error -match glob -result {*must be positive*}


# ----------------------------------------------------------------------------
# Largest input within a THD limit
# ----------------------------------------------------------------------------

test model-limit-1 {interpolated crossing, points out of order} -body {
    model::limit {{1.0 -30.0} {0.6 -60.0} {0.8 -50.0}} -40.0
} -match within -result {0.9 1e-12}

test model-limit-2 {a late dip below the limit does not count} -body {
    model::limit {{0.5 -45.0} {0.7 -35.0} {0.9 -45.0}} -40.0
} -match within -result {0.6 1e-12}

test model-limit-3 {no crossing fails} -body {
    model::limit {{0.5 -60.0} {1.0 -50.0}} -40.0
} -returnCodes error -match glob -result {*stays within*}

test model-limit-4 {above the limit from the start fails} -body {
    model::limit {{0.5 -30.0} {1.0 -20.0}} -40.0
} -returnCodes error -match glob -result {*already above*}

test model-limit-5 {a failed point below the crossing fails} -body {
    model::limit {{0.5 -60.0} {0.7 {}} {1.0 -30.0}} -40.0
} -returnCodes error -match glob -result {*no THD at amplitude 0.7*}

cleanupTests

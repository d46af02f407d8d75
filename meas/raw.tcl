# ============================================================================
# raw.tcl    ngspice raw file reader
# ============================================================================

package require Tcl 8.6
package provide meas::raw 1.0

namespace eval raw {
    namespace export read

    variable largest 1.7976931348623157e308
    variable number  {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# ----------------------------------------------------------------------------
# Public entry
# ----------------------------------------------------------------------------

# -plot index, before or after the path, picks a plot as lindex does (default end).
proc raw::read {args} {
    set plotIndex end
    set at [lsearch -exact $args -plot]
    if {$at >= 0} {
        if {$at + 1 >= [llength $args]} {
            error "raw::read: -plot needs an index"
        }
        set plotIndex [lindex $args [expr {$at + 1}]]
        set args [lreplace $args $at [expr {$at + 1}]]
    }
    if {[llength $args] < 1 || [llength $args] > 2} {
        error "wrong # args: should be \"raw::read ?-plot index? path ?names?\""
    }
    lassign $args path names

    set data  [Slurp $path]
    set plots [Scan $path $data]

    set count [llength $plots]
    if {[catch {lindex $plots $plotIndex} plot] || $plot eq ""} {
        error "raw::read: $path has $count plot(s), no plot at index \"$plotIndex\""
    }

    set vectors [dict get $plot vectors]
    set wanted  $vectors
    if {[llength $names] > 0} {
        set wanted $names
        foreach name $names {
            if {$name ni $vectors} {
                error "raw::read: vector $name not in plot\
                    \"[dict get $plot name]\" of $path (has: $vectors)"
            }
        }
    }

    return [Decode $path $data $plot $wanted]
}

# ----------------------------------------------------------------------------
# File access
# ----------------------------------------------------------------------------

proc raw::Slurp {path} {
    if {![file exists $path]} {
        error "raw::read: no such file: $path"
    }
    if {![file isfile $path]} {
        error "raw::read: not a regular file: $path"
    }
    if {[catch {open $path rb} channel]} {
        error "raw::read: cannot read $path: $channel"
    }
    try {
        set data [::read $channel]
    } finally {
        close $channel
    }
    if {[string length $data] == 0} {
        error "raw::read: empty file: $path"
    }
    return $data
}

proc raw::NextLine {path data positionVar} {
    upvar 1 $positionVar position
    set end [string first "\n" $data $position]
    if {$end < 0} {
        error "raw::read: header of $path ends without a data section (truncated)"
    }
    set line [string trimright [string range $data $position [expr {$end - 1}]] "\r"]
    set position [expr {$end + 1}]
    return $line
}

# ----------------------------------------------------------------------------
# Plot structure
# ----------------------------------------------------------------------------

# Returns one dict per plot with its header and the byte range of its data.
proc raw::Scan {path data} {
    set plots    {}
    set position 0
    set length   [string length $data]

    while {$position < $length} {
        set plot [Header $path $data position [llength $plots]]
        set start $position
        set points [dict get $plot points]
        set width  [llength [dict get $plot vectors]]

        if {[dict get $plot format] eq "binary"} {
            set end [expr {$start + 8 * $points * $width}]
            if {$end > $length} {
                error "raw::read: plot [llength $plots] of $path is truncated:\
                    header gives $points points, data hold\
                    [expr {($length - $start) / (8 * $width)}]"
            }
            set position $end
        } else {
            set end [string first "\nTitle:" $data $start]
            if {$end < 0} {
                set end $length
            } else {
                incr end
            }
            if {[string index $data [expr {$end - 1}]] ne "\n"} {
                error "raw::read: plot [llength $plots] of $path is truncated\
                    (data do not end with a newline)"
            }
            set block [string range $data $start [expr {$end - 1}]]
            if {[catch {llength $block} count]} {
                error "raw::read: garbled data in plot [llength $plots] of $path"
            }
            set expected [expr {$points * ($width + 1)}]
            if {$count != $expected} {
                error "raw::read: plot [llength $plots] of $path holds $count fields,\
                    header gives $points points of $width vectors ($expected fields)"
            }
            set position $end
        }
        dict set plot start $start
        dict set plot end   $end
        lappend plots $plot

        # ngspice puts nothing between a binary block and the next title,
        # but whitespace is tolerated there.
        while {$position < $length
                && [string is space [string index $data $position]]} {
            incr position
        }
        if {$position < $length
                && [string range $data $position [expr {$position + 5}]] ne "Title:"} {
            error "raw::read: unexpected data after plot [expr {[llength $plots] - 1}]\
                of $path (point count does not match the data)"
        }
    }
    return $plots
}

proc raw::Header {path data positionVar index} {
    upvar 1 $positionVar position
    set fields {}

    set line [NextLine $path $data position]
    if {![string match "Title:*" $line]} {
        error "raw::read: garbled header in $path: plot $index does not start with Title:"
    }

    while 1 {
        set line [NextLine $path $data position]
        if {![regexp {^([A-Za-z][A-Za-z. ]*):\s*(.*)$} $line -> key value]} {
            error "raw::read: garbled header line in $path: \"[Printable $line]\""
        }
        if {$key eq "Variables"} {
            break
        }
        if {$key in {Binary Values}} {
            error "raw::read: garbled header in $path: $key: before Variables:"
        }
        dict set fields $key [string trim $value]
    }

    foreach key {Plotname Flags {No. Variables} {No. Points}} {
        if {![dict exists $fields $key]} {
            error "raw::read: garbled header in $path: no \"$key:\" line in plot $index"
        }
    }
    foreach key {{No. Variables} {No. Points}} {
        set value [dict get $fields $key]
        if {![regexp {^[0-9]{1,12}$} $value]} {
            error "raw::read: garbled header in $path: $key: \"[Printable $value]\""
        }
        lappend counts [scan $value %lld]
    }
    lassign $counts width points
    if {$width == 0} {
        error "raw::read: garbled header in $path: No. Variables: 0"
    }
    if {$points == 0} {
        error "raw::read: plot $index of $path holds no points"
    }

    set flags [regexp -all -inline {\S+} [string tolower [dict get $fields Flags]]]
    if {"real" ni $flags && "complex" ni $flags} {
        error "raw::read: garbled header in $path: Flags: \"[Printable $flags]\""
    }
    foreach flag $flags {
        switch -- $flag {
            real - padded - unpadded {}
            complex {
                error "raw::read: plot $index of $path holds complex data\
                    ([dict get $fields Plotname]), only real plots are read"
            }
            default {
                error "raw::read: garbled header in $path: unknown flag \"$flag\""
            }
        }
    }

    set vectors {}
    for {set number 0} {$number < $width} {incr number} {
        set line [NextLine $path $data position]
        if {![regexp {^\s+([0-9]+)\s+(\S+)\s+\S+} $line -> slot name]
                || $slot != $number} {
            error "raw::read: garbled variable line $number in $path: \"[Printable $line]\""
        }
        lappend vectors $name
    }

    set line [NextLine $path $data position]
    switch -- $line {
        Binary: { set format binary }
        Values: { set format ascii }
        default {
            error "raw::read: garbled header in $path: expected Binary: or Values:,\
                found \"[Printable $line]\""
        }
    }

    return [dict create \
        name    [dict get $fields Plotname] \
        index   $index \
        points  $points \
        vectors $vectors \
        format  $format]
}

proc raw::Printable {text} {
    set text [string map {\t " "} [string range $text 0 59]]
    return [regsub -all {[^\x20-\x7e]} $text ?]
}

# ----------------------------------------------------------------------------
# Data decoding
# ----------------------------------------------------------------------------

proc raw::Decode {path data plot wanted} {
    set vectors [dict get $plot vectors]
    set width   [llength $vectors]
    set points  [dict get $plot points]
    set block   [string range $data [dict get $plot start] [expr {[dict get $plot end] - 1}]]

    if {[dict get $plot format] eq "binary"} {
        binary scan $block q[expr {$points * $width}] values
    } else {
        set values [Tokens $path $block $plot]
    }
    Finite $path $plot $values

    set result {}
    foreach name $wanted {
        set column [lsearch -exact $vectors $name]
        set list {}
        for {set point 0} {$point < $points} {incr point} {
            lappend list [lindex $values [expr {$point * $width + $column}]]
        }
        dict set result $name $list
    }
    return $result
}

# Returns the ascii values without point numbers, converted to doubles.
proc raw::Tokens {path block plot} {
    variable number
    variable largest
    set index  [dict get $plot index]
    set width  [llength [dict get $plot vectors]]
    set points [dict get $plot points]

    set values {}
    set position 0
    for {set point 0} {$point < $points} {incr point} {
        if {[lindex $block $position] ne $point} {
            error "raw::read: garbled data in plot $index of $path:\
                point $point is numbered \"[Printable [lindex $block $position]]\""
        }
        incr position
        foreach token [lrange $block $position [expr {$position + $width - 1}]] {
            if {![regexp $number $token]} {
                if {[string is double -strict $token]
                        && ([catch {expr {abs($token)}} size] || $size > $largest)} {
                    error "raw::read: non-finite value \"$token\" at point $point\
                        of plot $index in $path"
                }
                error "raw::read: non-numeric value \"[Printable $token]\" at point\
                    $point of plot $index in $path"
            }
            scan $token %g value
            lappend values $value
        }
        incr position $width
    }
    return $values
}

# Every vector of the plot is checked, not only the ones asked for.
proc raw::Finite {path plot values} {
    variable largest
    set vectors [dict get $plot vectors]
    set width   [llength $vectors]
    set count   0
    foreach value $values {
        if {[catch {expr {abs($value) <= $largest}} finite] || !$finite} {
            error "raw::read: non-finite value $value in\
                [lindex $vectors [expr {$count % $width}]] at point\
                [expr {$count / $width}] of plot [dict get $plot index] in $path"
        }
        incr count
    }
}

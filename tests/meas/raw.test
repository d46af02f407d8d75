# ============================================================================
# raw.test    tests of the ngspice raw file reader
# ============================================================================

source [file join [file dirname [info script]] common.tcl]

set binary [file join $cases rc_binary.raw]
set ascii  [file join $cases rc_ascii.raw]

# RC fixture values (ngspice runs at 27 C)
set resistance  1e3
set capacitance 159.155e-9
set tau         [expr {$resistance * $capacitance}]
set corner      [expr {1.0 / (2.0 * $pi * $tau)}]
set thermal     [expr {sqrt(4.0 * 1.380649e-23 * 300.15 * $resistance)}]

proc largestError {expected actual} {
    set worst 0.0
    foreach e $expected a $actual {
        set worst [expr {max($worst, abs($e - $a))}]
    }
    return $worst
}

# ----------------------------------------------------------------------------
# ngspice fixtures
# ----------------------------------------------------------------------------

foreach {form path} [list binary $binary ascii $ascii] {

    test raw-1.1-$form "last plot is taken by default ($form)" -body {
        dict keys [raw::read $path]
    } -result {v(onoise_total) v(inoise_total)}

    test raw-1.2-$form "integrated noise of the RC ($form)" -body {
        lindex [dict get [raw::read $path] v(onoise_total)] 0
    } -match relative -result [list [expr {
        $thermal * sqrt($corner * (atan(1e5 / $corner) - atan(100 / $corner)))
    }] 0.01]

    test raw-1.3-$form "DC sweep plot by index ($form)" -body {
        set data [raw::read -plot 0 $path]
        list [dict keys $data] [dict get $data v(v-sweep)] \
            [largestError [dict get $data v(v-sweep)] [dict get $data v(out)]] \
            [dict get $data i(vmeas)]
    } -result {{v(v-sweep) v(in) v(out) i(vmeas)} {-1.0 -0.5 0.0 0.5 1.0} 0.0 {0.0 0.0 0.0 0.0 0.0}}

    test raw-1.4-$form "transient time axis ($form)" -body {
        set time [dict get [raw::read -plot 1 $path] time]
        list [llength $time] [lindex $time 0] [lindex $time end]
    } -result {63 0.0 0.001}

    test raw-1.5-$form "transient output follows the RC response ($form)" -body {
        set data  [raw::read -plot 1 $path]
        set omega [expr {2.0 * $pi * 1e3}]
        set wt    [expr {$omega * $tau}]
        set expected [lmap t [dict get $data time] {
            expr {(sin($omega * $t) - $wt * cos($omega * $t) + $wt * exp(-$t / $tau))
                  / (1.0 + $wt ** 2)}
        }]
        largestError $expected [dict get $data v(out)]
    } -match within -result {0.0 2e-3}

    test raw-1.6-$form "branch current matches the resistor current ($form)" -body {
        set data [raw::read -plot 1 $path]
        set expected [lmap in [dict get $data v(in)] out [dict get $data v(out)] {
            expr {($in - $out) / $resistance}
        }]
        largestError $expected [dict get $data i(vmeas)]
    } -match within -result {0.0 1e-12}

    test raw-1.7-$form "noise spectra of the RC ($form)" -body {
        set data [raw::read -plot end-1 $path]
        set frequency [dict get $data frequency]
        set input  [largestError [lrepeat 16 $thermal] [dict get $data inoise_spectrum]]
        set output [largestError \
            [lmap f $frequency {expr {$thermal / sqrt(1.0 + ($f / $corner) ** 2)}}] \
            [dict get $data onoise_spectrum]]
        list [llength $frequency] [expr {round([lindex $frequency 0])}] \
            [expr {round([lindex $frequency end])}] \
            [expr {$input < 1e-4 * $thermal}] [expr {$output < 1e-4 * $thermal}]
    } -result {16 100 100000 1 1}

    test raw-1.8-$form "selected vectors in the order asked ($form)" -body {
        set data [raw::read -plot 1 $path {v(out) time}]
        list [dict keys $data] [llength [dict get $data v(out)]]
    } -result {{v(out) time} 63}
}

test raw-1.9 "binary and ascii fixtures agree" -body {
    set worst 0.0
    foreach index {0 1 2 3} {
        set a [raw::read -plot $index $binary]
        set b [raw::read -plot $index $ascii]
        if {[dict keys $a] ne [dict keys $b]} {
            return "plot $index: [dict keys $a] against [dict keys $b]"
        }
        dict for {name values} $a {
            foreach x $values y [dict get $b $name] {
                set scale [expr {max(abs($x), 1e-30)}]
                set worst [expr {max($worst, abs($x - $y) / $scale)}]
            }
        }
    }
    set worst
} -match within -result {0.0 1e-14}

# ----------------------------------------------------------------------------
# Files written by the tests
# ----------------------------------------------------------------------------

# Batch-mode layout (point number, two tabs), two plots
set batchAscii "Title: two plots
Date: none
Plotname: Operating Point
Flags: real
No. Variables: 1
No. Points: 1       
Variables:
\t0\tv(out)\tvoltage
Values:
0\t\t2.500000000000000e+00
Title: two plots
Date: none
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 3       
Variables:
\t0\ttime\ttime
\t1\tv(a)\tvoltage
\t2\ti(vsense)\tcurrent
Values:
0\t\t0.000000000000000e+00
\t1.000000000000000e+01
\t-1.000000000000000e-06
1\t\t1.000000000000000e-03
\t2.000000000000000e+01
\t-2.000000000000000e-06
2\t\t3.000000000000000e-03
\t3.000000000000000e+01
\t-3.000000000000000e-06
"

proc binaryFile {points values {flags real}} {
    append data "Title: hand made\n" "Plotname: Transient Analysis\n" \
        "Flags: $flags\n" "No. Variables: 3\n" "No. Points: $points\n" \
        "Variables:\n" "\t0\ttime\ttime\n" "\t1\tv(a)\tvoltage\n" \
        "\t2\ti(vsense)\tcurrent\n" "Binary:\n" [binary format q* $values]
    return $data
}

set pointMajor {0.0 10.0 -1e-6  1e-3 20.0 -2e-6  3e-3 30.0 -3e-6}
set expected   {time {0.0 0.001 0.003} v(a) {10.0 20.0 30.0} i(vsense) {-1e-6 -2e-6 -3e-6}}

test raw-2.1 "batch ascii layout, last plot" -body {
    raw::read [writeBytes [scratchFile batch.raw] $batchAscii]
} -result $expected

test raw-2.2 "batch ascii layout, first plot" -body {
    raw::read -plot 0 [writeBytes [scratchFile batch.raw] $batchAscii]
} -result {v(out) 2.5}

test raw-2.3 "binary data are point-major" -body {
    raw::read [writeBytes [scratchFile hand.raw] [binaryFile 3 $pointMajor]]
} -result $expected

test raw-2.4 "binary plots in sequence" -body {
    set data [binaryFile 3 $pointMajor]
    append data [binaryFile 1 {5.0 6.0 7.0}]
    set path [writeBytes [scratchFile two.raw] $data]
    list [raw::read $path {v(a)}] [raw::read -plot 0 $path {v(a)}]
} -result {{v(a) 6.0} {v(a) {10.0 20.0 30.0}}}

test raw-2.5 "carriage returns in the header are accepted" -body {
    raw::read [writeBytes [scratchFile crlf.raw] [string map {"\n" "\r\n"} $batchAscii]]
} -result $expected

# ----------------------------------------------------------------------------
# Usage errors
# ----------------------------------------------------------------------------

test raw-3.1 "missing file" -body {
    raw::read [scratchFile absent.raw]
} -returnCodes error -match glob -result {*no such file*absent.raw}

test raw-3.2 "directory instead of a file" -body {
    raw::read $cases
} -returnCodes error -match glob -result {*not a regular file*}

test raw-3.3 "empty file" -body {
    raw::read [writeBytes [scratchFile empty.raw] ""]
} -returnCodes error -match glob -result {*empty file*}

test raw-3.4 "missing vector is named" -body {
    raw::read -plot 1 $binary {time v(nothere)}
} -returnCodes error -match glob -result {*vector v(nothere) not in plot "Transient Analysis"*}

test raw-3.5 "vector of another plot is not found in the last plot" -body {
    raw::read $binary {frequency}
} -returnCodes error -match glob -result {*vector frequency not in plot "Integrated Noise"*}

test raw-3.6 "plot index out of range" -body {
    raw::read -plot 4 $binary
} -returnCodes error -match glob -result {*has 4 plot(s), no plot at index "4"}

test raw-3.7 "plot index not an index" -body {
    raw::read -plot last $binary
} -returnCodes error -match glob -result {*no plot at index "last"}

test raw-3.8 "plot option after the path and names" -body {
    llength [dict get [raw::read $binary {time} -plot 1] time]
} -result 63

test raw-3.9 "plot option without an index" -body {
    raw::read $binary -plot
} -returnCodes error -match glob -result {*-plot needs an index}

test raw-3.10 "wrong argument count" -body {
    raw::read $binary {time} extra
} -returnCodes error -match glob -result {wrong # args*}

# ----------------------------------------------------------------------------
# Truncated files
# ----------------------------------------------------------------------------

test raw-4.1 "binary cut by one value" -body {
    set data [fixture rc_binary.raw]
    raw::read [writeBytes [scratchFile cut.raw] [string range $data 0 end-8]]
} -returnCodes error -match glob -result {*plot 3 of * is truncated*}

test raw-4.2 "binary cut inside a value" -body {
    set data [fixture rc_binary.raw]
    raw::read [writeBytes [scratchFile cut.raw] [string range $data 0 end-3]]
} -returnCodes error -match glob -result {*truncated*}

test raw-4.3 "binary cut inside the transient data" -body {
    set data [fixture rc_binary.raw]
    set end [expr {[binaryData $data 1] + 100}]
    raw::read -plot 0 [writeBytes [scratchFile cut.raw] [string range $data 0 $end]]
} -returnCodes error -match glob -result {*truncated*}

test raw-4.4 "binary cut inside a later header" -body {
    set data [fixture rc_binary.raw]
    set end [expr {[string first "Plotname: Integrated" $data] + 4}]
    raw::read -plot 0 [writeBytes [scratchFile cut.raw] [string range $data 0 $end]]
} -returnCodes error -match glob -result {*truncated*}

test raw-4.5 "ascii cut by one line" -body {
    set data [string trimright [fixture rc_ascii.raw] "\n"]
    set data [string range $data 0 [string last "\n" $data]]
    raw::read [writeBytes [scratchFile cut.raw] $data]
} -returnCodes error -match glob -result {*plot 3 of * holds 2 fields, header gives 1 points of 2 vectors (3 fields)*}

test raw-4.6 "ascii cut inside a number" -body {
    set data [fixture rc_ascii.raw]
    raw::read [writeBytes [scratchFile cut.raw] [string range $data 0 end-4]]
} -returnCodes error -match glob -result {*truncated*}

test raw-4.7 "ascii cut inside the transient data" -body {
    set data [fixture rc_ascii.raw]
    set end [expr {[string first "Values:" $data [string first "Transient" $data]] + 500}]
    set end [string first "\n" $data $end]
    raw::read -plot 0 [writeBytes [scratchFile cut.raw] [string range $data 0 $end]]
} -returnCodes error -match glob -result {*plot 1 of * holds * fields, header gives 63 points*}

test raw-4.8 "ascii cut inside the header" -body {
    set data [fixture rc_ascii.raw]
    raw::read [writeBytes [scratchFile cut.raw] [string range $data 0 150]]
} -returnCodes error -match glob -result {*truncated*}

# ----------------------------------------------------------------------------
# Point counts that do not match the data
# ----------------------------------------------------------------------------

test raw-5.1 "binary header gives more points" -body {
    set data [replaceFirst [fixture rc_binary.raw] "No. Points: 63" "No. Points: 64"]
    raw::read -plot 1 [writeBytes [scratchFile count.raw] $data]
} -returnCodes error -match glob -result {*unexpected data after plot 1*}

test raw-5.2 "binary header gives fewer points" -body {
    set data [replaceFirst [fixture rc_binary.raw] "No. Points: 63" "No. Points: 62"]
    raw::read -plot 1 [writeBytes [scratchFile count.raw] $data]
} -returnCodes error -match glob -result {*unexpected data after plot 1*}

test raw-5.3 "binary last plot gives more points" -body {
    set data [fixture rc_binary.raw]
    set at [string first "Integrated" $data]
    set data [string replace $data $at end [replaceFirst [string range $data $at end] \
        "No. Points: 1" "No. Points: 2"]]
    raw::read [writeBytes [scratchFile count.raw] $data]
} -returnCodes error -match glob -result {*plot 3 of * is truncated*}

test raw-5.4 "ascii header gives more points" -body {
    set data [replaceFirst [fixture rc_ascii.raw] "No. Points: 63" "No. Points: 64"]
    raw::read -plot 1 [writeBytes [scratchFile count.raw] $data]
} -returnCodes error -match glob -result {*holds 315 fields, header gives 64 points of 4 vectors (320 fields)*}

test raw-5.5 "ascii header gives fewer points" -body {
    set data [replaceFirst [fixture rc_ascii.raw] "No. Points: 63" "No. Points: 62"]
    raw::read -plot 1 [writeBytes [scratchFile count.raw] $data]
} -returnCodes error -match glob -result {*holds 315 fields, header gives 62 points*}

test raw-5.6 "ascii point numbers out of sequence" -body {
    set data [string map {"\n 3\t" "\n 4\t"} [fixture rc_ascii.raw]]
    raw::read -plot 1 [writeBytes [scratchFile count.raw] $data]
} -returnCodes error -match glob -result {*point 3 is numbered "4"*}

test raw-5.7 "binary plot without points" -body {
    raw::read [writeBytes [scratchFile zero.raw] [binaryFile 0 {}]]
} -returnCodes error -match glob -result {*holds no points*}

test raw-5.8 "ascii plot without points" -body {
    set data [replaceFirst $batchAscii "No. Points: 3" "No. Points: 0"]
    set data [string range $data 0 [expr {[string last "Values:" $data] + 7}]]
    raw::read [writeBytes [scratchFile zero.raw] $data]
} -returnCodes error -match glob -result {*plot 1 of * holds no points*}

# ----------------------------------------------------------------------------
# Garbled headers
# ----------------------------------------------------------------------------

foreach {name old new message} {
    title       "Title:"                    "Titel:"                 {*does not start with Title:*}
    variables   "No. Variables: 4"          "No. Variables: four"    {*No. Variables: "four"*}
    points      "No. Points: 5"             "No. Points: 5x"         {*No. Points: "5x"*}
    flags       "Flags: real"               "Flags: rael"            {*Flags:*}
    noflags     "Flags: real\n"             ""                       {*no "Flags:" line*}
    slot        "\t2\tv(out)\tvoltage"      "\t7\tv(out)\tvoltage"   {*garbled variable line 2*}
    list        "Variables:\n"              ""                       {*garbled*}
    section     "Binary:"                   "Bimary:"                {*expected Binary: or Values:*}
    line        "Plotname:"                 "\x01\x02 Plotname"      {*garbled header line*}
} {
    test raw-6.1-$name "garbled binary header: $name" -body {
        set data [replaceFirst [fixture rc_binary.raw] $old $new]
        raw::read -plot 0 [writeBytes [scratchFile garbled.raw] $data]
    } -returnCodes error -match glob -result $message

    set asciiOld     [string map {Binary: Values:} $old]
    set asciiNew     [string map {Bimary: Valves:} $new]
    test raw-6.2-$name "garbled ascii header: $name" -body {
        set data [replaceFirst [fixture rc_ascii.raw] $asciiOld $asciiNew]
        raw::read -plot 0 [writeBytes [scratchFile garbled.raw] $data]
    } -returnCodes error -match glob -result $message
}

test raw-6.3 "random bytes" -body {
    expr {srand(7)}
    set data ""
    for {set i 0} {$i < 400} {incr i} {
        append data [binary format c [expr {int(256 * rand()) - 128}]]
    }
    raw::read [writeBytes [scratchFile noise.raw] $data]
} -returnCodes error -match glob -result {raw::read: *}

test raw-6.4 "text that is not a raw file" -body {
    raw::read [writeBytes [scratchFile text.raw] "* a netlist\nr1 a b 1k\n.end\n"]
} -returnCodes error -match glob -result {*does not start with Title:*}

# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

test raw-7.1 "binary NaN" -body {
    set data [fixture rc_binary.raw]
    set at [expr {[binaryData $data 1] + 8 * (4 * 10 + 2)}]
    set data [string replace $data $at [expr {$at + 7}] [binary format w 0x7ff8000000000000]]
    raw::read -plot 1 [writeBytes [scratchFile nan.raw] $data]
} -returnCodes error -match glob -result {*non-finite value NaN in v(out) at point 10 of plot 1*}

test raw-7.2 "binary infinity" -body {
    set data [fixture rc_binary.raw]
    set at [expr {[binaryData $data 1] + 8 * (4 * 62 + 3)}]
    set data [string replace $data $at [expr {$at + 7}] [binary format w 0xfff0000000000000]]
    raw::read -plot 1 [writeBytes [scratchFile inf.raw] $data]
} -returnCodes error -match glob -result {*non-finite value -Inf in i(vmeas) at point 62 of plot 1*}

test raw-7.3 "binary non-finite value outside the asked vectors" -body {
    set data [fixture rc_binary.raw]
    set at [expr {[binaryData $data 1] + 8 * (4 * 10 + 2)}]
    set data [string replace $data $at [expr {$at + 7}] [binary format w 0x7ff0000000000000]]
    raw::read -plot 1 [writeBytes [scratchFile inf.raw] $data] {time}
} -returnCodes error -match glob -result {*non-finite value Inf in v(out) at point 10 of plot 1*}

foreach {name value message} {
    nan      nan           {*non-finite value "nan" at point 2 of plot 1*}
    inf      inf           {*non-finite value "inf" at point 2 of plot 1*}
    neginf   -inf          {*non-finite value "-inf" at point 2 of plot 1*}
    overflow 1.0e+999      {*non-finite value Inf in v(a) at point 2 of plot 1*}
    suffix   3.0e+01x      {*non-numeric value "3.0e+01x" at point 2 of plot 1*}
    word     abc           {*non-numeric value "abc" at point 2 of plot 1*}
    hex      0x1e          {*non-numeric value "0x1e" at point 2 of plot 1*}
    brace    "\{3"         {*garbled data in plot 1*}
} {
    test raw-7.4-$name "ascii value $value" -body {
        set data [replaceFirst $batchAscii "\t3.000000000000000e+01" "\t$value"]
        raw::read [writeBytes [scratchFile value.raw] $data]
    } -returnCodes error -match glob -result $message
}

test raw-7.5 "complex ascii plot is rejected" -body {
    set data [string map {"Flags: real" "Flags: complex"} $batchAscii]
    raw::read [writeBytes [scratchFile ac.raw] $data]
} -returnCodes error -match glob -result {*complex data (Operating Point)*}

test raw-7.6 "complex binary plot is rejected" -body {
    raw::read [writeBytes [scratchFile ac.raw] [binaryFile 3 [concat $pointMajor $pointMajor] complex]]
} -returnCodes error -match glob -result {*complex data (Transient Analysis), only real plots are read}

removeScratch
cleanupTests

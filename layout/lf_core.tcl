# ============================================================================
# lf_core.tcl    Magic layout of the filter core
# ============================================================================
# magic -dnull -noconsole -rcfile <kit magicrc> layout/lf_core.tcl <gds out>

set out [lindex $argv end]

# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------
# Magic's own npn13G2 generator gives GDS that the kit's deck refuses, so
# the kit's cell is read and kept as drawn.
gds readonly true
gds rescale false
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

load lf_core -force
snap internal
units microns
box 0 0 0 0

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via12 {x y} {
    square m1 $x $y 0.4
    square m2 $x $y 0.4
    square via1 $x $y 0.3
}

proc via23 {x y} {
    square m2 $x $y 0.4
    square m3 $x $y 0.4
    square via2 $x $y 0.3
}

proc via34 {x y} {
    square m3 $x $y 0.4
    square via3 $x $y 0.3
}

proc via45 {x y} {
    square m4 $x $y 0.8
    square m5 $x $y 0.8
    square via4 $x $y 0.4
}

proc via56 {x y} {
    square m5 $x $y 1.4
    square m6 $x $y 2.0
    square via5 $x $y 1.0
}

proc via67 {x y} {
    square m6 $x $y 3.0
    square m7 $x $y 3.0
    square via6 $x $y 2.2
}

# ----------------------------------------------------------------------------
# Net tracks
# ----------------------------------------------------------------------------
# Every net that leaves the junction arrays runs along its own Metal4 track
# in one band across the cell. Vertical Metal3, Metal5 and TopMetal2 wires
# drop onto their track with a via and cross the others without one.
set band_nets {vdd vss in out i0_d i0_f i0_n i0_q vbnc en en_b iso iso_b
               n_c1 n_c2 c1_top c2_top lift col col4 colout p cz s p4}
set band_y0     10.0
set band_pitch  2.0
set band_x1     2.0
set track_index 0
foreach net $band_nets {
    set track($net) [expr {$band_y0 + $track_index * $band_pitch}]
    set span($net) {1e9 -1e9}
    incr track_index
}
set band_top [expr {$band_y0 + $track_index * $band_pitch}]

# Each track runs only as far as its last drop, which keeps the coupling
# between tracks low.
proc reach {net x} {
    global span
    lassign $span($net) x1 x2
    set span($net) [list [expr {min($x1, $x - 1.0)}] [expr {max($x2, $x + 1.0)}]]
}

proc drop_m3 {net x y} {
    global track
    reach $net $x
    if {$y > $track($net)} {
        rect m3 [expr {$x - 0.2}] [expr {$track($net) - 0.2}] [expr {$x + 0.2}] $y
    } else {
        rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$track($net) + 0.2}]
    }
    via34 $x $track($net)
}

# ----------------------------------------------------------------------------
# Junction arrays
# ----------------------------------------------------------------------------
# Rows of 32 npn13G2 cells share collector, base and emitter buses. Each
# array takes whole rows, and the row order is mirrored about the block's
# centre so that every array of a loop has the same centroid. A dummy cell
# ends each row and a dummy row closes each block, every dummy with its
# three terminals shorted to vss.
set cell_dx   6.7
set cell_dy   7.11
set row_cells 32
set block_x0  10.0

array set junction {
    Qlift  {lift   lift   vss}
    Q1t    {in     in     m1}
    Q1b    {m1     m1     lift}
    Q2t    {col    in     m2}
    Q2b    {m2     m2     n_c2}
    Q3t    {i0_d   i0_d   m3}
    Q3b    {m3     m3     n_c2}
    Q4t    {col4   i0_d   m4}
    Q4b    {m4     m4     n_c1}
    Q7t    {i0_f   i0_f   m7}
    Q7b    {m7     m7     n_c1}
    Q8t    {colout i0_f   m8}
    Q8b    {m8     m8     lift}
    Qx     {p      p      vss}
    Qy     {i0_q   i0_q   p}
    Qz     {cz     i0_q   s}
    Q6     {n_c2   s      vss}
}

set loop1 {Q1t Q1b Q2t Q2b Q3t Q3b Q4t Q4b Q7t Q7b Q8t Q8b Qlift Qlift}
set loop2 {Qx Qy Qz Q6 Q6}
set rows1 [concat $loop1 [lreverse $loop1]]
set rows2 [concat $loop2 [lreverse $loop2]]

# vertical Metal3 trunks, three in each gap between the first cells
set trunk_nets {in m1 lift col m2 n_c2 i0_d m3 col4 m4 n_c1 i0_f m7 colout m8
                vss p i0_q cz s}
set slot 0
foreach net $trunk_nets {
    set gap [expr {$slot / 3}]
    set offset [lindex {1.75 3.35 4.95} [expr {$slot % 3}]]
    set trunk($net) [expr {$block_x0 + 3.35 + ($gap + 1) * $cell_dx + $offset}]
    incr slot
}

proc cell_x {column} {
    global block_x0 cell_dx
    return [expr {$block_x0 + 3.35 + $column * $cell_dx}]
}

# Magic places a cell by the corner of its own bounding box, which leaves
# out the pSD ring, so the offset to the emitter's centre is read once.
load npn13G2
select top cell
lassign [box values] npn_x1 npn_y1
load lf_core
select clear

set npn_count 0
proc npn {x y} {
    global npn_count npn_x1 npn_y1
    box [um [expr {$x + $npn_x1}]] [um [expr {$y + $npn_y1}]] [um [expr {$x + $npn_x1}]] [um [expr {$y + $npn_y1}]]
    getcell npn13G2
    identify q_[incr npn_count]
}

proc dummy_npn {x y} {
    npn $x $y
    rect m1 [expr {$x - 0.35}] [expr {$y - 1.26}] [expr {$x + 0.35}] [expr {$y + 1.25}]
}

proc junction_row {name y} {
    global junction row_cells trunk
    lassign $junction($name) collector base emitter
    dummy_npn [cell_x 0] $y
    dummy_npn [cell_x [expr {$row_cells + 1}]] $y
    for {set column 1} {$column <= $row_cells} {incr column} {
        npn [cell_x $column] $y
    }

    # buses
    set x1 [expr {[cell_x 1] - 0.975}]
    set x2 [expr {[cell_x $row_cells] + 0.975}]
    rect m1 $x1 [expr {$y - 1.26}] $x2 [expr {$y - 1.02}]
    rect m1 $x1 [expr {$y + 1.01}] $x2 [expr {$y + 1.25}]
    rect m2 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]

    # taps onto the trunks
    via12 $trunk($base) [expr {$y - 1.14}]
    via23 $trunk($base) [expr {$y - 1.14}]
    via12 $trunk($collector) [expr {$y + 1.13}]
    via23 $trunk($collector) [expr {$y + 1.13}]
    via23 $trunk($emitter) $y
}

proc dummy_row {y} {
    global row_cells trunk
    for {set column 0} {$column <= $row_cells + 1} {incr column} {
        dummy_npn [cell_x $column] $y
    }
    rect m2 [expr {[cell_x 0] - 0.925}] [expr {$y - 0.3}] [expr {[cell_x [expr {$row_cells + 1}]] + 0.925}] [expr {$y + 0.3}]
    via23 $trunk(vss) $y
}

# The dummies at the row ends are tied by a Metal3 line over each end
# column, and the dummy rows by their Metal2 buses, to the vss trunk, so
# that no dummy node floats.
proc junction_block {rows y0} {
    global cell_dy row_cells
    set y [expr {$y0 + 3.33}]
    set y1 $y
    dummy_row $y
    foreach name $rows {
        set y [expr {$y + $cell_dy}]
        junction_row $name $y
    }
    set y [expr {$y + $cell_dy}]
    dummy_row $y
    foreach column [list 0 [expr {$row_cells + 1}]] {
        set x [cell_x $column]
        rect m3 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        for {set yd $y1} {$yd < $y + 1.0} {set yd [expr {$yd + $cell_dy}]} {
            via23 $x $yd
        }
    }
    return [expr {$y + 3.78}]
}

set block1_y0 [expr {$band_top + 10.0}]
set block1_y1 [junction_block $rows1 $block1_y0]
set block2_y0 [expr {$block1_y1 + 4.0}]
set block2_y1 [junction_block $rows2 $block2_y0]

# trunks run from their highest row down to the band
foreach net $trunk_nets {
    set top $block1_y1
    if {$net in {p i0_q cz s n_c2 vss}} {
        set top $block2_y1
    }
    if {[info exists track($net)]} {
        drop_m3 $net $trunk($net) $top
    } else {
        rect m3 [expr {$trunk($net) - 0.2}] $block1_y0 [expr {$trunk($net) + 0.2}] $top
    }
}

# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------
# Seven by seven MIM sites: C1 at the centre with its fixed part in the
# middle, C2 in the ring around it with its fixed part in a corner, and a
# ring of dummies outside. Metal5 straps join the lower plates of the inner
# sites to the lifted node, and those of the outer ring to vss, so that the
# ring's plates do not load the lifted node. Every dummy's top plate is
# tied to its lower plate. Each top plate of C1 and C2 reaches its own
# TopMetal2 column, which drops onto its track in the band.
set cap_pitch 44.0
set cap_x0    270.0
set cap_y0    [expr {$band_top + 10.0}]

set cap_site {
    {d d     d     d     d     d     d}
    {d c2fix c2    c2    c2    c2    d}
    {d c2    i     c1    i     c2    d}
    {d c2    c1    c1fix c1    c2    d}
    {d c2    i     c1    i     c2    d}
    {d c2    c2    c2    c2    c2    d}
    {d d     d     d     d     d     d}
}
array set cap_net {c1 c1_top c1fix n_c1 c2 c2_top c2fix n_c2}
array set cap_size {c1 35.67 c2 35.67 d 35.67 i 35.67 c1fix 12.7 c2fix 34.89}
array set cap_column {c2_top -12.0 c1_top -4.0 n_c1 4.0 n_c2 12.0}
set cap_x1 [expr {$cap_x0 + 7 * $cap_pitch}]
set cap_y1 [expr {$cap_y0 + 7 * $cap_pitch}]

proc site_x {column} {
    global cap_x0 cap_pitch
    return [expr {$cap_x0 + ($column + 0.5) * $cap_pitch}]
}

proc site_y {row} {
    global cap_y0 cap_pitch
    return [expr {$cap_y0 + ($row + 0.5) * $cap_pitch}]
}

proc outer {column row} {
    return [expr {$column == 0 || $column == 6 || $row == 0 || $row == 6}]
}

set cap_count 0
set used_columns {}
for {set row 0} {$row < 7} {incr row} {
    for {set column 0} {$column < 7} {incr column} {
        set kind [lindex $cap_site $row $column]
        set size $cap_size($kind)
        set xc [site_x $column]
        set yc [site_y $row]
        set ll [expr {$size / 2.0 + 0.6}]
        box [um [expr {$xc - $ll}]] [um [expr {$yc - $ll}]] [um [expr {$xc - $ll}]] [um [expr {$yc - $ll}]]
        magic::gencell sg13g2::cap_cmim c_[incr cap_count] w $size l $size wmax 40 lmax 40
        if {$kind in {d i}} {
            # top plate down to the lower plate through a tab above it
            set edge [expr {$yc + $size / 2.0}]
            rect m6 [expr {$xc - 0.9}] [expr {$edge - 1.2}] [expr {$xc + 0.9}] [expr {$edge + 4.0}]
            rect m5 [expr {$xc - 2.0}] [expr {$edge}] [expr {$xc + 2.0}] [expr {$edge + 4.0}]
            via56 $xc [expr {$edge + 3.0}]
        } else {
            set net $cap_net($kind)
            set xt [expr {$xc + $cap_column($net)}]
            via67 $xt $yc
            lappend used_columns [list $net $xt $column $yc]
        }
    }
}

# lower plate straps, none between the lifted node and the ring; the ring
# is opened at its lower left, where the lifted node leaves the array
for {set row 0} {$row < 7} {incr row} {
    for {set column 0} {$column < 7} {incr column} {
        set here [outer $column $row]
        if {$column < 6 && $here == [outer [expr {$column + 1}] $row]
                && !($row == 0 && $column == 0)} {
            rect m5 [site_x $column] [expr {[site_y $row] - 2.0}] [site_x [expr {$column + 1}]] [expr {[site_y $row] + 2.0}]
        }
        if {$row < 6 && $here == [outer $column [expr {$row + 1}]]} {
            rect m5 [expr {[site_x $column] - 2.0}] [site_y $row] [expr {[site_x $column] + 2.0}] [site_y [expr {$row + 1}]]
        }
    }
}

# TopMetal2 columns and their drops
set drawn {}
foreach entry $used_columns {
    lassign $entry net xt column
    if {"$net $column" in $drawn} continue
    lappend drawn "$net $column"
    set top 0
    foreach other $used_columns {
        lassign $other other_net other_x other_column other_y
        if {$other_net eq $net && $other_column == $column} {
            set top [expr {max($top, $other_y + 1.5)}]
        }
    }
    rect m7 [expr {$xt - 1.2}] [expr {$track($net) - 1.5}] [expr {$xt + 1.2}] $top
    via67 $xt $track($net)
    via56 $xt $track($net)
    via45 $xt $track($net)
    reach $net $xt
}

# lifted node from the lower left inner site, ring to vss from its corner
set xl [expr {$cap_x0 + $cap_pitch}]
set yl [site_y 1]
rect m5 [expr {$xl - 1.0}] [expr {$track(lift) - 0.5}] [expr {$xl + 1.0}] [expr {$yl + 2.0}]
rect m5 [expr {$xl - 1.0}] [expr {$yl - 2.0}] [site_x 1] [expr {$yl + 2.0}]
via45 $xl $track(lift)
reach lift $xl
set xv [expr {[site_x 0] - 8.0}]
rect m5 [expr {$xv - 1.0}] [expr {$track(vss) - 0.5}] [expr {$xv + 1.0}] [site_y 0]
via45 $xv $track(vss)
reach vss $xv

# ----------------------------------------------------------------------------
# MOS devices
# ----------------------------------------------------------------------------
# One row under the band. Drain and source step out 1.2 um on Metal2 and
# rise on Metal3, the gate rises from its top contact. Each NMOS has a
# substrate tie strip on its drain side, each PMOS a well tie.
set mos_list {
    Mz    n 0.3  40  s      cz     vss
    Mnref n 1    20  i0_n   i0_n   vss
    Mnc1a n 1    20  n_c1   i0_n   vss
    Mnc1b n 1    20  n_c1   i0_n   vss
    Mcc   n 40   0.5 vdd    vbnc   col
    Mc4   n 40   0.5 p4     vbnc   col4
    Mco   n 40   0.5 out    vbnc   colout
    Ms1   n 0.6  0.45 n_c1  iso_b  c1_top
    Ms2   n 0.6  0.45 n_c2  iso_b  c2_top
    Md1   n 0.6  0.45 in    en_b   vss
    Md2   n 0.6  0.45 i0_d  en_b   vss
    Md3   n 0.6  0.45 i0_f  en_b   vss
    Md4   n 0.6  0.45 i0_q  en_b   vss
    Md5   n 0.6  0.45 lift  en_b   vss
    Md6   n 0.6  0.45 n_c1  en_b   vss
    Md7   n 0.6  0.45 n_c2  en_b   vss
    Md8   n 0.6  0.45 cz    en_b   vss
    Md9   n 0.6  0.45 s     en_b   vss
    Md10  n 0.6  0.45 p     en_b   vss
    Md11  n 0.6  0.45 i0_n  en_b   vss
    Mp4d  p 2    20  p4     p4     vdd
    Mp4o  p 2    20  cz     p4     vdd
    Mu1   p 0.6  0.45 p4    en     vdd
}

set mos_y0   -70.0
set mos_x    68.0
set well_x1  {}
set known_cells [cellname list children lf_core]

foreach {name type w l drain gate source} $mos_list {
    if {$type eq "p"} {
        set device sg13g2::sg13_hv_pmos
        set tie hvntap
        set tie_contact hvntapc
        set tie_net vdd
        if {$well_x1 eq ""} {
            set mos_x [expr {$mos_x + 6.0}]
            set well_x1 [expr {$mos_x - 1.0}]
        }
    } else {
        set device sg13g2::sg13_hv_nmos
        set tie hvptap
        set tie_contact hvptapc
        set tie_net vss
    }
    set x0 [expr {$mos_x + 3.0}]
    box [um $x0] [um $mos_y0] [um $x0] [um $mos_y0]
    magic::gencell $device $name w $w l $l nf 1 botc 0 viasrc 0 viadrn 0 viagate 0
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    select clear
    foreach child [cellname list children lf_core] {
        if {$child ni $known_cells} {set cell $child}
    }
    lappend known_cells $cell
    load $cell
    select top cell
    lassign [box values] cx1 cy1 cx2 cy2
    set terminal {}
    foreach port {D G S} {
        findlabel $port
        dict set terminal $port [lrange [box values] 0 1]
    }
    load lf_core
    foreach port {D G S} {
        lassign [dict get $terminal $port] px py
        set pos($port) [list [expr {$px + $bx1 - $cx1}] [expr {$py + $by1 - $cy1}]]
    }
    lassign $pos(D) xd yd
    lassign $pos(S) xs ys
    lassign $pos(G) xg yg
    set top $by2
    set bottom $by1

    # drain and source
    rect m1 [expr {$xd - 0.7}] [expr {$yd - 0.1}] $xd [expr {$yd + 0.1}]
    via12 [expr {$xd - 0.7}] $yd
    rect m2 [expr {$xd - 1.4}] [expr {$yd - 0.2}] [expr {$xd - 0.5}] [expr {$yd + 0.2}]
    via23 [expr {$xd - 1.2}] $yd
    drop_m3 $drain [expr {$xd - 1.2}] $yd
    rect m1 $xs [expr {$ys - 0.1}] [expr {$xs + 0.7}] [expr {$ys + 0.1}]
    via12 [expr {$xs + 0.7}] $ys
    rect m2 [expr {$xs + 0.5}] [expr {$ys - 0.2}] [expr {$xs + 1.4}] [expr {$ys + 0.2}]
    via23 [expr {$xs + 1.2}] $ys
    drop_m3 $source [expr {$xs + 1.2}] $ys

    # gate
    set yv [expr {$top + 0.6}]
    rect m1 [expr {$xg - 0.2}] $yg [expr {$xg + 0.2}] $yv
    via12 $xg $yv
    via23 $xg $yv
    drop_m3 $gate $xg $yv

    # tie strip
    set xt [expr {$xd - 2.4}]
    rect $tie [expr {$xt - 0.35}] [expr {$bottom}] [expr {$xt + 0.35}] [expr {$top}]
    rect $tie_contact [expr {$xt - 0.15}] [expr {$bottom + 0.2}] [expr {$xt + 0.15}] [expr {$top - 0.2}]
    rect m1 [expr {$xt - 0.2}] [expr {$bottom + 0.15}] [expr {$xt + 0.2}] [expr {$top + 1.6}]

    # A channel longer than the kit's 20 um latch-up reach (rule LU.b) leaves
    # its middle too far from the end ties, so such an NMOS also gets a tie
    # strip along its lower edge, 0.5 um below the gate's end cap.
    if {$type eq "n" && $l > 20.0} {
        set yb1 [expr {$bottom - 1.2}]
        set yb2 [expr {$bottom - 0.5}]
        set yc  [expr {($yb1 + $yb2) / 2.0}]
        rect $tie [expr {$xt - 0.35}] $yb1 [expr {$xt + 0.35}] $bottom
        rect $tie [expr {$xt - 0.35}] $yb1 $bx2 $yb2
        rect $tie_contact [expr {$xt + 1.0}] [expr {$yc - 0.15}] [expr {$bx2 - 0.2}] [expr {$yc + 0.15}]
        rect m1 [expr {$xt - 0.2}] [expr {$yc - 0.2}] [expr {$bx2 - 0.15}] [expr {$yc + 0.2}]
        rect m1 [expr {$xt - 0.2}] [expr {$yc - 0.2}] [expr {$xt + 0.2}] [expr {$bottom + 0.15}]
    }
    via12 $xt [expr {$top + 1.4}]
    via23 $xt [expr {$top + 1.4}]
    drop_m3 $tie_net $xt [expr {$top + 1.4}]

    set mos_x [expr {$bx2 + 2.0}]
}
rect nwell [expr {$well_x1 - 1.5}] [expr {$mos_y0 - 1.5}] [expr {$mos_x + 0.5}] [expr {$mos_y0 + 6.0}]

# ----------------------------------------------------------------------------
# Divider capacitor
# ----------------------------------------------------------------------------
set xz [expr {$mos_x + 20.0}]
box [um $xz] [um $mos_y0] [um $xz] [um $mos_y0]
magic::gencell sg13g2::cap_cmim Cz w 16 l 16
set zc [expr {$xz + 8.6}]
set zt [expr {$mos_y0 + 8.6}]
rect m6 [expr {$zc - 1.0}] $zt [expr {$zc + 1.0}] $track(cz)
via56 $zc $track(cz)
via45 $zc $track(cz)
reach cz $zc
set zb [expr {$xz + 16.6}]
rect m5 [expr {$zb - 0.5}] [expr {$mos_y0 + 10.0}] [expr {$zb + 0.5}] $track(vss)
via45 $zb $track(vss)
reach vss $zb

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------
foreach net $band_nets {
    lassign $span($net) x1 x2
    if {$x1 > $x2} {
        set span($net) [list $band_x1 $band_x1]
        lassign $span($net) x1 x2
    }
    rect m4 $x1 [expr {$track($net) - 0.4}] [expr {max($x2, $x1 + 5.0)}] [expr {$track($net) + 0.4}]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set port_nets {vdd vss in out i0_d i0_f i0_n i0_q vbnc en en_b iso iso_b n_c1 n_c2 c1_top c2_top lift}
set index 1
foreach net $port_nets {
    set x1 [lindex $span($net) 0]
    box [um [expr {$x1 + 0.2}]] [um [expr {$track($net) - 0.3}]] [um [expr {$x1 + 0.8}]] [um [expr {$track($net) + 0.3}]]
    label $net c metal4
    port make $index
    incr index
}

select top cell
puts "lf_core: [box values]"
gds write $out
quit -noprompt

# placement, top row first: 0-4 unit finger of that bit, f fixed diode, s switched diode, . dummy
if {![info exists placement]} {
    set placement {
        ..................
        .3424342442434243.
        .4341434224341434.
        .3424340440434243.
        .4341434fs4341434.
        .4341434ss4341434.
        .3424340440434243.
        .4341434224341434.
        .3424342442434243.
        ..................
    }
}
if {![info exists output]} {set output penrill_array}

set pitch_x 8.7
set pitch_y 20.5
set lv_x 5.8
set lv_y 5.0

# drain track order from the bottom of the row, and gate tracks above the gate bars
set drain_nets {d0 d1 d2 d3 d4 dsw gr}
set gate_nets {ga gr}
set bar_nets {ga gr d0 d1 d2 d3 d4 dsw}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc drain_net {code} {
    switch -- $code {
        f {return gr}
        s {return dsw}
        . {return vss}
        default {return d$code}
    }
}

proc gate_net {code} {
    switch -- $code {
        f - s {return gr}
        . {return vss}
        default {return ga}
    }
}

proc drain_track_y {net} {
    return [expr {5.6 + 1.3 * [lsearch $::drain_nets $net]}]
}

proc gate_track_y {net} {
    return [expr {16.0 + 1.0 * [lsearch $::gate_nets $net]}]
}

# one finger as in spice/penrill_asc.sp, whose w is the total over ng=2 while Magic's w is per gate
load finger
box 0 0 0 0
magic::gencell sg13g2::sg13_hv_nmos hv w 15 l 1.6 nf 2 topc 1 botc 0 conn_gates 1 \
    viadrn 100 viasrc 0 viagate 0
box values ${lv_x}um ${lv_y}um ${lv_x}um ${lv_y}um
magic::gencell sg13g2::sg13_lv_nmos lv w 10 l 0.13 nf 2 topc 1 botc 0 conn_gates 1 \
    viadrn 0 viasrc 0 viagate 0

# shared gate bar
rect m1 4.0 15.32 [expr {$lv_x + 0.3}] 15.48

# inner node under both devices
rect m1 2.0 -0.5 [expr {$lv_x + 1.3}] -0.2
rect m1 2.0 -0.2 2.26 0.4
rect m1 [expr {$lv_x + 0.02}] -0.2 [expr {$lv_x + 0.28}] 5.4
rect m1 [expr {$lv_x + 1.04}] -0.2 [expr {$lv_x + 1.30}] 5.4

# source stack up to the vss plane, one per finger so that no two fingers share a wire
foreach x {0.05 4.01} {
    rect m2 $x 0.21 [expr {$x + 0.2}] 4.5
    rect via2 $x 0.6 [expr {$x + 0.2}] 4.4
}
rect m3 0.0 0.55 4.26 4.45
rect via3 0.4 0.7 3.86 4.3
rect m4 0.0 0.55 4.26 4.45
rect via4 0.4 0.7 3.86 4.3
rect m5 0.0 0.55 4.26 4.45
rect via5 0.6 0.9 3.66 4.1

# tie to the substrate strip below
rect m2 0.05 -2.1 0.25 0.3
rect via1 0.05 -2.0 0.25 -1.6

# array
load $output
set rows [llength $placement]
set columns [string length [lindex $placement 0]]
set width [expr {$columns * $pitch_x}]
set height [expr {$rows * $pitch_y}]
for {set row 0} {$row < $rows} {incr row} {
    set line [lindex $placement [expr {$rows - 1 - $row}]]
    set y0 [expr {$row * $pitch_y}]
    set row_gates {}
    set row_drains {}
    for {set column 0} {$column < $columns} {incr column} {
        set code [string index $line $column]
        set x0 [expr {$column * $pitch_x}]
        box values ${x0}um ${y0}um ${x0}um ${y0}um
        getcell finger child 0 0
        set gate [gate_net $code]
        set drain [drain_net $code]
        set d_x [expr {$x0 + $lv_x + 0.53}]

        # dummies: gate, drain and inner node to the source, since a floating inner node slows every transient
        if {$gate eq "vss"} {
            rect m1 $x0 [expr {$y0 + 15.0}] [expr {$x0 + 0.3}] [expr {$y0 + 15.4}]
            rect m1 $d_x [expr {$y0 + 15.0}] [expr {$d_x + 0.26}] [expr {$y0 + 15.4}]
            rect m1 $x0 [expr {$y0 - 0.5}] [expr {$x0 + 2.0}] [expr {$y0 - 0.2}]
            rect m1 $x0 [expr {$y0 - 0.2}] [expr {$x0 + 0.3}] [expr {$y0 + 0.3}]
            continue
        }

        # gate stub up to its track
        set track [expr {$y0 + [gate_track_y $gate]}]
        rect m1 [expr {$x0 + 4.6}] [expr {$y0 + 15.32}] [expr {$x0 + 4.9}] [expr {$track + 0.5}]
        rect via1 [expr {$x0 + 4.6}] [expr {$track + 0.1}] [expr {$x0 + 4.9}] [expr {$track + 0.4}]

        # drain down to its track
        set track [expr {$y0 + [drain_track_y $drain]}]
        rect m2 [expr {$d_x - 0.02}] $track [expr {$d_x + 0.28}] [expr {$track + 0.6}]
        rect via1 [expr {$d_x + 0.03}] [expr {$track + 0.15}] [expr {$d_x + 0.23}] [expr {$track + 0.45}]
        rect via2 [expr {$d_x + 0.03}] [expr {$track + 0.15}] [expr {$d_x + 0.23}] [expr {$track + 0.45}]
        if {$code eq "f"} {set diode_y [expr {$track + 0.3}]}
        if {[lsearch $row_gates $gate] < 0} {lappend row_gates $gate}
        if {[lsearch $row_drains $drain] < 0} {lappend row_drains $drain}
    }

    # row tracks out to their bars on the left
    foreach net $row_gates {
        set track [expr {$y0 + [gate_track_y $net]}]
        set bar [expr {-5.0 - 2.0 * [lsearch $bar_nets $net]}]
        rect m2 $bar $track [expr {$width - 1.5}] [expr {$track + 0.5}]
        rect m3 $bar $track [expr {$bar + 1.0}] [expr {$track + 0.5}]
        rect via2 [expr {$bar + 0.1}] [expr {$track + 0.1}] [expr {$bar + 0.9}] [expr {$track + 0.4}]
        rect via3 [expr {$bar + 0.1}] [expr {$track + 0.1}] [expr {$bar + 0.9}] [expr {$track + 0.4}]
    }
    foreach net $row_drains {
        set track [expr {$y0 + [drain_track_y $net]}]
        set bar [expr {-5.0 - 2.0 * [lsearch $bar_nets $net]}]
        rect m3 $bar $track [expr {$width - 1.5}] [expr {$track + 0.6}]
        rect via3 [expr {$bar + 0.1}] [expr {$track + 0.1}] [expr {$bar + 0.9}] [expr {$track + 0.5}]
        lappend bars($net) $track
    }
    foreach net $row_gates {lappend bars($net) [expr {$y0 + [gate_track_y $net]}]}
}

# bars and their ports
foreach net $bar_nets {
    if {![info exists bars($net)]} continue
    set bar [expr {-5.0 - 2.0 * [lsearch $bar_nets $net]}]
    set bottom [tcl::mathfunc::min {*}$bars($net)]
    set top [expr {[tcl::mathfunc::max {*}$bars($net)] + 0.6}]
    rect m4 $bar $bottom [expr {$bar + 1.0}] $top
    set label_y [expr {($bottom + $top) / 2.0}]
    # the diode's drain track meets its gate line only here, so the reference current drops nothing
    # between the diode gate and the unit gates
    if {$net eq "gr"} {set label_y $diode_y}
    box values [expr {$bar + 0.5}]um ${label_y}um [expr {$bar + 0.5}]um ${label_y}um
    label $net c m4
    select area label
    port make
}

# substrate strips under every row and over the top one, joined at both ends
for {set row 0} {$row <= $rows} {incr row} {
    set y [expr {$row * $pitch_y - 2.3}]
    rect ptap -2.5 $y [expr {$width + 0.5}] [expr {$y + 1.0}]
    rect ptapc -2.2 [expr {$y + 0.3}] [expr {$width + 0.2}] [expr {$y + 0.7}]
    rect m1 -2.5 $y [expr {$width + 0.5}] [expr {$y + 1.0}]
}
foreach x [list -2.5 [expr {$width - 0.5}]] {
    rect ptap $x -2.3 [expr {$x + 1.0}] [expr {$height - 1.3}]
    rect ptapc [expr {$x + 0.3}] -2.0 [expr {$x + 0.7}] [expr {$height - 1.6}]
    rect m1 $x -2.3 [expr {$x + 1.0}] [expr {$height - 1.3}]
}

# vss plane on TopMetal1, opened between the rows so no part lies over 15 um from an edge (Slt.c.TM1)
rect m6 -1.0 -1.0 [expr {$width - 1.0}] [expr {$height - 3.0}]
for {set row 1} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x0 [expr {$column * $pitch_x}]
        box values [expr {$x0 + 4.8}]um [expr {$row * $pitch_y - 3.0}]um [expr {$x0 + 8.2}]um [expr {$row * $pitch_y - 1.0}]um
        erase m6
    }
}
box values -0.5um [expr {$height / 2.0}]um -0.5um [expr {$height / 2.0}]um
label vss c m6
select area label
port make

select top cell
puts "size [box width] [box height]"
gds write $output
quit -noprompt

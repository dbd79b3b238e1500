# Error amplifier input pair layout

random seed 1
load error_amp_pair
units microns
snap internal
puts "drawing error_amp_pair"

# drawing helpers
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {layer x y {half_width 0.2} {half_height 0.2}} {
    rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
}

# Place a generated device with its own origin at x y.
proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    set def [instance list celldef $name]
    load $def
    select top cell
    lassign [box values] llx lly
    load error_amp_pair
    select cell $name
    move to [expr {$x + $llx}]um [expr {$y + $lly}]um
    select clear
}

# Source and drain strips sit one finger length plus 0.38 um apart.
proc strips {x fingers length} {
    set pitch [expr {$length + 0.38}]
    set first [expr {$x - $fingers * $pitch / 2.0}]
    set result {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend result [expr {$first + $k * $pitch}]
    }
    return $result
}

proc half_width {fingers length} {
    expr {$fingers * ($length + 0.38) / 2.0 + 0.15}
}

# Centres of the row's groups and taps, packed 1 um apart and 0.5 um from a tap,
# then the row width
proc row_layout {groups} {
    set x 0.0
    set previous ""
    set centres {}
    foreach group $groups {
        lassign $group name even odd gate fingers length
        if {$name eq "tap"} {
            set half 0.3
        } else {
            set half [half_width $fingers $length]
        }
        if {$previous ne ""} {
            set gap [expr {$name eq "tap" || $previous eq "tap" ? 0.5 : 1.0}]
            set x [expr {$x + $gap}]
        }
        lappend centres [expr {$x + $half}]
        set x [expr {$x + 2 * $half}]
        set previous $name
    }
    set shifted {}
    foreach centre $centres {
        lappend shifted [expr {$centre - $x / 2.0}]
    }
    return [list $shifted $x]
}

proc row_width {groups} {
    lindex [row_layout $groups] 1
}

# Tie a track end to a tap ring through via2 and via1
proc track_to_ring {x y} {
    via via1 $x $y
    via via2 $x $y
}

# Tie a dummy's gate, source and drain together in metal2 above its gate bar.
proc short_dummy {x y bar fingers length} {
    set strip_list [strips $x $fingers $length]
    set left [lindex $strip_list 0]
    set right [lindex $strip_list end]
    rect metal1 [expr {$x - 0.5}] [expr {$y + $bar}] [expr {$x + 0.5}] [expr {$y + $bar + 0.855}]
    via via1 $x [expr {$y + $bar + 0.7}] 0.2 0.15
    rect metal2 [expr {$left - 0.1}] [expr {$y + $bar + 0.45}] [expr {$right + 0.1}] [expr {$y + $bar + 0.9}]
    foreach strip $strip_list {
        rect metal2 [expr {$strip - 0.1}] [expr {$y + $bar - 0.2}] [expr {$strip + 0.1}] [expr {$y + $bar + 0.9}]
    }
}

# Gate of a group: metal1 above its gate bar, via1 and a metal2 stub up to its gate track.
proc gate_stub {x y bar track_y} {
    rect metal1 [expr {$x - 0.5}] [expr {$y + $bar}] [expr {$x + 0.5}] [expr {$y + $bar + 0.855}]
    via via1 $x [expr {$y + $bar + 0.7}] 0.2 0.15
    rect metal2 [expr {$x - 0.2}] [expr {$y + $bar + 0.45}] [expr {$x + 0.2}] [expr {$track_y + 0.3}]
    via via2 $x $track_y 0.2 0.2
}

# One matched row centred on x = 0, of groups and n-well tap columns.
# A group is: name, net of the even strips, net of the odd strips, gate, fingers, length.
# A group whose gate is its strip net is a dummy.
proc draw_row {prefix device width y bar groups tracks gate_tracks} {
    set bottom [expr {$y - $width / 2.0 - 0.095}]
    set top [expr {$y + $width / 2.0 - 0.095}]
    set index 0
    foreach group $groups x [lindex [row_layout $groups] 0] {
        lassign $group name even odd gate fingers length
        if {$name eq "tap"} {
            rect hvnsd [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] $top
            rect hvnsc [expr {$x - 0.15}] [expr {$bottom + 0.15}] [expr {$x + 0.15}] [expr {$top - 0.15}]
            rect metal1 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] $top
            track_to_ring $x [expr {$y + [dict get $tracks vdd]}]
            continue
        }
        place ${prefix}_$name $device $x $y w $width l $length nf $fingers \
            guard 0 topc 1 botc 0 conn_gates 1 viasrc 100 viadrn 100 viagate 0
        set k 0
        foreach strip [strips $x $fingers $length] {
            set net [expr {$k % 2 == 0 ? $even : $odd}]
            via via2 $strip [expr {$y + [dict get $tracks $net]}] 0.1 0.2
            incr k
        }
        if {$gate eq $even} {
            short_dummy $x $y $bar $fingers $length
        } else {
            gate_stub $x $y $bar [expr {$y + [dict get $gate_tracks $gate]}]
        }
    }
}

proc draw_tracks {y tracks x_left x_right} {
    dict for {net track} $tracks {
        rect metal3 $x_left [expr {$y + $track - 0.3}] $x_right [expr {$y + $track + 0.3}]
    }
}

# Tap ring 0.6 um wide: diffusion, contact and metal1
proc tap_ring {diffusion contact x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.6}] \
            $x1 [expr {$y2 - 0.6}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + 0.6}] $y2 \
            [expr {$x2 - 0.6}] $y1 $x2 $y2] {
        rect $diffusion $a $b $c $d
    }
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.6}] \
            $x1 [expr {$y2 - 0.6}] $x2 $y2 \
            $x1 [expr {$y1 + 0.6}] [expr {$x1 + 0.6}] [expr {$y2 - 0.6}] \
            [expr {$x2 - 0.6}] [expr {$y1 + 0.6}] $x2 [expr {$y2 - 0.6}]] {
        rect $contact [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
    }
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.6}] \
            $x1 [expr {$y2 - 0.6}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + 0.6}] $y2 \
            [expr {$x2 - 0.6}] $y1 $x2 $y2] {
        rect metal1 $a $b $c $d
    }
}

# Vertical metal4 trunk with via3 onto each metal3 track it joins
proc trunk {x y_list} {
    set low [tcl::mathfunc::min {*}$y_list]
    set high [tcl::mathfunc::max {*}$y_list]
    rect metal4 [expr {$x - 0.3}] [expr {$low - 0.3}] [expr {$x + 0.3}] [expr {$high + 0.3}]
    foreach y $y_list {
        via via3 $x $y
    }
}

# Input pair rows
# Each device is split in two halves, placed point-symmetrically about the array
# centre in two rows of one n-well: L1 at the tail, L2 in the middle, U on top.
set row_a_y 0.0
set row_b_y -54.4
set pmos_bar 25.045

# Every two-finger group lies between n-well taps, for LU.a.
set row_a {
    {dummy_left vdd vdd vdd 1 10}
    {tap}
    {l1_1a tail s1a in_d 2 10}
    {tap}
    {l1_1b tail s1a in_d 2 10}
    {tap}
    {l1_2a tail s2a in_o 2 10}
    {tap}
    {l1_2b tail s2a in_o 2 10}
    {tap}
    {dummy_u_left vdd vdd vdd 1 0.5}
    {u_1 s1 d1 in_d 2 0.5}
    {u_2 s2 o1 in_o 2 0.5}
    {dummy_u_right vdd vdd vdd 1 0.5}
    {tap}
    {l2_2a s2 s2a in_o 2 10}
    {tap}
    {l2_2b s2 s2a in_o 2 10}
    {tap}
    {l2_1a s1 s1a in_d 2 10}
    {tap}
    {l2_1b s1 s1a in_d 2 10}
    {tap}
    {dummy_right vdd vdd vdd 1 10}
}
set row_b [lreverse $row_a]
set pmos_half [expr {[row_width $row_a] / 2.0}]

set pmos_tracks {tail -5.6 s1a -4.0 s2a -2.4 s1 -0.8 s2 0.8 d1 2.4 o1 4.0 vdd 5.6}
# The gate tracks swap order between the rows, so both inputs get equal stubs.
set row_a_gates {in_d 26.9 in_o 28.1}
set row_b_gates {in_o 26.9 in_d 28.1}

draw_row pa sg13_hv_pmos 50 $row_a_y $pmos_bar $row_a $pmos_tracks $row_a_gates
draw_row pb sg13_hv_pmos 50 $row_b_y $pmos_bar $row_b $pmos_tracks $row_b_gates

# Row tracks; vdd runs on to the ring
set pmos_ring_x [expr {$pmos_half + 1.8}]
set pmos_track_x [expr {$pmos_half - 12.0}]
foreach y [list $row_a_y $row_b_y] gates [list $row_a_gates $row_b_gates] {
    draw_tracks $y [dict remove $pmos_tracks vdd] -$pmos_track_x $pmos_track_x
    draw_tracks $y $gates -$pmos_track_x $pmos_track_x
    draw_tracks $y {vdd 5.6} -$pmos_ring_x $pmos_ring_x
    track_to_ring -$pmos_ring_x [expr {$y + 5.6}]
    track_to_ring $pmos_ring_x [expr {$y + 5.6}]
}

# n-well and vdd ring
set pmos_bottom [expr {$row_b_y - 27.315}]
set pmos_top [expr {$row_a_y + 30.0}]
rect nwell [expr {-$pmos_half - 3.1}] [expr {$pmos_bottom - 1.0}] [expr {$pmos_half + 3.1}] [expr {$pmos_top + 1.0}]
tap_ring hvnsd hvnsc [expr {-$pmos_half - 2.1}] $pmos_bottom [expr {$pmos_half + 2.1}] $pmos_top

# NMOS load row
# Every load device is split in two, mirrored about the row centre, all gates on d1.
puts "drawing the load and the degeneration"
set nmos_y -97.2
set nmos_bar 10.045
set nmos_row {
    {dummy_left vss vss vss 1 10}
    {a_1a m1 d1 d1 2 10}
    {a_2a m2 o1 d1 2 10}
    {b_2a m2 r2s d1 2 10}
    {b_1a m1 r1s d1 2 10}
    {b_1b m1 r1s d1 2 10}
    {b_2b m2 r2s d1 2 10}
    {a_2b m2 o1 d1 2 10}
    {a_1b m1 d1 d1 2 10}
    {dummy_right vss vss vss 1 10}
}
set nmos_half [expr {[row_width $nmos_row] / 2.0}]
set nmos_tracks {d1 -4.8 o1 -3.2 m1 -1.6 m2 0.0 r1s 1.6 r2s 3.2 vss 4.8}
set nmos_gates {d1 11.3}
draw_row na sg13_hv_nmos 20 $nmos_y $nmos_bar $nmos_row $nmos_tracks $nmos_gates

set nmos_ring_x [expr {$nmos_half + 1.8}]
draw_tracks $nmos_y [dict remove $nmos_tracks vss] -93.0 93.0
draw_tracks $nmos_y $nmos_gates -90.0 90.0
draw_tracks $nmos_y {vss 4.8} -$nmos_ring_x $nmos_ring_x
track_to_ring -$nmos_ring_x [expr {$nmos_y + 4.8}]
track_to_ring $nmos_ring_x [expr {$nmos_y + 4.8}]
tap_ring hvpsd hvpsc [expr {-$nmos_half - 2.1}] [expr {$nmos_y - 12.2}] [expr {$nmos_half + 2.1}] [expr {$nmos_y + 12.5}]

# Degeneration resistors
# Ten rppd segments of 4u x 177u, rotated to lie along x, in the order
# dummy 1 2 2 1 1 2 2 1 dummy from the bottom, each resistor four segments in series.
set res_y -134.58
box 0 0 0 0
magic::gencell sg13g2::rppd rs w 4 l 177 nx 10 b 0 bar 0
select cell rs
rotate 90
set bounds [box values]
move to [expr {-([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}]um \
    [expr {$res_y - ([lindex $bounds 3] - [lindex $bounds 1]) / 2.0}]um
select clear

proc segment_y {k} {
    global res_y
    expr {$res_y - 20.16 + 4.48 * $k}
}

# metal2 stub from a segment end out to a metal3 column at x
proc segment_stub {k side x} {
    set y [segment_y $k]
    rect metal2 [expr {$side * 88.6}] [expr {$y - 0.5}] [expr {$side * ($x + 0.2)}] [expr {$y + 0.5}]
    via via2 [expr {$side * $x}] $y
}

# segment end to the guard ring (vss)
proc segment_to_ring {k side} {
    set y [segment_y $k]
    rect metal2 [expr {$side * 88.6}] [expr {$y - 0.5}] [expr {$side * 89.69}] [expr {$y + 0.5}]
    via via1 [expr {$side * 89.49}] $y
}

proc column {side x k1 k2} {
    segment_stub $k1 $side $x
    segment_stub $k2 $side $x
    rect metal3 [expr {$side * $x - 0.3}] [expr {[segment_y $k1] - 0.3}] \
        [expr {$side * $x + 0.3}] [expr {[segment_y $k2] + 0.3}]
}

# Chains: r1s, 1, 4, 5, 8, vss and r2s, 2, 3, 6, 7, vss
column 1 91.0 1 4
column 1 91.0 5 8
column 1 92.2 2 3
column 1 92.2 6 7
column -1 91.0 4 5
column -1 92.2 3 6
segment_stub 1 -1 91.0
segment_stub 2 -1 92.2
foreach k {0 7 8 9} {
    segment_to_ring $k -1
}
foreach k {0 9} {
    segment_to_ring $k 1
}

# guard ring to the load's ring
foreach x {-60.0 60.0} {
    rect metal1 [expr {$x - 0.3}] [expr {$res_y + 22.64}] [expr {$x + 0.3}] [expr {$nmos_y - 11.6}]
}

# Magic leaves EXTBlock off rppd, so it goes in as a mask hint over the segments (in microns).
select top cell
property MASKHINTS_EXTBLOCK [list -89.11 [expr {$res_y - 22.34}] 89.11 [expr {$res_y + 22.34}]]

# Trunks between the rows
puts "wiring the trunks"
set a $row_a_y
set b $row_b_y
set n $nmos_y
trunk 0.0 [list [expr {$a - 5.6}] [expr {$b - 5.6}]]
trunk -1.2 [list [expr {$a - 4.0}] [expr {$b - 4.0}]]
trunk 1.2 [list [expr {$a - 2.4}] [expr {$b - 2.4}]]
trunk -2.4 [list [expr {$a - 0.8}] [expr {$b - 0.8}]]
trunk 2.4 [list [expr {$a + 0.8}] [expr {$b + 0.8}]]
trunk -3.6 [list [expr {$a + 2.4}] [expr {$b + 2.4}] [expr {$n - 4.8}] [expr {$n + 11.3}]]
trunk 3.6 [list [expr {$a + 4.0}] [expr {$b + 4.0}] [expr {$n - 3.2}]]
trunk -4.8 [list [expr {$a + 26.9}] [expr {$b + 28.1}]]
trunk 4.8 [list [expr {$a + 28.1}] [expr {$b + 26.9}]]
via via2 -3.6 [expr {$n + 11.3}]
trunk -91.0 [list [expr {$n + 1.6}] [segment_y 1]]
trunk -92.2 [list [expr {$n + 3.2}] [segment_y 2]]

# Port labels
proc port_label {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}
port_label vdd metal1 -10.0 [expr {$pmos_top - 0.6}] 10.0 $pmos_top
port_label vss metal1 -10.0 [expr {$nmos_y - 12.2}] 10.0 [expr {$nmos_y - 11.6}]
port_label in_d metal4 -5.1 [expr {$a + 26.6}] -4.5 [expr {$a + 27.2}]
port_label in_o metal4 4.5 [expr {$a + 27.8}] 5.1 [expr {$a + 28.4}]
port_label tail metal4 -0.3 [expr {$a - 5.9}] 0.3 [expr {$a - 5.3}]
port_label o1 metal4 3.3 [expr {$a + 3.7}] 3.9 [expr {$a + 4.3}]

select top cell
puts "cell [box values]"
gds write error_amp_pair.gds
quit -noprompt

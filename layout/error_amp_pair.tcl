# Error amplifier input pair layout

random seed 1
load error_amp_pair
units microns
snap internal
puts "drawing error_amp_pair"

set top_cell error_amp_pair
source [file join [file dirname [info script]] mos_helpers.tcl]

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

# Gate of a group: metal1 above its gate bar, via1, and a metal2 stub up past every gate
# track, so that the stubs of both inputs have the same length and crossings.
proc gate_stub {x y bar track_y stub_top} {
    rect metal1 [expr {$x - 0.5}] [expr {$y + $bar}] [expr {$x + 0.5}] [expr {$y + $bar + 0.855}]
    via via1 $x [expr {$y + $bar + 0.7}] 0.2 0.15
    rect metal2 [expr {$x - 0.2}] [expr {$y + $bar + 0.45}] [expr {$x + 0.2}] $stub_top
    via via2 $x $track_y 0.2 0.2
}

# One matched row centred on x = 0, of groups and n-well tap columns.
# A group is: name, net of the even strips, net of the odd strips, gate, fingers, length.
# A group whose gate is its strip net is a dummy.
proc draw_row {prefix device width y bar groups tracks gate_tracks} {
    set bottom [expr {$y - $width / 2.0 - 0.095}]
    set top [expr {$y + $width / 2.0 - 0.095}]
    set stub_top [expr {$y + [tcl::mathfunc::max {*}[dict values $gate_tracks]] + 0.3}]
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
            guard 0 topc 1 botc 0 conn_gates 1 viasrc 100 viadrn 100 viagate 0 doports 0
        set k 0
        foreach strip [strips $x $fingers $length] {
            set net [expr {$k % 2 == 0 ? $even : $odd}]
            via via2 $strip [expr {$y + [dict get $tracks $net]}] 0.1 0.2
            incr k
        }
        if {$gate eq $even} {
            short_dummy $x $y $bar $fingers $length
        } else {
            gate_stub $x $y $bar [expr {$y + [dict get $gate_tracks $gate]}] $stub_top
        }
    }
}

proc draw_tracks {y tracks x_left x_right} {
    dict for {net track} $tracks {
        rect metal3 $x_left [expr {$y + $track - 0.3}] $x_right [expr {$y + $track + 0.3}]
    }
}

# Input pair row
# Each device is split in halves mirrored about the row centre. From each end inwards
# come L2, L1 of side 1, L1, L2 of side 2, and the U halves in the middle, so that every
# half of one side meets the same neighbours as its partner of the other side. Every
# group of two 100 um fingers lies between n-well taps, because LU.a allows 20 um from
# any P+ point to a tap.
set pmos_y 0.0
set pmos_bar 50.045
set pmos_row {
    {dummy_left vdd vdd vdd 1 10}
    {tap}
    {l2_1a s1 s1a in_d 2 10}
    {tap}
    {l1_1a tail s1a in_d 2 10}
    {tap}
    {l1_2a tail s2a in_o 2 10}
    {tap}
    {l2_2a s2 s2a in_o 2 10}
    {tap}
    {dummy_u_left vdd vdd vdd 1 0.5}
    {u_1a s1 d1 in_d 1 0.5}
    {u_2a o1 s2 in_o 1 0.5}
    {dummy_u_middle vdd vdd vdd 1 0.5}
    {u_2b s2 o1 in_o 1 0.5}
    {u_1b d1 s1 in_d 1 0.5}
    {dummy_u_right vdd vdd vdd 1 0.5}
    {tap}
    {l2_2b s2 s2a in_o 2 10}
    {tap}
    {l1_2b tail s2a in_o 2 10}
    {tap}
    {l1_1b tail s1a in_d 2 10}
    {tap}
    {l2_1b s1 s1a in_d 2 10}
    {tap}
    {dummy_right vdd vdd vdd 1 10}
}
set pmos_half [expr {[row_width $pmos_row] / 2.0}]
# Tracks are mirrored about tail so that each net meets its partner's neighbours;
# the second vdd track only balances o1 against d1.
set pmos_tracks {vdd -6.4 o1 -4.8 s2 -3.2 s2a -1.6 tail 0.0 s1a 1.6 s1 3.2 d1 4.8}
set pmos_gates {in_d 51.9 in_o 53.1}
draw_row p sg13_hv_pmos 100 $pmos_y $pmos_bar $pmos_row $pmos_tracks $pmos_gates

# Row tracks; vdd runs on to the ring
set pmos_ring_x [expr {$pmos_half + 1.8}]
set pmos_track_x [expr {$pmos_half - 12.0}]
draw_tracks $pmos_y [dict remove $pmos_tracks vdd] -$pmos_track_x $pmos_track_x
draw_tracks $pmos_y $pmos_gates -$pmos_track_x $pmos_track_x
foreach track {-6.4 6.4} {
    draw_tracks $pmos_y [list vdd $track] -$pmos_ring_x $pmos_ring_x
    track_to_ring -$pmos_ring_x [expr {$pmos_y + $track}]
    track_to_ring $pmos_ring_x [expr {$pmos_y + $track}]
}

# n-well and vdd ring
set pmos_bottom [expr {$pmos_y - 52.315}]
set pmos_top [expr {$pmos_y + $pmos_bar + 4.955}]
rect nwell [expr {-$pmos_half - 3.1}] [expr {$pmos_bottom - 1.0}] [expr {$pmos_half + 3.1}] [expr {$pmos_top + 1.0}]
tap_ring hvnsd hvnsc [expr {-$pmos_half - 2.1}] $pmos_bottom [expr {$pmos_half + 2.1}] $pmos_top

# NMOS load row
# Every load device is split in two, mirrored about the row centre, all gates on d1.
puts "drawing the load and the degeneration"
set nmos_y [expr {$pmos_bottom - 3.0 - 12.5}]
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
set nmos_tracks {vss -5.6 o1 -4.0 m2 -2.4 r2s -0.8 r1s 0.8 m1 2.4 d1 4.0}
set nmos_gates {d1 11.3}
draw_row n sg13_hv_nmos 20 $nmos_y $nmos_bar $nmos_row $nmos_tracks $nmos_gates

# The tracks reach out to the resistor trunks at x = -92.2.
set nmos_ring_x [expr {$nmos_half + 1.8}]
set nmos_track_x 93.0
draw_tracks $nmos_y [dict remove $nmos_tracks vss] -$nmos_track_x $nmos_track_x
draw_tracks $nmos_y $nmos_gates -90.0 90.0
foreach track {-5.6 5.6} {
    draw_tracks $nmos_y [list vss $track] -$nmos_ring_x $nmos_ring_x
    track_to_ring -$nmos_ring_x [expr {$nmos_y + $track}]
    track_to_ring $nmos_ring_x [expr {$nmos_y + $track}]
}
tap_ring hvpsd hvpsc [expr {-$nmos_half - 2.1}] [expr {$nmos_y - 12.2}] [expr {$nmos_half + 2.1}] [expr {$nmos_y + 12.5}]

# Degeneration resistors
# Ten rppd segments of 4u x 177u, rotated to lie along x, in the order
# dummy 1 2 2 1 1 2 2 1 dummy from the bottom, each resistor four segments in series.
set res_y [expr {$nmos_y - 37.38}]
box 0 0 0 0
magic::gencell sg13g2::rppd rs w 4 l 177 nx 10 b 0 bar 0 doports 0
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

# Metal2 stub from a segment end out to a metal3 column at x
proc segment_stub {k side x} {
    set y [segment_y $k]
    rect metal2 [expr {$side * 88.6}] [expr {$y - 0.5}] [expr {$side * ($x + 0.2)}] [expr {$y + 0.5}]
    via via2 [expr {$side * $x}] $y
}

# Segment end to the guard ring (vss)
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

# Guard ring to the load's ring
foreach x {-60.0 60.0} {
    rect metal1 [expr {$x - 0.3}] [expr {$res_y + 22.64}] [expr {$x + 0.3}] [expr {$nmos_y - 11.6}]
}

# Magic leaves EXTBlock off rppd, so it goes in as a mask hint over the segments (in microns).
select top cell
property MASKHINTS_EXTBLOCK [list -89.11 [expr {$res_y - 22.34}] 89.11 [expr {$res_y + 22.34}]]

# Trunks down to the load and the resistors
puts "wiring the trunks"
set p $pmos_y
set n $nmos_y
trunk -3.6 [list [expr {$p + 4.8}] [expr {$n + 4.0}] [expr {$n + 11.3}]]
trunk 3.6 [list [expr {$p - 4.8}] [expr {$n - 4.0}]]
via via2 -3.6 [expr {$n + 11.3}]
trunk -91.0 [list [expr {$n + 0.8}] [segment_y 1]]
trunk -92.2 [list [expr {$n - 0.8}] [segment_y 2]]

# Label the ports
port_label vdd metal1 -10.0 [expr {$pmos_top - 0.6}] 10.0 $pmos_top
port_label vss metal1 -10.0 [expr {$nmos_y - 12.2}] 10.0 [expr {$nmos_y - 11.6}]
port_label in_d metal3 -10.0 [expr {$p + 51.6}] 10.0 [expr {$p + 52.2}]
port_label in_o metal3 -10.0 [expr {$p + 52.8}] 10.0 [expr {$p + 53.4}]
port_label tail metal3 -10.0 [expr {$p - 0.3}] 10.0 [expr {$p + 0.3}]
port_label o1 metal4 3.3 [expr {$p - 5.1}] 3.9 [expr {$p - 4.5}]

select top cell
puts "cell [box values]"
gds write error_amp_pair.gds
quit -noprompt

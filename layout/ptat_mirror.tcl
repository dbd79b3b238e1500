# PTAT mirror layout

random seed 1
load ptat_mirror
units microns
snap internal
puts "drawing ptat_mirror"

set top_cell ptat_mirror
source [file join [file dirname [info script]] mos_helpers.tcl]

# Find the centres of a row's groups packed gap apart from x, and the row's right end
proc row_centres {x groups gap} {
    set centres {}
    foreach group $groups {
        lassign $group name gate length nets
        set half [half_width [expr {[llength $nets] - 1}] $length]
        lappend centres [expr {$x + $half}]
        set x [expr {$x + 2 * $half + $gap}]
    }
    return [list $centres [expr {$x - $gap}]]
}

proc row_width {groups gap} {
    lindex [row_centres 0.0 $groups $gap] 1
}

# Carry a group's gate up to its track in metal1 above the gate bar, via1 and a metal2 stub
proc gate_stub {x y bar track_y} {
    rect metal1 [expr {$x - 0.5}] [expr {$y + $bar}] [expr {$x + 0.5}] [expr {$y + $bar + 0.855}]
    via via1 $x [expr {$y + $bar + 0.7}] 0.2 0.15
    rect metal2 [expr {$x - 0.2}] [expr {$y + $bar + 0.45}] [expr {$x + 0.2}] [expr {$track_y + 0.3}]
    via via2 $x $track_y 0.2 0.2
}

# Join a diode's gate bar to its drain strip in metal1
proc diode_bridge {strip y width} {
    rect metal1 [expr {$strip - 0.15}] [expr {$y + $width / 2.0 - 0.2}] \
        [expr {$strip + 0.15}] [expr {$y + $width / 2.0 + 0.205}]
}

# Draw one group of a row and drop each strip onto its net's track.
# A group is: name, gate, finger length, and the net of each strip from the left.
# A group whose gate is vdd or vss is a dummy. A strip whose track lies beyond
# the device is carried to it in metal2.
proc draw_group {prefix device x y width group tracks gate_y} {
    lassign $group name gate length nets
    set fingers [expr {[llength $nets] - 1}]
    set bar [expr {$width / 2.0 + 0.045}]
    place ${prefix}_$name $device $x $y w $width l $length nf $fingers \
        guard 0 topc 1 botc 0 conn_gates 1 viasrc 100 viadrn 100 viagate 0 doports 0
    set strip_bottom [expr {$y - $width / 2.0 - 0.065}]
    set strip_top [expr {$y + $width / 2.0 - 0.125}]
    foreach strip [strips $x $fingers $length] net $nets {
        set track_y [dict get $tracks $net]
        set low [expr {min($track_y - 0.2, $strip_bottom)}]
        set high [expr {max($track_y + 0.2, $strip_top)}]
        rect metal2 [expr {$strip - 0.1}] $low [expr {$strip + 0.1}] $high
        via via2 $strip $track_y 0.1 0.2
    }
    if {$gate in {vdd vss}} {
        short_dummy $x $y $bar $fingers $length
    } elseif {$gate in $nets} {
        diode_bridge [lindex [strips $x $fingers $length] [lsearch $nets $gate]] $y $width
    } else {
        gate_stub $x $y $bar [dict get $gate_y $gate]
    }
}

proc draw_tracks {tracks x_left x_right {half 0.3}} {
    dict for {net track} $tracks {
        rect metal3 $x_left [expr {$track - $half}] $x_right [expr {$track + $half}]
    }
}

# Draw the lower devices
# Each branch is three chains of its four series devices, one finger of each, on one
# diffusion from vdd to its n_d node. The nine chains run 1 2 3 3 1 2 2 3 1, so that
# the positions of every branch add up to 12 and the three share the row's centroid.
# Every chain has the same orientation and a chain or dummy 1 um away on each side.
set lower_y 0.0
set lower_width 10
set lower_row {{dummy_left vdd 10 {vdd vdd}}}
set chain_count {1 0 2 0 3 0}
foreach branch {1 2 3 3 1 2 2 3 1} {
    set count [expr {[dict get $chain_count $branch] + 1}]
    dict set chain_count $branch $count
    lappend lower_row [list chain${branch}_$count pg 10 [list vdd n${branch}a n${branch}b n${branch}c n${branch}d]]
}
lappend lower_row {dummy_right vdd 10 {vdd vdd}}
set lower_half [expr {[row_width $lower_row 1.0] / 2.0}]

# Thirteen tracks 0.75 um apart fit within the 10 um strips. The three branches of
# a stage sit side by side, so that their routes are alike.
set lower_tracks {}
set offset 4.405
foreach net {n1a n2a n3a n1b n2b n3b n1c n2c n3c n1d n2d n3d vdd} {
    dict set lower_tracks $net [expr {$lower_y + $offset}]
    set offset [expr {$offset - 0.75}]
}
set lower_gate [dict create pg [expr {$lower_y + 6.6}]]
foreach group $lower_row x [lindex [row_centres -$lower_half $lower_row 1.0] 0] {
    draw_group lower sg13_hv_pmos $x $lower_y $lower_width $group $lower_tracks $lower_gate
}
puts "lower row: 36 fingers and 2 dummies over [format %.2f [expr {2 * $lower_half}]] um"

# Run the lower tracks, with vdd on to the ring
set lower_ring_x [expr {$lower_half + 1.8}]
set chain_end [expr {$lower_half - 11.68}]
draw_tracks [dict remove $lower_tracks vdd] -$lower_half $lower_half 0.2
draw_tracks [dict create vdd [dict get $lower_tracks vdd]] -$lower_ring_x $lower_ring_x 0.2
draw_tracks $lower_gate -$chain_end $chain_end
foreach side {-1 1} {
    track_to_ring [expr {$side * $lower_ring_x}] [dict get $lower_tracks vdd]
}

# Draw the lower n-well and its vdd ring
set lower_bottom [expr {$lower_y - 7.315}]
set lower_top [expr {$lower_y + 8.0}]
rect nwell [expr {-$lower_half - 3.1}] [expr {$lower_bottom - 1.0}] [expr {$lower_half + 3.1}] [expr {$lower_top + 1.0}]
tap_ring hvnsd hvnsc [expr {-$lower_half - 2.1}] $lower_bottom [expr {$lower_half + 2.1}] $lower_top

# Lay out the band below the row
# From the left come the upper devices and the bias PMOS in an n-well ring that shares
# the lower ring's bottom side, the NMOS in a p-tap ring, and the degeneration resistor.
# The band is 181.5 um wide and centred under the row.
puts "drawing the upper devices and the bias"
set band_left -90.77
set upper_y [expr {$lower_bottom - 7.8}]
set upper_width 12.5
set top_active [expr {$upper_y + $upper_width / 2.0 - 0.095}]

# Draw the upper devices
# Each is split in halves mirrored about the group centre, 1 2 3 3 2 1 from the left
# with a dummy at each end and every source on the outer strip of its half.
set upper_row {
    {dummy_left vdd 1 {vdd vdd}}
    {u1_left pg 1 {n1d va}}
    {u2_left pg 1 {n2d vb}}
    {u3_left pg 1 {n3d top}}
    {u3_right pg 1 {top n3d}}
    {u2_right pg 1 {vb n2d}}
    {u1_right pg 1 {va n1d}}
    {dummy_right vdd 1 {vdd vdd}}
}
set upper_tracks {}
set offset 4.8
foreach net {n1d va n2d vb n3d top vdd} {
    dict set upper_tracks $net [expr {$upper_y + $offset}]
    set offset [expr {$offset - 1.6}]
}
set upper_gate [dict create pg [expr {$upper_y + 7.4}]]
set band_ring_left [expr {$band_left + 0.3}]
set upper_left [expr {$band_left + 2.1}]
lassign [row_centres $upper_left $upper_row 1.0] upper_centres upper_right
foreach group $upper_row x $upper_centres {
    draw_group upper sg13_hv_pmos $x $upper_y $upper_width $group $upper_tracks $upper_gate
}
set upper_x [expr {($upper_left + $upper_right) / 2.0}]

# Draw the bias PMOS, top-aligned with the upper devices so that all gate bars line up
set tap_x [expr {$upper_right + 1.8}]
set bias_left [expr {$tap_x + 1.8}]
set bias_row {
    {mp5 pg 10 {vdd ib} 3.75}
    {mpb pb 10 {vdd pb} 1.5}
    {mp4 pg 10 {vdd nb} 1.5}
}
set bias_tracks [dict create nb $upper_y pb [expr {$upper_y - 1.6}] ib [expr {$upper_y - 3.2}] \
    vdd [expr {$upper_y - 4.8}]]
lassign [row_centres $bias_left $bias_row 1.0] bias_centres bias_right
foreach group $bias_row x $bias_centres {
    set width [lindex $group 4]
    set y [expr {$top_active - $width / 2.0 + 0.095}]
    draw_group bias sg13_hv_pmos $x $y $width [lrange $group 0 3] $bias_tracks $upper_gate
}

# Draw the band's n-well, its ring and a tap column between the upper devices and the bias
set band_ring_right [expr {$bias_right + 1.8}]
set band_bottom [expr {$upper_y - 6.345 - 1.62 - 0.6}]
tap_ring hvnsd hvnsc [expr {$band_ring_left - 0.3}] $band_bottom [expr {$band_ring_right + 0.3}] [expr {$lower_bottom + 0.6}]
tap_column hvnsd hvnsc [expr {$tap_x - 0.3}] $band_bottom [expr {$tap_x + 0.3}] [expr {$lower_bottom + 0.6}]
rect nwell [expr {$band_ring_left - 1.3}] [expr {$band_bottom - 1.0}] [expr {$band_ring_right + 1.3}] $lower_bottom

# Run the band tracks, with vdd across the tap column to both sides of the ring
draw_tracks [dict remove $upper_tracks vdd] [expr {$upper_left - 0.3}] [expr {$upper_right + 0.3}]
draw_tracks $upper_gate [expr {$upper_left + 1.68}] [expr {[lindex $bias_centres end] + 0.5}]
set band_vdd [dict get $upper_tracks vdd]
draw_tracks [dict create vdd $band_vdd] $band_ring_left $band_ring_right
foreach x [list $band_ring_left $tap_x $band_ring_right] {
    track_to_ring $x $band_vdd
}
draw_tracks [dict create ib [dict get $bias_tracks ib]] [expr {[lindex $bias_centres 0] - 5.5}] [expr {[lindex $bias_centres 0] + 5.5}]

# Draw the NMOS bias
# MN1 is the nb diode and MN2 the Widlar sink, both with their gates on nb above them.
puts "drawing the NMOS and the degeneration"
set nmos_y [expr {$upper_y - 6.0}]
set nmos_ring_left [expr {$band_ring_right + 0.3 + 3.0}]
set nmos_left [expr {$nmos_ring_left + 2.1}]
set nmos_row {
    {mn1 nb 2 {vss nb vss} 5}
    {mn2 nb 2 {sd pb sd pb sd pb sd pb sd pb sd pb sd pb sd pb sd pb sd pb sd} 10}
}
set nmos_tracks [dict create pb [expr {$nmos_y + 4.4}] vss [expr {$nmos_y - 1.2}] sd [expr {$nmos_y - 2.8}] \
    nb [expr {$nmos_y + 6.0}]]
set nmos_gate [dict create nb [dict get $nmos_tracks nb]]
lassign [row_centres $nmos_left $nmos_row 1.0] nmos_centres nmos_right
foreach group $nmos_row x $nmos_centres {
    draw_group nmos sg13_hv_nmos $x $nmos_y [lindex $group 4] [lrange $group 0 3] $nmos_tracks $nmos_gate
}

# Draw the p-tap ring and tie MN1's sources to it
set nmos_ring_right [expr {$nmos_right + 2.1}]
set nmos_bottom [expr {$nmos_y - 5.095 - 1.62 - 0.6}]
set nmos_top [expr {$nmos_y + 4.905 + 1.62 + 0.6}]
tap_ring hvpsd hvpsc $nmos_ring_left $nmos_bottom $nmos_ring_right $nmos_top
set vss_y [dict get $nmos_tracks vss]
draw_tracks [dict create vss $vss_y] [expr {$nmos_ring_left + 0.3}] [expr {$nmos_ring_right - 0.3}]
foreach x [list [expr {$nmos_ring_left + 0.3}] [expr {$nmos_ring_right - 0.3}]] {
    track_to_ring $x $vss_y
}

# Run nb and pb from the bias PMOS over the ring sides to the NMOS, and sd out to the resistor
set mn2_x [lindex $nmos_centres 1]
draw_tracks [dict create nb [dict get $bias_tracks nb]] [expr {[lindex $bias_centres end] - 5.5}] [expr {$mn2_x + 0.5}]
draw_tracks [dict create pb [dict get $bias_tracks pb]] [expr {[lindex $bias_centres 1] - 5.5}] [expr {$nmos_right - 0.1}]
draw_tracks [dict create sd [dict get $nmos_tracks sd]] [expr {$mn2_x - 23.8}] [expr {$nmos_ring_right + 1.5}]

# Draw the degeneration resistor
# Fourteen rppd units of 1u x 54.75u, rotated to lie along x, with a dummy at each
# edge. RD1 to RD12 run in series from sd at the bottom up to vss.
set res_half_x 28.365
set res_half_y 10.68
set res_x [expr {$nmos_ring_right + 1.0 + $res_half_x + 0.15}]
set res_y [expr {$lower_bottom - 3.0 - $res_half_y - 0.18}]
box 0 0 0 0
magic::gencell sg13g2::rppd rd w 1 l 54.75 nx 14 b 0 bar 0 doports 0
select cell rd
rotate 90
set bounds [box values]
move to [expr {$res_x - ([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}]um \
    [expr {$res_y - ([lindex $bounds 3] - [lindex $bounds 1]) / 2.0}]um
select clear

proc unit_y {k} {
    global res_y
    expr {$res_y - 9.62 + 1.48 * $k}
}

proc head_x {side} {
    global res_x
    expr {$res_x + $side * 27.615}
}

# Join the heads of units k and k + 1 on one side in metal2
proc strap {k side} {
    set x [head_x $side]
    rect metal2 [expr {$x - 0.185}] [expr {[unit_y $k] - 0.43}] [expr {$x + 0.185}] [expr {[unit_y [expr {$k + 1}]] + 0.43}]
}

# Tie a head to the guard ring (vss)
proc head_to_ring {k side} {
    global res_x
    set x [head_x $side]
    set ring [expr {$res_x + $side * 28.365}]
    set y [unit_y $k]
    rect metal2 [expr {min($x, $ring) - 0.2}] [expr {$y - 0.3}] [expr {max($x, $ring) + 0.2}] [expr {$y + 0.3}]
    via via1 $ring $y 0.2 0.2
}

# Chain RD1 to RD12, and tie the dummies and RD12's far end to the ring
for {set k 1} {$k < 12} {incr k} {
    strap $k [expr {$k % 2 == 1 ? 1 : -1}]
}
foreach k {0 13} {
    head_to_ring $k -1
    head_to_ring $k 1
}
head_to_ring 12 -1

# Bring sd down a metal3 column beside the ring onto unit 1
set sd_x [expr {$nmos_ring_right + 1.2}]
set sd_y [unit_y 1]
rect metal3 [expr {$sd_x - 0.3}] [expr {$sd_y - 0.3}] [expr {$sd_x + 0.3}] [expr {[dict get $nmos_tracks sd] + 0.3}]
via via2 $sd_x $sd_y
rect metal2 [expr {$sd_x - 0.2}] [expr {$sd_y - 0.3}] [expr {[head_x -1] + 0.185}] [expr {$sd_y + 0.3}]

# Magic leaves EXTBlock off rppd, so it goes in as a mask hint over the units (in microns).
select top cell
property MASKHINTS_EXTBLOCK [list [expr {$res_x - 27.985}] [expr {$res_y - 10.3}] \
    [expr {$res_x + 27.985}] [expr {$res_y + 10.3}]]

# Join the guard ring to the NMOS ring
rect metal1 [expr {$nmos_ring_right - 0.3}] $nmos_bottom [expr {$res_x - 28.365}] [expr {$nmos_bottom + 0.6}]

# Run the trunks from the lower row down to the upper devices
puts "wiring the trunks"
foreach {net dx} {n1d -3.6 n2d -1.2 n3d 1.2} {
    trunk [expr {$upper_x + $dx}] [list [dict get $lower_tracks $net] [dict get $upper_tracks $net]]
}
trunk [expr {$upper_x + 3.6}] [list [dict get $lower_gate pg] [dict get $upper_gate pg]]

# Label the ports
port_label vdd metal1 -10.0 [expr {$lower_top - 0.6}] 10.0 $lower_top
port_label vss metal1 [expr {$nmos_ring_left + 2.0}] $nmos_bottom [expr {$nmos_ring_left + 12.0}] [expr {$nmos_bottom + 0.6}]
port_label pg metal3 -10.0 [expr {[dict get $lower_gate pg] - 0.3}] 10.0 [expr {[dict get $lower_gate pg] + 0.3}]
foreach net {va vb top} {
    set y [dict get $upper_tracks $net]
    port_label $net metal3 [expr {$upper_x - 2.0}] [expr {$y - 0.3}] [expr {$upper_x + 2.0}] [expr {$y + 0.3}]
}
set ib_y [dict get $bias_tracks ib]
port_label ib metal3 [expr {$bias_left + 3.0}] [expr {$ib_y - 0.3}] [expr {$bias_left + 7.0}] [expr {$ib_y + 0.3}]
foreach net {pb nb} {
    set y [dict get $bias_tracks $net]
    port_label $net metal3 [expr {$band_ring_right + 0.8}] [expr {$y - 0.3}] [expr {$band_ring_right + 2.8}] [expr {$y + 0.3}]
}

select top cell
puts "cell [box values]"
gds write ptat_mirror.gds
quit -noprompt

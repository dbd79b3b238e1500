# PTAT npn array layout

# Read the kit's npn13G2 as it is
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load ptat_npn_array

# Grid of units, three rings of dummies around 18 x 16 active units
# The pitch is the kit cell's substrate ring, so that the rings of neighbours merge.
set pitch_x 6.3
set pitch_y 6.71
set columns 24
set rows 22
set ring 3
set origin_x 9.15
set origin_y 3.4

# Strap heights against the unit origin, and the spine columns
set strap_y [dict create va 2.15 vss 0.0 vq2 -2.15]
set strap_half [dict create va 0.25 vss 0.3 vq2 0.25]
set ring_left [expr {$origin_x - 3.15}]
set ring_right [expr {$origin_x + ($columns - 1) * $pitch_x + 3.15}]
set spine_x [dict create va [expr {$ring_left - 6.0}] vss_left [expr {$ring_left - 3.0}] \
    vss_right [expr {$ring_right + 1.0}] vq2 [expr {$ring_right + 4.0}]]
set spine_width 2.0
set strap_left [dict get $spine_x va]
set strap_right [expr {[dict get $spine_x vq2] + $spine_width}]

# Odd rows swap va and vq2, so that facing straps of two rows carry the same net
proc strap_offset {net row} {
    global strap_y
    if {$row % 2 == 1 && $net ne "vss"} {
        return [expr {-[dict get $strap_y $net]}]
    }
    return [dict get $strap_y $net]
}

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Ring rows hold no Q2 unit, so they carry no vq2 strap
proc ring_row {row} {
    global rows ring
    return [expr {$row < $ring || $row >= $rows - $ring}]
}

# The rings hold the balance units, with every-pin-on-vss dummies in the 2 x 2 corners
# Q1 sits where (column + 3 row) mod 9 is 4, counted inside the rings, two a row, point-symmetric about the centre
proc unit_net {column row} {
    global columns rows ring
    if {$column < $ring || [ring_row $row] || $column >= $columns - $ring} {
        set edge_x [expr {min($column, $columns - 1 - $column)}]
        set edge_y [expr {min($row, $rows - 1 - $row)}]
        if {$edge_x < 2 && $edge_y < 2} {
            return vss
        }
        return balance
    }
    if {(($column - $ring) + 3 * ($row - $ring)) % 9 == 4} {
        return va
    }
    return vq2
}

# Wire one unit
# A balance unit has its emitter joined to the collector and base bar, and its bar on the va strap.
proc wire_unit {x y row net} {
    set strap [expr {$net eq "balance" ? "va" : $net}]

    # Join collector and base on a side bar up to its strap
    rect metal1 [expr {$x + 0.9}] [expr {$y + 1.01}] [expr {$x + 1.5}] [expr {$y + 1.25}]
    rect metal1 [expr {$x + 0.9}] [expr {$y - 1.26}] [expr {$x + 1.5}] [expr {$y - 1.02}]
    rect metal1 [expr {$x + 1.2}] [expr {$y - 1.26}] [expr {$x + 1.5}] [expr {$y + 1.25}]
    rect metal2 [expr {$x + 1.2}] [expr {$y - 2.45}] [expr {$x + 1.5}] [expr {$y + 2.45}]
    foreach dy {-0.45 0.45} {
        rect via1 [expr {$x + 1.25}] [expr {$y + $dy - 0.1}] [expr {$x + 1.45}] [expr {$y + $dy + 0.1}]
    }
    set level [expr {$y + [strap_offset $strap $row]}]
    rect via2 [expr {$x + 1.25}] [expr {$level - 0.1}] [expr {$x + 1.45}] [expr {$level + 0.1}]

    # Drop the emitter to the vss strap, or join it to the bar
    if {$net eq "balance"} {
        rect metal2 [expr {$x + 0.9}] [expr {$y - 0.785}] [expr {$x + 1.25}] [expr {$y + 0.77}]
    } else {
        foreach dx {-0.25 0.25} {
            rect via2 [expr {$x + $dx - 0.1}] [expr {$y - 0.1}] [expr {$x + $dx + 0.1}] [expr {$y + 0.1}]
        }
    }

    # Tie the ring to vss at its right side
    # Magic flags a PSD disagreement between this contact and the kit cell at every unit.
    # It is harmless, because the written GDS keeps both and the kit's deck checks the merged layers.
    rect psc [expr {$x + 2.82}] [expr {$y - 1.05}] [expr {$x + 2.98}] [expr {$y - 0.89}]
    rect metal1 [expr {$x + 2.75}] [expr {$y - 1.12}] [expr {$x + 3.05}] [expr {$y - 0.33}]
    rect via1 [expr {$x + 2.8}] [expr {$y - 0.65}] [expr {$x + 3.0}] [expr {$y - 0.45}]
    rect metal2 [expr {$x + 2.75}] [expr {$y - 0.72}] [expr {$x + 3.05}] [expr {$y + 0.17}]
    rect via2 [expr {$x + 2.8}] [expr {$y - 0.1}] [expr {$x + 3.0}] [expr {$y + 0.1}]
}

# Place and wire every unit
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$origin_x + $column * $pitch_x}]
        set y [expr {$origin_y + $row * $pitch_y}]
        box values 0 0 0 0
        getcell npn13G2 child 0 0 parent [format %.3fum $x] [format %.3fum $y]
        wire_unit $x $y $row [unit_net $column $row]
    }
}
puts "ptat_npn_array: placed [expr {$columns * $rows}] units"

# Run the straps along each row
# A ring row's va strap stops at the grid's edge, so that it does not pass under the vq2 spine.
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$origin_y + $row * $pitch_y}]
    set nets {va vss vq2}
    if {[ring_row $row]} {
        set nets {va vss}
    }
    foreach net $nets {
        set level [expr {$y + [strap_offset $net $row]}]
        set half [dict get $strap_half $net]
        set right [expr {[ring_row $row] && $net eq "va" ? $ring_right : $strap_right}]
        rect metal3 $strap_left [expr {$level - $half}] $right [expr {$level + $half}]
        set spines [expr {$net eq "vss" ? {vss_left vss_right} : [list $net]}]
        foreach spine $spines {
            set left [dict get $spine_x $spine]
            foreach dx {0.5 1.3} {
                rect via3 [expr {$left + $dx}] [expr {$level - 0.1}] [expr {$left + $dx + 0.2}] [expr {$level + 0.1}]
            }
        }
    }
}

# Draw the spines and label the ports
set bottom [expr {$origin_y - 3.4}]
set top [expr {$origin_y + ($rows - 1) * $pitch_y + 3.85}]
dict for {spine left} $spine_x {
    rect metal4 $left $bottom [expr {$left + $spine_width}] $top
}
foreach {net spine} {va va vq2 vq2 vss vss_left} {
    set left [dict get $spine_x $spine]
    box values [format %.3fum $left] [format %.3fum $bottom] [format %.3fum [expr {$left + $spine_width}]] [format %.3fum [expr {$bottom + 2.0}]]
    label $net c metal4
    port make
}

select top cell
puts "ptat_npn_array: cell spans [box values] um"
gds write ptat_npn_array.gds
quit -noprompt

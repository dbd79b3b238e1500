# Gain string layout

random seed 1
drc off
load gain_string
units microns
snap internal
puts "drawing gain_string"

# Set the grid of units
# R1's four units side by side need an even number of columns to share the string's centre, so the grid is
# 38 by 23 with 23 spare slots. Columns -1 and 38 and rows -1 and 23 are dummies.
set pitch_x 1.03
set pitch_y 2.71
set columns 38
set rows 23

# Place R1 in the band
# R1 fills rows 9 to 13 of the four middle columns, so that its centre is the string's centre.
set band_bottom 9
set band_top 13
set band_centre 11
set r1_columns {17 18 19 20}

# Size the heads' pads and the metal that joins them
set unit_half 1.095
set unit_pad 0.945
set r1_pad 6.03
set r1_body 5.75
set jumper_half 0.1
set via_half 0.15
set cut_pitch 0.41

# Put the ring's inner edge 1 um out from the dummies' poly
set ring_left [expr {-$pitch_x - 1.275}]
set ring_right [expr {$columns * $pitch_x + 1.27}]
set ring_bottom [expr {-$pitch_y - $unit_half - 1.0}]
set ring_top [expr {$rows * $pitch_y + $unit_half + 1.0}]
set cell_bottom [expr {$ring_bottom - 0.6}]
set cell_top [expr {$ring_top + 0.6}]

proc x {column} {
    global pitch_x
    expr {$column * $pitch_x}
}

proc y {row} {
    global pitch_y
    expr {$row * $pitch_y}
}

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc via {layer x y} {
    global via_half
    rect $layer [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}]
}

# Paint a via area that Magic fills with across by up cuts
proc cuts {layer x bottom across up} {
    global cut_pitch
    set width [expr {$across * $cut_pitch - 0.21}]
    rect $layer [expr {$x - $width / 2.0}] $bottom [expr {$x + $width / 2.0}] [expr {$bottom + $up * $cut_pitch - 0.21}]
}

proc port_label {name layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}

# Generate one unit and narrow it to its width
# The PCell centres the body on the 5 nm grid, which widens 0.545 um to 0.55 um,
# so 5 nm is cut off its right edge before any copy is placed.
proc unit_cell {name length vias} {
    box values 0 0 0 0
    magic::gencell sg13g2::rppd $name w 0.545 l $length nx 1 b 0 bar 0 guard 0 vias $vias doports 0
    set def [instance list celldef $name]
    select cell $name
    delete
    load $def
    box values 0.27um -7um 0.275um 7um
    erase poly
    erase ppolyres
    load gain_string
    return $def
}

set unit [unit_cell string_unit 1.33 0]
set r1_unit [unit_cell r1_unit 11.5 0]

proc place {def x y} {
    box values 0 0 0 0
    getcell $def child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# Place the string grid and its dummies
proc in_r1 {column row} {
    global r1_columns band_bottom band_top
    expr {[lsearch $r1_columns $column] >= 0 && $row >= $band_bottom && $row <= $band_top}
}

# The spare slots are dummies on vss at the two ends of the path, in column 0 above the band with the start
# of row 22 and in column 37 below it with the end of row 0, nearly point-symmetric about R1.
set top_spares 2
set bottom_spares 3
proc spare {column row} {
    global columns rows band_top band_bottom top_spares bottom_spares
    if {$column < 0 || $column >= $columns || $row < 0 || $row >= $rows} {
        return 1
    }
    if {$row > $band_top && ($column == 0 || ($row == $rows - 1 && $column <= $top_spares))} {
        return 1
    }
    if {$row < $band_bottom && ($column == $columns - 1 || ($row == 0 && $column >= $columns - 1 - $bottom_spares))} {
        return 1
    }
    return 0
}

set placed 0
for {set row -1} {$row <= $rows} {incr row} {
    for {set column -1} {$column <= $columns} {incr column} {
        if {![in_r1 $column $row]} {
            place $unit [x $column] [y $row]
            incr placed
        }
    }
}
foreach column $r1_columns {
    place $r1_unit [x $column] [y $band_centre]
}
puts "gain_string: placed $placed short units and [llength $r1_columns] R1 units"

# Order the string from vss
# Rows 22 to 14 and 8 to 0 run as a serpentine along x. Each row holds 37 units, because a row of even
# length ends at the head that faces up. The band runs along y, stack by stack, from column 37 to column 21
# and from column 16 to column 0.
proc row_path {row left_to_right} {
    global columns
    set path {}
    for {set k 0} {$k < $columns} {incr k} {
        set column [expr {$left_to_right ? $k : $columns - 1 - $k}]
        if {![spare $column $row]} {
            lappend path [list $column $row]
        }
    }
    return $path
}

proc stack_path {first last downward} {
    global band_bottom band_top
    set path {}
    set step [expr {$last < $first ? -1 : 1}]
    for {set column $first} {$column != $last + $step} {incr column $step} {
        for {set k 0} {$k <= $band_top - $band_bottom} {incr k} {
            set row [expr {$downward ? $band_top - $k : $band_bottom + $k}]
            lappend path [list $column $row]
        }
        set downward [expr {!$downward}]
    }
    return $path
}

set path {}
for {set row [expr {$rows - 1}]} {$row > $band_top} {incr row -1} {
    lappend path {*}[row_path $row [expr {($rows - 1 - $row) % 2 == 0}]]
}
lassign $r1_columns first second third fourth
lappend path {*}[stack_path [expr {$columns - 1}] [expr {$fourth + 1}] 1]
set crossing [llength $path]
lappend path {*}[stack_path [expr {$first - 1}] 0 1]
for {set row [expr {$band_bottom - 1}]} {$row >= 0} {incr row -1} {
    lappend path {*}[row_path $row [expr {($band_bottom - 1 - $row) % 2 == 0}]]
}
if {[llength $path] != 831} {
    error "the string path holds [llength $path] units, not 831"
}

# Draw the joining metal
proc jumper {row left right side} {
    global unit_pad jumper_half
    set level [expr {[y $row] + $side * $unit_pad}]
    rect metal1 [expr {[x $left] - 0.255}] [expr {$level - $jumper_half}] \
        [expr {[x $right] + 0.255}] [expr {$level + $jumper_half}]
}

proc link {column row} {
    global unit_pad via_half
    rect metal1 [expr {[x $column] - $via_half}] [expr {[y $row] + $unit_pad - 0.08}] \
        [expr {[x $column] + $via_half}] [expr {[y [expr {$row + 1}]] - $unit_pad + 0.08}]
}

# Cross under R1 on metal1 and climb the gap beside it
# The string leaves column 21 at its bottom head and enters column 16 at its top head, so that the left
# stacks run down to row 8. The run keeps 0.2 um from R1's jumpers and 0.18 um from the heads beside the gap.
proc crossing {right left} {
    global r1_pad jumper_half band_centre band_bottom band_top unit_pad
    set top [expr {[y $band_centre] - $r1_pad - $jumper_half - 0.2}]
    set bottom [expr {$top - 0.2}]
    set gap_left [expr {[x $left] + 0.435}]
    set gap_right [expr {[x $left] + 0.595}]
    set level [expr {[y $band_top] + $unit_pad}]
    rect metal1 $gap_left $bottom [expr {[x $right] + 0.255}] $top
    rect metal1 $gap_left $bottom $gap_right [expr {$level + $jumper_half}]
    rect metal1 [x $left] [expr {$level - $jumper_half}] $gap_right [expr {$level + $jumper_half}]
}

# Join the string along its path
# Each unit is entered at one head and left at the other. A side is 1 at the top head and -1 at the bottom.
set entry 1
set nodes {}
for {set k 0} {$k < [llength $path] - 1} {incr k} {
    lassign [lindex $path $k] column row
    lassign [lindex $path [expr {$k + 1}]] next_column next_row
    set exit [expr {-$entry}]
    if {$k + 1 == $crossing} {
        if {$exit != -1 || $row != $band_bottom || $next_row != $band_top} {
            error "the string reaches the crossing at the wrong head"
        }
        crossing $column $next_column
        set entry 1
        lappend nodes [list crossing $row $next_column $column $exit]
    } elseif {$row == $next_row} {
        if {abs($next_column - $column) != 1} {
            error "units [expr {$k + 1}] and [expr {$k + 2}] are not neighbours"
        }
        set left [expr {min($column, $next_column)}]
        set right [expr {max($column, $next_column)}]
        jumper $row $left $right $exit
        set entry $exit
        lappend nodes [list jumper $row $left $right $exit]
    } else {
        if {$exit != $next_row - $row} {
            error "unit [expr {$k + 1}] leaves at the wrong head for row $next_row"
        }
        set low [expr {min($row, $next_row)}]
        link $column $low
        set entry [expr {-$exit}]
        lappend nodes [list link $low $column $column 0]
    }
}
lassign [lindex $path end] column row
lappend nodes [list head $row $column $column [expr {-$entry}]]

# Tie the first unit to the dummy beside it
lassign [lindex $path 0] column row
jumper $row [expr {$column - 1}] $column 1

# Tie every dummy and spare to the ring
foreach side {1 -1} {
    for {set row -1} {$row <= $rows} {incr row} {
        set level [expr {[y $row] + $side * $unit_pad}]
        set reach -1
        while {$reach < $columns && [spare [expr {$reach + 1}] $row]} {
            incr reach
        }
        rect metal1 $ring_left [expr {$level - $jumper_half}] [expr {[x $reach] + 0.255}] [expr {$level + $jumper_half}]
        set reach $columns
        while {$reach > -1 && [spare [expr {$reach - 1}] $row]} {
            incr reach -1
        }
        rect metal1 [expr {[x $reach] - 0.255}] [expr {$level - $jumper_half}] $ring_right [expr {$level + $jumper_half}]
    }
}

# Bring out the taps
# Node k of the string sits on top of unit k; tap t0 is node 768. Row 0 leaves on metal2 between
# columns, row 1 over the right-hand column of its jumper, so that no two taps share a track.
set tracks {}
for {set tap 0} {$tap < 64} {incr tap} {
    lassign [lindex $nodes [expr {767 + $tap}]] kind row left right side
    if {$kind eq "link"} {
        set track [x $left]
        set level [expr {([y $row] + [y [expr {$row + 1}]]) / 2.0}]
    } elseif {$row == 0 && $kind eq "jumper"} {
        set track [expr {([x $left] + [x $right]) / 2.0}]
        set level [expr {[y $row] + $side * $unit_pad}]
    } else {
        set track [x $right]
        set level [expr {[y $row] + $side * $unit_pad}]
    }
    if {$row > 1 || [lsearch $tracks $track] >= 0} {
        error "tap t$tap has no track of its own"
    }
    lappend tracks $track
    via via1 $track $level
    rect metal2 [expr {$track - 0.1}] $cell_bottom [expr {$track + 0.1}] $level
    port_label t$tap metal2 [expr {$track - 0.1}] $cell_bottom [expr {$track + 0.1}] [expr {$cell_bottom + 0.4}]
}

# R1 in series from vb: down the outer left unit, up, down, and up the outer right unit to vq2
puts "wiring R1"
proc r1_jumper {left right side} {
    global r1_pad band_centre jumper_half
    set level [expr {[y $band_centre] + $side * $r1_pad}]
    rect metal1 [expr {[x $left] - 0.255}] [expr {$level - $jumper_half}] \
        [expr {[x $right] + 0.255}] [expr {$level + $jumper_half}]
}

r1_jumper $first $second -1
r1_jumper $second $third 1
r1_jumper $third $fourth -1

# vb and vq2 leave upwards from the outer heads, mirrored
# The metal1 pad runs from the end of R1's body to 0.18 um below row 14's jumpers and keeps 0.22 um
# from the crossing's climb, which leaves room for two by three Via1 cuts. Via2 and metal3 are not hemmed in.
set pad_bottom [expr {[y $band_centre] + $r1_body}]
set pad_top [expr {[y [expr {$band_top + 1}]] - $unit_pad - $jumper_half - 0.18}]
set cut_bottom [expr {$pad_bottom + 0.065}]
foreach {net column side} [list vb $first 1 vq2 $fourth -1] {
    set inner [expr {[x $column] + $side * 0.595}]
    set outer [expr {[x $column] - $side * 0.215}]
    set lead [expr {([x $column] + $side * 0.19)}]
    rect metal1 [expr {min($inner, $outer)}] $pad_bottom [expr {max($inner, $outer)}] $pad_top
    cuts via1 $lead $cut_bottom 2 3
    rect metal2 [expr {$lead - 0.6}] $pad_bottom [expr {$lead + 0.6}] [expr {$pad_bottom + 1.24}]
    cuts via2 $lead $cut_bottom 3 3
    rect metal3 [expr {$lead - 1.0}] $pad_bottom [expr {$lead + 1.0}] $cell_top
    port_label $net metal3 [expr {$lead - 1.0}] [expr {$cell_top - 0.6}] [expr {$lead + 1.0}] $cell_top
}

# Draw the substrate ring, a p+ tap on vss
proc tap_ring {x1 y1 x2 y2} {
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + 0.6}]] \
        [list $x1 [expr {$y2 - 0.6}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + 0.6}] $y2] \
        [list [expr {$x2 - 0.6}] $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side a b c d
        rect psd $a $b $c $d
        rect psc [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
        rect metal1 $a $b $c $d
    }
}
tap_ring [expr {$ring_left - 0.6}] $cell_bottom [expr {$ring_right + 0.6}] $cell_top
port_label vss metal1 [expr {$ring_left - 0.6}] [expr {[y $band_centre] - 5.0}] $ring_left [expr {[y $band_centre] + 5.0}]

# Magic leaves EXTBlock off rppd, so it goes in as a mask hint over the units (in microns).
select top cell
property MASKHINTS_EXTBLOCK [list [expr {[x -1] - 0.455}] [expr {[y -1] - $unit_half - 0.18}] \
    [expr {[x $columns] + 0.45}] [expr {[y $rows] + $unit_half + 0.18}]]

select top cell
puts "gain_string: cell spans [box values] um"
gds write gain_string.gds
quit -noprompt

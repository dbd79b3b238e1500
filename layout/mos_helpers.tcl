# Drawing helpers for the MOS cells

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {layer x y {half_width 0.2} {half_height 0.2}} {
    rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
}

# Place a generated device with its own origin at x y
proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    set def [instance list celldef $name]
    load $def
    select top cell
    lassign [box values] llx lly
    load $::top_cell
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

# Draw a tap ring 0.6 um wide in diffusion, contact and metal1
proc tap_ring {diffusion contact x1 y1 x2 y2} {
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + 0.6}]] \
        [list $x1 [expr {$y2 - 0.6}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + 0.6}] $y2] \
        [list [expr {$x2 - 0.6}] $y1 $x2 $y2]]
    foreach side $sides {
        tap_column $diffusion $contact {*}$side
    }
}

proc tap_column {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect metal1 $x1 $y1 $x2 $y2
}

# Run a vertical metal4 trunk with via3 onto each metal3 track it joins
proc trunk {x y_list} {
    set low [tcl::mathfunc::min {*}$y_list]
    set high [tcl::mathfunc::max {*}$y_list]
    rect metal4 [expr {$x - 0.3}] [expr {$low - 0.3}] [expr {$x + 0.3}] [expr {$high + 0.3}]
    foreach y $y_list {
        via via3 $x $y
    }
}

proc port_label {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

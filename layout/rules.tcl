# Template and device rules

namespace eval burnish {
    # Template of sky130_fd_sc_hd, in um
    variable height 2.72
    variable site 0.46
    variable grid 0.005
    variable gate_length 0.15

    # Limits for nfet_01v8_lvt and its lvtn
    variable min_finger 0.42
    variable lvtn_to_edge 0.19
    variable lvtn_gate_enclosure 0.18
    variable lvtn_top 1.25
    variable lvtn_to_hvtp 0.38
    variable kit_hvtp_bottom 1.25
    variable ndiff_top 0.965

    # Limits for pfet_01v8
    variable pdiff_bottom 1.485
    variable pfet_to_edge 0.18
    variable pfet_to_hvtp 0.18

    # hvtp band along VPWR, with a foot at each side
    variable band_bottom 2.53
    variable band_top 2.91
    variable foot_width 0.38
    variable foot_bottom 2.34
}

# Round a coordinate to the grid
proc burnish::snap {value} {
    variable grid
    format %.3f [expr {round($value / $grid) * $grid}]
}

# Refuse a value off the manufacturing grid
proc burnish::on_grid {what value} {
    variable grid
    if {![string is double -strict $value]} {
        error "rule grid: $what '$value' is not a number"
    }
    set units [expr {$value / $grid}]
    if {abs($units - round($units)) > 1e-6} {
        error "rule grid: $what $value is not on the 0.005 um grid"
    }
}

# Check a cell width in sites
proc burnish::cell_width {sites} {
    variable site
    if {![string is integer -strict $sites] || $sites < 1} {
        error "rule site: a cell is a whole number of unithd sites, not '$sites'"
    }
    snap [expr {$sites * $site}]
}

# Check that a pin's access point lies on the li1 track grid
proc burnish::check_track {name x y} {
    variable site
    on_grid "pin $name x" $x
    on_grid "pin $name y" $y
    set column [expr {($x - $site / 2.0) / $site}]
    set row [expr {($y - 0.17) / 0.34}]
    if {abs($column - round($column)) > 1e-6 || abs($row - round($row)) > 1e-6} {
        error "rule pin_on_track: pin $name at ($x, $y) is off the li1 track grid"
    }
}

# Check one finger width
proc burnish::check_width {kind width} {
    variable min_finger
    on_grid "$kind width" $width
    if {$width < $min_finger - 1e-9} {
        error "rule min_finger: $kind finger W = $width is under $min_finger, the smallest model bin at L = 0.15"
    }
}

# Return the distance between two rectangles
proc burnish::rect_distance {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0.0, max($bx1 - $ax2, $ax1 - $bx2))}]
    set dy [expr {max(0.0, max($by1 - $ay2, $ay1 - $by2))}]
    expr {hypot($dx, $dy)}
}

# Return the lvtn rectangle that encloses an nfet_01v8_lvt gate
proc burnish::lvtn_around {x bottom width} {
    variable lvtn_gate_enclosure
    variable gate_length
    set e $lvtn_gate_enclosure
    list [snap [expr {$x - $e}]] [snap [expr {$bottom - $e}]] \
        [snap [expr {$x + $gate_length + $e}]] [snap [expr {$bottom + $width + $e}]]
}

# Check an lvtn rectangle against the cell edges and the neighbour's hvtp
proc burnish::check_lvtn {rect cell_width} {
    variable height
    variable lvtn_to_edge
    variable lvtn_top
    variable lvtn_to_hvtp
    variable kit_hvtp_bottom
    lassign $rect x1 y1 x2 y2
    foreach value $rect { on_grid "lvtn edge" $value }
    set tolerance 1e-9

    # Keep inside every cell edge
    foreach {what distance} [list left $x1 bottom $y1 right [expr {$cell_width - $x2}] \
            top [expr {$height - $y2}]] {
        if {$distance < $lvtn_to_edge - $tolerance} {
            error "rule lvtn_to_edge: lvtn is [format %.3f $distance] from the $what cell edge, under $lvtn_to_edge"
        }
    }

    # Stay below our own pfet source and drain
    if {$y2 > $lvtn_top + $tolerance} {
        error "rule lvtn_top: lvtn reaches y = $y2, above $lvtn_top"
    }

    # Keep clear of a neighbour's hvtp corner at each side boundary
    set rise [expr {max(0.0, $kit_hvtp_bottom - $y2)}]
    foreach {what run} [list left $x1 right [expr {$cell_width - $x2}]] {
        set distance [expr {hypot($run, $rise)}]
        if {$distance < $lvtn_to_hvtp - $tolerance} {
            error "rule lvtn_to_hvtp: lvtn is [format %.4f $distance] from the hvtp of a $what neighbour, under $lvtn_to_hvtp"
        }
    }
    return $rect
}

# Check an nfet_01v8_lvt gate and return its lvtn rectangle
proc burnish::check_nfet {x bottom width cell_width} {
    variable ndiff_top
    on_grid "nfet gate x" $x
    on_grid "nfet gate bottom" $bottom
    check_width nfet_01v8_lvt $width
    set top [snap [expr {$bottom + $width}]]
    if {$top > $ndiff_top + 1e-9} {
        error "rule ndiff_to_nwell: nfet gate top $top is above $ndiff_top, closer than 0.34 to the nwell"
    }
    check_lvtn [lvtn_around $x $bottom $width] $cell_width
}

# Return the hvtp band and its two feet
proc burnish::hvtp_shapes {cell_width} {
    variable band_bottom
    variable band_top
    variable foot_width
    variable foot_bottom
    list [list 0 $band_bottom $cell_width $band_top] \
        [list 0 $foot_bottom $foot_width $band_bottom] \
        [list [snap [expr {$cell_width - $foot_width}]] $foot_bottom $cell_width $band_bottom]
}

# Check a pfet_01v8 gate against the cell edges and our hvtp
proc burnish::check_pfet {x bottom width cell_width} {
    variable height
    variable pdiff_bottom
    variable pfet_to_edge
    variable pfet_to_hvtp
    variable gate_length
    on_grid "pfet gate x" $x
    on_grid "pfet gate bottom" $bottom
    check_width pfet_01v8 $width
    set tolerance 1e-9
    if {$bottom < $pdiff_bottom - $tolerance} {
        error "rule pdiff_in_nwell: pfet gate bottom $bottom is below $pdiff_bottom, less than 0.18 inside the nwell"
    }
    set gate [list $x $bottom [snap [expr {$x + $gate_length}]] [snap [expr {$bottom + $width}]]]
    lassign $gate - - x2 top

    # Keep clear of a neighbour's hvtp at every edge
    foreach {what distance} [list left $x right [expr {$cell_width - $x2}] top [expr {$height - $top}]] {
        if {$distance < $pfet_to_edge - $tolerance} {
            error "rule pfet_to_edge: pfet gate is [format %.3f $distance] from the $what cell edge, under $pfet_to_edge"
        }
    }

    # Keep clear of our own hvtp band and feet
    foreach shape [hvtp_shapes $cell_width] {
        set distance [rect_distance $gate $shape]
        if {$distance < $pfet_to_hvtp - $tolerance} {
            error "rule pfet_to_hvtp: pfet gate is [format %.3f $distance] from our hvtp at ([lindex $shape 0], [lindex $shape 1]), under $pfet_to_hvtp"
        }
    }
    return $gate
}

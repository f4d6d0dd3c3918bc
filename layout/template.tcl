# Row-cell template in Magic

source [file join [file dirname [info script]] rules.tcl]

namespace eval burnish {
    variable cell ""
    variable width 0
    variable lvtn_rects {}
    variable pins {}
    variable nfet_bottom 0.37
    variable poly_endcap 0.13
}

# Paint one rectangle in um
proc burnish::rect {layer x1 y1 x2 y2} {
    foreach value [list $x1 $y1 $x2 $y2] { on_grid "$layer edge" $value }
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "rect: empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Convert um to Magic internal units
proc burnish::internal {value} {
    variable grid
    expr {int(round($value / $grid))}
}

# Convert rectangles to a mask-hint list
proc burnish::hint_list {rects} {
    set hints {}
    foreach rect $rects {
        foreach value $rect { lappend hints [internal $value] }
    }
    join $hints
}

# Start a cell of a whole number of sites
proc burnish::begin {name sites} {
    variable cell $name
    variable width [cell_width $sites]
    variable lvtn_rects {}
    variable pins {}
    load $name -silent
    tech unlock scpfet

    # Read properties in internal units of 0.005 um
    units internal
    box values 1um 1um 2um 2um
    if {[lindex [box values] 0] != 200} {
        error "begin: Magic's internal grid is not 0.005 um"
    }
}

# Draw a gate column with an nfet_01v8_lvt only, its poly ending at poly_top
proc burnish::nfinger {x nfet_width poly_top} {
    variable width
    variable nfet_bottom
    variable gate_length
    variable poly_endcap
    variable lvtn_rects
    lappend lvtn_rects [check_nfet $x $nfet_bottom $nfet_width $width]
    set x2 [snap [expr {$x + $gate_length}]]
    set nfet_top [snap [expr {$nfet_bottom + $nfet_width}]]
    rect nfetlvt $x $nfet_bottom $x2 $nfet_top
    rect poly $x [snap [expr {$nfet_bottom - $poly_endcap}]] $x2 $nfet_bottom
    rect poly $x $nfet_top $x2 $poly_top
}

# Draw one gate column: nfet_01v8_lvt below, pfet_01v8 above
proc burnish::finger {x nfet_width pfet_width {pfet_bottom 1.485}} {
    variable width
    variable poly_endcap
    nfinger $x $nfet_width $pfet_bottom
    lassign [check_pfet $x $pfet_bottom $pfet_width $width] - - x2 pfet_top
    rect scpfet $x $pfet_bottom $x2 $pfet_top
    rect poly $x $pfet_top $x2 [snap [expr {$pfet_top + $poly_endcap}]]
}

# Label a pin on li1 at a track-grid point
proc burnish::pin {name x y class} {
    variable pins
    check_track $name $x $y
    if {$class ni {input output}} {
        error "pin: $name has class '$class', not input or output"
    }
    lappend pins [list $name $x $y $class]
}

# Label and number one port
proc burnish::make_port {name layer x1 y1 x2 y2 number class use {shape ""}} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.1um 0 0 0 c $layer
    port $name make $number
    port $name class $class
    port $name use $use
    if {$shape ne ""} { port $name shape $shape }
}

# Draw the template, ports and properties, and close the cell
proc burnish::finish {} {
    variable cell
    variable width
    variable height
    variable site
    variable lvtn_rects
    variable pins
    set top $height

    # Draw wells
    rect nwell -0.19 1.305 [snap [expr {$width + 0.19}]] 2.91
    rect pwell 0 0 $width 1.015

    # Draw rails on li1 and met1
    rect li 0 -0.085 $width 0.085
    rect li 0 2.635 $width 2.805
    rect metal1 0 -0.24 $width 0.24
    rect metal1 0 2.48 $width 2.96
    for {set x [expr {$site / 2.0}]} {$x < $width} {set x [expr {$x + $site}]} {
        set left [snap [expr {$x - 0.085}]]
        set right [snap [expr {$x + 0.085}]]
        rect mcon $left -0.085 $right 0.085
        rect mcon $left 2.635 $right 2.805
    }

    # Set mask hints for implants, npc, lvtn and hvtp
    set w [internal $width]
    property MASKHINTS_NSDM "0 [internal -0.19] $w [internal 1.015]"
    property MASKHINTS_PSDM "0 [internal 1.355] $w [internal 2.91]"
    property MASKHINTS_NPC "0 [internal 0.975] $w [internal 1.345]"
    property MASKHINTS_HVTP [hint_list [hvtp_shapes $width]]
    property MASKHINTS_LVTN [hint_list $lvtn_rects]

    # Make ports in the kit's order: inputs, supplies, outputs
    set number 1
    foreach pin [lsort -index 0 $pins] {
        lassign $pin name x y class
        if {$class ne "input"} continue
        make_port $name locali [snap [expr {$x - 0.085}]] [snap [expr {$y - 0.085}]] \
            [snap [expr {$x + 0.085}]] [snap [expr {$y + 0.085}]] $number input signal
        incr number
    }
    make_port VGND metal1 0 -0.24 $width 0.24 $number inout ground abutment
    incr number
    make_port VNB pwell 0.145 0 0.315 0.17 $number inout ground
    incr number
    make_port VPB nwell 0.145 2.635 0.315 2.805 $number inout power
    incr number
    make_port VPWR metal1 0 2.48 $width 2.96 $number inout power abutment
    incr number
    foreach pin [lsort -index 0 $pins] {
        lassign $pin name x y class
        if {$class ne "output"} continue
        make_port $name locali [snap [expr {$x - 0.085}]] [snap [expr {$y - 0.085}]] \
            [snap [expr {$x + 0.085}]] [snap [expr {$y + 0.085}]] $number output signal
        incr number
    }

    # Fix the boundary and the abstract's properties
    property FIXED_BBOX "0 0 $w [internal $top]"
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y"
    select top cell
}

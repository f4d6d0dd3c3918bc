# Device placement and generator tests

source [file join $root layout rules.tcl]

# Device placement rules, each limit from both sides
puts "tests: device placement rules"
case finger_0.420 {a finger of 0.42 passes} {
    refused {burnish::check_width nfet_01v8_lvt 0.42}
} accepted
case finger_0.415 {a finger of 0.415 is refused} {
    refused {burnish::check_width pfet_01v8 0.415}
} {rule min_finger: pfet_01v8 finger W = 0.415 is under 0.42, the smallest model bin at L = 0.15}
case lvtn_edge_0.190 {lvtn 0.19 from the VGND edge passes} {
    refused {burnish::check_lvtn {0.5 0.19 1.0 0.9} 1.84}
} accepted
case lvtn_edge_0.185 {lvtn 0.185 from the VGND edge is refused} {
    refused {burnish::check_lvtn {0.5 0.185 1.0 0.9} 1.84}
} {rule lvtn_to_edge: lvtn is 0.185 from the bottom cell edge, under 0.19}
case lvtn_side_0.185 {lvtn 0.185 from the right edge is refused} {
    refused {burnish::check_lvtn {0.5 0.19 1.655 0.9} 1.84}
} {rule lvtn_to_edge: lvtn is 0.185 from the right cell edge, under 0.19}
case lvtn_top_1.250 {lvtn up to 1.25 passes} {
    refused {burnish::check_lvtn {0.5 0.19 1.0 1.25} 1.84}
} accepted
case lvtn_top_1.255 {lvtn up to 1.255 is refused} {
    refused {burnish::check_lvtn {0.5 0.19 1.0 1.255} 1.84}
} {rule lvtn_top: lvtn reaches y = 1.255, above 1.25}
case outer_nfet_0.440 {an outer nfet 0.44 from the side may be 0.42 wide} {
    refused {burnish::check_nfet 0.44 0.37 0.42 2.76}
} accepted
case outer_nfet_0.435 {an outer nfet 0.435 from the side is refused at 0.42} {
    refused {burnish::check_nfet 0.435 0.37 0.42 2.76}
} {rule lvtn_to_hvtp: lvtn is 0.3787 from the hvtp of a left neighbour, under 0.38}
case outer_nfet_right {the same limit holds at the right side} {
    refused {burnish::check_nfet 2.175 0.37 0.42 2.76}
} {rule lvtn_to_hvtp: lvtn is 0.3787 from the hvtp of a right neighbour, under 0.38}
case nfet_top_0.965 {an inner nfet may reach 0.965} {
    refused {burnish::check_nfet 0.63 0.37 0.595 1.84}
} accepted
case nfet_top_0.970 {an nfet reaching 0.97 is refused} {
    refused {burnish::check_nfet 0.63 0.37 0.60 1.84}
} {rule ndiff_to_nwell: nfet gate top 0.970 is above 0.965, closer than 0.34 to the nwell}
case pfet_edge_0.180 {a pfet 0.18 from the side passes} {
    refused {burnish::check_pfet 0.18 1.485 0.42 1.84}
} accepted
case pfet_edge_0.175 {a pfet 0.175 from the side is refused} {
    refused {burnish::check_pfet 0.175 1.485 0.42 1.84}
} {rule pfet_to_edge: pfet gate is 0.175 from the left cell edge, under 0.18}
case pfet_band_2.350 {a pfet may reach 2.35 under the hvtp band} {
    refused {burnish::check_pfet 0.63 1.485 0.865 1.84}
} accepted
case pfet_band_2.355 {a pfet reaching 2.355 is refused} {
    refused {burnish::check_pfet 0.63 1.485 0.87 1.84}
} {rule pfet_to_hvtp: pfet gate is 0.175 from our hvtp at (0, 2.53), under 0.18}
case pfet_foot_inside {an outer pfet clears the hvtp foot at 2.17} {
    refused {burnish::check_pfet 0.44 1.485 0.685 2.76}
} accepted
case pfet_foot_past {an outer pfet reaching 2.175 is refused} {
    refused {burnish::check_pfet 0.44 1.485 0.69 2.76}
} {rule pfet_to_hvtp: pfet gate is 0.176 from our hvtp at (0, 2.34), under 0.18}
case outer_nfet_0.480 {an outer nfet 0.49 from the side may be 0.48 wide} {
    refused {burnish::check_nfet 0.49 0.37 0.48 4.14}
} accepted
case outer_nfet_0.485 {an outer nfet 0.49 from the side is refused at 0.485} {
    refused {burnish::check_nfet 0.49 0.37 0.485 4.14}
} {rule lvtn_to_hvtp: lvtn is 0.3773 from the hvtp of a left neighbour, under 0.38}
case outer_nfet_0.480_right {an outer nfet 0.49 from the right side may be 0.48 wide} {
    refused {burnish::check_nfet 3.50 0.37 0.48 4.14}
} accepted
case outer_nfet_0.485_right {an outer nfet 0.49 from the right side is refused at 0.485} {
    refused {burnish::check_nfet 3.50 0.37 0.485 4.14}
} {rule lvtn_to_hvtp: lvtn is 0.3773 from the hvtp of a right neighbour, under 0.38}
case outer_pfet_0.710 {an outer pfet 0.49 from the side may be 0.71 wide} {
    refused {burnish::check_pfet 0.49 1.485 0.71 4.14}
} accepted
case outer_pfet_0.715 {an outer pfet 0.49 from the side is refused at 0.715} {
    refused {burnish::check_pfet 0.49 1.485 0.715 4.14}
} {rule pfet_to_hvtp: pfet gate is 0.178 from our hvtp at (0, 2.34), under 0.18}
case outer_pfet_0.710_right {an outer pfet 0.49 from the right side may be 0.71 wide} {
    refused {burnish::check_pfet 3.50 1.485 0.71 4.14}
} accepted
case outer_pfet_0.715_right {an outer pfet 0.49 from the right side is refused at 0.715} {
    refused {burnish::check_pfet 3.50 1.485 0.715 4.14}
} {rule pfet_to_hvtp: pfet gate is 0.178 from our hvtp at (3.760, 2.34), under 0.18}
case pfet_full_right_0.560 {a full pfet 0.56 from the right side clears the hvtp foot} {
    refused {burnish::check_pfet 4.81 1.485 0.865 5.52}
} accepted
case pfet_full_right_0.555 {a full pfet 0.555 from the right side is refused} {
    refused {burnish::check_pfet 4.815 1.485 0.865 5.52}
} {rule pfet_to_hvtp: pfet gate is 0.175 from our hvtp at (5.140, 2.34), under 0.18}
case pfet_nwell_1.480 {a pfet starting at 1.48 is refused} {
    refused {burnish::check_pfet 0.63 1.48 0.42 1.84}
} {rule pdiff_in_nwell: pfet gate bottom 1.48 is below 1.485, less than 0.18 inside the nwell}
case off_grid {a coordinate off the 0.005 grid is refused} {
    refused {burnish::check_nfet 0.6325 0.37 0.42 1.84}
} {rule grid: nfet gate x 0.6325 is not on the 0.005 um grid}
case garbled_width {a width that is not a number is refused} {
    refused {burnish::check_width nfet_01v8_lvt 0.42u}
} {rule grid: nfet_01v8_lvt width '0.42u' is not a number}
case sites_whole {a cell is a whole number of sites} {
    refused {burnish::cell_width 2.5}
} {rule site: a cell is a whole number of unithd sites, not '2.5'}
case track_on {a pin at (0.23, 1.19) is on the track grid} {
    refused {burnish::check_track A 0.23 1.19}
} accepted
case track_off {a pin one half track off is refused} {
    refused {burnish::check_track A 0.46 1.19}
} {rule pin_on_track: pin A at (0.46, 1.19) is off the li1 track grid}

# Generator refusals in Magic
puts "tests: layout generator"
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
foreach {case rule} {layout_bad_finger min_finger layout_lvtn_edge lvtn_to_edge
        layout_eight_nfet lvtn_to_hvtp layout_eight_pfet pfet_to_hvtp layout_foot_right pfet_to_hvtp} {
    case generator_$case "the generator refuses $case naming $rule" {
        set folder [file join $work $case]
        file mkdir $folder
        cd $folder
        set env(CELL) $case
        set env(CELL_SOURCE) [file join $root tests cases $case.tcl]
        set env(BUILD) $folder
        lassign [run magic -dnull -noconsole -rcfile $magicrc [file join $root layout build.tcl]] status output
        unset env(CELL_SOURCE)
        cd $root
        list $status [regexp "refused: rule $rule:" $output] [file exists [file join $folder gds $case.gds]]
    } {1 1 0}
}

# Return the gate widths of one device layer of a saved Magic view, left to right
proc gate_widths {path layer} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set gates {}
    set inside 0
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            set inside [expr {$name eq $layer}]
        } elseif {$inside} {
            if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
                error "gate_widths: unparsed line '$line' under $layer in $path"
            }
            lappend gates [list $x1 [format %.3f [expr {($y2 - $y1) * 0.005}]]]
        }
    }
    if {![llength $gates]} {
        error "gate_widths: no $layer in $path"
    }
    lmap gate [lsort -integer -index 0 $gates] {lindex $gate 1}
}

# Return the left edges of the gates of one device layer, left to right
proc gate_lefts {path layer} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set lefts {}
    set inside 0
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            set inside [expr {$name eq $layer}]
        } elseif {$inside} {
            if {![regexp {^rect (-?\d+) -?\d+ -?\d+ -?\d+$} $line -> x1]} {
                error "gate_lefts: unparsed line '$line' under $layer in $path"
            }
            lappend lefts $x1
        }
    }
    if {![llength $lefts]} {
        error "gate_lefts: no $layer in $path"
    }
    lmap x [lsort -integer $lefts] {format %.3f [expr {$x * 0.005}]}
}

# Finger counts that only these recipes have, from the generator's own views
puts "tests: finger counts of the recipes"
foreach {cell nfets pfets} {
    burnish__buf_2 {0.420 0.515 0.515} {0.685 0.865 0.865}
    burnish__buf_8 {0.420 0.515 0.515 0.515 0.515 0.515 0.515 0.515 0.515 0.515 0.515}
                   {0.685 0.865 0.865 0.865 0.865 0.865 0.865 0.865 0.865 0.865 0.865}
    burnish__clkbuf_4 {0.420 0.515 0.515 0.515 0.515} {0.865 0.700 0.700 0.700 0.700}
    burnish__clkbuf_16 {0.420 0.420 0.420 0.420 0.420 0.420 0.420 0.420 0.420 0.420
                        0.420 0.420 0.420 0.420 0.420 0.420 0.420 0.420 0.420 0.420}
                       {0.865 0.865 0.865 0.865 0.865 0.865 0.865 0.865
                        0.865 0.865 0.865 0.865 0.865 0.865 0.865 0.865}
} {
    case generator_fingers_$cell "the generator draws $cell as [llength $nfets] fingers of these widths, left to right" {
        set folder [file join $work fingers_$cell]
        file mkdir $folder
        cd $folder
        set env(CELL) $cell
        set env(BUILD) $folder
        lassign [run magic -dnull -noconsole -rcfile $magicrc [file join $root layout build.tcl]] status output
        cd $root
        set view [file join $folder mag $cell.mag]
        list $status [gate_widths $view nmoslvt] [gate_widths $view scpmos]
    } [list 0 [join $nfets] [join $pfets]]
}

# clkbuf_16's end gates hold nfets only, read from the view that the finger test wrote
case generator_end_gates_burnish__clkbuf_16 {clkbuf_16 draws pfets under its second to seventeenth gates only} {
    set view [file join $work fingers_burnish__clkbuf_16 mag burnish__clkbuf_16.mag]
    set nfets [gate_lefts $view nmoslvt]
    set pfets [gate_lefts $view scpmos]
    list [llength $nfets] [lindex $nfets 0] [lindex $nfets end] [expr {$pfets eq [lrange $nfets 1 16]}]
} {20 0.440 8.610 1}

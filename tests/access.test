# On-track pin access tests

source [file join $root qa access.tcl]
set access_script [file join $root qa access.tcl]
set access_kit_lef [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]

# Count the pins of one test LEF, without their uses
proc access_counts {name} {
    set macros [access::read_lef [file join $::cases $name.lef]]
    lmap {macro data} $macros {list $macro [dict map {pin used} [access::counts $data] {lindex $used 1}]}
}

# Run the command and return its status, output and counts file
proc access_run {name args} {
    set counts [file join $::work access_$name.counts]
    lassign [run tclsh $::access_script {*}[linsert $args 1 --out $counts]] status output
    puts [join [lsearch -all -inline -regexp [split $output \n] {access: (PASS|FAIL|wrote|[0-9]+ of)}] \n]
    set lines {}
    if {[file exists $counts]} {
        set handle [open $counts]
        set lines [split [string trim [read $handle]] \n]
        close $handle
    }
    list $status $output $lines
}

# The exact fit at i = 4 and one 0.005 narrower
puts "tests: access at the limit"
case access_float_hazard {in floating point the exact fit's right edge is past 2.155} {
    expr {0.23 + 0.46 * 4 + 0.085 > 2.155}
} 1
case access_exact_fit {li1 from 1.985 to 2.155 holds the square at i = 4 and nothing else} {
    access_counts access_exact
} {{access_exact {A 1}}}
case access_exact_point {the point found is x = 2.070, y = 1.190} {
    access::points {{1985 1000 2155 1400}} 2760 2720
} {{2070 1190}}
case access_narrow {li1 from 1.990 to 2.155 holds no square} {
    access_counts access_narrow
} {{access_narrow {A 0}}}
case access_exact_check {check passes on the exact fit and writes its counts} {
    lassign [access_run exact check [file join $cases access_exact.lef]] status output lines
    list $status [regexp {access: PASS every one of 1 pins in 1 macros} $output] $lines
} {0 1 {{ONTRACK access_exact A SIGNAL 1} {END macros 1 pins 1}}}
case access_narrow_check {check fails on the narrow pin and names it} {
    lassign [access_run narrow check [file join $cases access_narrow.lef]] status output lines
    list $status [regexp {access: FAIL access_narrow A has no on-track access point} $output] \
        [regexp {PASS} $output] $lines
} {1 1 0 {{ONTRACK access_narrow A SIGNAL 0} {END macros 1 pins 1}}}
case access_origin {an ORIGIN of 0.1 moves the grid with the shapes} {
    access_counts access_origin
} {{access_origin {A 1}}}

# Clock pins are counted like signal pins
puts "tests: access on clock pins"
case access_clock_none {check fails on a USE CLOCK pin without an on-track point} {
    lassign [access_run clock_none check [file join $cases access_clock_none.lef]] status output lines
    list $status [regexp {access: FAIL access_clock_none A has no on-track access point} $output] $lines
} {1 1 {{ONTRACK access_clock_none A CLOCK 0} {END macros 1 pins 1}}}
case access_clock_two {check passes on a USE CLOCK pin with two on-track points} {
    lassign [access_run clock_two check [file join $cases access_clock_two.lef]] status output lines
    list $status [regexp {access: PASS every one of 1 pins} $output] $lines
} {0 1 {{ONTRACK access_clock_two A CLOCK 2} {END macros 1 pins 1}}}
case access_unknown_use {check fails on a pin whose USE is not a LEF pin use} {
    lassign [access_run unknown_use check [file join $cases access_unknown_use.lef]] status output lines
    list $status [regexp {access: FAIL unknown USE SCAN in pin A} $output] $lines
} {1 1 {}}
# Squares over two rectangles
puts "tests: access over two rectangles"
case access_touching {a square over rectangles that touch in x or overlap in y counts} {
    access_counts access_touching
} {{access_touching {A 1 Y 1}}}
case access_gap {a square over a gap of 0.005 in x or in y does not count} {
    access_counts access_gap
} {{access_gap {A 0 Y 0}}}

# Obstructions on li1 near the one point at (2.070, 1.190), whose square is the pin's li1 but in access_obs_pin_over
puts "tests: access under li1 OBS"
case access_obs_under {check fails on a pin whose only on-track point lies under an li1 OBS square} {
    lassign [access_run obs_under check [file join $cases access_obs_under.lef]] status output lines
    list $status [regexp {access: FAIL access_obs_under A has no on-track access point} $output] \
        [regexp {access: FAIL access_obs_under A li1 overlaps li1 OBS of its macro at 1.985 1.105 2.155 1.275} $output] $lines
} {1 1 1 {{ONTRACK access_obs_under A SIGNAL 0} {OVERLAP access_obs_under A 1.985 1.105 2.155 1.275} {END macros 1 pins 1}}}
case access_obs_off {check passes with the OBS square moved 0.005 above the point's square} {
    lassign [access_run obs_off check [file join $cases access_obs_off.lef]] status output lines
    list $status [regexp {access: PASS every one of 1 pins} $output] $lines
} {0 1 {{ONTRACK access_obs_off A SIGNAL 1} {END macros 1 pins 1}}}
case access_obs_edge {check passes with an OBS square that only shares the top edge of the point's square} {
    lassign [access_run obs_edge check [file join $cases access_obs_edge.lef]] status output lines
    list $status [regexp {access: PASS every one of 1 pins} $output] $lines
} {0 1 {{ONTRACK access_obs_edge A SIGNAL 1} {END macros 1 pins 1}}}
case access_obs_over {check fails with an OBS square that overlaps the point's square by 0.005} {
    lassign [access_run obs_over check [file join $cases access_obs_over.lef]] status output lines
    list $status [regexp {access: FAIL access_obs_over A has no on-track access point} $output] $lines
} {1 1 {{ONTRACK access_obs_over A SIGNAL 0} {OVERLAP access_obs_over A 1.985 1.270 2.155 1.275} {END macros 1 pins 1}}}
case access_obs_pin_over {check fails on pin li1 that overlaps li1 OBS by 0.005 in x away from its one point} {
    lassign [access_run obs_pin_over check [file join $cases access_obs_pin_over.lef]] status output lines
    list $status [regexp {access: FAIL access_obs_pin_over A li1 overlaps li1 OBS of its macro at 1.985 0.800 1.990 1.000} $output] \
        [regexp {no on-track access point|PASS} $output] $lines
} {1 1 0 {{ONTRACK access_obs_pin_over A SIGNAL 1} {OVERLAP access_obs_pin_over A 1.985 0.800 1.990 1.000} {END macros 1 pins 1}}}
case access_obs_garbled {check fails on an li1 OBS RECT whose field is not a number} -body {
    lassign [access_run obs_garbled check [file join $cases access_obs_garbled.lef]] status output lines
    list $status $output $lines
} -result {1 {*access: FAIL '2.I55' is not a number in line 40 of *access_obs_garbled.lef: 'RECT 1.985 1.280 2.I55 1.450 ;'} {}} -match glob
case access_obs_garbled_met1 {check fails on a met1 OBS RECT with three numbers, though met1 OBS is not used} -body {
    lassign [access_run obs_garbled_met1 check [file join $cases access_obs_garbled_met1.lef]] status output lines
    list $status $output $lines
} -result {1 {*access: FAIL garbled RECT line in line 42 of *access_obs_garbled_met1.lef: 'RECT 0.300 0.600 0.530 ;'} {}} -match glob
case access_obs_polygon {a POLYGON in OBS is refused rather than skipped} -body {
    refused {access::read_lef [file join $cases access_obs_polygon.lef]}
} -result {access: unparsed statement in OBS of access_obs_polygon at line 40 of *} -match glob
case access_obs_no_layer {an OBS RECT before any LAYER is refused} -body {
    refused {access::read_lef [file join $cases access_obs_no_layer.lef]}
} -result {access: RECT before any LAYER in OBS of access_obs_no_layer at line 39 of *} -match glob
case access_obs_layer_spacing {an OBS LAYER statement with a SPACING is refused rather than read as li1} -body {
    refused {access::read_lef [file join $cases access_obs_layer_spacing.lef]}
} -result {access: unparsed LAYER statement in OBS of access_obs_layer_spacing at line 39 of *} -match glob
case access_obs_kept {the reader keeps the li1 OBS rectangle in nm and leaves out met1} {
    dict get [access::read_lef [file join $cases access_obs_edge.lef]] access_obs_edge obstructions
} {{1985 1275 2155 1445}}
case access_overlap_edge {rectangles that meet at an edge or a corner share nothing} {
    list [access::overlap {0 0 170 170} {170 0 340 170}] [access::overlap {0 0 170 170} {170 170 340 340}] \
        [access::overlap {170 0 340 170} {0 0 170 170}]
} {{} {} {}}
case access_overlap_both_orders {a shared strip of 5 nm is found with either rectangle first} {
    list [access::overlap {0 0 170 170} {165 0 340 170}] [access::overlap {165 0 340 170} {0 0 170 170}]
} {{165 0 170 170} {165 0 170 170}}
case access_um {lengths in nm are written as microns with three decimals} {
    lmap nm {0 5 1985 -85 -1200} {access::um $nm}
} {0.000 0.005 1.985 -0.085 -1.200}

# The least count of a cell, in both orders
puts "tests: access least count"
case access_least_high_first {counts 3 and 1 give 1 at Y} {
    access::least {A 3 Y 1}
} {Y 1}
case access_least_low_first {counts 1 and 3 give 1 at A} {
    access::least {A 1 Y 3}
} {A 1}
case access_least_cells {the cells of the test LEF give their counts and the least in both orders} {
    lmap {macro counts} [concat {*}[access_counts access_least]] {
        list $macro $counts [access::least $counts]
    }
} {{access_least_high_first {A 3 Y 1} {Y 1}} {access_least_low_first {A 1 Y 3} {A 1}}}

# Inputs that stop the check
puts "tests: access refusals"
case access_missing {a missing LEF is refused} -body {
    refused {access::read_lef [file join $cases access_no_such.lef]}
} -result {access: no LEF *access_no_such.lef} -match glob
case access_missing_run {check fails on a missing LEF and leaves no counts} -body {
    set counts [file join $work access_missing.counts]
    set handle [open $counts w]
    puts $handle "END macros 0 pins 0"
    close $handle
    lassign [access_run missing check [file join $cases access_no_such.lef]] status output lines
    list $status $output $lines
} -result {1 {*access: FAIL no LEF *access_no_such.lef} {}} -match glob
case access_garbled {a RECT field that is not a number is refused} -body {
    refused {access::read_lef [file join $cases access_garbled.lef]}
} -result {access: '2.I55' is not a number in line 17 of *access_garbled.lef: 'RECT 1.985 1.000 2.I55 1.400 ;'} -match glob
case access_garbled_run {check fails on the garbled LEF} -body {
    lassign [access_run garbled check [file join $cases access_garbled.lef]] status output lines
    list $status $output $lines
} -result {1 {*access: FAIL '2.I55' is not a number*} {}} -match glob
case access_short_rect {a RECT line with three numbers is refused} -body {
    refused {access::read_lef [file join $cases access_short_rect.lef]}
} -result {access: garbled RECT line in line 17 of *access_short_rect.lef: 'RECT 1.985 1.000 2.155 ;'} -match glob
case access_no_size {a MACRO without SIZE is refused} -body {
    refused {access::read_lef [file join $cases access_no_size.lef]}
} -result {access: MACRO access_exact has no SIZE in *access_no_size.lef} -match glob
case access_polygon {a POLYGON in a PORT is refused rather than skipped} -body {
    refused {access::read_lef [file join $cases access_polygon.lef]}
} -result {access: unparsed statement in PORT of access_exact A at line 17 of *} -match glob
case access_unknown_macro {kit fails on a named macro that is not in the LEF} -body {
    lassign [access_run unknown kit [file join $cases access_exact.lef] access_inv_9] status output lines
    list $status $output $lines
} -result {1 {*access: FAIL no MACRO access_inv_9 in *access_exact.lef} {}} -match glob
case access_usage {check without --out is refused} -body {
    run tclsh $access_script check [file join $cases access_exact.lef]
} -result {1 {access: FAIL usage: *}} -match glob

# Second count of the kit's inv_2 from its LEF coordinates (SIZE 1.380 BY 2.720, ORIGIN 0 0).
# Grid x is 0.23, 0.69 and 1.15, grid y is 0.17 + 0.34 j for j = 0 to 7.
# Pin A has one li1 rectangle, 0.105 1.075 0.435 1.325. Only the square at
# (0.23, 1.19), 0.145 to 0.315 by 1.105 to 1.275, fits, so A has 1 point.
# Pin Y has three li1 rectangles:
#   0.525 1.485 0.855 2.465
#   0.605 0.885 0.855 1.485
#   0.525 0.255 0.855 0.885
# At x = 0.23 the square reaches 0.315 and at x = 1.15 it starts at 1.065, both
# off the rectangles. At x = 0.69 it spans 0.605 to 0.775, inside all three,
# whose union there runs from y = 0.255 to 2.465 with touching edges at 0.885
# and 1.485. A square fits for 0.34 <= y <= 2.38, which are j = 1 to 6
# (0.51, 0.85, 1.19, 1.53, 1.87, 2.21). The squares at 0.85 and 1.53 cross the
# touching edges. So Y has 6 points.
puts "tests: access second count from the LEF coordinates"
case access_kit_inv_2 {qa/access gives the kit's inv_2 1 point on A and 6 on Y} {
    lassign [access_run kit_inv_2 kit $access_kit_lef sky130_fd_sc_hd__inv_2] status output lines
    list $status $lines
} {0 {{ONTRACK sky130_fd_sc_hd__inv_2 A SIGNAL 1} {ONTRACK sky130_fd_sc_hd__inv_2 Y SIGNAL 6} {END macros 1 pins 2}}}
case access_kit_inv_2_points {the six points of Y lie at x = 0.69} {
    set macros [access::read_lef $access_kit_lef]
    set macro [dict get $macros sky130_fd_sc_hd__inv_2]
    access::points [dict get $macro pins Y rects] {*}[dict get $macro size] [dict get $macro origin]
} {{690 510} {690 850} {690 1190} {690 1530} {690 1870} {690 2210}}

# The whole kit, without a pass mark
puts "tests: access on the kit"
case access_kit {kit counts all 1,765 signal and clock pins of the 437 macros and passes no judgement} {
    lassign [access_run kit kit $access_kit_lef] status output lines
    list $status [lindex $lines end] [llength [lsearch -all $lines {ONTRACK * CLOCK *}]] [regexp {PASS|FAIL} $output]
} {0 {END macros 437 pins 1765} 69 0}

# This library's cells
puts "tests: access on the built cells"
case access_built {check passes on the committed cells and every pin has a point} {
    set lefs [lsort [glob -directory [file join $root lef] burnish__*.lef]]
    lassign [access_run built check {*}$lefs] status output lines
    puts [join [lsearch -all -inline [split $output \n] {access: burnish__* [0-9]*}] \n]
    set least [lindex [lsort -integer [lmap line [lrange $lines 0 end-1] {lindex $line 4}]] 0]
    list $status [regexp {access: PASS} $output] [regexp "^END macros [llength $lefs] pins" [lindex $lines end]] \
        [expr {$least >= 1}]
} {0 1 1 1}

# Report of both checks: picks, verdicts and refusals
puts "tests: access report"
source [file join $root qa access_report.tcl]
foreach {name file} {first access_report_pinaccess.txt last access_report_pinaccess_reversed.txt} {
    case access_report_least_$name "the least instance count is kept when it comes $name" {
        dict get [access_report::read_pinaccess [file join $cases $file]] cell_a A
    } {N 1 FN 2}
}
case access_report_orientation_first {the least orientation is found when it comes first} {
    access_report::least {N 1 FN 2}
} 1
case access_report_orientation_last {the least orientation is found when it comes last} {
    access_report::least {N 2 FN 1}
} 1
case access_report_verdicts {each pin's verdict says which check finds access} {
    set pairs [access_report::pairs [access_report::read_ontrack [file join $cases access_report_ontrack.txt]] \
        [access_report::read_pinaccess [file join $cases access_report_pinaccess.txt]] {cell_a cell_b}]
    lmap pair $pairs {list [lindex $pair 0] [lindex $pair 1] [lindex $pair 5]}
} {{cell_a A {router only}} {cell_a Y agree} {cell_b A {grid only}}}
case access_report_kit_table {the kit report counts the pins without access for each check} {
    set pairs [access_report::pairs [access_report::read_ontrack [file join $cases access_report_ontrack.txt]] \
        [access_report::read_pinaccess [file join $cases access_report_pinaccess.txt]] {cell_a cell_b}]
    set lines [access_report::kit_lines $pairs test]
    list [lsearch -inline $lines {| on-track*}] [lsearch -inline $lines {| OpenROAD*}]
} {{| on-track points of the LEF | 3 | 1 | 1 | 1 |} {| OpenROAD pin_access, every orientation | 3 | 1 | 1 | 0 |}}
case access_report_clock_list {the kit report names the clock pins without an on-track point} {
    set pairs [access_report::pairs [access_report::read_ontrack [file join $cases access_report_ontrack.txt]] \
        [access_report::read_pinaccess [file join $cases access_report_pinaccess.txt]] {cell_a cell_b}]
    set lines [access_report::kit_lines $pairs test]
    lindex $lines [expr {[lsearch $lines "## Clock pins with no on-track point"] + 2}]
} {cell_a A}
case access_report_target {the library report lists a pin just below two points and not one at two} {
    set lines [access_report::library_lines {
        {cell_x A 2 {N 2 FN 2} 2 agree SIGNAL}
        {cell_x Y 2 {N 2 FN 1} 1 agree SIGNAL}
        {cell_y A 1 {N 3 FN 3} 3 agree CLOCK}}]
    lrange $lines [expr {[lsearch $lines "| cell | pin | on-track points | least router points |"] + 2}] end
} {{| cell_x | Y | 2 | 1 |} {| cell_y | A | 1 | 3 |}}
case access_report_target_none {the library report says None when every pin meets the target} {
    lindex [access_report::library_lines {{cell_x A 2 {N 2 FN 3} 2 agree SIGNAL}}] end
} None.
case access_report_overlaps_read {the overlaps of pin li1 and OBS li1 are read in their order} {
    dict get [access_report::read_counts [file join $cases access_report_ontrack_overlap.txt]] overlaps
} {{cell_a A {1.985 1.105 2.155 1.275}} {cell_a A {2.155 1.105 2.200 1.275}} {cell_c VPWR {-0.085 2.635 0.500 2.805}}}
case access_report_overlaps_kit {the kit report counts pins and macros that overlap, a pin of two overlaps once} {
    set read [access_report::read_counts [file join $cases access_report_ontrack_overlap.txt]]
    set pairs [access_report::pairs [dict get $read counts] \
        [access_report::read_pinaccess [file join $cases access_report_pinaccess.txt]] {cell_a cell_b}]
    set lines [access_report::kit_lines $pairs test {} [dict get $read overlaps] [dict get $read macros]]
    set index [lsearch $lines "## Pins whose li1 overlaps li1 OBS"]
    list [lindex $lines $index+2] [lindex $lines $index+4] [lrange $lines $index+8 end]
} {{Every pin of the 3 macros that the on-track check reads is compared, supply and well pins among them.} {describes it. 2 pins of 2 macros overlap.} {{| cell_a | A | 1.985 1.105 2.155 1.275 |} {| cell_a | A | 2.155 1.105 2.200 1.275 |} {| cell_c | VPWR | -0.085 2.635 0.500 2.805 |}}}
case access_report_overlaps_none {the library report gives a row of none when no pin overlaps} {
    set lines [access_report::library_lines {{cell_x A 2 {N 2 FN 2} 2 agree SIGNAL}} {} 1]
    set index [lsearch $lines "## Pins whose li1 overlaps li1 OBS"]
    list [lindex $lines $index+4] [lindex $lines $index+8]
} {{describes it. 0 pins of 0 macros overlap.} {| none | | |}}
case access_report_overlap_garbled {an overlap line with three numbers is refused} -body {
    refused {access_report::read_ontrack [file join $cases access_report_overlap_garbled.txt]}
} -result {access_report: garbled line 'OVERLAP cell_a A 1.985 1.105 2.155' in *} -match glob
foreach {name message} {
    no_end {access_report: * has no END line; the check stopped early}
    garbled {access_report: garbled line 'PINACCESS cell_a FN cell_1_FN Y five' in *}
} {
    case access_report_$name "a router counts file that is $name is refused" -body {
        refused {access_report::read_pinaccess [file join $cases access_report_$name.txt]}
    } -result $message -match glob
}
case access_report_supply_use {an on-track line of a supply pin is refused} -body {
    refused {access_report::read_ontrack [file join $cases access_report_ontrack_power.txt]}
} -result {access_report: garbled line 'ONTRACK cell_a VPWR POWER 3' in *} -match glob
case access_report_missing {a missing counts file is refused} -body {
    refused {access_report::read_ontrack [file join $cases no_such.txt]}
} -result {access_report: no counts file *no_such.txt} -match glob
case access_report_no_router_counts {a library pin without router counts is refused} -body {
    refused {access_report::pairs {cell_c {A 1}} {} {cell_c}}
} -result {access_report: no router counts for cell_c A}

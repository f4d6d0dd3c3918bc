# On-track pin access tests

source [file join $root qa access.tcl]
set access_script [file join $root qa access.tcl]
set access_kit_lef [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]

# Count the signal pins of one test LEF
proc access_counts {name} {
    set macros [access::read_lef [file join $::cases $name.lef]]
    lmap {macro data} $macros {list $macro [access::counts $data]}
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
    list $status [regexp {access: PASS every one of 1 signal pins in 1 macros} $output] $lines
} {0 1 {{ONTRACK access_exact A 1} {END macros 1 pins 1}}}
case access_narrow_check {check fails on the narrow pin and names it} {
    lassign [access_run narrow check [file join $cases access_narrow.lef]] status output lines
    list $status [regexp {access: FAIL access_narrow A has no on-track access point} $output] \
        [regexp {PASS} $output] $lines
} {1 1 0 {{ONTRACK access_narrow A 0} {END macros 1 pins 1}}}
case access_origin {an ORIGIN of 0.1 moves the grid with the shapes} {
    access_counts access_origin
} {{access_origin {A 1}}}

# Squares over two rectangles
puts "tests: access over two rectangles"
case access_touching {a square over rectangles that touch in x or overlap in y counts} {
    access_counts access_touching
} {{access_touching {A 1 Y 1}}}
case access_gap {a square over a gap of 0.005 in x or in y does not count} {
    access_counts access_gap
} {{access_gap {A 0 Y 0}}}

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
} {0 {{ONTRACK sky130_fd_sc_hd__inv_2 A 1} {ONTRACK sky130_fd_sc_hd__inv_2 Y 6} {END macros 1 pins 2}}}
case access_kit_inv_2_points {the six points of Y lie at x = 0.69} {
    set macros [access::read_lef $access_kit_lef]
    set macro [dict get $macros sky130_fd_sc_hd__inv_2]
    access::points [dict get $macro pins Y rects] {*}[dict get $macro size] [dict get $macro origin]
} {{690 510} {690 850} {690 1190} {690 1530} {690 1870} {690 2210}}

# The whole kit, without a pass mark
puts "tests: access on the kit"
case access_kit {kit counts all 1,696 signal pins of the 437 macros and passes no judgement} {
    lassign [access_run kit kit $access_kit_lef] status output lines
    list $status [lindex $lines end] [regexp {PASS|FAIL} $output]
} {0 {END macros 437 pins 1696} 0}

# This library's cells
puts "tests: access on the built cells"
case access_built {check passes on the six cells and every signal pin has a point} {
    set lefs [lsort [glob -directory [file join $root lef] burnish__*.lef]]
    lassign [access_run built check {*}$lefs] status output lines
    puts [join [lsearch -all -inline [split $output \n] {access: burnish__* [0-9]*}] \n]
    set least [lindex [lsort -integer [lmap line [lrange $lines 0 end-1] {lindex $line 3}]] 0]
    list $status [regexp {access: PASS} $output] [lindex $lines end] [expr {$least >= 1}]
} {0 1 {END macros 6 pins 13} 1}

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
} {{| on-track points of the LEF | 3 | 1 |} {| OpenROAD pin_access, every orientation | 3 | 1 |}}
foreach {name message} {
    no_end {access_report: * has no END line; the check stopped early}
    garbled {access_report: garbled line 'PINACCESS cell_a FN cell_1_FN Y five' in *}
} {
    case access_report_$name "a router counts file that is $name is refused" -body {
        refused {access_report::read_pinaccess [file join $cases access_report_$name.txt]}
    } -result $message -match glob
}
case access_report_missing {a missing counts file is refused} -body {
    refused {access_report::read_ontrack [file join $cases no_such.txt]}
} -result {access_report: no counts file *no_such.txt} -match glob
case access_report_no_router_counts {a library pin without router counts is refused} -body {
    refused {access_report::pairs {cell_c {A 1}} {} {cell_c}}
} -result {access_report: no router counts for cell_c A}

# OpenROAD pin access tests

source [file join $root qa pinaccess.tcl]
set pinaccess_script [file join $root qa pinaccess.tcl]
set built_lefs [lsort [glob -directory [file join $root build lef] burnish__*.lef]]
set built_cells [lmap lef $built_lefs {file rootname [file tail $lef]}]

# Run the check and show its verdict
proc pinaccess_run {args} {
    lassign [run [info nameofexecutable] $::pinaccess_script {*}$args] status output
    puts [join [lsearch -all -inline -regexp [split $output \n] {OpenROAD run|PASS|FAIL|no access point}] \n]
    list $status $output
}

# Read the counts of a finished run into a table
proc pinaccess_table {folder} {
    pinaccess::table [pinaccess::read_counts [file join $folder counts.txt]]
}

# This library's cells in the block
puts "tests: pin access of the built cells"
set built_folder [file join $work pinaccess_built]
case pinaccess_built {the six built cells pass, every signal pin reached in N and FN} {
    lassign [pinaccess_run check --out $built_folder {*}$built_lefs] status output
    set table [pinaccess_table $built_folder]
    set macros [dict create]
    foreach lef $built_lefs {
        set macros [dict merge $macros [pinaccess::read_lef $lef]]
    }
    set reached {}
    set unreached {}
    foreach cell $built_cells {
        foreach pin [pinaccess::signal_pins $macros $cell] {
            foreach orientation {N FN} {
                set count [expr {[dict exists $table $cell $pin $orientation] ? [dict get $table $cell $pin $orientation] : 0}]
                if {$count > 0} {
                    lappend reached "$cell $pin $orientation"
                } else {
                    lappend unreached "$cell $pin $orientation"
                }
            }
        }
    }
    list $status [regexp {pinaccess: PASS 13 signal pins of 6 cells} $output] [llength $reached] $unreached
} {0 1 26 {}}

case pinaccess_def {the block holds each cell in N and FN, and FS and S, between a tap and an inv_2} {
    set widths [dict create]
    foreach lef [list [pinaccess::setup_file PDK_ROOT $pinaccess::kit_lef] {*}$built_lefs] {
        dict for {macro data} [pinaccess::read_lef $lef] {
            dict set widths $macro [dict get $data width]
        }
    }
    set handle [open [file join $built_folder block.def]]
    set text [read $handle]
    close $handle

    # Sort the components of each row by x, with the renamed copies read as their macro
    set rows [dict create]
    foreach {- master x y orientation} [regexp -all -inline -line \
            {^- \S+ (\S+) \+ FIXED \( ([0-9]+) ([0-9]+) \) (\S+) ;$} $text] {
        regsub "__$orientation\$" $master {} macro
        dict lappend rows $y [list $x $macro $orientation]
    }
    set found [dict create]
    dict for {y components} $rows {
        set components [lsort -integer -index 0 $components]
        for {set index 1} {$index < [llength $components] - 1} {incr index} {
            lassign [lindex $components [expr {$index - 1}]] left_x left_macro
            lassign [lindex $components $index] x macro orientation
            lassign [lindex $components [expr {$index + 1}]] right_x right_macro
            if {$macro ni $built_cells} { continue }
            if {$left_macro eq "sky130_fd_sc_hd__tapvpwrvgnd_1" && $right_macro eq "sky130_fd_sc_hd__inv_2"
                    && $left_x + [dict get $widths $left_macro] == $x && $x + [dict get $widths $macro] == $right_x} {
                dict lappend found $macro "$orientation@$y"
            }
        }
    }
    lsort -stride 2 -index 0 $found
} {burnish__buf_2 {N@0 FN@0 FS@2720 S@2720} burnish__buf_4 {N@0 FN@0 FS@2720 S@2720} burnish__buf_8 {N@0 FN@0 FS@2720 S@2720} burnish__clkbuf_8 {N@0 FN@0 FS@2720 S@2720} burnish__clkdiff_4 {N@0 FN@0 FS@2720 S@2720} burnish__inv_2 {N@0 FN@0 FS@2720 S@2720}}

# Counts files and the summaries drawn from them
puts "tests: counts files"
case pinaccess_counts_good {a good counts file gives its lines} {
    set records [pinaccess::read_counts [file join $cases pinaccess_counts_good.txt]]
    list [llength $records] [lindex $records 4]
} {8 {burnish__inv_2 FN cell_1_FN A 2}}
case pinaccess_counts_garbled {a counts file with a garbled line fails} -body {
    refused {pinaccess::read_counts [file join $cases pinaccess_counts_garbled.txt]}
} -result {pinaccess: garbled line 'PINACCESS burnish__inv_2 FN cell_1_FN A 2O' in *} -match glob
case pinaccess_counts_no_end {a counts file without its END line fails} -body {
    refused {pinaccess::read_counts [file join $cases pinaccess_counts_no_end.txt]}
} -result {pinaccess: *pinaccess_counts_no_end.txt has no END line; OpenROAD stopped before the end of its counts} -match glob
case pinaccess_least_instance_first {the least count over instances is kept when it comes first} {
    dict get [pinaccess::table {{inv N one A 3} {inv N two A 5}}] inv A N
} 3
case pinaccess_least_instance_last {the least count over instances is kept when it comes last} {
    dict get [pinaccess::table {{inv N one A 5} {inv N two A 3}}] inv A N
} 3
case pinaccess_weakest_first {the weakest pin and orientation is found when it comes first} {
    pinaccess::weakest [pinaccess::table [pinaccess::read_counts [file join $cases pinaccess_counts_good.txt]]] burnish__inv_2
} {2 A FN}
case pinaccess_weakest_last {the weakest pin and orientation is found when it comes last} {
    pinaccess::weakest [pinaccess::table {{buf N c1 A 9} {buf FN c2 A 8} {buf N c1 X 7} {buf FN c2 X 1}}] buf
} {1 X FN}
case pinaccess_weakest_first_pin {the weakest pin is found when it is the first pin} {
    pinaccess::weakest [pinaccess::table {{buf N c1 A 1} {buf FN c2 A 8} {buf N c1 X 7} {buf FN c2 X 9}}] buf
} {1 A N}

# OpenROAD logs
puts "tests: OpenROAD logs"
case pinaccess_log_error {an error in an OpenROAD log is found} {
    lrange [pinaccess::log_errors [file join $cases pinaccess_def_error.log]] 0 1
} {{{[ERROR ODB-0421] DEF parser returns an error!} {Error: run.tcl, 14 ODB-0421}} {}}
case pinaccess_log_no_access {pins without access points are read from an OpenROAD log} {
    lrange [pinaccess::log_errors [file join $cases pinaccess_no_access.log]] 0 1
} {{} {{cell_1_N A pinaccess__no_shape} {cell_1_FN A pinaccess__no_shape__FN}}}

# Inputs that stop the check
puts "tests: pin access refusals"
case pinaccess_missing_lef {a missing LEF fails} -body {
    pinaccess_run check --out [file join $work pinaccess_missing] [file join $work no_such.lef]
} -result {1 {pinaccess: FAIL no LEF *no_such.lef}} -match glob
case pinaccess_no_openroad {a machine without OpenROAD fails} -body {
    set path [join [lmap folder [split $env(PATH) :] {
        if {[file executable [file join $folder openroad]]} { continue }
        set folder
    }] :]
    run env PATH=$path [info nameofexecutable] $pinaccess_script check \
        --out [file join $work pinaccess_no_openroad] {*}$built_lefs
} -result {1 {pinaccess: FAIL no openroad command on PATH}}

# A cell whose input has no shape at all
puts "tests: a signal pin without shapes"
case pinaccess_no_shape {a signal pin with no li1 or metal shape gets no access point and fails the check} {
    set folder [file join $work pinaccess_no_shape]
    lassign [pinaccess_run check --out $folder [file join $cases pinaccess_no_shape.lef]] status output
    set table [pinaccess_table $folder]
    list $status [regexp {pinaccess: FAIL pinaccess__no_shape in N: signal pin A has no access point} $output] \
        [regexp {pinaccess: FAIL pinaccess__no_shape in FN: signal pin A has no access point} $output] \
        [dict get $table pinaccess__no_shape A] [expr {[dict get $table pinaccess__no_shape Y N] > 0}]
} {1 1 1 {N 0 FN 0 FS 0 S 0} 1}

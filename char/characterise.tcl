# Characterise the library after extraction

set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {library deck run results table figures liberty views} {
    source [file join [file dirname [info script]] $part.tcl]
}
set build [file join $root build]
set usage "usage: tclsh char/characterise.tcl --group GROUP ?CORNER ...?\n       tclsh char/characterise.tcl --views ?CORNER ...?"
cd $root

# Read the command line
set mode [lindex $argv 0]
if {$mode eq "--group"} {
    set group [lindex $argv 1]
    set arguments [lrange $argv 2 end]
    if {$group ni $char::groups} {
        puts stderr "char: FAIL unknown group '$group'; the groups are [join $char::groups {, }]"
        exit 1
    }
} elseif {$mode eq "--views"} {
    set arguments [lrange $argv 1 end]
} else {
    puts stderr "char: FAIL $usage"
    exit 1
}
set selected [expr {[llength $arguments] ? $arguments : [dict keys $char::corners]}]
foreach corner $selected {
    if {![dict exists $char::corners $corner]} {
        puts stderr "char: FAIL unknown corner $corner"
        exit 1
    }
}

# Return the kit cells of a group's testbenches
proc kit_cells {group} {
    lmap bench [char::benches $group] { expr {[lindex $bench 3] eq "kit" ? [lindex $bench 0] : [continue]} }
}

# Simulate one group: extract its cells, then one deck and one ngspice process a corner
if {$mode eq "--group"} {
    set library [char::group_cells $group]
    set kit [kit_cells $group]
    if {![llength $library]} {
        puts stderr "char: FAIL the $group group holds no cell"
        exit 1
    }
    puts "char: extracting [join [concat $library $kit] {, }]"
    if {[catch {exec signoff extract signoff/burnish.toml {*}$library {*}$kit 2>@1} output]} {
        puts stderr $output
        puts stderr "char: FAIL signoff extract"
        exit 1
    }
    foreach cell [concat $library $kit] {
        if {![file exists [file join $build extracted $cell.spice]]} {
            puts stderr "char: FAIL signoff extract wrote no netlist for $cell"
            exit 1
        }
    }

    set decks {}
    foreach corner $selected {
        set folder [file join $build char $corner $group]
        file delete -force $folder
        file mkdir $folder
        set deck [file join $folder char.spice]
        set expected [char::write_deck $deck $corner [file join $build extracted] $group]
        puts "char: $group group at $corner, [llength $expected] measurements"
        dict set decks $corner $deck
    }
    set started [clock milliseconds]
    array set finished [char::run_decks $decks]
    set failed 0
    foreach corner $selected {
        lassign $finished($corner) status message seconds
        if {$status} {
            puts stderr "char: FAIL ngspice on the $group group at $corner: $message"
            set failed 1
        }
    }
    if {$failed} { exit 1 }
    puts "char: $group group finished in [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    exit 0
}

# Read every group's results of each corner into one set
set library [dict keys $char::cells]
set kit [concat {*}[lmap group $char::groups {kit_cells $group}]]
set areas {}
foreach cell [concat $library $kit] {
    set lef [expr {$cell in $library ? [file join $build lef $cell.lef]
        : [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]}]
    dict set areas $cell [char::lef_area $lef $cell]
}
set failed 0
foreach corner $selected {
    if {[catch {
        set results {}
        foreach group $char::groups {
            if {![llength [char::group_cells $group]]} {
                continue
            }
            set folder [file join $build char $corner $group]
            set expected [char::write_deck [file join $folder promised.spice] $corner [file join $build extracted] $group]
            set results [dict merge $results [char::read_results [file join $folder char.log] $expected]]
        }

        # Turn the results into Liberty, the side-by-side table and the studies
        set figures {}
        foreach cell $library {
            dict set figures $cell [char::cell_figures $results $cell $corner [dict get $areas $cell]]
        }

        # Refuse tables whose slowest edge has not settled before the next edge
        puts "char: slowest edge at $corner, [char::settling_line [char::slowest_settling $figures]]"

        # Hold each output's largest load to the kit's rule at the typical corner
        if {$corner eq "tt"} {
            dict for {cell spec} $char::cells {
                dict for {pin output} [dict get $spec outputs] {
                    set transitions [lindex [dict get $figures $cell outputs $pin rise_transition] 0]
                    puts "char: [char::check_largest_load $cell $pin [char::loads [dict get $output max_load]] $transitions]"
                }
            }
        }
        set name [dict get $char::corners $corner liberty]
        char::write_liberty [file join $build lib $name.lib] $corner $figures
        puts "char: wrote build/lib/$name.lib"
        char::write_side_by_side [file join $build reports side_by_side_$corner.md] $corner $results $areas
        puts "char: wrote build/reports/side_by_side_$corner.md"
        char::write_lines [file join $build char $corner study.txt] \
            [list "* skew and fan-out studies at $corner, written by char/characterise.tcl" {*}[char::study_lines $results]]
        puts "char: wrote build/char/$corner/study.txt"
    } message]} {
        puts stderr "char: FAIL at $corner: $message"
        set failed 1
    }
}
if {$failed} { exit 1 }

# Write the Verilog models from the typical Liberty
if {"tt" in $selected} {
    set typical [file join $build lib [dict get $char::corners tt liberty].lib]
    foreach cell $library {
        char::write_verilog [file join $build verilog $cell.v] $cell $typical
        puts "char: wrote build/verilog/$cell.v"
    }
}

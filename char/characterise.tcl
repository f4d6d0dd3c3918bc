# Characterise the library after extraction

set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {library deck run results table figures liberty views} {
    source [file join [file dirname [info script]] $part.tcl]
}
source [file join [file dirname [info script]] .. qa kit_report.tcl]
source [file join [file dirname [info script]] .. stages session.tcl]
set build [file join $root build]
set usage "usage: tclsh char/characterise.tcl --group GROUP ?--jobs N? ?CORNER ...?\n       tclsh char/characterise.tcl --views ?CORNER ...?"
cd $root

# Read the command line
set mode [lindex $argv 0]
set jobs 2
if {$mode eq "--group"} {
    set group [lindex $argv 1]
    set arguments [lrange $argv 2 end]
    if {[lindex $arguments 0] eq "--jobs"} {
        set jobs [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
        if {![string is integer -strict $jobs] || $jobs < 1} {
            puts stderr "char: FAIL the job count must be a whole number of 1 or more, not '$jobs'"
            exit 1
        }
    }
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

# Extract some cells with resistance and capacitance through a configuration
proc extract {config cells args} {
    global build
    if {![llength $cells]} {
        return
    }
    if {[catch {exec signoff extract $config {*}$args {*}$cells 2>@1} output]} {
        puts stderr $output
        error "signoff extract $config failed"
    }
    foreach cell $cells {
        if {![file exists [file join $build extracted $cell.spice]]} {
            error "signoff extract wrote no netlist for $cell"
        }
    }
}

# Run decks, a few at a time, and stop on a failed one
proc run_decks {decks group} {
    global jobs
    array set finished [char::run_decks $decks $jobs]
    set failed 0
    foreach {name deck} $decks {
        lassign $finished($name) status message seconds
        if {$status} {
            puts stderr "char: FAIL ngspice on $name of the $group group: $message"
            set failed 1
        }
    }
    if {$failed} { exit 1 }
}

# Simulate one group: extract its cells, then run each corner's decks. The
# first deck's first table row gives the settling time of each load in the
# tables deck, which runs once the others are done.
if {$mode eq "--group"} {
    set library [char::group_cells $group]
    set kit [kit_cells $group]
    if {![llength $library]} {
        puts stderr "char: FAIL the $group group holds no cell"
        exit 1
    }
    puts "char: extracting [join [concat $library $kit] {, }] with resistance"
    if {[catch {
        extract signoff/burnish.toml $library
        if {[llength $kit]} {
            set lef [kit_report::read_lef [kit_files::pdk_file $kit_report::kit_lef]]
            kit_report::check_cells $lef $kit [kit_files::pdk_file $kit_report::kit_lef]
            kit_report::write_kit_views [file join $build kit char_$group] $kit $lef
            extract signoff/kit.toml $kit -D run=char_$group
        }
    } message]} {
        puts stderr "char: FAIL $message"
        exit 1
    }

    set started [clock milliseconds]
    set decks {}
    foreach corner $selected {
        set folder [file join $build char $corner $group]
        file delete -force $folder
        file mkdir $folder
    }
    foreach name [char::first_decks $group] {
        foreach corner $selected {
            set folder [file join $build char $corner $group]
            set deck [file join $folder $name.spice]
            set expected [char::write_group_deck $name $deck $corner [file join $build extracted] $group]
            char::write_keys [file join $folder $name.keys] $expected
            puts "char: $group group at $corner, $name deck, [llength $expected] measurements"
            lappend decks "$corner $name" $deck
        }
    }
    run_decks $decks $group

    set decks {}
    foreach corner $selected {
        set folder [file join $build char $corner $group]
        if {[catch {
            set results [char::read_deck_results $folder first]
            set windows [char::settling_windows $results $library]
            set comparison_loads [char::comparison_loads $results $library $corner]
            set comparison_windows [char::comparison_windows $comparison_loads $windows]
        } message]} {
            puts stderr "char: FAIL at $corner: $message"
            exit 1
        }
        puts "char: $group group at $corner, settling times of the later rows: [join $windows {, }] ns"
        set deck [file join $folder tables.spice]
        set expected [char::write_tables_deck $deck $corner [file join $build extracted] $group $windows \
            $comparison_loads $comparison_windows]
        char::write_keys [file join $folder tables.keys] $expected
        puts "char: $group group at $corner, tables deck, [llength $expected] measurements"
        lappend decks "$corner tables" $deck
    }
    run_decks $decks $group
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
            foreach deck [list {*}[char::first_decks $group] tables] {
                set results [char::merge_results $results [char::read_deck_results $folder $deck]]
            }
        }

        # Turn the results into Liberty, the side-by-side table and the studies
        set figures {}
        foreach cell $library {
            dict set figures $cell [char::cell_figures $results $cell $corner [dict get $areas $cell]]
        }

        # Refuse tables with an edge that has not settled before the next edge
        puts "char: tightest edge at $corner, [char::settling_line [char::tightest_settling $figures]]"
        puts "char: tightest comparison edge at $corner, [char::settling_line [char::comparison_settling $results $library]]"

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
        char::write_side_by_side [file join $build reports side_by_side_$corner.md] $corner $results $areas [file join $build extracted]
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

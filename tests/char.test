# Characteriser tests

# Characteriser: results, interpolation, Liberty text and worst cases
puts "tests: characteriser"
foreach part {library deck run results table figures liberty views} {
    source [file join $root char $part.tcl]
}
set keys {{cell_a leakage_0 0 0} {cell_a leakage_1 0 0} {cell_a cell_rise 0 0}}
case results_good {a complete log gives every value} {
    set results [char::read_results [file join $cases char_good.log] $keys]
    dict get $results {cell_a cell_rise 0 0}
} 4.2e-11
foreach {name message} {
    garbled_line {results: garbled line 'RESULT cell_a cell_rise 0 4.2e-11'*}
    garbled_value {results: garbled value in 'RESULT cell_a cell_rise 0 0 4.2e-1l'*}
    truncated {results: *char_truncated.log is truncated, with no RESULT END}
    missing {results: missing measurement cell_a cell_rise 0 0 in *}
    failed_measure {results: ngspice reported 'Error: measure  cell_rise_0  trig(TRIG) : out of interval'*}
} {
    case results_$name "a log that is $name stops the run" -body {
        refused {char::read_results [file join $cases char_$name.log] $keys}
    } -result $message -match glob
}
case results_no_log {a missing log stops the run} -body {
    refused {char::read_results [file join $cases no_such.log] $keys}
} -result {results: no ngspice log *} -match glob
case results_unexpected {a value that no key promised stops the run} -body {
    refused {char::read_results [file join $cases char_good.log] [lrange $keys 0 1]}
} -result {results: unexpected measurement cell_a cell_rise 0 0 in *} -match glob
case run_failing_deck {a deck that ngspice cannot run returns a failed status} {
    set folder [file join $work char_failing]
    file mkdir $folder
    file copy -force [file join $cases char_failing.spice] $folder
    set outcome [char::run_decks [list bad [file join $folder char_failing.spice]]]
    lindex [dict get $outcome bad] 0
} 1

set index_1 {0.01 0.1 1.0}
set index_2 {0.001 0.01 0.1}
set values {{1 2 3} {4 5 6} {7 8 9}}
case interpolate_grid {a grid point gives its own value} {
    char::interpolate $index_1 $index_2 $values 0.1 0.01
} 5.0
case interpolate_middle {a point between four values is bilinear} {
    format %.4f [char::interpolate $index_1 $index_2 $values 0.55 0.055]
} 7.0000
case interpolate_edge {the last index point is inside the table} {
    char::interpolate $index_1 $index_2 $values 1.0 0.1
} 9.0
case interpolate_outside {a slew just past the table is refused} {
    refused {char::interpolate $index_1 $index_2 $values 1.001 0.01}
} {interpolate: slew 1.001 is outside the table, from 0.01 to 1.0}
case interpolate_below {a load just under the table is refused} {
    refused {char::interpolate $index_1 $index_2 $values 0.1 0.0009}
} {interpolate: load 0.0009 is outside the table, from 0.001 to 0.1}
case table_text {a table is written with its indexes and rows} {
    set text [join [char::table_lines cell_rise delay_template {0.01 0.1} {0.001 0.01} {{1 2} {3 4.5}} ""] |]
    string map [list "\\\n" +] $text
} {cell_rise ("delay_template") {|    index_1("0.0100000, 0.1000000");|    index_2("0.0010000, 0.0100000");|    values("1.0000000, 2.0000000", +        "3.0000000, 4.5000000");|}}
case table_round_trip {a written table reads back} {
    set text [join [char::table_lines cell_fall delay_template {0.01 0.1} {0.001 0.01} {{1 2} {3 4.5}} ""] \n]
    char::read_table $text cell_fall
} {{0.0100000 0.1000000} {0.0010000 0.0100000} {{1.0000000 2.0000000} {3.0000000 4.5000000}}}
case largest_first {the largest leakage is found when it comes first} {
    char::largest {5.5 1.25}
} 5.5
case largest_last {the largest leakage is found when it comes last} {
    char::largest {1.25 5.5}
} 5.5
case largest_none {no value is refused} {
    refused {char::largest {}}
} {largest: no values}

# Fan-out slope by least squares, in ps for each added S input
case slope_line {four delays on a line give their slope} {
    format %.4f [char::least_squares_slope {{3 100} {4 101.5} {5 103} {6 104.5}}]
} 1.5000
case slope_off_line {a delay off the line moves the slope as least squares does} {
    format %.4f [char::least_squares_slope {{3 100} {4 101.5} {5 104} {6 104.5}}]
} 1.6000
case slope_order {the delays given from N = 6 down give the same slope} {
    format %.4f [char::least_squares_slope {{6 104.5} {5 103} {4 101.5} {3 100}}]
} 1.5000
case slope_missing {a point without its delay is refused} {
    refused {char::least_squares_slope {{3 100} {4} {5 103} {6 104.5}}}
} {slope: garbled point '4'}
case slope_garbled {a garbled delay is refused} {
    refused {char::least_squares_slope {{3 100} {4 1O1.5} {5 103} {6 104.5}}}
} {slope: garbled point '4 1O1.5'}
case study_slowest {each fan-out delay is that of the slowest output} {
    set results {}
    foreach {case loads} $char::study_loads {
        foreach edge {rise fall} { dict set results [list study skew_${edge}_$case 0 0] 1e-12 }
    }
    foreach count $char::fanout_counts {
        for {set index 1} {$index <= $count} {incr index} {
            set delay [expr {$index == 2 ? 100e-12 + $count * 2e-12 : 90e-12}]
            dict set results [list study fanout_${count}_$index 0 0] $delay
        }
    }
    lrange [char::study_lines $results] end-4 end
} {{delay_n3_ps = 106.0000} {delay_n4_ps = 108.0000} {delay_n5_ps = 110.0000} {delay_n6_ps = 112.0000} {slope_ps = 2.0000}}
case slope_rising {a transition slope from the smaller load to the larger} {
    format %.3f [char::load_slope {load 0.010 rise_transition 0.040} {load 0.020 rise_transition 0.060} rise_transition]
} 2.000
case slope_falling {the same slope when the first load is the larger} {
    format %.3f [char::load_slope {load 0.020 rise_transition 0.060} {load 0.010 rise_transition 0.040} rise_transition]
} 2.000
case slope_delay_edge {a delay slope takes the named edge, not the other} {
    set small {load 0.010 cell_rise 0.090 cell_fall 0.080}
    set large {load 0.020 cell_rise 0.102 cell_fall 0.086}
    list [format %.3f [char::load_slope $small $large cell_rise]] [format %.3f [char::load_slope $small $large cell_fall]]
} {1.200 0.600}
case slope_just_apart {loads just over 1 fF apart give a slope} {
    format %.3f [char::load_slope {load 0.0200 cell_rise 0.1} {load 0.0211 cell_rise 0.1011} cell_rise]
} 1.000
case slope_equal {loads under 1 fF apart are refused} {
    refused {char::load_slope {load 0.0200 rise_transition 0.06} {load 0.0205 rise_transition 0.07} rise_transition}
} {slope: the loads 0.0200 and 0.0205 pF are less than 1 fF apart}
case energy_split {a cell with two outputs gives each half of each window} {
    char::output_energy {CLK positive_unate CLK_N negative_unate} {0.04 0.02}
} {CLK {0.02 0.01} CLK_N {0.01 0.02}}
case rising_loads {each output's load is taken from the window in which it rises} {
    char::rising_loads {CLK positive_unate CLK_N negative_unate} {0.01 0.02}
} {0.01 0.02}
case loads_index {a load index runs from 0.0005 pF to the largest load} {
    set loads [char::loads 0.31]
    list [llength $loads] [lindex $loads 0] [lindex $loads end]
} {7 0.0005000 0.3100000}

# Settling of the slowest edge, with the slower point first and last
proc settling_figures {first second} {
    dict create outputs [dict create Y [dict create \
        cell_rise [lrepeat 7 [list {*}[lrepeat 6 0.1] $first]] \
        rise_transition [lrepeat 7 [lrepeat 7 0.1]] \
        cell_fall [lrepeat 7 [list $second {*}[lrepeat 6 0.1]]] \
        fall_transition [lrepeat 7 [lrepeat 7 0.1]]]]
}
case settling_slower_last {the slower edge is found when it comes last} {
    lrange [char::slowest_settling [dict create burnish__inv_2 [settling_figures 2.0 1.0]]] 1 end
} {burnish__inv_2 Y rise 0.01 0.3200000}
case settling_slower_first {the slower edge is found when it comes first} {
    lrange [char::slowest_settling [dict create burnish__inv_2 [settling_figures 1.0 2.0]]] 1 end
} {burnish__inv_2 Y fall 0.01 0.0005000}
case settling_slower_cell_last {the slower cell is found when it comes last} {
    lrange [char::slowest_settling [dict create burnish__inv_4 [settling_figures 1.0 1.5] burnish__inv_2 [settling_figures 2.0 1.0]]] 1 end
} {burnish__inv_2 Y rise 0.01 0.3200000}
case settling_slower_cell_first {the slower cell is found when it comes first} {
    lrange [char::slowest_settling [dict create burnish__inv_2 [settling_figures 2.0 1.0] burnish__inv_4 [settling_figures 1.0 1.5]]] 1 end
} {burnish__inv_2 Y rise 0.01 0.3200000}
case settling_needed {the time needed runs from the input's 50% point to three transitions past the output's} {
    format %.4f [lindex [char::slowest_settling [dict create burnish__inv_2 [settling_figures 2.0 1.0]]] 0]
} [format %.4f [expr {2.0 + 0.3 - 0.01 / 0.6 / 2}]]
case settling_garbled {a garbled table value is refused} {
    set figures [settling_figures 2.0 1.0]
    dict set figures outputs Y cell_rise [lreplace [dict get $figures outputs Y cell_rise] 3 3 {0.1 0.1 O.1 0.1 0.1 0.1 0.1}]
    refused {char::slowest_settling [dict create burnish__inv_2 $figures]}
} {settling: burnish__inv_2 Y rise has a missing or garbled value at slew 0.122474}
case settling_short_table {a table with a row missing is refused} {
    set figures [settling_figures 2.0 1.0]
    dict set figures outputs Y cell_fall [lrange [dict get $figures outputs Y cell_fall] 0 5]
    refused {char::slowest_settling [dict create burnish__inv_2 $figures]}
} {settling: burnish__inv_2 Y fall has fewer table rows than slews}
case settling_at_limit {an edge that needs exactly the settling time passes} {
    string match {*needs 10.00 ns of 10 ns*} [char::settling_line {10.0 cell Y rise 1.5 0.31}]
} 1
case settling_past_limit {an edge that needs 0.01 ns more than the settling time is refused} {
    refused {char::settling_line {10.01 cell Y rise 1.5 0.31}}
} {settling: cell Y rise at slew 1.5 ns and load 0.3100 pF needs 10.01 ns of 10 ns to settle}

# Largest load by the kit's rule, just inside and just past each limit
case largest_load_good {a load whose transition passes 1.5 ns 0.01 pF further on is the largest} {
    char::check_largest_load cell Y {0.1 0.3} {0.5 1.49}
} {cell Y rises in 1.4900 ns at 0.30 pF and 1.5395 ns at 0.31 pF}
case largest_load_over {a transition just over 1.5 ns at the largest load is refused} {
    refused {char::check_largest_load cell Y {0.1 0.3} {0.5 1.5001}}
} {largest load: cell Y rises in 1.5001 ns at 0.30 pF, over 1.5 ns}
case largest_load_short {a transition still under 1.5 ns 0.01 pF further on is refused} {
    refused {char::check_largest_load cell Y {0.1 0.3} {0.5 1.30}}
} {largest load: cell Y would rise in 1.3400 ns at 0.31 pF, still within 1.5 ns}
case largest_load_garbled {a row whose length differs from the loads is refused} {
    refused {char::check_largest_load cell Y {0.1 0.3} {1.49}}
} {largest load: cell Y has 2 loads and 1 transitions}

# Groups: each cell simulated once, the central group first
proc group_benches {cells group} {
    set saved $char::cells
    set char::cells $cells
    set failed [catch {char::benches $group} result]
    set char::cells $saved
    if {$failed} { return "refused: $result" }
    lmap bench $result {list [lindex $bench 0] [lindex $bench 3]}
}
set group_cells {
    first {group central input A outputs {Y {function "(!A)" sense negative_unate max_load 0.1 kit {kit_one Y}}}}
    second {group other input A outputs {
        X {function "(A)" sense positive_unate max_load 0.1 kit {kit_one Y}}
        Z {function "(A)" sense positive_unate max_load 0.1 kit {kit_two X}}}}
}
case groups_central {the central group holds its cell and its kit cell} {
    group_benches $group_cells central
} {{first library} {kit_one kit}}
case groups_other {the other group leaves out a kit cell that the central group holds} {
    group_benches $group_cells other
} {{second library} {kit_two kit}}
case groups_other_listed_first {the same when the other group's cell is listed first} {
    group_benches [dict merge [dict filter $group_cells key second] [dict filter $group_cells key first]] other
} {{second library} {kit_two kit}}
case groups_unknown {a cell in an unknown group is refused} {
    group_benches [dict merge $group_cells {third {group spare input A outputs {}}}] other
} {refused: char: third is in unknown group 'spare'}
case groups_unknown_request {an unknown group is refused} {
    group_benches $group_cells spare
} {refused: char: unknown group 'spare'}

# Second simulation of the kit cell against the characteriser's figures
case kit_second_simulation {a hand-written deck agrees with the characteriser on kit inv_2 at tt} {
    set folder [file join $work kit_inv_2_tt]
    file mkdir $folder
    set handle [open [file join $folder models.spice] w]
    puts $handle ".lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt"
    close $handle
    file copy -force [file join $root build extracted sky130_fd_sc_hd__inv_2.spice] [file join $folder cell.spice]
    file copy -force [file join $cases kit_inv_2_tt.spice] $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set ngbehavior=hsa"
    close $handle
    cd $folder
    lassign [run ngspice -b kit_inv_2_tt.spice] status output
    cd $root
    foreach name {fall_delay rise_delay fall_slew rise_slew supply_charge_falling supply_charge_rising
                  input_charge_rising input_charge_falling} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> hand($name)]} { error "no $name in the hand deck's output" }
    }
    set expected [char::write_deck [file join $folder promised.spice] tt [file join $root build extracted] central]
    set results [char::read_results [file join $root build char tt central char.log] $expected]
    set ours [char::point_figures $results sky130_fd_sc_hd__inv_2 {Y negative_unate} Y 0.02pf tt]
    set checks {}
    foreach {kind name} {cell_fall fall_delay cell_rise rise_delay fall_transition fall_slew rise_transition rise_slew} {
        set mine [dict get $ours $kind]
        set theirs [expr {$hand($name) * 1e9}]
        lappend checks $kind [expr {abs($mine - $theirs) <= max(0.0005, 0.01 * abs($theirs))}]
        puts "    $kind: characteriser [format %.4f $mine] ns, hand deck [format %.4f $theirs] ns"
    }
    set rise_energy [expr {(-1.8 * $hand(supply_charge_rising) - 0.02e-12 * 1.8 * 1.8) * 1e12}]
    set fall_energy [expr {-1.8 * $hand(supply_charge_falling) * 1e12}]
    foreach {kind theirs} [list rise_power $rise_energy fall_power $fall_energy] {
        set mine [dict get $ours $kind]
        lappend checks $kind [expr {abs($mine - $theirs) <= 0.03 * abs($theirs) + 1e-5}]
        puts "    $kind: characteriser [format %.5f $mine] pJ, hand deck [format %.5f $theirs] pJ"
    }
    set capacitance [expr {($hand(input_charge_falling) - $hand(input_charge_rising)) / (2 * 1.8) * 1e12}]
    lappend checks capacitance [expr {abs([dict get $ours capacitance] - $capacitance) <= 0.02 * $capacitance}]
    puts "    capacitance: characteriser [format %.6f [dict get $ours capacitance]] pF, hand deck [format %.6f $capacitance] pF"
    set checks
} {cell_fall 1 cell_rise 1 fall_transition 1 rise_transition 1 rise_power 1 fall_power 1 capacitance 1}

# Characteriser tests

# Characteriser: results, interpolation, Liberty text and worst cases
puts "tests: characteriser"
foreach part {library deck run results table figures liberty views} {
    source [file join $root char $part.tcl]
}
source [file join $root stages session.tcl]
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
case run_no_jobs {a job count of 0 is refused} {
    refused {char::run_decks [list bad [file join $work char_failing char_failing.spice]] 0}
} {run: the job count must be a whole number of 1 or more, not '0'}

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

# Return the results of the four skew runs: every skew 1 ps in the study and
# the bench at their step, and moved by the given changes in ps at the finer step
proc skew_runs {study_change bench_change} {
    set results {}
    foreach {case loads} $char::study_loads {
        foreach edge {rise fall} {
            dict set results [list study skew_${edge}_$case 0 0] 1e-12
            dict set results [list study_fine skew_${edge}_$case 0 0] [expr {(1.0 + $study_change) * 1e-12}]
        }
    }
    foreach name [char::bench_skew_names] {
        dict set results [list bench $name 0 0] 1.0
        dict set results [list bench_fine $name 0 0] [expr {$name eq "skew_rise_ps" ? 1.0 + $bench_change : 1.0}]
    }
    return $results
}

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
    set results [skew_runs 0.0 0.0]
    foreach count $char::fanout_counts {
        for {set index 1} {$index <= $count} {incr index} {
            set delay [expr {$index == 2 ? 100e-12 + $count * 2e-12 : 90e-12}]
            dict set results [list study fanout_${count}_$index 0 0] $delay
        }
    }
    lrange [char::study_lines $results] end-6 end-2
} {{delay_n3_ps = 106.0000} {delay_n4_ps = 108.0000} {delay_n5_ps = 110.0000} {delay_n6_ps = 112.0000} {slope_ps = 2.0000}}

# Resolution of the skew measurements: the largest change at the finer step
case resolution_study_larger {a study change of 0.012 ps outweighs a bench change of 0.003 ps} {
    lassign [char::skew_resolution [skew_runs 0.012 0.003]] resolution name kind coarse fine
    list [format %.4f $resolution] $name $kind [format %.4f $coarse] [format %.4f $fine]
} {0.0120 skew_rise_ps study 1.0000 1.0120}
case resolution_bench_larger {a bench change of 0.012 ps outweighs a study change of 0.003 ps} {
    lassign [char::skew_resolution [skew_runs 0.003 0.012]] resolution name kind coarse fine
    list [format %.4f $resolution] $name $kind [format %.4f $coarse] [format %.4f $fine]
} {0.0120 skew_rise_ps bench 1.0000 1.0120}
case resolution_last_skew {a change in the last skew is found when the others change less} {
    set results [skew_runs 0.001 0.001]
    dict set results {bench_fine skew_fall_clk5_clkn20_ps 0 0} 0.98
    lrange [char::skew_resolution $results] 1 2
} {skew_fall_clk5_clkn20_ps bench}
case resolution_missing {a missing run at the finer step is refused} {
    set results [skew_runs 0.001 0.001]
    dict unset results {study_fine skew_fall_equal 0 0}
    refused {char::skew_resolution $results}
} {resolution: no study_fine result for skew_fall_equal}
case resolution_study_line {the study file gives the resolution and where it came from} {
    set results [skew_runs 0.0119 0.0001]
    foreach count $char::fanout_counts {
        for {set index 1} {$index <= $count} {incr index} { dict set results [list study fanout_${count}_$index 0 0] 1e-10 }
    }
    lrange [char::study_lines $results] end-1 end
} {{* largest change at the finer step: skew_rise_ps of the study's deck, 1.000000 to 1.011900 ps} {skew_resolution_ps = 0.011900}}

# The skew bench's own deck at both steps, and its printed measures
case bench_skew_deck {the bench's deck at the finer step keeps its text, with half its step} {
    set path [file join $work bench_skew_fine.spice]
    set keys [char::write_bench_skew_deck $path tt [file join $root build extracted] bench_skew_fine]
    set text [char::read_text $path "no deck"]
    list [llength $keys] [lindex $keys 0] [regexp -line {^\.tran 0.05p 1.4n 0 0.05p$} $text] \
        [regexp -line "^\\.include [file join $root benches skew_measures.spice]$" $text]
} {6 {bench_fine skew_rise_ps 0 0} 1 1}
case bench_skew_no_tran {a bench deck without a single .tran line is refused} {
    set saved $char::skew_bench
    set char::skew_bench tests/cases/char_bench_no_tran.spice
    set message [refused {char::write_bench_skew_deck [file join $work no_tran.spice] tt [file join $root build extracted] bench_skew}]
    set char::skew_bench $saved
    set message
} {deck: tests/cases/char_bench_no_tran.spice has no single '.tran STEPp STOP 0 MAXp' line}
set bench_keys [lmap name [char::bench_skew_names] { list bench $name 0 0 }]
case bench_results_good {a bench log gives each printed skew} {
    dict get [char::read_bench_results [file join $cases char_bench_skew.log] $bench_keys] {bench skew_fall_ps 0 0}
} 2.14710e-01
foreach {name message} {
    missing {results: missing measurement skew_fall_clk5_clkn20_ps in *}
    garbled {results: garbled value '3.18O88e+01' of skew_fall_clk5_clkn20_ps in *}
    failed {results: ngspice reported 'skew_fall_ps failed!' in *}
    truncated {results: * is truncated, with no RESULT END}
} {
    case bench_results_$name "a $name bench log is refused" -body {
        refused {char::read_bench_results [file join $cases char_bench_skew_$name.log] $bench_keys}
    } -result $message -match glob
}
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

# Settling of the tightest edge against its own point's settling time, with the tighter point first and last
proc settling_figures {first second {windows {}}} {
    if {![llength $windows]} { set windows [lrepeat 7 10.0] }
    dict create settle [lrepeat 7 $windows] outputs [dict create Y [dict create \
        cell_rise [lrepeat 7 [list {*}[lrepeat 6 0.1] $first]] \
        rise_transition [lrepeat 7 [lrepeat 7 0.1]] \
        cell_fall [lrepeat 7 [list $second {*}[lrepeat 6 0.1]]] \
        fall_transition [lrepeat 7 [lrepeat 7 0.1]]]]
}
case settling_slower_last {the tighter edge is found when it comes last} {
    lrange [char::tightest_settling [dict create burnish__inv_2 [settling_figures 2.0 1.0]]] 2 end
} [list burnish__inv_2 Y rise 0.01 [lindex [char::loads [dict get $char::cells burnish__inv_2 outputs Y max_load]] end]]
case settling_slower_first {the tighter edge is found when it comes first} {
    lrange [char::tightest_settling [dict create burnish__inv_2 [settling_figures 1.0 2.0]]] 2 end
} {burnish__inv_2 Y fall 0.01 0.0005000}
case settling_slower_cell_last {the tighter cell is found when it comes last} {
    lrange [char::tightest_settling [dict create burnish__inv_4 [settling_figures 1.0 1.5] burnish__inv_2 [settling_figures 2.0 1.0]]] 2 end
} [list burnish__inv_2 Y rise 0.01 [lindex [char::loads [dict get $char::cells burnish__inv_2 outputs Y max_load]] end]]
case settling_slower_cell_first {the tighter cell is found when it comes first} {
    lrange [char::tightest_settling [dict create burnish__inv_2 [settling_figures 2.0 1.0] burnish__inv_4 [settling_figures 1.0 1.5]]] 2 end
} [list burnish__inv_2 Y rise 0.01 [lindex [char::loads [dict get $char::cells burnish__inv_2 outputs Y max_load]] end]]
case settling_own_window {a faster edge with a shorter settling time is the tighter one} {
    set windows {1.0 10 10 10 10 10 10}
    set tightest [char::tightest_settling [dict create burnish__inv_2 [settling_figures 2.0 0.9 $windows]]]
    list [format %.4f [lindex $tightest 0]] {*}[lrange $tightest 1 4]
} [list [format %.4f [expr {0.9 + 0.3 - 0.01 / 0.6 / 2}]] 1.0 burnish__inv_2 Y fall]
case settling_needed {the time needed runs from the input's 50% point to three transitions past the output's} {
    format %.4f [lindex [char::tightest_settling [dict create burnish__inv_2 [settling_figures 2.0 1.0]]] 0]
} [format %.4f [expr {2.0 + 0.3 - 0.01 / 0.6 / 2}]]
case settling_garbled {a garbled table value is refused} {
    set figures [settling_figures 2.0 1.0]
    dict set figures outputs Y cell_rise [lreplace [dict get $figures outputs Y cell_rise] 3 3 {0.1 0.1 O.1 0.1 0.1 0.1 0.1}]
    refused {char::tightest_settling [dict create burnish__inv_2 $figures]}
} {settling: burnish__inv_2 Y rise has a missing or garbled value at slew 0.122474}
case settling_short_table {a table with a row missing is refused} {
    set figures [settling_figures 2.0 1.0]
    dict set figures outputs Y cell_fall [lrange [dict get $figures outputs Y cell_fall] 0 5]
    refused {char::tightest_settling [dict create burnish__inv_2 $figures]}
} {settling: burnish__inv_2 Y fall has fewer table rows than slews}
case settling_missing_windows {a cell without its settling times is refused} {
    set figures [settling_figures 2.0 1.0]
    dict set figures settle [lrange [dict get $figures settle] 0 5]
    refused {char::tightest_settling [dict create burnish__inv_2 $figures]}
} {settling: burnish__inv_2 Y rise has fewer table rows than slews}
case settling_at_limit {an edge that needs exactly its settling time passes} {
    string match {*needs 10.00 ns of its 10.00 ns*} [char::settling_line {10.0 10.0 cell Y rise 1.5 0.31}]
} 1
case settling_past_limit {an edge that needs 0.01 ns more than its settling time is refused} {
    refused {char::settling_line {2.51 2.5 cell Y rise 1.5 0.31}}
} {settling: cell Y rise at slew 1.5 ns and load 0.3100 pF needs 2.51 ns of its 2.50 ns to settle}

# Settling times of the later rows from the first row's results
proc first_row {cell pin delays transitions {window 10.0}} {
    set results {}
    for {set j 0} {$j < 7} {incr j} {
        dict set results [list $cell settle 0 $j] [expr {$window * 1e-9}]
        foreach edge {rise fall} {
            dict set results [list $cell $pin.cell_$edge 0 $j] [expr {[lindex $delays $j] * 1e-9}]
            dict set results [list $cell $pin.${edge}_transition 0 $j] [expr {[lindex $transitions $j] * 1e-9}]
        }
    }
    return $results
}
set ramp_half [expr {[lindex [char::timing 0.01] 0] / 2.0}]
case windows_rule {each load's settling time is 1.2 times the slowest need plus 0.2 ns, rounded up} {
    set results [first_row burnish__inv_2 Y {0.1 0.1 0.1 0.1 0.1 0.5 1.0} {0.1 0.1 0.1 0.1 0.1 0.5 1.5}]
    char::settling_windows $results burnish__inv_2
} {0.67 0.67 0.67 0.67 0.67 2.59 6.79}
case windows_slower_cell_last {the slower cell sets a load's settling time when it comes last} {
    set results [dict merge [first_row burnish__inv_2 Y [lrepeat 7 0.1] [lrepeat 7 0.1]] \
        [first_row burnish__inv_4 Y [lrepeat 7 0.1] {0.1 0.1 0.1 0.1 0.1 0.1 1.0}]]
    lindex [char::settling_windows $results {burnish__inv_2 burnish__inv_4}] end
} 3.91
case windows_slower_cell_first {the slower cell sets a load's settling time when it comes first} {
    set results [dict merge [first_row burnish__inv_2 Y [lrepeat 7 0.1] [lrepeat 7 0.1]] \
        [first_row burnish__inv_4 Y [lrepeat 7 0.1] {0.1 0.1 0.1 0.1 0.1 0.1 1.0}]]
    lindex [char::settling_windows $results {burnish__inv_4 burnish__inv_2}] end
} 3.91
case windows_fast_floor {an edge that settles before its input ramp ends gets the margin alone} {
    set results [first_row burnish__inv_2 Y [lrepeat 7 0.001] [lrepeat 7 0.001]]
    lindex [char::settling_windows $results burnish__inv_2] 0
} 0.20
case windows_at_limit {a first-row edge that needs 9.99 ns, just inside 10 ns, gives its load a settling time} {
    set delay [expr {9.99 - 3.0 + $ramp_half}]
    set results [first_row burnish__inv_2 Y [list 0.1 0.1 0.1 0.1 0.1 0.1 $delay] [lrepeat 7 1.0]]
    lindex [char::settling_windows $results burnish__inv_2] end
} 12.19
case windows_past_limit {a first-row edge that needs 0.01 ns more than 10 ns is refused} {
    set delay [expr {10.01 - 3.0 + $ramp_half}]
    set results [first_row burnish__inv_2 Y [list 0.1 0.1 0.1 0.1 0.1 0.1 $delay] [lrepeat 7 1.0]]
    refused {char::settling_windows $results burnish__inv_2}
} {settling: burnish__inv_2 Y.cell_rise at the first slew and load 6 needs 10.01 ns of its 10.00 ns to settle}
case windows_own_first_window {a first-row edge is held to its own settling time} {
    set results [first_row burnish__inv_2 Y [list 0.1 0.1 0.1 0.1 0.1 0.1 2.0] [lrepeat 7 0.1] 2.0]
    refused {char::settling_windows $results burnish__inv_2}
} [format {settling: burnish__inv_2 Y.cell_rise at the first slew and load 6 needs %.2f ns of its 2.00 ns to settle} [expr {2.3 - $ramp_half}]]
case windows_no_first_window {a first row without its settling time is refused} {
    set results [first_row burnish__inv_2 Y [lrepeat 7 0.1] [lrepeat 7 0.1]]
    dict unset results {burnish__inv_2 settle 0 4}
    refused {char::settling_windows $results burnish__inv_2}
} {settling: no settling time of burnish__inv_2 at the first slew and load 4}

# Settling times of the first row, from each load's share of its output's largest load
proc with_cells {cells script} {
    set saved $char::cells
    set char::cells $cells
    set failed [catch {uplevel 1 $script} result]
    set char::cells $saved
    if {$failed} { return "refused: $result" }
    return $result
}
set one_output {small {group central input A outputs {Y {function "(!A)" sense negative_unate max_load 0.0005 kit {k Y}}}}
    large {group central input A outputs {Y {function "(!A)" sense negative_unate max_load 0.5 kit {k Y}}}}}
case first_windows_share {each load gets 10 ns times its share of the largest load plus 1 ns, at most 10 ns} {
    with_cells $one_output { char::first_windows large }
} {1.01 1.04 1.10 1.32 2.00 4.17 10.00}
case first_windows_larger_share_last {the output whose load is the larger share sets the time when it comes last} {
    with_cells $one_output { char::first_windows {large small} }
} [lrepeat 7 10.00]
case first_windows_larger_share_first {the output whose load is the larger share sets the time when it comes first} {
    with_cells $one_output { char::first_windows {small large} }
} [lrepeat 7 10.00]

# Comparison points: loads from the input capacitance, settling times from the later rows
case comparison_loads_fanout4 {the fanout4 load is four of the mean of rise and fall input capacitance} {
    set results {{cell_a charge_in_rise 0 0} -1.8e-15 {cell_a charge_in_fall 0 0} 2.16e-15}
    dict map {point load} [dict get [char::comparison_loads $results cell_a tt] cell_a] { format %.4f $load }
} {fanout4 0.0044 0.02pf 0.0200}
set later {0.40 0.41 0.44 0.61 1.16 2.86 9.27}
case comparison_windows_next_load {a point takes the time of the smallest table load at or above it} {
    with_cells $one_output { char::comparison_windows {large {fanout4 0.0040 0.02pf 0.02}} $::later }
} {fanout4 0.44 0.02pf 1.16}
case comparison_windows_exact_load {a point at a table load takes that load's time} {
    with_cells $one_output {
        set index [char::loads 0.5]
        char::comparison_windows [dict create large [dict create fanout4 [lindex $index 3]]] $::later
    }
} {fanout4 0.61}
case comparison_windows_slower_last {the output with the longer time sets a point's time when it comes last} {
    with_cells [dict merge $one_output {medium {group central input A outputs {Y {function "(!A)" sense negative_unate max_load 0.05 kit {k Y}}}}}] {
        char::comparison_windows {large {0.02pf 0.02} medium {0.02pf 0.02}} $::later
    }
} {0.02pf 2.86}
case comparison_windows_slower_first {the output with the longer time sets a point's time when it comes first} {
    with_cells [dict merge $one_output {medium {group central input A outputs {Y {function "(!A)" sense negative_unate max_load 0.05 kit {k Y}}}}}] {
        char::comparison_windows {medium {0.02pf 0.02} large {0.02pf 0.02}} $::later
    }
} {0.02pf 2.86}
case comparison_windows_past_largest {a point past an output's largest load is refused} {
    with_cells $one_output { char::comparison_windows {small {0.02pf 0.02}} $::later }
} {refused: settling: the 0.02pf load of small Y, 0.0200 pF, is past its largest load}

# Settling of the comparison points against their own settling times
proc comparison_results {rise_delay fall_delay {window 1.0}} {
    set results {}
    foreach point {fanout4 0.02pf} {
        dict set results [list large settle $point 0] [expr {$window * 1e-9}]
        dict set results [list large load $point 0] 0.02e-12
        dict set results [list large Y.cell_rise $point 0] [expr {$rise_delay * 1e-9}]
        dict set results [list large Y.cell_fall $point 0] [expr {$fall_delay * 1e-9}]
        dict set results [list large Y.rise_transition $point 0] 0.1e-9
        dict set results [list large Y.fall_transition $point 0] 0.1e-9
    }
    return $results
}
case comparison_settling_fall_last {the tighter edge is found when it comes last} {
    with_cells $one_output { lrange [char::comparison_settling [comparison_results 0.2 0.3] large] 2 4 }
} {large Y fall}
case comparison_settling_rise_first {the tighter edge is found when it comes first} {
    with_cells $one_output { lrange [char::comparison_settling [comparison_results 0.3 0.2] large] 2 4 }
} {large Y rise}
case comparison_settling_past {a comparison edge that needs more than its settling time is refused} {
    with_cells $one_output { char::settling_line [char::comparison_settling [comparison_results 0.2 0.75] large] }
} [format {refused: settling: large Y fall at slew 0.05 ns and load 0.0200 pF needs %.2f ns of its 1.00 ns to settle} [expr {1.05 - [lindex [char::timing 0.05] 0] / 2.0}]]
case comparison_settling_missing {a comparison point without its settling time is refused} {
    set results [comparison_results 0.2 0.3]
    dict unset results {large settle 0.02pf 0}
    with_cells $one_output { char::comparison_settling $results large }
} {refused: settling: no settle of large at the 0.02pf point}
case windows_missing {a first row without a value is refused} {
    set results [first_row burnish__inv_2 Y [lrepeat 7 0.1] [lrepeat 7 0.1]]
    dict unset results {burnish__inv_2 Y.fall_transition 0 3}
    refused {char::settling_windows $results burnish__inv_2}
} {settling: no Y.fall_transition of burnish__inv_2 at the first slew and load 3}
case windows_garbled {a garbled first-row value is refused} {
    set results [first_row burnish__inv_2 Y [lrepeat 7 0.1] [lrepeat 7 0.1]]
    dict set results {burnish__inv_2 Y.cell_rise 0 2} 1.0e-1O
    refused {char::settling_windows $results burnish__inv_2}
} {settling: no Y.cell_rise of burnish__inv_2 at the first slew and load 2}

# Leakage split between the off transistors on each rail. The voltages follow
# ngspice, whose pfet figures carry the opposite sign, and X4 names its drain
# first, as Magic may.
proc leakage_results {high_vgs_x3} {
    set results {}
    foreach state {0 1} total {20e-9 300e-9} {
        dict set results [list cell_b leakage_$state 0 0] [expr {$total * 1.8}]
    }
    # A low: X1 and X2 off in a stack, X3 off, X0 and X4 on
    foreach {instance model id vgs vds} {
        X0 sky130_fd_pr__pfet_01v8 1e-12 1.8 0.0
        X1 sky130_fd_pr__nfet_01v8_lvt 2e-12 -0.1 1.7
        X2 sky130_fd_pr__nfet_01v8_lvt 2e-12 0.0 0.1
        X3 sky130_fd_pr__pfet_01v8 15e-12 0.0 1.8
        X4 sky130_fd_pr__nfet_01v8_lvt 15e-12 1.8 0.0
    } {
        foreach quantity {id vgs vds} { dict set results [list cell_b $quantity.$instance.$model 0 0] [set $quantity] }
    }
    # A high: X0 and X4 off, X1, X2 and X3 on, X3 at the given gate-source voltage
    foreach {instance model id vgs vds} [list \
        X0 sky130_fd_pr__pfet_01v8 200e-12 0.0 1.8 \
        X1 sky130_fd_pr__nfet_01v8_lvt 200e-12 1.8 0.0 \
        X2 sky130_fd_pr__nfet_01v8_lvt 200e-12 1.8 0.0 \
        X3 sky130_fd_pr__pfet_01v8 90e-12 $high_vgs_x3 0.0 \
        X4 sky130_fd_pr__nfet_01v8_lvt 90e-12 -1.8 -1.8] {
        foreach quantity {id vgs vds} { dict set results [list cell_b $quantity.$instance.$model 1 0] [set $quantity] }
    }
    return $results
}
proc leakage_rows {results} {
    set leakage [char::device_leakage $results cell_b [file join $::cases char_leakage_cell.spice] 1.8]
    lmap state {0 1} {
        set rails [dict get $leakage $state rails]
        list [format %.3f [dict get $leakage $state total]] [char::rail_text [dict get $rails VPWR]] [char::rail_text [dict get $rails VGND]]
    }
}
case leakage_split {each state's leakage goes to its off transistors at each rail, a stack counted once} {
    leakage_rows [leakage_results 1.8]
} {{36.000 {27.0 (pfet_01v8)} {3.6 (nfet_01v8_lvt)}} {540.000 {360.0 (pfet_01v8)} {162.0 (nfet_01v8_lvt)}}}
case leakage_half_supply {a transistor at exactly half the supply counts as on} {
    lindex [leakage_rows [leakage_results 0.9]] 1 1
} {360.0 (pfet_01v8)}
case leakage_under_half {a transistor just under half the supply counts as off} {
    lindex [leakage_rows [leakage_results 0.899]] 1 1
} {522.0 (pfet_01v8)}
case leakage_order_larger_last {the larger model is written first when it comes last} {
    char::rail_text {sky130_fd_pr__nfet_01v8 0.5 sky130_fd_pr__nfet_01v8_lvt 2.0}
} {2000.0 (nfet_01v8_lvt), 500.0 (nfet_01v8)}
case leakage_order_larger_first {the larger model is written first when it comes first} {
    char::rail_text {sky130_fd_pr__nfet_01v8_lvt 2.0 sky130_fd_pr__nfet_01v8 0.5}
} {2000.0 (nfet_01v8_lvt), 500.0 (nfet_01v8)}
case leakage_missing {a transistor without its current is refused} {
    set results [leakage_results 1.8]
    dict unset results {cell_b id.X3.sky130_fd_pr__pfet_01v8 1 0}
    refused {leakage_rows $results}
} {leakage: no id of X3 in cell_b with A at 1}
case leakage_garbled {a garbled gate-source voltage is refused} {
    set results [leakage_results 1.8]
    dict set results {cell_b vgs.X4.sky130_fd_pr__nfet_01v8_lvt 0 0} 1.8V
    refused {leakage_rows $results}
} {leakage: no vgs of X4 in cell_b with A at 0}
case leakage_no_transistor {a netlist without a transistor is refused} -body {
    refused {char::transistors [file join $::cases char_failing.spice]}
} -result {deck: no transistor in *} -match glob

# Keys that each deck promises, written by the group run and read by the views
case keys_round_trip {written keys read back} {
    set path [file join $work keys_good.keys]
    char::write_keys $path {{cell_a leakage_0 0 0} {cell_a Y.cell_rise 0 6}}
    char::read_keys $path
} {{cell_a leakage_0 0 0} {cell_a Y.cell_rise 0 6}}
case keys_missing {a missing keys file is refused} -body {
    refused {char::read_keys [file join $work no_such.keys]}
} -result {results: no keys file *} -match glob
case keys_garbled {a key of three words is refused} -body {
    refused {char::read_keys [file join $cases char_garbled.keys]}
} -result {results: garbled key 'cell_a leakage_1 0' in *} -match glob
case keys_empty {an empty keys file is refused} -body {
    set path [file join $work keys_empty.keys]
    char::write_lines $path {}
    refused {char::read_keys $path}
} -result {results: no keys in *} -match glob
case merge_disjoint {results of two decks merge} {
    char::merge_results {{a q 0 0} 1} {{a q 0 1} 2}
} {{a q 0 0} 1 {a q 0 1} 2}
case merge_twice {a key that both decks give is refused} {
    refused {char::merge_results {{a q 0 0} 1} {{a q 0 0} 2}}
} {results: a q 0 0 comes from two decks}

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

# Run a hand-written deck at tt on a cell's netlist in a folder of its own
proc hand_deck {name deck netlist} {
    set folder [file join $::work $name]
    file mkdir $folder
    set handle [open [file join $folder models.spice] w]
    puts $handle ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt"
    close $handle
    file copy -force $netlist [file join $folder cell.spice]
    file copy -force [file join $::cases $deck] $folder
    session::write_init $folder
    cd $folder
    lassign [run ngspice -b $deck] status output
    cd $::root
    return $output
}

# Return a figure that a hand-written deck printed
proc hand_figure {output name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value]} { error "no $name in the hand deck's output" }
    return $value
}

# Second simulation of the kit cell against the characteriser's figures
case kit_second_simulation {a hand-written deck agrees with the characteriser on kit inv_2 at tt} {
    set output [hand_deck kit_inv_2_tt kit_inv_2_tt.spice [file join $root build extracted sky130_fd_sc_hd__inv_2.spice]]
    foreach name {fall_delay rise_delay fall_slew rise_slew supply_charge_falling supply_charge_rising
                  input_charge_rising input_charge_falling} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> hand($name)]} { error "no $name in the hand deck's output" }
    }
    set results [char::read_deck_results [file join $root build char tt central] kit]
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
    set netlist [char::read_text [file join $root build extracted sky130_fd_sc_hd__inv_2.spice] "no netlist"]
    lappend checks resistance [expr {[regexp -line {^R\S+ } $netlist]}]
    set checks
} {cell_fall 1 cell_rise 1 fall_transition 1 rise_transition 1 rise_power 1 fall_power 1 capacitance 1 resistance 1}

# Second simulation of a library cell with resistance, and of the same
# netlist with every resistor shorted, which must differ by more than 5%
case rc_second_simulation {a hand-written deck agrees within 1% on burnish__inv_8 at tt with resistance, and not without it} {
    set netlist [file join $root build extracted burnish__inv_8.spice]
    set resistors [llength [regexp -all -inline -line {^R\S+ } [char::read_text $netlist "no netlist"]]]
    puts "    $resistors resistors in the extracted netlist"
    set output [hand_deck rc_inv_8_tt rc_inv_8_tt.spice $netlist]
    set hand_delay [expr {([hand_figure $output rise_delay] + [hand_figure $output fall_delay]) / 2 * 1e9}]
    set shorted [regsub -all -line {^(R\S+\s+\S+\s+\S+\s+)\S+} [char::read_text $netlist "no netlist"] {\1 1m}]
    set shorted_path [file join $work rc_inv_8_shorted.spice]
    char::write_lines $shorted_path [list $shorted]
    set output [hand_deck rc_inv_8_shorted rc_inv_8_tt.spice $shorted_path]
    set without [expr {([hand_figure $output rise_delay] + [hand_figure $output fall_delay]) / 2 * 1e9}]
    set folder [file join $root build char tt other]
    set results [char::merge_results [char::read_deck_results $folder first] [char::read_deck_results $folder tables]]
    set ours [char::point_figures $results burnish__inv_8 {Y negative_unate} Y 0.02pf tt]
    set mine [expr {([dict get $ours cell_rise] + [dict get $ours cell_fall]) / 2}]
    puts "    mean delay: characteriser [format %.4f $mine] ns, hand deck [format %.4f $hand_delay] ns, resistors shorted [format %.4f $without] ns"
    list [expr {$resistors > 0}] [expr {abs($mine - $hand_delay) <= 0.01 * $hand_delay}] [expr {abs($without - $hand_delay) > 0.05 * $hand_delay}]
} {1 1 1}

# Second simulation of the leakage split: the supply current with A high
# passes the off pull-up, so the off transistors at VPWR carry nearly all of it
case leakage_second_simulation {a hand-written deck gives burnish__inv_2's leakage at tt and its off pull-up's share} {
    set output [hand_deck leakage_inv_2_tt leakage_inv_2_tt.spice [file join $root build extracted burnish__inv_2.spice]]
    set high [expr {[hand_figure $output leakage_high] * 1e9}]
    set low [expr {[hand_figure $output leakage_low] * 1e9}]
    set results [char::read_deck_results [file join $root build char tt central] first]
    set leakage [char::device_leakage $results burnish__inv_2 [file join $root build extracted burnish__inv_2.spice] 1.8]
    set pull_up [tcl::mathop::+ 0.0 {*}[dict values [dict get $leakage 1 rails VPWR]]]
    puts "    A high: characteriser [format %.4f [dict get $leakage 1 total]] nW, off at VPWR [format %.4f $pull_up] nW, hand deck [format %.4f $high] nW"
    puts "    A low: characteriser [format %.4f [dict get $leakage 0 total]] nW, hand deck [format %.4f $low] nW"
    list [expr {abs([dict get $leakage 1 total] - $high) <= 0.01 * $high}] \
        [expr {abs([dict get $leakage 0 total] - $low) <= 0.01 * $low}] \
        [expr {abs($pull_up - $high) <= 0.05 * $high}]
} {1 1 1}

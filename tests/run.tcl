# burnish-gauge tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests]
file delete -force $work
file mkdir $work
file mkdir [file join $work tmp]
configure -verbose {start pass error} -tmpdir [file join $work tmp]
source [file join $root layout rules.tcl]

# Run a command and return its exit status and output
proc run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    if {$status == 0} { return [list 0 $output] }
    set code [lindex [dict get $options -errorcode] end]
    if {![string is integer -strict $code]} { set code 1 }
    regsub {\n?child process exited abnormally$} $output {} output
    list $code $output
}

# Run one tcltest case and note its name when it fails
set failed_names {}
proc case {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::test $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} { lappend ::failed_names $name }
}

# Return the message of a refused call, or "accepted"
proc refused {script} {
    if {[catch {uplevel 1 $script} message]} { return $message }
    return accepted
}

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
foreach {case rule} {layout_bad_finger min_finger layout_lvtn_edge lvtn_to_edge} {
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

# Corner rows across VPWR on the built cells and on broken copies
puts "tests: corner rows"
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set corner_rows [file join $root qa corner_rows.py]
set cells {burnish__inv_2 burnish__buf_4}
case corner_rows_built {the built cells give no finding in rows that meet across VPWR} {
    set gds [lmap cell $cells {file join $root build gds $cell.gds}]
    lassign [run $python $corner_rows [file join $work corner_built] {*}$gds] status output
    puts $output
    list $status [regexp {PASS 36 row pairs} $output]
} {0 1}
foreach {variant finding} {hvtp_none {of hvtp\.1} hvtp_band_only {of hvtp\.1} no_standardc {has no areaid\.standardc}} {
    case corner_rows_$variant "inv_2 as $variant fails the corner rows" {
        set folder [file join $work corner_$variant]
        file mkdir $folder
        set copy [file join $folder burnish__inv_2.gds]
        run $python [file join $root tests cases layout_variant.py] \
            [file join $root build gds burnish__inv_2.gds] $copy $variant
        lassign [run $python $corner_rows $folder $copy] status output
        puts $output
        list $status [regexp $finding $output]
    } {1 1}
}
case corner_rows_missing {a missing layout fails the corner rows} {
    lassign [run $python $corner_rows [file join $work corner_missing] [file join $work nothing.gds]] status output
    list $status [regexp {FAIL no layout} $output]
} {1 1}

# Characteriser: results, interpolation, Liberty text and worst cases
puts "tests: characteriser"
foreach part {library deck run results table figures liberty views} {
    source [file join $root char $part.tcl]
}
set cases [file join $root tests cases]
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
case slope_rising {a transition slope from the smaller load to the larger} {
    format %.3f [char::transition_slope {load 0.010 rise_transition 0.040} {load 0.020 rise_transition 0.060} rise_transition]
} 2.000
case slope_falling {the same slope when the first load is the larger} {
    format %.3f [char::transition_slope {load 0.020 rise_transition 0.060} {load 0.010 rise_transition 0.040} rise_transition]
} 2.000
case slope_equal {loads under 1 fF apart are refused} {
    refused {char::transition_slope {load 0.0200 rise_transition 0.06} {load 0.0205 rise_transition 0.07} rise_transition}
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
    set expected [char::write_deck [file join $folder promised.spice] tt [file join $root build extracted]]
    set results [char::read_results [file join $root build char tt char.log] $expected]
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

# Clock buffer match: figures around the 10% limit, in both orders
puts "tests: clock match bench"
source [file join $root benches clock_match.tcl]
case match_under {a rise 9.9% slower than the fall gives 9.900} {
    format %.3f [mismatch 109.9 100]
} 9.900
case match_over {a rise 10.1% slower than the fall gives 10.100} {
    format %.3f [mismatch 110.1 100]
} 10.100
case match_order {a fall 9.9% slower than the rise gives the same figure} {
    format %.3f [mismatch 100 109.9]
} 9.900
case match_negative {a negative delay is refused} {
    refused {mismatch -5 100}
} {clock_match: delay '-5' is not a positive number}
case match_report {the bench's log gives both figures} {
    report [file join $cases clock_match_good.log] clkbuf_8
} {{clkbuf_8_fanout4_match_pct = 10.100} {clkbuf_8_fixed_match_pct = 9.900}}
foreach {name message} {garbled {clock_match: garbled figure 'clkbuf_8_fixed_fall_ps = 1O9.9'*}
                        missing {clock_match: no figure clkbuf_8_fixed_fall_ps in *}} {
    case match_$name "a $name log stops the bench" -body {
        refused {report [file join $cases clock_match_$name.log] clkbuf_8}
    } -result $message -match glob
}
case match_no_log {a missing log stops the bench} -body {
    refused {report [file join $cases no_such.log] clkbuf_8}
} -result {clock_match: no run log *} -match glob

# Agreement of the study runs with the skew bench
puts "tests: agreement bench"
namespace eval agreement_script {
    source [file join $::root benches agreement.tcl]
}
proc agreement_lines {bench study} {
    agreement_script::compare [file join $::cases $bench] [file join $::cases $study]
}
case agreement_limits {4.9% and 5.1% on each side, with fall listed first in the study} {
    agreement_lines agreement_bench.log agreement_study.txt
} {{skew_rise_pct = 4.900} {skew_fall_pct = 5.100}}
case agreement_swapped {a signed skew of the wrong sense differs by 200%} {
    lindex [agreement_lines agreement_bench.log agreement_swapped.txt] 0
} {skew_rise_pct = 200.000}
case agreement_resolution {a skew of 0.3 ps is below resolution, not a figure} {
    lindex [agreement_lines agreement_small.log agreement_study.txt] 0
} {skew_rise: below resolution, 5% of 0.3 ps is under 0.02 ps}
foreach {name message} {
    garbled {agreement: garbled figure 'skew_fall_ps = -2.O' in *}
    missing {agreement: no skew_fall_ps in the study results *}
} {
    case agreement_$name "a $name study file stops the bench" -body {
        refused {agreement_lines agreement_bench.log agreement_$name.txt}
    } -result $message -match glob
}
case agreement_no_study {a missing study file stops the bench} -body {
    refused {agreement_lines agreement_bench.log no_such.txt}
} -result {agreement: no study results *} -match glob

# Report, with listed misses apart
set misses {}
set listed [file join $root tests misses]
if {[file exists $listed]} {
    set handle [open $listed]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*([^#\s]\S*)} $line -> name]} { lappend misses $name }
    }
    close $handle
}
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set unexpected [lmap name $failed_names {
    if {$name in $misses} { puts "tests: listed miss $name"; continue }
    set name
}]
foreach name $misses {
    if {$name ni $failed_names} {
        puts "tests: listed miss $name now passes; remove it from tests/misses"
        lappend unexpected $name
    }
}
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {[llength $unexpected] > 0}]

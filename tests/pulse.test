# Pulse-width check tests

puts "tests: pulse-width check"
source [file join $root qa pulse.tcl]
set comparator [stage::read [file join $root stages comparator_2.stage]]

# Bisection between 0 and 2 ns with exactly 10 halvings
proc works_from {threshold value} {
    incr ::probes
    expr {$value >= $threshold}
}
case pulse_bisect_finds {a stage that works from 0.1305 ns is found within one step above it, in 11 probes} {
    set ::probes 0
    lassign [pulse::bisect {works_from 0.1305} 0.0 2.0 10] works value
    list $works [expr {$value >= 0.1305 && $value - 0.1305 < 2.0 / 1024}] $::probes
} {1 1 11}
case pulse_bisect_just_inside {a stage that works from just inside 2 ns gives 2 ns} {
    set ::probes 0
    list {*}[pulse::bisect {works_from 1.999} 0.0 2.0 10] $::probes
} {1 2.0 11}
case pulse_bisect_fails_at_end {a stage that fails at 2 ns is a failure with that figure, after one probe} {
    set ::probes 0
    list {*}[pulse::bisect {works_from 2.001} 0.0 2.0 10] $::probes
} {0 2.0 1}
case pulse_bisect_no_halvings {a bisection of no halvings is refused} {
    refused {pulse::bisect {works_from 1.0} 0.0 2.0 0}
} {pulse: the number of halvings must be a whole number of 1 or more, not '0'}
case pulse_figures_failure {a stage that fails at 2 ns prints its figure and says so} {
    lrange [pulse::figure_lines comparator_2 {evaluate 2000.0 evaluate_works 0 precharge 263.7 precharge_works 1 delay 97.4}] 0 1
} {{pulse: comparator_2 fails at the longest evaluate pulse searched, 2000 ps} {comparator_2_evaluate_ps = 2000.0}}

# Judging a probe: each node on its rail within 10% of the supply
case pulse_judge_at_limit {an output exactly 10% under the supply works} {
    pulse::judge {end_1_EQ 1.62} {{end_1_EQ above 1.62}}
} 1
case pulse_judge_past_limit {an output just past 10% under the supply fails} {
    pulse::judge {end_1_EQ 1.619} {{end_1_EQ above 1.62}}
} 0
case pulse_judge_low_past {an output that must stay low just over 10% of the supply fails} {
    pulse::judge {end_1_GT 0.181} {{end_1_GT below 0.18}}
} 0
case pulse_judge_beyond_rail {a node pushed beyond its rail is on it} {
    pulse::judge {end_1_GT -0.002 start_2_EQ 1.88} {{end_1_GT below 0.18} {start_2_EQ above 1.62}}
} 1
case pulse_judge_missing {a missing measurement stops the check} {
    refused {pulse::judge {end_1_GT 0.0} {{end_1_GT below 0.18} {end_1_EQ above 1.62}}}
} {pulse: no end_1_EQ in the ngspice output}

# The outputs that a vector discharges
case stage_discharged_one {path 6's vector discharges GT alone} {
    stage::discharged $comparator 6
} GT
case stage_discharged_two {a vector that turns on two outputs' paths discharges both} {
    stage::discharged [stage::read [file join $cases stage_three.stage]] 3
} {X Z}
case stage_discharged_through_middle {a path through a shared middle node discharges its output} {
    stage::discharged $comparator 2
} EQ

# The check list: the held-top vector first, then every pair of outputs in turn
proc shown_in_order {body} {
    set discharges [pulse::discharges $body]
    set order [pulse::vectors $body]
    set shown {}
    foreach from [lrange $order 0 end-1] to [lrange $order 1 end] {
        foreach pair [pulse::shown_pairs [pulse::output_pairs [dict keys [dict get $body outputs]] $discharges] $discharges $from $to] {
            if {$pair ni $shown} { lappend shown $pair }
        }
    }
    list $order [lsort $shown]
}
case pulse_vectors {comparator_2's check list starts with the held-top path and puts every output after every other} {
    shown_in_order $comparator
} {{1 5 8 2 9 6 3 4 7 10} {{EQ GT} {EQ LT} {GT EQ} {GT LT} {LT EQ} {LT GT}}}
case pulse_vectors_three {three outputs give every ordered pair that the vectors can show, and every path} {
    set body [stage::read [file join $cases stage_three.stage]]
    lassign [shown_in_order $body] order shown
    list [lindex $order 0] [lsort -unique $order] $shown [pulse::output_pairs {X Y Z} [pulse::discharges $body]]
} {1 {1 2 3} {{X Y} {Y X} {Y Z} {Z X} {Z Y}} {{X Y} {Y X} {Y Z} {Z X} {Z Y}}}
case pulse_pairs_unshown {no vector discharges Z without X, so X then Z is no pair} {
    set body [stage::read [file join $cases stage_three.stage]]
    expr {{X Z} in [pulse::output_pairs {X Y Z} [pulse::discharges $body]]}
} 0
case pulse_vectors_one_output {a stage with one output has no pairs and still runs every path, the held-top one first} {
    set body [stage::read [file join $cases stage_tiny.stage]]
    list [pulse::output_pairs Y [pulse::discharges $body]] [pulse::vectors $body]
} {{} {1 2}}
case pulse_larger_first {the order's scores compare their first elements first} {
    list [pulse::first_larger {1 0 0} {0 1 5}] [pulse::first_larger {0 1 5} {1 0 0}] [pulse::first_larger {1 1 2} {1 1 2}]
} {1 0 0}

# Input edges timed from the clock at the stage. At 228.5 ps of precharge the
# old stimulus set the inputs before the clock at the stage fell, because
# the driver delayed the fall by 148.5 ps.
case pulse_edges_after_fall {a held input changes after the stage's clock has fallen, with a fall delay of 148.5 ps} {
    lassign [pulse::input_edges held 1.0 0.2285 {0.1347 0.1485} 1] from to
    set fall [expr {0.2 + 1.0 + $pulse::ramp_ns / 2 + 0.1485}]
    set rise [expr {0.2 + 1.2285 + $pulse::ramp_ns / 2 + 0.1347}]
    list [expr {$from > $fall}] [expr {$to < $rise}] [format %.4f [expr {$from - $fall}]] [format %.4f [expr {$rise - $to}]]
} {1 1 0.0537 0.1074}
case pulse_fits_just_shorter {a fall delay 1 ps shorter than the precharge and rise delay leaves a low phase to change in} {
    pulse::fits held 1.0 0.2285 [list 0.1347 [expr {0.2285 + 0.1347 - 0.001}]]
} 1
case pulse_fits_just_longer {a fall delay 1 ps longer leaves none, so the probe fails} {
    pulse::fits held 1.0 0.2285 [list 0.1347 [expr {0.2285 + 0.1347 + 0.001}]]
} 0
case pulse_fits_domino_high {a domino stage needs a high phase longer than an input's rise} {
    set ramp $pulse::ramp_ns
    list [pulse::fits domino [expr {$ramp + 0.001}] 1.0 {0.15 0.15}] [pulse::fits domino [expr {$ramp - 0.001}] 1.0 {0.15 0.15}]
} {1 0}
case pulse_edges_domino {a domino input rises after the clock at the stage and falls in the low phase after it} {
    lassign [pulse::input_edges domino 0.5 0.5 {0.15 0.14} 0] rise_from rise_to fall_from fall_to
    set rise [expr {0.2 + $pulse::ramp_ns / 2 + 0.15}]
    set fall [expr {0.2 + 0.5 + $pulse::ramp_ns / 2 + 0.14}]
    list [expr {$rise_from > $rise}] [expr {$rise_to < $fall}] [expr {$fall_from > $fall}] [expr {$fall_to < $fall + 0.51}]
} {1 1 1 1}

# An edge that the probe's own clock crossings show outside its phase
proc crossings {delays shift} {
    set results {}
    for {set k 0} {$k < 2} {incr k} {
        set rise [expr {0.2 + $k * 1.2285 + $pulse::ramp_ns / 2 + [lindex $delays 0]}]
        dict set results clock_rise_[expr {$k + 1}] [expr {$rise * 1e-9}]
        dict set results clock_fall_[expr {$k + 1}] [expr {($rise - [lindex $delays 0] + 1.0 + [lindex $delays 1] + $shift) * 1e-9}]
    }
    return $results
}
case pulse_timing_inside {edges placed from the clock's own crossings give no fault} {
    pulse::timing_faults held 1.0 0.2285 {0.1347 0.1485} 2 [crossings {0.1347 0.1485} 0.0]
} {}
case pulse_timing_outside {a clock that fell 60 ps later than its delay said puts the change before the fall} {
    llength [pulse::timing_faults held 1.0 0.2285 {0.1347 0.1485} 2 [crossings {0.1347 0.1485} 0.060]]
} 1
case pulse_timing_missing {a probe without the clock's crossings stops the check} {
    refused {pulse::timing_faults held 1.0 0.2285 {0.1347 0.1485} 2 {clock_rise_1 1e-9}}
} {pulse: no clock_fall_1 in the ngspice output}
case pulse_checks_count {each vector checks three outputs, and each after the first three dynamic nodes} {
    lassign [pulse::stage_commands $comparator 1.8] commands checks
    list [llength $checks] [llength [lsearch -all $checks {start_*}]] [lsearch -inline $checks {end_1_EQ *}] \
        [lsearch -inline $checks {end_2_GT *}] [lsearch -inline $commands {meas tran end_1_EQ *}]
} {57 27 {end_1_EQ above 1.62} {end_2_GT above 1.62} {meas tran end_1_EQ find v(out_EQ) when v(clock)=0.9 fall=1}}
case pulse_clock_windows {the clock must pass half the supply in each phase, read in the driver's phases widened by its delays} {
    lassign [pulse::probe_commands $comparator 0.5 1.0 1.8 {0.17 0.16}] commands checks
    list [lsearch -inline $commands {meas tran high_1 *}] [lsearch -inline $checks {high_1 *}] [llength $checks]
} [list [format {meas tran high_1 max v(clock) from=0.200000n to=%.6fn} [expr {0.2 + 0.5 + 0.05 / 0.6 + 0.16}]] {high_1 above 0.9} 20]
case pulse_clock_short {a pulse whose clock stays under half the supply at the stage fails} {
    pulse::judge {high_1 0.85 low_1 0.0} {{high_1 above 0.9} {low_1 below 0.9}}
} 0

# The slowest evaluation, with the slower vector first and last
case pulse_slowest_last {the slowest delay is found when it comes last} {
    pulse::slowest {delay_1_EQ 90e-12 delay_2_GT 110e-12} {delay_1_EQ delay_2_GT}
} 110.0
case pulse_slowest_first {the slowest delay is found when it comes first} {
    pulse::slowest {delay_1_EQ 110e-12 delay_2_GT 90e-12} {delay_1_EQ delay_2_GT}
} 110.0
case pulse_slowest_missing {a vector without its delay stops the check} {
    refused {pulse::slowest {delay_1_EQ 110e-12} {delay_1_EQ delay_2_GT}}
} {pulse: no delay_2_GT in the ngspice output}
case pulse_slowest_none {a stage whose vectors discharge nothing stops the check} {
    refused {pulse::slowest {} {}}
} {pulse: no vector discharges an output}

# The second simulation's verdicts
case check_bracket_good {working 5% above and failing 5% below brackets the pulse} {
    pulse::bracket 1 0
} 1
case check_bracket_both_work {working 5% below too does not} {
    pulse::bracket 1 1
} 0
case check_bracket_both_fail {failing 5% above does not} {
    pulse::bracket 0 0
} 0
case check_agreement_over {a check delay 5.1% over the plain deck's gives 5.100} {
    format %.3f [pulse::agreement 105.1 100.0]
} 5.100
case check_agreement_under {a check delay 4.9% under the plain deck's gives 4.900} {
    format %.3f [pulse::agreement 95.1 100.0]
} 4.900
case check_no_verdict {a plain deck that printed no works figure stops the check} {
    refused {pulse::works {timing 1 delay_ps 97.0} evaluate_above}
} {pulse: the plain deck evaluate_above printed no works figure}
case check_no_timing {a plain deck that printed no timing figure stops the check} {
    refused {pulse::works {works 1 delay_ps 97.0} evaluate_above}
} {pulse: the plain deck evaluate_above printed no timing figure}
case check_bad_timing {a plain deck whose inputs left their phase stops the check, even where it fails} {
    refused {pulse::works {works 0 timing 0 delay_ps 97.0} precharge_below}
} {pulse: the plain deck precharge_below put an input edge outside the phase that its convention allows}

# Command lines with missing or garbled inputs
foreach {name options message} [list \
    no_netlist [list --netlist [file join $cases no_such.spice]] {pulse: FAIL no netlist file *} \
    no_sizes [list --sizes [file join $cases no_such.spice]] {pulse: FAIL no sizes file *} \
    no_plain [list --plain [file join $cases no_such.spice]] {pulse: FAIL no plain file *} \
    garbled_vdd [list --vdd 1.8V] {pulse: FAIL garbled supply '1.8V'} \
] {
    case pulse_command_$name "a check with $name stops" -body {
        set arguments [dict create --netlist [file join $root stages comparator_2.spice] \
            --sizes [file join $root stages comparator_2.sizes.spice] --plain [file join $root stages comparator_2_check.spice] \
            --header [file join $root stages comparator_2.spice] --cells [file join $root stages comparator_2.spice] \
            --vdd 1.8 --folder [file join $work pulse_command]]
        set arguments [dict merge $arguments $options]
        lassign [run tclsh [file join $root qa pulse.tcl] [file join $root stages comparator_2.stage] {*}$arguments] status output
        list $status $output
    } -result [list 1 $message] -match glob
}
case pulse_garbled_description {a garbled description stops the check} -body {
    set path [file join $work garbled.stage]
    stage::write_text $path "name comparator_2 \{"
    lassign [run tclsh [file join $root qa pulse.tcl] $path --netlist [file join $root stages comparator_2.spice] \
        --sizes [file join $root stages comparator_2.sizes.spice] --plain [file join $root stages comparator_2_check.spice] \
        --header [file join $root stages comparator_2.spice] --cells [file join $root stages comparator_2.spice] \
        --vdd 1.8 --folder [file join $work pulse_garbled]] status output
    list $status $output
} -result {1 {pulse: FAIL stage: * is not a list of keys and values}} -match glob

# The start-up file of a run folder: signoff's in force under signoff, the project's elsewhere
proc with_init_folder {value script} {
    set saved [expr {[info exists ::env(SPICE_USERINIT_DIR)] ? [list $::env(SPICE_USERINIT_DIR)] : {}}]
    if {$value eq ""} {
        unset -nocomplain ::env(SPICE_USERINIT_DIR)
    } else {
        set ::env(SPICE_USERINIT_DIR) $value
    }
    set status [catch {uplevel 1 $script} result]
    if {[llength $saved]} { set ::env(SPICE_USERINIT_DIR) [lindex $saved 0] } else { unset -nocomplain ::env(SPICE_USERINIT_DIR) }
    return -code $status $result
}
set signoff_init [file join $work signoff_init]
file mkdir $signoff_init
stage::write_text [file join $signoff_init .spiceinit] "set num_threads=1\nset numdgt=10\nset ngbehavior=hsa"
case pulse_init_alone {a check run alone writes the project's start-up file} {
    with_init_folder "" { pulse::own_init }
} 1
case pulse_init_signoff {a check run under signoff writes none} {
    with_init_folder $signoff_init { pulse::own_init }
} 0
case pulse_init_empty_folder {a start-up folder without a start-up file gets the project's} {
    with_init_folder [file join $work no_init] { pulse::own_init }
} 1
case pulse_bench_folder {the plain deck under signoff leaves no start-up file of the project's in its folder} -body {
    set header [file join $work plain_header.spice]
    stage::write_text $header [join [list ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt" \
        ".temp 25" ".param vdd=1.8"] \n]
    set options [dict create header $header cells [file join $root build extracted burnish__clkdiff_4.spice] \
        netlist [file join $root stages comparator_2.spice] sizes [file join $root stages comparator_2.sizes.spice] \
        plain [file join $root stages comparator_2_check.spice]]
    set folder [file join $work bench_folder]
    set figures [with_init_folder $signoff_init { pulse::run_plain $folder delay $options 1.0 1.0 {0.1347 0.1488} }]
    puts "    plain deck at 1 ns: [dict get $figures works] works, delay [dict get $figures delay_ps] ps"
    list [file exists [file join $folder .spiceinit]] [pulse::works $figures delay]
} -result {0 1}

# The clock's delays from a probe's own crossings
case pulse_crossing_delays {the mean delays over the cycles after the first rise and before the last fall} {
    set results [crossings {0.1347 0.1485} 0.0]
    lmap delay [pulse::crossing_delays 1.0 0.2285 2 $results] { format %.4f $delay }
} {0.1347 0.1485}
case pulse_crossing_missing {a probe without a crossing stops the check} {
    refused {pulse::crossing_delays 1.0 0.2285 2 {clock_rise_2 1.6e-9}}
} {pulse: no clock_fall_1 in the ngspice output}

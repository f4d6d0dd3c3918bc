# Stage sizing tests

puts "tests: stage sizing"
source [file join $root stages size.tcl]
set comparator [stage::read [file join $root stages comparator_2.stage]]
# Return the text of a file
proc file_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}
set tiny_text [file_text [file join $cases stage_tiny.stage]]

# Write a changed copy of the tiny description and read it
proc tiny_variant {name from to} {
    set path [file join $::work stage_$name.stage]
    stage::write_text $path [string map [list $from $to] $::tiny_text]
    refused {stage::read $path}
}

# Descriptions: weights, widths and garbled input
case size_weight_limit {a weight of 0.5 is taken} {
    dict get [stage::read [file join $cases stage_tiny.stage]] transistors T2 weight
} 0.5
case size_weight_over {a weight just over 0.5 is refused} -body {
    tiny_variant weight_over "T2 {gate B drain MID source FOOT_Y weight 0.5}" "T2 {gate B drain MID source FOOT_Y weight 0.51}"
} -result {stage: * gives transistor T2 the weight 0.51, outside 0.05 to 0.5} -match glob
case size_weight_under {a weight just under 0.05 is refused} -body {
    tiny_variant weight_under "T1 {gate A drain DYN_Y source MID weight 0.2}" "T1 {gate A drain DYN_Y source MID weight 0.04}"
} -result {stage: * gives transistor T1 the weight 0.04, outside 0.05 to 0.5} -match glob
case size_width_under {a starting width of 0.41 is refused} {
    set body [stage::read [file join $cases stage_tiny.stage]]
    dict set body transistors T1 width 0.41
    refused {size::start_widths $body}
} {size: T1 has W = 0.41, under 0.42, for which ngspice has no model bin}
case size_width_least {a starting width of 0.42 is taken} {
    set body [stage::read [file join $cases stage_tiny.stage]]
    dict set body transistors T1 width 0.42
    dict get [size::start_widths $body] T1
} 0.42
case size_missing_description {a missing description is refused} -body {
    refused {stage::read [file join $cases no_such.stage]}
} -result {stage: no stage description *} -match glob
case size_garbled_description {a description with an open brace is refused} -body {
    tiny_variant garbled "held_top \{path 1" "held_top \{\{path 1"
} -result {stage: * is not a list of keys and values} -match glob
case size_unknown_transistor {a path through an unknown transistor is refused} -body {
    tiny_variant unknown "transistors {T1 T2} output" "transistors {T1 T9} output"
} -result {stage: * has path 1 through T9, which is no transistor} -match glob
case size_half_vector {a path without a level for every input is refused} -body {
    tiny_variant half_vector "inputs {A 1 B 1}" "inputs {A 1}"
} -result {stage: * has path 1 without a level for each of A, B} -match glob

# Netlists against the description
case size_netlist_good {the exported comparator_2 matches its description} {
    refused {stage::check_netlist $comparator [file join $root stages comparator_2.spice]}
} accepted
case size_netlist_missing {a missing netlist is refused} -body {
    refused {stage::check_netlist $comparator [file join $cases no_such.spice]}
} -result {stage: no stage netlist *} -match glob
case size_netlist_width {a pull-down transistor with a fixed width is refused} -body {
    set path [file join $work comparator_2_fixed_width.spice]
    stage::write_text $path [string map [list "W=\{w_t5\}" "W=0.42"] [file_text [file join $root stages comparator_2.spice]]]
    refused {stage::check_netlist $comparator $path}
} -result {stage: * draws T5 as nfet_01v8_lvt on DYN_EQ A1_N EQ_C with W=0.42, not *} -match glob
case size_netlist_foot {a foot narrower than the description is refused} -body {
    set path [file join $work comparator_2_narrow_foot.spice]
    stage::write_text $path [string map {"XT21_EQ FOOT_EQ CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.26" "XT21_EQ FOOT_EQ CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84"} \
        [file_text [file join $root stages comparator_2.spice]]]
    refused {stage::check_netlist $comparator $path}
} -result {stage: * draws T21_EQ as nfet_01v8_lvt with W=0.84, not nfet_01v8_lvt with W=1.26} -match glob

# Set x: the top 20% of paths from the slowest, with ties
set delays {1 100 2 120 3 90 4 130 5 110 6 80 7 70 8 60 9 50 10 40}
case size_top_slowest_last {the two slowest of ten paths when they come late} {
    size::top_paths $delays
} {2 4}
case size_top_slowest_first {the two slowest of ten paths when they come first} {
    set reversed {}
    foreach {path delay} $delays { set reversed [linsert $reversed 0 $path $delay] }
    size::top_paths $reversed
} {2 4}
case size_top_tie {a path that ties the last chosen one within 0.1 ps is taken} {
    size::top_paths [dict replace $delays 1 119.95]
} {1 2 4}
case size_top_past_tie {a path 0.11 ps below the last chosen one is left out} {
    size::top_paths [dict replace $delays 1 119.89]
} {2 4}
case size_top_garbled {a garbled path delay is refused} {
    refused {size::top_paths [dict replace $delays 3 9O]}
} {size: path 3 has a garbled delay '9O'}

# Set z: transistors on a shared net that are not in set x
case size_neighbours {the paths of A>B through T11 and T12 share nets with T13 and T14} {
    size::neighbours $comparator [size::path_transistors $comparator {5 6}]
} {T13 T14}
case size_neighbours_across {a transistor across the network shares the dynamic node and the foot} {
    size::neighbours [stage::read [file join $cases stage_tiny.stage]] {T3}
} {T1 T2}

# Equations 3.2 to 3.5 against a hand calculation
case size_grow {T4 grows from 0.42 to 0.56: 0.42 x (1 + 2/3 x 0.5)} {
    size::snap [size::grow 0.42 2 0.5]
} 0.56
case size_shrink_again {a transistor grown the step before shrinks by 3.3 and 3.4: 0.80 -> (0.80 + 0.533) / 2} {
    size::snap [size::shrink 0.80 2 0.5 1]
} 0.67
case size_shrink_first {a transistor not grown before shrinks by 3.5: 0.60 x (1 - 1/2 x 0.4)} {
    size::snap [size::shrink 0.60 1 0.4 0]
} 0.48
case size_hand_t4 {T4 of the stage guide's hand calculation: 0.56, 0.47 by 3.3 and 3.4, 0.42 by 3.5} {
    list [size::snap [size::grow 0.42 2 0.5]] [size::snap [size::shrink 0.56 2 0.5 1]] [size::snap [size::shrink 0.56 2 0.5 0]]
} {0.56 0.47 0.42}
case size_first_step_t4 {the tool's first step grows T4 of comparator_2 to 0.56} {
    set widths [size::start_widths $comparator]
    set delays {1 110 2 110 3 110 4 110 5 100 6 100 7 80 8 100 9 100 10 80}
    dict get [lindex [size::step $comparator $widths $delays {}] 0] T4
} 0.56
case size_floor {a width that shrinks under 0.42 stays at 0.42} {
    size::snap [size::shrink 0.45 1 0.5 0]
} 0.42

# Iterations: stop when a step does not lower the worst delay, or after 12
proc falling_delays {widths} {
    incr ::simulations
    dict create 1 [expr {200.0 - $::simulations}] 2 [expr {150.0 - $::simulations}]
}
case size_twelve_steps {a stage that keeps improving stops after 12 steps, with no 13th} {
    set ::simulations 0
    lassign [size::run [stage::read [file join $cases stage_tiny.stage]] falling_delays] widths table kept
    list $::simulations [llength $table] $kept
} {13 13 12}
proc worse_at_three {widths} {
    incr ::simulations
    set worst [expr {$::simulations == 4 ? 200.0 : 200.0 - $::simulations}]
    dict create 1 $worst 2 100.0
}
case size_stop_no_gain {a step that does not lower the worst delay stops the run and the best is kept} {
    set ::simulations 0
    lassign [size::run [stage::read [file join $cases stage_tiny.stage]] worse_at_three] widths table kept
    list $::simulations [llength $table] $kept
} {4 4 2}
proc garbled_delays {widths} {
    dict create 1 12x 2 100.0
}
case size_garbled_simulation {a garbled simulated delay stops the run} {
    refused {size::run [stage::read [file join $cases stage_tiny.stage]] garbled_delays}
} {size: path 1 has a garbled delay '12x'}

# ngspice output and the command line
case size_garbled_result {a garbled RESULT line from ngspice is refused} {
    refused {session::results {"RESULT delay_1 1.2e-1O"}}
} {session: garbled line 'RESULT delay_1 1.2e-1O'}
case size_no_netlist {a missing stage netlist stops the tool before it simulates} -body {
    lassign [run tclsh [file join $root stages size.tcl] [file join $root stages comparator_2.stage] \
        --netlist [file join $cases no_such.spice] --clock [file join $cases no_such.spice] --out [file join $work sizes.spice]] status output
    list $status $output
} -result {1 {size: FAIL no netlist file *}} -match glob
case size_sizes_round_trip {written sizes read back} {
    set path [file join $work sizes_round_trip.spice]
    set body [stage::read [file join $cases stage_tiny.stage]]
    stage::write_text $path [stage::sizes_text $body {T1 0.56 T2 0.42 T3 1.33} test]
    stage::read_sizes $body $path
} {T1 0.56 T2 0.42 T3 1.33}
case size_sizes_garbled {a garbled sizes line is refused} -body {
    set path [file join $work sizes_garbled.spice]
    stage::write_text $path "* test\n.param w_t1 = 0.5x"
    refused {stage::read_sizes [stage::read [file join $cases stage_tiny.stage]] $path}
} -result {stage: garbled line '.param w_t1 = 0.5x' in *} -match glob
case size_held_top_low {a held-top path whose top input is low is refused} -body {
    tiny_variant held_low "inputs {A 1 B 1}" "inputs {A 0 B 1}"
} -result {stage: * has a held_top that is not path 1's top transistor T1 with its input high} -match glob

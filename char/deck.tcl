# ngspice decks of one corner

# Return the measurement lines of one output's two edges
proc char::edge_measures {index output pin sense vdd} {
    set half [expr {$vdd * 0.5}]
    set low [expr {$vdd * 0.2}]
    set high [expr {$vdd * 0.8}]
    set in "v(in_$index)"
    set out "v(out_${index}_$output)"

    # The first edge of the input rises, the second falls
    if {$sense eq "negative_unate"} {
        set edges {fall rise}
    } else {
        set edges {rise fall}
    }
    set lines {}
    foreach edge $edges input_edge {rise fall} {
        set tag "${index}_$output"
        lappend lines "meas tran cell_${edge}_$tag trig $in val=$half $input_edge=1 targ $out val=$half $edge=1"
        if {$edge eq "rise"} {
            lappend lines "meas tran ${edge}_transition_$tag trig $out val=$low rise=1 targ $out val=$high rise=1"
        } else {
            lappend lines "meas tran ${edge}_transition_$tag trig $out val=$high fall=1 targ $out val=$low fall=1"
        }
    }
    return $lines
}

# Return the measurements and reports of one testbench, and the keys they promise.
# Each point also reports its settling time, so that its log tells the windows.
proc char::bench_lines {index bench t2 tstop i j vdd settle} {
    lassign $bench cell input outputs
    set lines {}
    set keys {}
    set output 0
    dict for {pin sense} $outputs {
        lappend lines {*}[edge_measures $index $output $pin $sense $vdd]
        foreach quantity {cell_rise cell_fall rise_transition fall_transition} {
            lappend lines "echo \"RESULT $cell $pin.$quantity $i $j \$&${quantity}_${index}_$output\""
            lappend keys [list $cell $pin.$quantity $i $j]
        }
        incr output
    }
    lappend lines "meas tran charge_first_$index integ i(vsup_$index) from=0 to=${t2}n" \
        "meas tran charge_second_$index integ i(vsup_$index) from=${t2}n to=${tstop}n"
    foreach quantity {charge_first charge_second} {
        lappend lines "echo \"RESULT $cell $quantity $i $j \$&${quantity}_$index\""
        lappend keys [list $cell $quantity $i $j]
    }
    lappend lines "echo \"RESULT $cell settle $i $j ${settle}e-9\""
    lappend keys [list $cell settle $i $j]
    list $lines $keys
}

# Return the times of a transient for one input slew: each edge has its ramp
# and then the settling time, by default the full one
proc char::timing {slew {settle ""}} {
    variable edge_start_ns
    variable settle_ns
    if {$settle eq ""} {
        set settle $settle_ns
    }
    set ramp [expr {$slew / 0.6}]
    set t2 [expr {$edge_start_ns + $ramp + $settle}]
    set tstop [expr {$t2 + $ramp + $settle}]
    list [format %.6f $ramp] [format %.6f $t2] [format %.6f $tstop]
}

# Return the first lines of a study's circuit: models, temperature, netlists and supply
proc char::study_header {title corner pdk setting netlists} {
    set lines [list "* $title at $corner, written by char/characterise.tcl" \
        ".lib $pdk [dict get $setting process]" ".temp [dict get $setting temp]" ".option numdgt=10"]
    foreach netlist $netlists {
        lappend lines ".include $netlist"
    }
    lappend lines "vsup sup 0 [dict get $setting vdd]"
}

# Return the path of the kit's combined models
proc char::models {} {
    file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice
}

# Return the circuit of some testbenches: models, netlists and one testbench a
# cell, each with its own supply, input and loads, numbered by its place in the group
proc char::circuit {title corner extracted benches indexes} {
    variable corners
    variable first_load
    variable edge_start_ns
    variable capacitance_slew
    set setting [dict get $corners $corner]
    set vdd [dict get $setting vdd]
    set lines [list "* $title at $corner, written by char/characterise.tcl" \
        ".lib [models] [dict get $setting process]" \
        ".temp [dict get $setting temp]" \
        ".option numdgt=10"]
    foreach k $indexes {
        lappend lines ".include [file join $extracted [lindex $benches $k 0].spice]"
    }
    set ramp [lindex [timing $capacitance_slew] 0]
    lappend lines ".param ramp=${ramp}n t1=${edge_start_ns}n t2=20n"
    foreach k $indexes {
        lassign [lindex $benches $k] cell input outputs
        lappend lines ".param vdd_$k=$vdd lo_$k=0 hi_$k=$vdd" \
            "vsup_$k sup_$k 0 {vdd_$k}" \
            "vin_$k in_$k 0 PWL(0 {lo_$k} {t1} {lo_$k} {t1+ramp} {hi_$k} {t2} {hi_$k} {t2+ramp} {lo_$k})"
        set nodes {}
        set output 0
        dict for {pin sense} $outputs {
            lappend lines ".param load_${k}_$output=${first_load}p" \
                "cload_${k}_$output out_${k}_$output 0 {load_${k}_$output}"
            lappend nodes out_${k}_$output
            incr output
        }
        lappend lines "x_$k in_$k 0 0 sup_$k sup_$k [join $nodes] $cell"
    }
    return $lines
}

# Return the transistors of an extracted netlist as {instance model drain source} lists
proc char::transistors {path} {
    set text [read_text $path "deck: no netlist"]
    set devices {}
    foreach line [split $text \n] {
        if {[regexp {^(X\S+)\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+(sky130_fd_pr__[np]fet_\S+)\s} $line -> instance drain source model]} {
            lappend devices [list $instance $model $drain $source]
        }
    }
    if {![llength $devices]} {
        error "deck: no transistor in $path"
    }
    return $devices
}

# Return the leakage of each cell in each input state, with the drain current
# and the gate-source and drain-source voltages of each of its transistors
proc char::leakage_lines {benches indexes extracted vdd expected_name} {
    upvar 1 $expected_name expected
    set devices {}
    foreach k $indexes {
        set cell [lindex $benches $k 0]
        dict set devices $k [transistors [file join $extracted $cell.spice]]
    }
    set lines {}
    foreach {state level} [list 0 0 1 $vdd] {
        foreach k $indexes {
            lappend lines "alterparam lo_$k=$level" "alterparam hi_$k=$level"
        }
        lappend lines "reset" "op"
        foreach k $indexes {
            set cell [lindex $benches $k 0]
            lappend lines "let leakage = -vsup_$k#branch*$vdd" \
                "echo \"RESULT $cell leakage_$state 0 0 \$&leakage\""
            dict set expected [list $cell leakage_$state 0 0] 1
            foreach device [dict get $devices $k] {
                lassign $device instance model
                set name "@m.x_$k.[string tolower $instance].m$model"
                foreach quantity {id vgs vds} {
                    lappend lines "let device = $name\[$quantity\]" \
                        "echo \"RESULT $cell $quantity.$instance.$model $state 0 \$&device\""
                    dict set expected [list $cell $quantity.$instance.$model $state 0] 1
                }
            }
        }
    }
    foreach k $indexes {
        lappend lines "alterparam lo_$k=0" "alterparam hi_$k=$vdd"
    }
    return $lines
}

# Return the input charge of each cell over a rising and a falling ramp
proc char::capacitance_lines {corner benches indexes vdd expected_name} {
    variable capacitance_slew
    variable max_step_ps
    upvar 1 $expected_name expected
    lassign [timing $capacitance_slew] ramp t2 tstop
    set lines [list "alterparam ramp=${ramp}n" "alterparam t2=${t2}n" "reset" \
        "tran 1p ${tstop}n 0 ${max_step_ps}p"]
    foreach k $indexes {
        set cell [lindex $benches $k 0]
        lappend lines "meas tran qin_rise_$k integ i(vin_$k) from=0 to=${t2}n" \
            "meas tran qin_fall_$k integ i(vin_$k) from=${t2}n to=${tstop}n" \
            "let cin = (qin_fall_$k - qin_rise_$k) / (2 * $vdd)" \
            "set cin_$k = \$&cin" \
            "echo \"RESULT $cell charge_in_rise 0 0 \$&qin_rise_$k\"" \
            "echo \"RESULT $cell charge_in_fall 0 0 \$&qin_fall_$k\""
        dict set expected [list $cell charge_in_rise 0 0] 1
        dict set expected [list $cell charge_in_fall 0 0] 1
    }
    lappend lines "echo \"PROGRESS $corner pin capacitance done\""
}

# Return the two comparison points of some cells. Without known loads, each
# cell's fanout4 load comes from its input capacitance in the same run and
# each point has the full settling time. Known loads give each cell's load in
# pF and each point's settling time, as from comparison_loads and
# comparison_windows.
proc char::comparison_lines {corner benches indexes vdd expected_name {known_loads {}} {known_windows {}}} {
    variable compare_slew
    variable compare_load
    variable max_step_ps
    variable settle_ns
    upvar 1 $expected_name expected
    set lines {}
    foreach {point load_rule} {fanout4 own 0.02pf fixed} {
        set settle [expr {[dict size $known_windows] ? [dict get $known_windows $point] : $settle_ns}]
        lassign [timing $compare_slew $settle] ramp t2 tstop
        lappend lines "alterparam ramp=${ramp}n" "alterparam t2=${t2}n"
        foreach k $indexes {
            set cell [lindex $benches $k 0]
            if {[dict size $known_loads]} {
                lappend lines "set load_$k = [format %.10g [expr {[dict get $known_loads $cell $point] * 1e-12}]]"
            } elseif {$load_rule eq "own"} {
                lappend lines "let load_four = 4 * \$cin_$k" "set load_$k = \$&load_four"
            } else {
                lappend lines "set load_$k = ${compare_load}e-12"
            }
            set outputs [lindex $benches $k 2]
            for {set output 0} {$output < [dict size $outputs]} {incr output} {
                lappend lines "alterparam load_${k}_$output=\$load_$k"
            }
        }
        lappend lines "reset" "tran 1p ${tstop}n 0 ${max_step_ps}p"
        foreach k $indexes {
            set cell [lindex $benches $k 0]
            lassign [bench_lines $k [lindex $benches $k] $t2 $tstop $point 0 $vdd $settle] bench keys
            lappend lines {*}$bench "echo \"RESULT $cell load $point 0 \$load_$k\""
            foreach key $keys { dict set expected $key 1 }
            dict set expected [list $cell load $point 0] 1
        }
        lappend lines "echo \"PROGRESS $corner comparison at $point done\""
    }
    return $lines
}

# Return the table points of some slew rows, each with the settling time of its load
proc char::point_lines {corner group benches indexes rows settles vdd expected_name} {
    variable cells
    variable slews
    variable points
    variable max_step_ps
    upvar 1 $expected_name expected
    set arcs {}
    foreach k $indexes {
        lassign [lindex $benches $k] cell input outputs
        foreach pin [dict keys $outputs] { lappend arcs "$cell $input to $pin" }
    }
    set total [expr {[llength $rows] * $points}]
    set done 0
    set lines {}
    foreach i $rows {
        for {set j 0} {$j < $points} {incr j} {
            set settle [lindex $settles $j]
            lassign [timing [lindex $slews $i] $settle] ramp t2 tstop
            lappend lines "alterparam ramp=${ramp}n" "alterparam t2=${t2}n"
            foreach k $indexes {
                lassign [lindex $benches $k] cell input outputs
                set output 0
                foreach pin [dict keys $outputs] {
                    set load [lindex [loads [dict get $cells $cell outputs $pin max_load]] $j]
                    lappend lines "alterparam load_${k}_$output=${load}p"
                    incr output
                }
            }
            lappend lines "reset" "tran 1p ${tstop}n 0 ${max_step_ps}p"
            foreach k $indexes {
                lassign [bench_lines $k [lindex $benches $k] $t2 $tstop $i $j $vdd $settle] bench keys
                lappend lines {*}$bench
                foreach key $keys { dict set expected $key 1 }
            }
            incr done
            lappend lines "echo \"PROGRESS $corner $group tables of [join $arcs {, }]: $done of $total points done\""
        }
    }
    return $lines
}

# Return the library's and the kit's places in a group's testbenches
proc char::bench_places {benches} {
    set library {}
    set kit {}
    for {set k 0} {$k < [llength $benches]} {incr k} {
        if {[lindex $benches $k 3] eq "library"} { lappend library $k } else { lappend kit $k }
    }
    list $library $kit
}

# Write the first deck of one corner: the library cells' leakage, pin
# capacitance with the full settling time, and the first table row with the
# settling times of first_windows. Return the results it promises.
proc char::write_first_deck {path corner extracted group} {
    variable corners
    set vdd [dict get $corners $corner vdd]
    set benches [benches $group]
    lassign [bench_places $benches] library kit
    set expected {}
    set deck [circuit "burnish characterisation of the $group group, first deck" $corner $extracted $benches $library]
    lappend deck ".control" "set noaskquit" "set num_threads=1"
    lappend deck {*}[leakage_lines $benches $library $extracted $vdd expected] \
        "echo \"PROGRESS $corner leakage done\""
    lappend deck {*}[capacitance_lines $corner $benches $library $vdd expected]
    set cells [lmap k $library { lindex $benches $k 0 }]
    lappend deck {*}[point_lines $corner $group $benches $library 0 [first_windows $cells] $vdd expected]
    lappend deck "echo \"RESULT END\"" "quit" ".endc" ".end"
    write_lines $path $deck
    return [dict keys $expected]
}

# Write the tables deck of one corner: the table rows after the first, each
# load with its settling time, and the comparison points at known loads and
# settling times. Return the results it promises.
proc char::write_tables_deck {path corner extracted group settles comparison_loads comparison_windows} {
    variable corners
    variable slews
    set vdd [dict get $corners $corner vdd]
    set benches [benches $group]
    lassign [bench_places $benches] library kit
    set expected {}
    set deck [circuit "burnish characterisation of the $group group, later table rows" $corner $extracted $benches $library]
    lappend deck ".control" "set noaskquit" "set num_threads=1"
    set rows {}
    for {set i 1} {$i < [llength $slews]} {incr i} { lappend rows $i }
    lappend deck {*}[point_lines $corner $group $benches $library $rows $settles $vdd expected]
    lappend deck {*}[comparison_lines $corner $benches $library $vdd expected $comparison_loads $comparison_windows]
    lappend deck "echo \"RESULT END\"" "quit" ".endc" ".end"
    write_lines $path $deck
    return [dict keys $expected]
}

# Write the kit deck of one corner: the nearest kit cells that the group
# holds, which only the comparison points need. Return the results it promises.
proc char::write_kit_deck {path corner extracted group} {
    variable corners
    set vdd [dict get $corners $corner vdd]
    set benches [benches $group]
    lassign [bench_places $benches] library kit
    if {![llength $kit]} {
        error "deck: the $group group holds no kit cell"
    }
    set expected {}
    set deck [circuit "nearest kit cells of the $group group" $corner $extracted $benches $kit]
    lappend deck ".control" "set noaskquit" "set num_threads=1"
    lappend deck {*}[leakage_lines $benches $kit $extracted $vdd expected] \
        "echo \"PROGRESS $corner kit leakage done\""
    lappend deck {*}[capacitance_lines $corner $benches $kit $vdd expected]
    lappend deck {*}[comparison_lines $corner $benches $kit $vdd expected]
    lappend deck "echo \"RESULT END\"" "quit" ".endc" ".end"
    write_lines $path $deck
    return [dict keys $expected]
}

# Write the skew study of one corner: the skew bench's circuit, edges, loads
# and time step, with its own measurement. A kind of "fine" runs it at the
# finer step. Return the results it promises.
proc char::write_skew_deck {path corner extracted {kind study}} {
    variable corners
    variable study_cell
    variable study_loads
    variable study_max_step_ps
    variable study_edges_ns
    variable study_stop_ns
    set step [step_of $kind $study_max_step_ps]
    set setting [dict get $corners $corner]
    set vdd [dict get $setting vdd]
    set half [expr {$vdd / 2.0}]
    set ramp [lindex [timing 0.05] 0]
    lassign $study_edges_ns rise fall
    set expected {}
    set deck [study_header "skew study" $corner [models] $setting [list [file join $extracted $study_cell.spice]]]
    lappend deck [format "vin in 0 PWL(0 0 %gn 0 %gn %s %gn %s %gn 0)" $rise [expr {$rise + $ramp}] $vdd \
        $fall $vdd [expr {$fall + $ramp}]]
    foreach {case case_loads} $study_loads {
        lassign $case_loads clk_load clkn_load
        lappend deck "x_$case in 0 0 sup sup clk_$case clkn_$case $study_cell" \
            "c_clk_$case clk_$case 0 ${clk_load}p" "c_clkn_$case clkn_$case 0 ${clkn_load}p"
    }
    lappend deck ".control" "set noaskquit" "set num_threads=1" \
        "tran ${step}p ${study_stop_ns}n 0 ${step}p"
    foreach {case case_loads} $study_loads {
        foreach {edge clk_edge clkn_edge} {rise rise fall fall fall rise} {
            lappend deck "meas tran skew_${edge}_$case trig v(clk_$case) val=$half $clk_edge=1 targ v(clkn_$case) val=$half $clkn_edge=1" \
                "echo \"RESULT $kind skew_${edge}_$case 0 0 \$&skew_${edge}_$case\""
            dict set expected [list $kind skew_${edge}_$case 0 0] 1
        }
    }
    lappend deck "echo \"PROGRESS $corner skew study at ${step} ps done\"" "echo \"RESULT END\"" "quit" ".endc" ".end"
    write_lines $path $deck
    return [dict keys $expected]
}

# Return the time step of a kind of skew run in ps: the step itself, or the
# finer step for a kind or deck that ends in "fine"
proc char::step_of {kind step} {
    variable fine_step_factor
    expr {[string match *fine $kind] ? $step * $fine_step_factor : $step}
}

# Return the names of the skew bench's printed skews, in the study's order of loads and edges
proc char::bench_skew_names {} {
    variable study_loads
    set names {}
    foreach {case loads} $study_loads {
        foreach edge {rise fall} {
            lappend names [expr {$case eq "equal" ? "skew_${edge}_ps" : "skew_${edge}_${case}_ps"}]
        }
    }
    return $names
}

# Write the skew bench's own deck at one corner, its time step scaled for the
# deck bench_skew_fine, with the models and cell that signoff would give it.
# Return the results it promises.
proc char::write_bench_skew_deck {path corner extracted kind} {
    variable corners
    variable study_cell
    variable skew_bench
    global root
    set setting [dict get $corners $corner]
    set text [read_text [file join $root $skew_bench] "deck: no skew bench"]
    set lines [split [string trim $text] \n]
    set transients [lsearch -all -regexp $lines {^\.tran\s}]
    if {[llength $transients] != 1
            || ![regexp {^\.tran\s+([0-9.]+)p\s+(\S+)\s+0\s+([0-9.]+)p\s*$} [lindex $lines $transients] -> step stop max_step]} {
        error "deck: $skew_bench has no single '.tran STEPp STOP 0 MAXp' line"
    }
    set lines [lreplace $lines $transients $transients \
        [format ".tran %gp %s 0 %gp" [step_of $kind $step] $stop [step_of $kind $max_step]]]
    if {[lindex $lines end] ne ".end"} {
        error "deck: $skew_bench does not end with .end"
    }
    set kind [expr {$kind eq "bench_skew_fine" ? "bench_fine" : "bench"}]
    set deck [list "* skew bench deck at $corner, [expr {$kind eq "bench" ? "its own" : "a finer"}] step, written by char/characterise.tcl" \
        ".lib [models] [dict get $setting process]" ".temp [dict get $setting temp]" ".option numdgt=10" \
        ".param vdd=[dict get $setting vdd]" ".include [file join $extracted $study_cell.spice]"]
    foreach line [lrange $lines 1 end-1] {
        lappend deck [string map [list {$ROOT} $root] $line]
    }
    # The bench's .meas results print as "name = value" and are no vectors
    # that echo could reach, so char::read_bench_results reads those lines
    set expected {}
    lappend deck ".control" "set noaskquit" "set num_threads=1" "run"
    foreach name [bench_skew_names] {
        dict set expected [list $kind $name 0 0] 1
    }
    lappend deck "echo \"PROGRESS $corner skew bench deck at [step_of $kind $max_step] ps done\"" \
        "echo \"RESULT END\"" "quit" ".endc" ".end"
    write_lines $path $deck
    return [dict keys $expected]
}

# Write the fan-out study of one corner: the fan-out bench's circuit, edges,
# counts and time step, with its own measurement. Return the results it promises.
proc char::write_fanout_deck {path corner extracted} {
    variable corners
    variable study_max_step_ps
    variable fanout_driver
    variable fanout_complement
    variable fanout_mux
    variable fanout_counts
    variable fanout_clock_ns
    variable fanout_edge_ns
    variable fanout_stop_ns
    set setting [dict get $corners $corner]
    set vdd [dict get $setting vdd]
    set half [expr {$vdd / 2.0}]
    set ramp [lindex [timing 0.05] 0]
    set expected {}
    set deck [study_header "fan-out study" $corner [models] $setting [list [file join $extracted $fanout_driver.spice] \
        [file join $extracted $fanout_complement.spice] [file normalize $fanout_mux]]]
    lappend deck [format "vclock clock 0 PWL(0 0 %gn 0 %gn %s)" $fanout_clock_ns [expr {$fanout_clock_ns + $ramp}] $vdd] \
        [format "vin in 0 PWL(0 0 %gn 0 %gn %s)" $fanout_edge_ns [expr {$fanout_edge_ns + $ramp}] $vdd]
    foreach count $fanout_counts {
        lappend deck "x_driver_$count in 0 0 sup sup select_$count $fanout_driver" \
            "x_complement_$count in 0 0 sup sup select_n_$count $fanout_complement"
        for {set index 1} {$index <= $count} {incr index} {
            lappend deck "x_mux_${count}_$index clock 0 sup select_$count select_n_$count 0 0 sup sup out_${count}_$index [file rootname [file tail $fanout_mux]]"
        }
    }
    lappend deck ".control" "set noaskquit" "set num_threads=1" \
        "tran 0.1p ${fanout_stop_ns}n 0 ${study_max_step_ps}p"
    foreach count $fanout_counts {
        for {set index 1} {$index <= $count} {incr index} {
            lappend deck "meas tran fanout_${count}_$index trig v(in) val=$half rise=1 targ v(out_${count}_$index) val=$half rise=1" \
                "echo \"RESULT study fanout_${count}_$index 0 0 \$&fanout_${count}_$index\""
            dict set expected [list study fanout_${count}_$index 0 0] 1
        }
    }
    lappend deck "echo \"PROGRESS $corner fan-out study done\"" "echo \"RESULT END\"" "quit" ".endc" ".end"
    write_lines $path $deck
    return [dict keys $expected]
}

# Return the decks of a group that need no other deck's results, the longest first
proc char::first_decks {group} {
    variable study_cell
    variable fanout_driver
    set benches [benches $group]
    set decks {}
    if {[lsearch -index 0 $benches $study_cell] >= 0} { lappend decks skew_fine bench_skew_fine }
    if {[lsearch -index 0 $benches $fanout_driver] >= 0} { lappend decks fanout }
    if {[lsearch -index 0 $benches $study_cell] >= 0} { lappend decks skew bench_skew }
    lappend decks first
    if {[llength [lindex [bench_places $benches] 1]]} { lappend decks kit }
    return $decks
}

# Write one of a group's first decks and return the results it promises
proc char::write_group_deck {name path corner extracted group} {
    switch -- $name {
        first { write_first_deck $path $corner $extracted $group }
        kit { write_kit_deck $path $corner $extracted $group }
        skew { write_skew_deck $path $corner $extracted }
        skew_fine { write_skew_deck $path $corner $extracted study_fine }
        bench_skew - bench_skew_fine { write_bench_skew_deck $path $corner $extracted $name }
        fanout { write_fanout_deck $path $corner $extracted }
        default { error "deck: unknown deck '$name'" }
    }
}

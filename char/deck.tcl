# ngspice deck for one corner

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

# Return the measurements and reports of one testbench, and the keys they promise
proc char::bench_lines {index bench t2 tstop i j vdd} {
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
    list $lines $keys
}

# Return the times of a transient for one input slew
proc char::timing {slew} {
    variable edge_start_ns
    variable settle_ns
    set ramp [expr {$slew / 0.6}]
    set t2 [expr {$edge_start_ns + $ramp + $settle_ns}]
    set tstop [expr {$t2 + $ramp + $settle_ns}]
    list [format %.6f $ramp] [format %.6f $t2] [format %.6f $tstop]
}

# Turn testbenches on or off by their supplies and inputs
proc char::switch_benches {indexes on vdd} {
    set lines {}
    foreach k $indexes {
        set level [expr {$on ? $vdd : 0}]
        lappend lines "alterparam vdd_$k=$level" "alterparam hi_$k=$level"
    }
    return $lines
}

# Return the first lines of a study's circuit: models, temperature, netlists and supply
proc char::study_header {title corner pdk setting netlists} {
    set lines [list "* $title at $corner, written by char/characterise.tcl" \
        ".lib $pdk [dict get $setting process]" ".temp [dict get $setting temp]"]
    foreach netlist $netlists {
        lappend lines ".include $netlist"
    }
    lappend lines "vsup sup 0 [dict get $setting vdd]"
}

# Write the deck of one corner and return the results it promises
proc char::write_deck {path corner extracted group} {
    variable cells
    variable corners
    variable slews
    variable points
    variable first_load
    variable max_step_ps
    variable edge_start_ns
    variable capacitance_slew
    variable compare_slew
    variable compare_load
    variable study_cell
    variable study_loads
    variable study_max_step_ps
    variable fanout_driver
    variable fanout_complement
    variable fanout_mux
    variable fanout_counts
    set setting [dict get $corners $corner]
    set vdd [dict get $setting vdd]
    set pdk [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set benches [benches $group]
    set count [llength $benches]
    set library {}
    set kit {}
    for {set k 0} {$k < $count} {incr k} {
        if {[lindex $benches $k 3] eq "library"} { lappend library $k } else { lappend kit $k }
    }
    set expected {}

    set deck [list "* burnish characterisation of the $group group at $corner, written by char/characterise.tcl" \
        ".lib $pdk [dict get $setting process]" \
        ".temp [dict get $setting temp]" \
        ".option numdgt=10"]
    foreach bench $benches {
        lappend deck ".include [file join $extracted [lindex $bench 0].spice]"
    }

    # Give each cell a testbench with its own supply, input and loads
    set ramp [lindex [timing $capacitance_slew] 0]
    lappend deck ".param ramp=${ramp}n t1=${edge_start_ns}n t2=20n"
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $benches $k] cell input outputs
        lappend deck ".param vdd_$k=$vdd lo_$k=0 hi_$k=$vdd" \
            "vsup_$k sup_$k 0 {vdd_$k}" \
            "vin_$k in_$k 0 PWL(0 {lo_$k} {t1} {lo_$k} {t1+ramp} {hi_$k} {t2} {hi_$k} {t2+ramp} {lo_$k})"
        set nodes {}
        set output 0
        dict for {pin sense} $outputs {
            lappend deck ".param load_${k}_$output=${first_load}p" \
                "cload_${k}_$output out_${k}_$output 0 {load_${k}_$output}"
            lappend nodes out_${k}_$output
            incr output
        }
        lappend deck "x_$k in_$k 0 0 sup_$k sup_$k [join $nodes] $cell"
    }

    set study_index [lsearch -index 0 $benches $study_cell]

    lappend deck ".control" "set noaskquit" "set num_threads=1"

    # Leakage in each input state
    foreach {state level} [list 0 0 1 $vdd] {
        for {set k 0} {$k < $count} {incr k} {
            lappend deck "alterparam lo_$k=$level" "alterparam hi_$k=$level"
        }
        lappend deck "reset" "op"
        for {set k 0} {$k < $count} {incr k} {
            set cell [lindex $benches $k 0]
            lappend deck "let leakage = -vsup_$k#branch*$vdd" \
                "echo \"RESULT $cell leakage_$state 0 0 \$&leakage\""
            dict set expected [list $cell leakage_$state 0 0] 1
        }
    }
    for {set k 0} {$k < $count} {incr k} {
        lappend deck "alterparam lo_$k=0" "alterparam hi_$k=$vdd"
    }
    lappend deck "echo \"PROGRESS $corner leakage done\""

    # Pin capacitance: input charge over the swing
    lassign [timing $capacitance_slew] ramp t2 tstop
    lappend deck "alterparam ramp=${ramp}n" "alterparam t2=${t2}n" "reset" \
        "tran 1p ${tstop}n 0 ${max_step_ps}p"
    for {set k 0} {$k < $count} {incr k} {
        set cell [lindex $benches $k 0]
        lappend deck "meas tran qin_rise_$k integ i(vin_$k) from=0 to=${t2}n" \
            "meas tran qin_fall_$k integ i(vin_$k) from=${t2}n to=${tstop}n" \
            "let cin = (qin_fall_$k - qin_rise_$k) / (2 * $vdd)" \
            "set cin_$k = \$&cin" \
            "echo \"RESULT $cell charge_in_rise 0 0 \$&qin_rise_$k\"" \
            "echo \"RESULT $cell charge_in_fall 0 0 \$&qin_fall_$k\""
        dict set expected [list $cell charge_in_rise 0 0] 1
        dict set expected [list $cell charge_in_fall 0 0] 1
    }
    lappend deck "echo \"PROGRESS $corner pin capacitance done\""

    # Tables of the library's cells, with the kit cells idle
    lappend deck {*}[switch_benches $kit 0 $vdd]
    set total [expr {$points * $points}]
    set done 0
    set arcs {}
    foreach k $library {
        lassign [lindex $benches $k] cell input outputs
        foreach pin [dict keys $outputs] { lappend arcs "$cell $input to $pin" }
    }
    foreach slew $slews {
        set i [lsearch $slews $slew]
        lassign [timing $slew] ramp t2 tstop
        for {set j 0} {$j < $points} {incr j} {
            lappend deck "alterparam ramp=${ramp}n" "alterparam t2=${t2}n"
            foreach k $library {
                lassign [lindex $benches $k] cell input outputs
                set output 0
                foreach pin [dict keys $outputs] {
                    set load [lindex [loads [dict get $cells $cell outputs $pin max_load]] $j]
                    lappend deck "alterparam load_${k}_$output=${load}p"
                    incr output
                }
            }
            lappend deck "reset" "tran 1p ${tstop}n 0 ${max_step_ps}p"
            foreach k $library {
                lassign [bench_lines $k [lindex $benches $k] $t2 $tstop $i $j $vdd] lines keys
                lappend deck {*}$lines
                foreach key $keys { dict set expected $key 1 }
            }
            incr done
            lappend deck "echo \"PROGRESS $corner $group tables of [join $arcs {, }]: $done of $total points done\""
        }
    }

    # Comparison points for every cell, the kit's included
    lappend deck {*}[switch_benches $kit 1 $vdd]
    lassign [timing $compare_slew] ramp t2 tstop
    foreach {point load_rule} {fanout4 own 0.02pf fixed} {
        lappend deck "alterparam ramp=${ramp}n" "alterparam t2=${t2}n"
        for {set k 0} {$k < $count} {incr k} {
            if {$load_rule eq "own"} {
                lappend deck "let load_four = 4 * \$cin_$k" "set load_$k = \$&load_four"
            } else {
                lappend deck "set load_$k = ${compare_load}e-12"
            }
            set outputs [lindex $benches $k 2]
            for {set output 0} {$output < [dict size $outputs]} {incr output} {
                lappend deck "alterparam load_${k}_$output=\$load_$k"
            }
        }
        lappend deck "reset" "tran 1p ${tstop}n 0 ${max_step_ps}p"
        for {set k 0} {$k < $count} {incr k} {
            set cell [lindex $benches $k 0]
            lassign [bench_lines $k [lindex $benches $k] $t2 $tstop $point 0 $vdd] lines keys
            lappend deck {*}$lines "echo \"RESULT $cell load $point 0 \$load_$k\""
            foreach key $keys { dict set expected $key 1 }
            dict set expected [list $cell load $point 0] 1
        }
        lappend deck "echo \"PROGRESS $corner comparison at $point done\""
    }

    # The skew study in a circuit of its own, at the bench's edge, loads and time step
    if {$study_index >= 0} {
        set half [expr {$vdd / 2.0}]
        set study_path [file join [file dirname [file normalize $path]] study.spice]
        set study [study_header "skew study" $corner $pdk $setting [list [file join $extracted $study_cell.spice]]]
        lappend study "vin in 0 PWL(0 0 1n 0 1.08333n $vdd 4n $vdd 4.08333n 0)"
        foreach {case case_loads} $study_loads {
            lassign $case_loads clk_load clkn_load
            lappend study "x_$case in 0 0 sup sup clk_$case clkn_$case $study_cell" \
                "c_clk_$case clk_$case 0 ${clk_load}p" "c_clkn_$case clkn_$case 0 ${clkn_load}p"
        }
        lappend study ".end"
        write_lines $study_path $study
        lappend deck "source $study_path"
        lappend deck "tran 0.1p 5.5n 0 ${study_max_step_ps}p"
        foreach {case case_loads} $study_loads {
            foreach {edge clk_edge clkn_edge} {rise rise fall fall fall rise} {
                lappend deck "meas tran skew_${edge}_$case trig v(clk_$case) val=$half $clk_edge=1 targ v(clkn_$case) val=$half $clkn_edge=1" \
                    "echo \"RESULT study skew_${edge}_$case 0 0 \$&skew_${edge}_$case\""
                dict set expected [list study skew_${edge}_$case 0 0] 1
            }
        }
        lappend deck "echo \"PROGRESS $corner skew study done\""
    }

    # The fan-out study in a circuit of its own, at the fan-out bench's edges and counts
    if {[lsearch -index 0 $benches $fanout_driver] >= 0} {
        set half [expr {$vdd / 2.0}]
        set fanout_path [file join [file dirname [file normalize $path]] fanout_study.spice]
        set fanout [study_header "fan-out study" $corner $pdk $setting [list [file join $extracted $fanout_driver.spice] \
            [file join $extracted $fanout_complement.spice] [file normalize $fanout_mux]]]
        lappend fanout "vclock clock 0 PWL(0 0 1n 0 1.08333n $vdd)" "vin in 0 PWL(0 0 2n 0 2.08333n $vdd)"
        foreach count $fanout_counts {
            lappend fanout "x_driver_$count in 0 0 sup sup select_$count $fanout_driver" \
                "x_complement_$count in 0 0 sup sup select_n_$count $fanout_complement"
            for {set index 1} {$index <= $count} {incr index} {
                lappend fanout "x_mux_${count}_$index clock 0 sup select_$count select_n_$count 0 0 sup sup out_${count}_$index [file rootname [file tail $fanout_mux]]"
            }
        }
        lappend fanout ".end"
        write_lines $fanout_path $fanout
        lappend deck "source $fanout_path" "tran 0.1p 3n 0 ${study_max_step_ps}p"
        foreach count $fanout_counts {
            for {set index 1} {$index <= $count} {incr index} {
                lappend deck "meas tran fanout_${count}_$index trig v(in) val=$half rise=1 targ v(out_${count}_$index) val=$half rise=1" \
                    "echo \"RESULT study fanout_${count}_$index 0 0 \$&fanout_${count}_$index\""
                dict set expected [list study fanout_${count}_$index 0 0] 1
            }
        }
        lappend deck "echo \"PROGRESS $corner fan-out study done\""
    }

    lappend deck "echo \"RESULT END\"" "quit" ".endc" ".end"
    write_lines $path $deck
    return [dict keys $expected]
}

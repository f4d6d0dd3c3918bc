# ngspice deck for one corner

# Return the measurement lines of one cell's two edges
proc char::edge_measures {index cell vdd t2 tstop} {
    variable cells
    set sense [dict get $cells $cell sense]
    set half [expr {$vdd * 0.5}]
    set low [expr {$vdd * 0.2}]
    set high [expr {$vdd * 0.8}]
    set in "v(in_$index)"
    set out "v(out_$index)"

    # The first edge of the input rises, the second falls
    if {$sense eq "negative_unate"} {
        set first fall
        set second rise
    } else {
        set first rise
        set second fall
    }
    set lines {}
    foreach {edge input_edge output_edge} [list $first rise $first $second fall $second] {
        set name_delay "cell_${edge}_$index"
        set name_slew "${edge}_transition_$index"
        lappend lines "meas tran $name_delay trig $in val=$half $input_edge=1 targ $out val=$half $output_edge=1"
        if {$output_edge eq "rise"} {
            lappend lines "meas tran $name_slew trig $out val=$low rise=1 targ $out val=$high rise=1"
        } else {
            lappend lines "meas tran $name_slew trig $out val=$high fall=1 targ $out val=$low fall=1"
        }
    }
    lappend lines "meas tran charge_first_$index integ i(vsup_$index) from=0 to=${t2}n"
    lappend lines "meas tran charge_second_$index integ i(vsup_$index) from=${t2}n to=${tstop}n"
    return $lines
}

# Return the echo lines that report one cell's edge measurements
proc char::edge_reports {index cell i j} {
    set lines {}
    foreach quantity {cell_rise cell_fall rise_transition fall_transition charge_first charge_second} {
        lappend lines "echo \"RESULT $cell $quantity $i $j \$&${quantity}_$index\""
    }
    return $lines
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

# Write the deck of one corner and return the results it promises
proc char::write_deck {path corner extracted} {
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
    set setting [dict get $corners $corner]
    set vdd [dict get $setting vdd]
    set pdk [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

    # List the burnish cells first, then their kit cells
    set library [dict keys $cells]
    set kit [lmap cell $library { dict get $cells $cell kit }]
    set all [concat $library $kit]
    set expected {}

    set deck [list "* burnish characterisation at $corner, written by char/characterise.tcl" \
        ".lib $pdk [dict get $setting process]" \
        ".temp [dict get $setting temp]" \
        ".option numdgt=10"]
    foreach cell $all {
        lappend deck ".include [file join $extracted $cell.spice]"
    }

    # Give each cell a testbench with its own supply, input and load
    set ramp [lindex [timing $capacitance_slew] 0]
    lappend deck ".param ramp=${ramp}n t1=${edge_start_ns}n t2=20n"
    set index 0
    foreach cell $all {
        lappend deck ".param vdd_$index=$vdd lo_$index=0 hi_$index=$vdd load_$index=${first_load}p"
        lappend deck "vsup_$index sup_$index 0 {vdd_$index}"
        lappend deck "vin_$index in_$index 0 PWL(0 {lo_$index} {t1} {lo_$index} {t1+ramp} {hi_$index} {t2} {hi_$index} {t2+ramp} {lo_$index})"
        lappend deck "x_$index in_$index 0 0 sup_$index sup_$index out_$index $cell"
        lappend deck "cload_$index out_$index 0 {load_$index}"
        incr index
    }
    set count $index

    lappend deck ".control" "set noaskquit" "set num_threads=1"

    # Leakage in each input state
    foreach {state level} [list 0 0 1 $vdd] {
        for {set k 0} {$k < $count} {incr k} {
            lappend deck "alterparam lo_$k=$level" "alterparam hi_$k=$level"
        }
        lappend deck "reset" "op"
        for {set k 0} {$k < $count} {incr k} {
            set cell [lindex $all $k]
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
        set cell [lindex $all $k]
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

    # Tables of the burnish cells, with the kit cells idle
    for {set k [llength $library]} {$k < $count} {incr k} {
        lappend deck "alterparam vdd_$k=0" "alterparam hi_$k=0"
    }
    set total [expr {$points * $points}]
    set done 0
    set arcs [join [lmap cell $library {
        format "%s %s to %s" $cell [dict get $cells $cell input] [dict get $cells $cell output]
    }] ", "]
    foreach slew $slews {
        set i [lsearch $slews $slew]
        lassign [timing $slew] ramp t2 tstop
        for {set j 0} {$j < $points} {incr j} {
            lappend deck "alterparam ramp=${ramp}n" "alterparam t2=${t2}n"
            set k 0
            foreach cell $library {
                set load [lindex [loads [dict get $cells $cell max_load]] $j]
                lappend deck "alterparam load_$k=${load}p"
                incr k
            }
            lappend deck "reset" "tran 1p ${tstop}n 0 ${max_step_ps}p"
            set k 0
            foreach cell $library {
                lappend deck {*}[edge_measures $k $cell $vdd $t2 $tstop] {*}[edge_reports $k $cell $i $j]
                foreach quantity {cell_rise cell_fall rise_transition fall_transition charge_first charge_second} {
                    dict set expected [list $cell $quantity $i $j] 1
                }
                incr k
            }
            incr done
            lappend deck "echo \"PROGRESS $corner tables of $arcs: $done of $total points done\""
        }
    }

    # Comparison points for every cell, the kit's included
    for {set k [llength $library]} {$k < $count} {incr k} {
        lappend deck "alterparam vdd_$k=$vdd" "alterparam hi_$k=$vdd"
    }
    lassign [timing $compare_slew] ramp t2 tstop
    foreach {point load_rule} {fanout4 own 0.02pf fixed} {
        lappend deck "alterparam ramp=${ramp}n" "alterparam t2=${t2}n"
        for {set k 0} {$k < $count} {incr k} {
            if {$load_rule eq "own"} {
                lappend deck "let load_four = 4 * \$cin_$k" "set load_$k = \$&load_four"
            } else {
                lappend deck "set load_$k = ${compare_load}e-12"
            }
            lappend deck "alterparam load_$k=\$load_$k"
        }
        lappend deck "reset" "tran 1p ${tstop}n 0 ${max_step_ps}p"
        for {set k 0} {$k < $count} {incr k} {
            set cell [lindex $all $k]
            set reference [expr {$k < [llength $library] ? $cell : [lindex $library [lsearch $kit $cell]]}]
            lappend deck {*}[edge_measures $k $reference $vdd $t2 $tstop]
            foreach line [edge_reports $k $cell $point 0] { lappend deck $line }
            lappend deck "echo \"RESULT $cell load $point 0 \$load_$k\""
            foreach quantity {cell_rise cell_fall rise_transition fall_transition charge_first charge_second load} {
                dict set expected [list $cell $quantity $point 0] 1
            }
        }
        lappend deck "echo \"PROGRESS $corner comparison at $point done\""
    }

    lappend deck "echo \"RESULT END\"" "quit" ".endc" ".end"
    set handle [open $path w]
    puts $handle [join $deck \n]
    close $handle
    return [dict keys $expected]
}

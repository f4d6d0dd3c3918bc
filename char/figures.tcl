# Figures of a cell from its ngspice results

# Return the internal energy of each edge window in pJ: less leakage and the C V^2 of each rising load
proc char::window_energy {results cell i j vdd slew leakage rising_loads} {
    variable edge_start_ns
    set settle [expr {[dict get $results [list $cell settle $i $j]] * 1e9}]
    lassign [timing $slew $settle] ramp t2 tstop
    set t1 $edge_start_ns
    lassign $leakage leak_high leak_low
    lassign $rising_loads first_loads second_loads

    # Supply energy in pJ, each window less its leakage energy
    set first [expr {-$vdd * [dict get $results [list $cell charge_first $i $j]] * 1e12}]
    set second [expr {-$vdd * [dict get $results [list $cell charge_second $i $j]] * 1e12}]
    set switch_first [expr {$t1 + $ramp / 2}]
    set first [expr {$first - ($leak_low * $switch_first + $leak_high * ($t2 - $switch_first)) * 1e-6}]
    set second [expr {$second - ($leak_high * $ramp / 2 + $leak_low * ($tstop - $t2 - $ramp / 2)) * 1e-6}]

    # Take each rising load's C V^2 from its window
    foreach load $first_loads { set first [expr {$first - $load * $vdd * $vdd}] }
    foreach load $second_loads { set second [expr {$second - $load * $vdd * $vdd}] }
    list $first $second
}

# Return the loads that rise in the first and in the second window
proc char::rising_loads {outputs loads} {
    set first {}
    set second {}
    foreach {pin sense} $outputs load $loads {
        if {$sense eq "positive_unate"} { lappend first $load } else { lappend second $load }
    }
    list $first $second
}

# Split a cell's window energies between its outputs, as rise and fall energy of each
proc char::output_energy {outputs windows} {
    lassign $windows first second
    set share [expr {1.0 / [dict size $outputs]}]
    set energy {}
    dict for {pin sense} $outputs {
        if {$sense eq "positive_unate"} {
            dict set energy $pin [list [expr {$first * $share}] [expr {$second * $share}]]
        } else {
            dict set energy $pin [list [expr {$second * $share}] [expr {$first * $share}]]
        }
    }
    return $energy
}

# Return a cell's leakage in nW for the input high and low
proc char::leakage {results cell} {
    list [expr {[dict get $results [list $cell leakage_1 0 0]] * 1e9}] \
        [expr {[dict get $results [list $cell leakage_0 0 0]] * 1e9}]
}

# Return a cell's input capacitance in pF for rising and falling input, charge over swing
proc char::capacitance {results cell vdd corner} {
    set rise [expr {-[dict get $results [list $cell charge_in_rise 0 0]] / $vdd * 1e12}]
    set fall [expr {[dict get $results [list $cell charge_in_fall 0 0]] / $vdd * 1e12}]
    if {$rise <= 0 || $fall <= 0} {
        error "figures: $cell has input charge of the wrong sign at $corner ($rise, $fall pF)"
    }
    list $rise $fall
}

# Return the figures of one library cell at one corner
proc char::cell_figures {results cell corner area} {
    variable cells
    variable corners
    variable slews
    variable points
    set vdd [dict get $corners $corner vdd]
    set spec [dict get $cells $cell]
    set outputs [dict map {pin output} [dict get $spec outputs] { dict get $output sense }]
    lassign [leakage $results $cell] high low
    set figures [dict create area $area leakage [dict create 1 $high 0 $low] \
        capacitance [capacitance $results $cell $vdd $corner]]

    # Tables in ns and pJ for each output, and the settling time of each point
    dict for {pin sense} $outputs {
        foreach kind {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            dict set figures outputs $pin $kind {}
        }
    }
    dict set figures settle {}
    for {set i 0} {$i < $points} {incr i} {
        set rows {}
        set settles {}
        for {set j 0} {$j < $points} {incr j} {
            lappend settles [expr {[dict get $results [list $cell settle $i $j]] * 1e9}]
            set loads [lmap pin [dict keys $outputs] {
                lindex [loads [dict get $spec outputs $pin max_load]] $j
            }]
            set windows [window_energy $results $cell $i $j $vdd [lindex $slews $i] [list $high $low] \
                [rising_loads $outputs $loads]]
            dict for {pin energies} [output_energy $outputs $windows] {
                foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                    set value [expr {[dict get $results [list $cell $pin.$kind $i $j]] * 1e9}]
                    if {[string match *transition $kind] && $value <= 0} {
                        error "figures: $cell $pin $kind at slew $i, load $j is $value ns at $corner"
                    }
                    dict lappend rows [list $pin $kind] $value
                }
                dict lappend rows [list $pin rise_power] [lindex $energies 0]
                dict lappend rows [list $pin fall_power] [lindex $energies 1]
            }
        }
        dict for {key row} $rows {
            lassign $key pin kind
            dict set figures outputs $pin $kind [concat [dict get $figures outputs $pin $kind] [list $row]]
        }
        dict lappend figures settle $settles
    }
    return $figures
}

# Return the figures of any cell's output at one comparison point
proc char::point_figures {results cell outputs pin point corner} {
    variable corners
    variable compare_slew
    set vdd [dict get $corners $corner vdd]
    set load [expr {[dict get $results [list $cell load $point 0]] * 1e12}]
    set leakage [leakage $results $cell]
    set figures [dict create load $load]
    foreach kind {cell_rise cell_fall rise_transition fall_transition} {
        dict set figures $kind [expr {[dict get $results [list $cell $pin.$kind $point 0]] * 1e9}]
    }
    set loads [lrepeat [dict size $outputs] $load]
    set windows [window_energy $results $cell $point 0 $vdd $compare_slew $leakage [rising_loads $outputs $loads]]
    lassign [dict get [output_energy $outputs $windows] $pin] rise_energy fall_energy
    dict set figures rise_power $rise_energy
    dict set figures fall_power $fall_energy
    dict set figures leakage [largest $leakage]
    lassign [capacitance $results $cell $vdd $corner] rise fall
    dict set figures capacitance [expr {($rise + $fall) / 2}]
    return $figures
}

# Return a cell's area from the SIZE of its LEF macro
proc char::lef_area {path cell} {
    set text [read_text $path "figures: no LEF"]
    set start [string first "MACRO $cell\n" $text]
    if {$start < 0} {
        error "figures: $path has no macro $cell"
    }
    if {![regexp -start $start {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "figures: macro $cell in $path has no SIZE"
    }
    expr {$width * $height}
}

# Return the signed skews and the fan-out delays and slope of the study, in ps, as bench-style lines
proc char::study_lines {results} {
    variable study_loads
    variable fanout_counts
    set lines {}
    foreach {case loads} $study_loads {
        foreach edge {rise fall} {
            set value [expr {[dict get $results [list study skew_${edge}_$case 0 0]] * 1e12}]
            set name [expr {$case eq "equal" ? "skew_${edge}_ps" : "skew_${edge}_${case}_ps"}]
            lappend lines [format "%s = %.4f" $name $value]
        }
    }
    set points {}
    foreach count $fanout_counts {
        set delays {}
        for {set index 1} {$index <= $count} {incr index} {
            lappend delays [expr {[dict get $results [list study fanout_${count}_$index 0 0]] * 1e12}]
        }
        set delay [char::largest $delays]
        lappend lines [format "delay_n%d_ps = %.4f" $count $delay]
        lappend points [list $count $delay]
    }
    lappend lines [format "slope_ps = %.4f" [char::least_squares_slope $points]]
    lassign [skew_resolution $results] resolution name kind coarse fine
    lappend lines [format "* largest change at the finer step: %s of the %s deck, %.6f to %.6f ps" \
        $name [expr {$kind eq "study" ? "study's" : "bench's"}] $coarse $fine] \
        [format "skew_resolution_ps = %.6f" $resolution]
    return $lines
}

# Return the resolution of the skew measurements: the largest change of any
# skew of the study or of the bench's deck when the time step is made finer,
# in ps, with the skew, the deck and both values, as {resolution name kind coarse fine}
proc char::skew_resolution {results} {
    variable study_loads
    set largest {}
    set names [bench_skew_names]
    set index 0
    foreach {case loads} $study_loads {
        foreach edge {rise fall} {
            set name [lindex $names $index]
            incr index
            foreach {kind key scale} [list study skew_${edge}_$case 1e12 bench $name 1.0] {
                set values {}
                foreach run [list $kind ${kind}_fine] {
                    set result [list $run $key 0 0]
                    if {![dict exists $results $result] || ![string is double -strict [dict get $results $result]]} {
                        error "resolution: no $run result for $key"
                    }
                    lappend values [expr {[dict get $results $result] * $scale}]
                }
                lassign $values coarse fine
                set change [expr {abs($fine - $coarse)}]
                if {![llength $largest] || $change > [lindex $largest 0]} {
                    set largest [list $change $name $kind $coarse $fine]
                }
            }
        }
    }
    return $largest
}

# Return the least-squares slope of y against x over a list of {x y} points
proc char::least_squares_slope {points} {
    if {[llength $points] < 2} {
        error "slope: [llength $points] points, at least 2 are needed"
    }
    set sum_x 0.0
    set sum_y 0.0
    foreach point $points {
        if {[llength $point] != 2} {
            error "slope: garbled point '$point'"
        }
        lassign $point x y
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "slope: garbled point '$point'"
        }
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / [llength $points]}]
    set mean_y [expr {$sum_y / [llength $points]}]
    set covariance 0.0
    set variance 0.0
    foreach point $points {
        lassign $point x y
        set covariance [expr {$covariance + ($x - $mean_x) * ($y - $mean_y)}]
        set variance [expr {$variance + ($x - $mean_x) ** 2}]
    }
    if {$variance == 0} {
        error "slope: every point has the same x"
    }
    expr {$covariance / $variance}
}

# Return the time that an edge needs to settle after its input ramp ends, in
# ns. A single-pole edge reaches 99% of its swing 2.82 of its 20% to 80%
# transitions after its 50% point, so three transitions are allowed, and the
# time runs from the input's 50% point.
proc char::settling_need {delay transition slew} {
    expr {$delay + 3.0 * $transition - [lindex [timing $slew] 0] / 2.0}
}

# Round a time in ns up to 0.01 ns
proc char::round_up {value} {
    format %.2f [expr {ceil($value * 100.0 - 1e-6) / 100.0}]
}

# Return the settling time of each load for the first table row, in ns: the
# full settling time times the load's largest share of an output's largest
# load, plus the margin, and never more than the full settling time
proc char::first_windows {cells} {
    variable points
    variable settle_ns
    variable first_margin_ns
    set windows {}
    for {set j 0} {$j < $points} {incr j} {
        set share 0.0
        foreach cell $cells {
            dict for {pin output} [dict get $char::cells $cell outputs] {
                set loads [loads [dict get $output max_load]]
                set share [expr {max($share, [lindex $loads $j] / [lindex $loads end])}]
            }
        }
        lappend windows [round_up [expr {min($settle_ns, $settle_ns * $share + $first_margin_ns)}]]
    }
    return $windows
}

# Return the settling time of each load for the table rows after the first,
# in ns, from the first row of every output in a group's results: the slowest
# need at that load, times the factor, plus the margin, rounded up to 0.01 ns.
# A first-row edge that needs more than its own settling time is refused.
proc char::settling_windows {results cells} {
    variable slews
    variable points
    variable window_factor
    variable window_margin_ns
    set slew [lindex $slews 0]
    set windows {}
    for {set j 0} {$j < $points} {incr j} {
        set slowest {}
        foreach cell $cells {
            set key [list $cell settle 0 $j]
            if {![dict exists $results $key] || ![string is double -strict [dict get $results $key]]} {
                error "settling: no settling time of $cell at the first slew and load $j"
            }
            set window [expr {[dict get $results $key] * 1e9}]
            foreach pin [dict keys [dict get $char::cells $cell outputs]] {
                foreach {delay_kind transition_kind} {cell_rise rise_transition cell_fall fall_transition} {
                    set values {}
                    foreach kind [list $delay_kind $transition_kind] {
                        set key [list $cell $pin.$kind 0 $j]
                        if {![dict exists $results $key] || ![string is double -strict [dict get $results $key]]} {
                            error "settling: no $pin.$kind of $cell at the first slew and load $j"
                        }
                        lappend values [expr {[dict get $results $key] * 1e9}]
                    }
                    set need [settling_need {*}$values $slew]
                    if {$need > $window} {
                        error "settling: $cell $pin.$delay_kind at the first slew and load $j needs [format %.2f $need] ns of its [format %.2f $window] ns to settle"
                    }
                    if {![llength $slowest] || $need > $slowest} {
                        set slowest $need
                    }
                }
            }
        }
        if {![llength $slowest]} {
            error "settling: no output to take the settling times from"
        }
        lappend windows [round_up [expr {$window_factor * max($slowest, 0.0) + $window_margin_ns}]]
    }
    return $windows
}

# Return the loads in pF of each cell's comparison points: four of its own
# input capacitance, from its charge over swing, and the fixed load
proc char::comparison_loads {results cells corner} {
    variable corners
    variable compare_load
    set vdd [dict get $corners $corner vdd]
    set loads {}
    foreach cell $cells {
        lassign [capacitance $results $cell $vdd $corner] rise fall
        dict set loads $cell fanout4 [expr {4.0 * ($rise + $fall) / 2.0}]
        dict set loads $cell 0.02pf $compare_load
    }
    return $loads
}

# Return the settling time of each comparison point in ns: for every output,
# that of the smallest table load at or above the point's load in the later rows
proc char::comparison_windows {loads settles} {
    set windows {}
    dict for {cell points} $loads {
        dict for {pin output} [dict get $char::cells $cell outputs] {
            set index [loads [dict get $output max_load]]
            dict for {point load} $points {
                set found -1
                for {set j 0} {$j < [llength $index]} {incr j} {
                    if {[lindex $index $j] >= $load - 1e-9} {
                        set found $j
                        break
                    }
                }
                if {$found < 0} {
                    error "settling: the $point load of $cell $pin, [format %.4f $load] pF, is past its largest load"
                }
                set window [lindex $settles $found]
                if {![dict exists $windows $point] || $window > [dict get $windows $point]} {
                    dict set windows $point $window
                }
            }
        }
    }
    return $windows
}

# Return the comparison edge of any cell with the least margin between the
# time that it needs to settle and its point's settling time, as for
# tightest_settling, from the results
proc char::comparison_settling {results cells} {
    variable compare_slew
    set tightest {}
    foreach cell $cells {
        dict for {pin output} [dict get $char::cells $cell outputs] {
            foreach point {fanout4 0.02pf} {
                set values {}
                foreach quantity [list settle load $pin.cell_rise $pin.rise_transition $pin.cell_fall $pin.fall_transition] {
                    set key [list $cell $quantity $point 0]
                    if {![dict exists $results $key] || ![string is double -strict [dict get $results $key]]} {
                        error "settling: no $quantity of $cell at the $point point"
                    }
                    lappend values [expr {[dict get $results $key] * 1e9}]
                }
                lassign $values window load rise_delay rise_transition fall_delay fall_transition
                foreach edge {rise fall} delay [list $rise_delay $fall_delay] transition [list $rise_transition $fall_transition] {
                    set needed [settling_need $delay $transition $compare_slew]
                    if {![llength $tightest] || $window - $needed < [lindex $tightest 1] - [lindex $tightest 0]} {
                        set tightest [list $needed $window $cell $pin $edge $compare_slew [expr {$load * 1e3}]]
                    }
                }
            }
        }
    }
    return $tightest
}

# Return the output edge of any cell with the least margin between the time
# that it needs to settle and the settling time of its point, as {needed_ns
# window_ns cell pin edge slew load}, from figures of cell_figures by cell
proc char::tightest_settling {figures} {
    variable slews
    set tightest {}
    dict for {cell cell_figures} $figures {
        dict for {pin tables} [dict get $cell_figures outputs] {
            set loads [loads [dict get [dict get $char::cells $cell] outputs $pin max_load]]
            foreach {edge delay_kind transition_kind} {rise cell_rise rise_transition fall cell_fall fall_transition} {
                foreach slew $slews delay_row [dict get $tables $delay_kind] transition_row [dict get $tables $transition_kind] \
                        window_row [dict get $cell_figures settle] {
                    if {$delay_row eq "" || $transition_row eq "" || $window_row eq ""} {
                        error "settling: $cell $pin $edge has fewer table rows than slews"
                    }
                    foreach delay $delay_row transition $transition_row window $window_row load $loads {
                        if {![string is double -strict $delay] || ![string is double -strict $transition]
                                || ![string is double -strict $window]} {
                            error "settling: $cell $pin $edge has a missing or garbled value at slew $slew"
                        }
                        set needed [settling_need $delay $transition $slew]
                        if {![llength $tightest] || $window - $needed < [lindex $tightest 1] - [lindex $tightest 0]} {
                            set tightest [list $needed $window $cell $pin $edge $slew $load]
                        }
                    }
                }
            }
        }
    }
    return $tightest
}

# Describe the tightest edge, and refuse it when it needs more than its settling time
proc char::settling_line {tightest} {
    lassign $tightest needed window cell pin edge slew load
    set line "$cell $pin $edge at slew $slew ns and load [format %.4f $load] pF needs [format %.2f $needed] ns of its [format %.2f $window] ns to settle"
    if {$needed > $window} {
        error "settling: $line"
    }
    return $line
}

# Refuse a largest load that breaks the kit's rule: the rise transition at the
# smallest input slew stays within the limit at the largest load and passes it
# 0.01 pF further on, extrapolated along the last two load points
proc char::check_largest_load {cell pin loads transitions {limit 1.5} {step 0.01}} {
    if {[llength $loads] < 2 || [llength $loads] != [llength $transitions]} {
        error "largest load: $cell $pin has [llength $loads] loads and [llength $transitions] transitions"
    }
    set load [lindex $loads end]
    set last [lindex $transitions end]
    set slope [expr {($last - [lindex $transitions end-1]) / ($load - [lindex $loads end-1])}]
    set next [expr {$last + $slope * $step}]
    if {$last > $limit} {
        error "largest load: $cell $pin rises in [format %.4f $last] ns at [format %.2f $load] pF, over $limit ns"
    }
    if {$next <= $limit} {
        error "largest load: $cell $pin would rise in [format %.4f $next] ns at [format %.2f [expr {$load + $step}]] pF, still within $limit ns"
    }
    format "%s %s rises in %.4f ns at %.2f pF and %.4f ns at %.2f pF" $cell $pin $last $load $next [expr {$load + $step}]
}

# Return a cell's leakage in nW in each input state, with the part that flows
# through its off transistors on each rail, by model. A transistor is off when
# its gate lies within half the supply of its source or its drain, because
# Magic may name either terminal first, and only one that touches a rail
# counts, so that each path through a stack counts once. The rest is junction
# and gate leakage.
proc char::device_leakage {results cell netlist vdd} {
    set devices [transistors $netlist]
    set leakage {}
    foreach state {0 1} {
        set total [expr {[dict get $results [list $cell leakage_$state 0 0]] * 1e9}]
        set rails [dict create VPWR {} VGND {}]
        foreach device $devices {
            lassign $device instance model drain source
            foreach quantity {id vgs vds} {
                set key [list $cell $quantity.$instance.$model $state 0]
                if {![dict exists $results $key] || ![string is double -strict [dict get $results $key]]} {
                    error "leakage: no $quantity of $instance in $cell with A at $state"
                }
                set $quantity [dict get $results $key]
            }
            if {min(abs($vgs), abs($vgs - $vds)) >= $vdd / 2.0} {
                continue
            }
            foreach rail {VPWR VGND} {
                if {[regexp "^${rail}(__|\$)" $source] || [regexp "^${rail}(__|\$)" $drain]} {
                    set power [expr {abs($id) * $vdd * 1e9}]
                    if {[dict exists $rails $rail $model]} {
                        set power [expr {$power + [dict get $rails $rail $model]}]
                    }
                    dict set rails $rail $model $power
                }
            }
        }
        dict set leakage $state [dict create total $total rails $rails]
    }
    return $leakage
}

# Return the report text of a rail's off transistors in pW, the largest first
proc char::rail_text {models} {
    if {![dict size $models]} {
        return "none"
    }
    set parts {}
    foreach {model power} [lsort -stride 2 -index 1 -real -decreasing $models] {
        lappend parts "[format %.1f [expr {$power * 1000.0}]] ([string map {sky130_fd_pr__ {}} $model])"
    }
    join $parts ", "
}

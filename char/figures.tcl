# Figures of a cell from its ngspice results

# Return the energy of each edge window, less leakage
proc char::edge_energy {results cell i j vdd slew load sense leakage} {
    variable edge_start_ns
    lassign [timing $slew] ramp t2 tstop
    set t1 $edge_start_ns
    lassign $leakage leak_high leak_low

    # Supply energy in pJ, each window less its leakage energy
    set first [expr {-$vdd * [dict get $results [list $cell charge_first $i $j]] * 1e12}]
    set second [expr {-$vdd * [dict get $results [list $cell charge_second $i $j]] * 1e12}]
    set switch_first [expr {$t1 + $ramp / 2}]
    set leak_first [expr {($leak_low * $switch_first + $leak_high * ($t2 - $switch_first)) * 1e-9 * 1e-9 * 1e12}]
    set leak_second [expr {($leak_high * $ramp / 2 + $leak_low * ($tstop - $t2 - $ramp / 2)) * 1e-9 * 1e-9 * 1e12}]
    set first [expr {$first - $leak_first}]
    set second [expr {$second - $leak_second}]

    # Take the load's C V^2 from the edge that charges it
    set charge [expr {$load * $vdd * $vdd}]
    if {$sense eq "negative_unate"} {
        return [list [expr {$second - $charge}] $first]
    }
    return [list [expr {$first - $charge}] $second]
}

# Return the figures of one burnish cell at one corner
proc char::cell_figures {results cell corner area} {
    variable cells
    variable corners
    variable slews
    variable points
    set vdd [dict get $corners $corner vdd]
    set spec [dict get $cells $cell]
    set loads [loads [dict get $spec max_load]]

    # Leakage in nW for A high and A low
    set high [expr {[dict get $results [list $cell leakage_1 0 0]] * 1e9}]
    set low [expr {[dict get $results [list $cell leakage_0 0 0]] * 1e9}]
    set figures [dict create area $area leakage [dict create 1 $high 0 $low]]

    # Pin capacitance in pF, charge over swing
    set rise [expr {-[dict get $results [list $cell charge_in_rise 0 0]] / $vdd * 1e12}]
    set fall [expr {[dict get $results [list $cell charge_in_fall 0 0]] / $vdd * 1e12}]
    if {$rise <= 0 || $fall <= 0} {
        error "figures: $cell has input charge of the wrong sign at $corner ($rise, $fall pF)"
    }
    dict set figures capacitance [list $rise $fall]

    # Tables in ns and pJ
    foreach kind {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        set table($kind) {}
    }
    for {set i 0} {$i < $points} {incr i} {
        foreach kind [array names table] { set row($kind) {} }
        for {set j 0} {$j < $points} {incr j} {
            foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                set value [expr {[dict get $results [list $cell $kind $i $j]] * 1e9}]
                if {[string match *transition $kind] && $value <= 0} {
                    error "figures: $cell $kind at slew $i, load $j is $value ns at $corner"
                }
                lappend row($kind) $value
            }
            lassign [edge_energy $results $cell $i $j $vdd [lindex $slews $i] [lindex $loads $j] \
                [dict get $spec sense] [list $high $low]] rise_energy fall_energy
            lappend row(rise_power) $rise_energy
            lappend row(fall_power) $fall_energy
        }
        foreach kind [array names table] { lappend table($kind) $row($kind) }
    }
    foreach kind [array names table] { dict set figures $kind $table($kind) }
    return $figures
}

# Return the figures of any cell at one comparison point
proc char::point_figures {results cell reference point corner} {
    variable cells
    variable corners
    variable compare_slew
    set vdd [dict get $corners $corner vdd]
    set load [expr {[dict get $results [list $cell load $point 0]] * 1e12}]
    set leakage [list [expr {[dict get $results [list $cell leakage_1 0 0]] * 1e9}] \
        [expr {[dict get $results [list $cell leakage_0 0 0]] * 1e9}]]
    set figures [dict create load $load]
    foreach kind {cell_rise cell_fall rise_transition fall_transition} {
        dict set figures $kind [expr {[dict get $results [list $cell $kind $point 0]] * 1e9}]
    }
    lassign [edge_energy $results $cell $point 0 $vdd $compare_slew $load \
        [dict get $cells $reference sense] $leakage] rise_energy fall_energy
    dict set figures rise_power $rise_energy
    dict set figures fall_power $fall_energy
    dict set figures leakage [largest $leakage]
    set rise [expr {-[dict get $results [list $cell charge_in_rise 0 0]] / $vdd * 1e12}]
    set fall [expr {[dict get $results [list $cell charge_in_fall 0 0]] / $vdd * 1e12}]
    dict set figures capacitance [expr {($rise + $fall) / 2}]
    return $figures
}

# Return a cell's area from the SIZE of its LEF macro
proc char::lef_area {path cell} {
    if {![file exists $path]} {
        error "figures: no LEF $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set start [string first "MACRO $cell\n" $text]
    if {$start < 0} {
        error "figures: $path has no macro $cell"
    }
    if {![regexp -start $start {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "figures: macro $cell in $path has no SIZE"
    }
    expr {$width * $height}
}

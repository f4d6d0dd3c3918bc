# Liberty writer

# Format a list of numbers as a Liberty row
proc char::row {values} {
    return "\"[join [lmap value $values {format %.7f $value}] {, }]\""
}

# Return the lines of one 7 by 7 table
proc char::table_lines {kind template slews loads values indent} {
    set lines [list "$indent$kind (\"$template\") \{" \
        "$indent    index_1([row $slews]);" \
        "$indent    index_2([row $loads]);"]
    set rows [lmap values_row $values { row $values_row }]
    lappend lines "$indent    values([join $rows ", \\\n$indent        "]);" "$indent\}"
    return $lines
}

# Return one cell's Liberty group from its figures
proc char::cell_lines {cell figures} {
    variable cells
    variable slews
    set spec [dict get $cells $cell]
    set input [dict get $spec input]
    set leakage [dict get $figures leakage]
    set lines [list "    cell (\"$cell\") \{"]

    # Leakage of each state and the worst of them
    foreach state {1 0} when [list $input "!$input"] {
        lappend lines "        leakage_power () \{" \
            "            value : [format %.7f [dict get $leakage $state]];" \
            "            when : \"$when\";" "        \}"
    }
    lappend lines "        area : [format %.4f [dict get $figures area]];" \
        "        cell_footprint : \"[dict get $spec footprint]\";" \
        "        cell_leakage_power : [format %.7f [largest [dict values $leakage]]];"

    # Supply pins as the kit names them
    foreach {pin type} {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} {
        lappend lines "        pg_pin (\"$pin\") \{" "            pg_type : \"$type\";" \
            "            voltage_name : \"$pin\";" "        \}"
    }

    # Input pin with its capacitance
    lassign [dict get $figures capacitance] rise fall
    lappend lines "        pin (\"$input\") \{" \
        "            capacitance : [format %.7f [expr {($rise + $fall) / 2}]];" \
        "            direction : \"input\";" \
        "            fall_capacitance : [format %.7f $fall];" \
        "            max_transition : 1.5000000;" \
        "            related_ground_pin : \"VGND\";" \
        "            related_power_pin : \"VPWR\";" \
        "            rise_capacitance : [format %.7f $rise];" "        \}"

    # Each output pin with its energy and timing tables
    dict for {pin output} [dict get $spec outputs] {
        set loads [loads [dict get $output max_load]]
        set tables [dict get $figures outputs $pin]
        lappend lines "        pin (\"$pin\") \{" \
            "            direction : \"output\";" \
            "            function : \"[dict get $output function]\";" \
            "            max_capacitance : [format %.7f [lindex $loads end]];" \
            "            related_ground_pin : \"VGND\";" \
            "            related_power_pin : \"VPWR\";" \
            "            internal_power () \{" \
            "                related_pin : \"$input\";"
        foreach kind {rise_power fall_power} {
            lappend lines {*}[table_lines $kind energy_template $slews $loads [dict get $tables $kind] "                "]
        }
        lappend lines "            \}" "            timing () \{" \
            "                related_pin : \"$input\";" \
            "                timing_sense : \"[dict get $output sense]\";" \
            "                timing_type : \"combinational\";"
        foreach kind {cell_rise cell_fall rise_transition fall_transition} {
            lappend lines {*}[table_lines $kind delay_template $slews $loads [dict get $tables $kind] "                "]
        }
        lappend lines "            \}" "        \}"
    }
    lappend lines "    \}"
    return $lines
}

# Write a whole library for one corner
proc char::write_liberty {path corner figures_by_cell} {
    variable corners
    set setting [dict get $corners $corner]
    set name [dict get $setting liberty]
    set vdd [format %.2f [dict get $setting vdd]]
    set condition [string range $name [string length burnish__] end]
    set lines [list "/* $name, written by char/characterise.tcl from ngspice runs on extracted netlists */" \
        "library (\"$name\") \{" \
        "    technology (\"cmos\");" \
        "    delay_model : \"table_lookup\";" \
        "    time_unit : \"1ns\";" \
        "    voltage_unit : \"1V\";" \
        "    current_unit : \"1mA\";" \
        "    pulling_resistance_unit : \"1kohm\";" \
        "    leakage_power_unit : \"1nW\";" \
        "    capacitive_load_unit (1.0000000, \"pf\");" \
        "    default_max_transition : 1.5000000;" \
        "    nom_process : 1.0000000;" \
        "    nom_temperature : [format %.7f [dict get $setting temp]];" \
        "    nom_voltage : $vdd;" \
        "    default_operating_conditions : \"$condition\";" \
        "    operating_conditions (\"$condition\") \{" \
        "        process : 1.0000000;" \
        "        temperature : [format %.7f [dict get $setting temp]];" \
        "        voltage : $vdd;" \
        "    \}" \
        "    voltage_map (\"VGND\", 0.0000000);" \
        "    voltage_map (\"VNB\", 0.0000000);" \
        "    voltage_map (\"VPB\", $vdd);" \
        "    voltage_map (\"VPWR\", $vdd);" \
        "    input_threshold_pct_fall : 50.0000000;" \
        "    input_threshold_pct_rise : 50.0000000;" \
        "    output_threshold_pct_fall : 50.0000000;" \
        "    output_threshold_pct_rise : 50.0000000;" \
        "    slew_derate_from_library : 1.0000000;" \
        "    slew_lower_threshold_pct_fall : 20.0000000;" \
        "    slew_lower_threshold_pct_rise : 20.0000000;" \
        "    slew_upper_threshold_pct_fall : 80.0000000;" \
        "    slew_upper_threshold_pct_rise : 80.0000000;" \
        "    lu_table_template (\"delay_template\") \{" \
        "        variable_1 : input_net_transition;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        index_1 (\"1, 2, 3, 4, 5, 6, 7\");" \
        "        index_2 (\"1, 2, 3, 4, 5, 6, 7\");" \
        "    \}" \
        "    power_lut_template (\"energy_template\") \{" \
        "        variable_1 : input_transition_time;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        index_1 (\"1, 2, 3, 4, 5, 6, 7\");" \
        "        index_2 (\"1, 2, 3, 4, 5, 6, 7\");" \
        "    \}"]
    foreach cell [lsort [dict keys $figures_by_cell]] {
        lappend lines {*}[cell_lines $cell [dict get $figures_by_cell $cell]]
    }
    lappend lines "\}"
    write_lines $path $lines
}

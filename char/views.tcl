# Verilog models and the side-by-side report

# Write a cell's Verilog model with delays from the typical Liberty
proc char::write_verilog {path cell liberty} {
    variable cells
    variable verilog_slew
    variable verilog_load
    set spec [dict get $cells $cell]
    set input [dict get $spec input]
    set outputs [dict get $spec outputs]
    set group [liberty_cell $liberty $cell]
    set lines [list "// $cell model, written by char/characterise.tcl" \
        "// Delays from [file tail $liberty] at $verilog_slew ns input slew and $verilog_load pF load" \
        "" "`timescale 1ns / 1ps" "" "module $cell (" "    input  $input,"]
    foreach pin [dict keys $outputs] { lappend lines "    output $pin," }
    lappend lines "    inout  VPWR," "    inout  VGND," "    inout  VPB," "    inout  VNB" ");" ""
    dict for {pin output} $outputs {
        set expression [string map {! ~} [string trim [dict get $output function] ()]]
        lappend lines "    assign $pin = $expression;"
    }
    lappend lines "" "    specify"
    dict for {pin output} $outputs {
        set pin_group [group_text $group "pin (\"$pin\")"]
        set rise [interpolate {*}[read_table $pin_group cell_rise] $verilog_slew $verilog_load]
        set fall [interpolate {*}[read_table $pin_group cell_fall] $verilog_slew $verilog_load]
        lappend lines "        ($input => $pin) = ([format %.3f $rise], [format %.3f $fall]);"
    }
    lappend lines "    endspecify" "" "endmodule"
    write_lines $path $lines
}

# Return a number with fixed decimals for the report
proc char::cell_text {value scale decimals} {
    format "%.${decimals}f" [expr {$value * $scale}]
}

# Write the side-by-side table of one corner
proc char::write_side_by_side {path corner results areas extracted} {
    variable cells
    variable corners
    variable compare_slew
    set setting [dict get $corners $corner]
    set kit_lib [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib [dict get $setting kit_liberty].lib]
    set lines [list "# Side by side at $corner" "" \
        "Written by char/characterise.tcl. Every simulated figure comes from the ngspice runs of build/char/$corner/GROUP/first.spice and tables.spice for this library's cells and build/char/$corner/GROUP/kit.spice for the kit cells, one set for each group of cells. Both columns come from netlists that \`signoff extract\` wrote with resistance and capacitance, this library's through signoff/burnish.toml and the kit cells' through signoff/kit.toml. The kit Liberty column is [dict get $setting kit_liberty], interpolated at the same point, for context." "" \
        "Input slew $compare_slew ns (20% to 80%). Delays and slews in ps. Energies in fJ for each output edge, less leakage and the load's C V^2; a cell with two outputs gives each half of its supply energy. Leakage in nW, the larger input state. Each slope is the change of a delay or transition from the smaller load to 0.02 pF, in ps/fF. The transition slopes measure drive, and the cell_rise slope gives the added delay of one more load on a rising output." ""]
    dict for {cell spec} $cells {
        set outputs [dict map {pin output} [dict get $spec outputs] { dict get $output sense }]
        dict for {pin output} [dict get $spec outputs] {
            lassign [dict get $output kit] kit kit_pin
            set kit_outputs [dict create $kit_pin [dict get $output sense]]
            set kit_group [liberty_cell $kit_lib $kit]
            set kit_pin_group [group_text $kit_group "pin (\"$kit_pin\")"]
            set ours_cap [dict get [point_figures $results $cell $outputs $pin fanout4 $corner] capacitance]
            set kit_cap [dict get [point_figures $results $kit $kit_outputs $kit_pin fanout4 $corner] capacitance]
            lappend lines "## $cell $pin and $kit $kit_pin" "" \
                "| figure | $cell | $kit | kit Liberty |" "|---|---|---|---|" \
                "| area (um2) | [format %.4f [dict get $areas $cell]] | [format %.4f [dict get $areas $kit]] | |" \
                "| input capacitance (fF) | [cell_text $ours_cap 1000 2] | [cell_text $kit_cap 1000 2] | [cell_text [kit_value $kit_group capacitance] 1000 2] |"
            set points {}
            foreach point {fanout4 0.02pf} {
                set ours [point_figures $results $cell $outputs $pin $point $corner]
                set theirs [point_figures $results $kit $kit_outputs $kit_pin $point $corner]
                dict set points $point [list $ours $theirs]
                set label [expr {$point eq "fanout4" ? "4 x own input capacitance" : "0.02 pF"}]
                lappend lines "| load, $label (fF) | [cell_text [dict get $ours load] 1000 2] | [cell_text [dict get $theirs load] 1000 2] | |"
                foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                    set context [interpolate {*}[read_table $kit_pin_group $kind] $compare_slew [dict get $theirs load]]
                    lappend lines "| $kind, $label (ps) | [cell_text [dict get $ours $kind] 1000 1] | [cell_text [dict get $theirs $kind] 1000 1] | [cell_text $context 1000 1] |"
                }
                foreach kind {rise_power fall_power} {
                    set context [interpolate {*}[read_table $kit_pin_group $kind] $compare_slew [dict get $theirs load]]
                    lappend lines "| $kind energy, $label (fJ) | [cell_text [dict get $ours $kind] 1000 2] | [cell_text [dict get $theirs $kind] 1000 2] | [cell_text $context 1000 2] |"
                }
            }
            foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                set slopes {}
                foreach side {0 1} {
                    set small [lindex [dict get $points fanout4] $side]
                    set large [lindex [dict get $points 0.02pf] $side]
                    lappend slopes [load_slope $small $large $kind]
                }
                lappend lines "| $kind slope (ps/fF) | [format %.3f [lindex $slopes 0]] | [format %.3f [lindex $slopes 1]] | |"
            }
            set ours [lindex [dict get $points 0.02pf] 0]
            set theirs [lindex [dict get $points 0.02pf] 1]
            lappend lines "| leakage (nW) | [cell_text [dict get $ours leakage] 1 3] | [cell_text [dict get $theirs leakage] 1 3] | [cell_text [kit_value $kit_group cell_leakage_power] 1 3] |" ""
        }
    }
    lappend lines {*}[leakage_section $corner $results $extracted]
    write_lines $path $lines
}

# Return the section that splits each cell's leakage between its off transistors
proc char::leakage_section {corner results extracted} {
    variable cells
    variable corners
    set vdd [dict get $corners $corner vdd]
    set lines [list "## Leakage by transistor" "" \
        "Leakage in pW for each input state, from the same operating points. Each rail's column is the current of the transistors that are off (the gate within half the supply of the source or the drain) and touch that rail, times the supply, by model. The rest is junction and gate leakage." "" \
        "| cell | A | leakage (pW) | off at VPWR (pW) | off at VGND (pW) | rest (pW) |" "|---|---|---|---|---|---|"]
    set listed {}
    dict for {cell spec} $cells {
        set kits [lmap {pin output} [dict get $spec outputs] { lindex [dict get $output kit] 0 }]
        foreach name [list $cell {*}$kits] {
            if {$name in $listed} {
                continue
            }
            lappend listed $name
            set leakage [device_leakage $results $name [file join $extracted $name.spice] $vdd]
            foreach state {0 1} {
                set total [dict get $leakage $state total]
                set rails [dict get $leakage $state rails]
                set rest [expr {$total - [tcl::mathop::+ 0.0 {*}[dict values [dict get $rails VPWR]] {*}[dict values [dict get $rails VGND]]]}]
                lappend lines "| $name | $state | [format %.1f [expr {$total * 1000.0}]] | [rail_text [dict get $rails VPWR]] | [rail_text [dict get $rails VGND]] | [format %.1f [expr {$rest * 1000.0}]] |"
            }
        }
    }
    lappend lines ""
}

# Return the change of a delay or transition between two comparison points, in ps/fF
proc char::load_slope {first second kind} {
    set load_change [expr {[dict get $second load] - [dict get $first load]}]
    if {abs($load_change) < 0.001} {
        error "slope: the loads [dict get $first load] and [dict get $second load] pF are less than 1 fF apart"
    }
    expr {([dict get $second $kind] - [dict get $first $kind]) / $load_change}
}

# Return a simple attribute of a kit cell group
proc char::kit_value {group attribute} {
    if {![regexp "\\m$attribute\\s*:\\s*(\[-0-9.eE+\]+)\\s*;" $group -> value]} {
        error "liberty: no $attribute in the kit cell"
    }
    return $value
}

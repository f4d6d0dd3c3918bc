# Kit report tests

source [file join $root qa kit_report.tcl]
set kit_report_script [file join $root qa kit_report.tcl]
set kit_report_cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__buf_4}

# Run the driver on a given report.json and return its status, output and report
proc kit_report_run {name json args} {
    set defaults [dict create --seam [file join $::cases kit_report_seam.md] --access [file join $::cases kit_report_access.md] \
        --cells $::kit_report_cells]
    set options [dict merge $defaults $args]
    set out [file join $::work kit_report_$name.md]
    file delete $out
    set command [list tclsh $::kit_report_script --name cases --json $json --out $out --how "kit_report.test"]
    dict for {key value} $options {
        lappend command $key {*}$value
    }
    lassign [run {*}$command] status output
    puts [join [lsearch -all -inline -regexp [split $output \n] {kit_report: (FAIL|wrote)}] \n]
    set text ""
    if {[file exists $out]} {
        set handle [open $out]
        set text [read $handle]
        close $handle
    }
    list $status $output $text
}

# Return the rows of a report's section that follow a table header
proc kit_report_rows {text section header} {
    set lines [split $text \n]
    set start [lsearch -exact $lines "## $section"]
    set index [lsearch -exact -start $start $lines $header]
    set rows {}
    foreach line [lrange $lines $index+2 end] {
        if {![string match |* $line]} { break }
        lappend rows $line
    }
    return $rows
}

# A report with findings in every check
puts "tests: kit report on a report.json with findings"
case kit_report_findings {findings in every check are reported, and the driver exits 0} {
    lassign [kit_report_run findings [file join $cases kit_report_findings.json]] status output text
    list $status [regexp {kit_report: wrote } $output] [regexp {FAIL} $output] \
        [regexp {\| 2 \| LEF against layout \| 2 \| 1 \| 1 \|} $text] \
        [regexp {\| 3 \| DRC with the manufacturing grid \| 2 \| 2 \| 3 \|} $text] \
        [regexp {\| - \| LVS \| 2 \| 2 \| 2 \|} $text]
} {0 1 0 1 1 1}
case kit_report_kinds {each check's kinds of finding are counted by cells and items} {
    lassign [kit_report_run kinds [file join $cases kit_report_findings.json]] status output text
    list [kit_report_rows $text "DRC with the manufacturing grid" "| kind | cells | findings |"] \
        [kit_report_rows $text "LVS" "| kind | cells | findings |"] \
        [kit_report_rows $text "LEF against layout" "| kind | cells | findings |"]
} {{{| li.3 (KLayout) | 1 | 1 |} {| m1.6 (KLayout) | 1 | 1 |} {| met1.6 (Magic) | 1 | 1 |}} {{| layout against schematic | 1 | 1 |} {| not judged | 1 | 1 |}} {{| pins | 1 | 1 |}}}
case kit_report_not_judged {every finding is listed, a cell that signoff could not judge with its message} {
    lassign [kit_report_run not_judged [file join $cases kit_report_findings.json]] status output text
    kit_report_rows $text "LVS" "| cell | item | status | signoff's text |"
} {{| sky130_fd_sc_hd__buf_4 | - | fail | 8 nets in the layout, 7 in the schematic |} {| sky130_fd_sc_hd__inv_2 | - | not judged | Magic could not extract the layout |}}
case kit_report_seam_access {the seam and access parts come from their reports, with links} {
    lassign [kit_report_run seam_access [file join $cases kit_report_findings.json]] status output text
    list [regexp {\| 1 \| seam continuity \| 3 \| 2 \| 19 \| \[tests/cases/kit_report_seam.md\]\(\.\./\.\./\.\./tests/cases/kit_report_seam.md\) \| qa/seam.tcl \(make seam\) \|} $text] \
        [regexp {\| 3 \| on-track access \| 4 \| 3 \| 3 \|} $text] \
        [regexp {\| 3 \| OpenROAD pin access \| 3 \| 1 \| 1 \|} $text] \
        [kit_report_rows $text "Seam continuity" "| kind | rules | findings |"]
} {1 1 1 {{| own hvtp | 1 | 8 |} {| own psdm | 1 | 6 |} {| sky130A.lydrc | 2 | 3 |} {| sky130A_mr.drc | 1 | 2 |}}}

case kit_report_overlap {pins whose li1 overlaps li1 OBS are counted by pin and cell from the access report} {
    lassign [kit_report_run overlap [file join $cases kit_report_findings.json] \
        --access [file join $cases kit_report_access_overlap.md]] status output text
    list $status [regexp {\| 3 \| pin li1 over li1 OBS \| 4 \| 2 \| 2 \| } $text]
} {0 1}
case kit_report_overlap_none {an access report with no overlap gives a row of none} {
    lassign [kit_report_run overlap_none [file join $cases kit_report_findings.json]] status output text
    list $status [regexp {\| 3 \| pin li1 over li1 OBS \| 4 \| 0 \| 0 \| } $text]
} {0 1}

# The cells with the most findings, in both orders
puts "tests: kit report order of the cells with the most findings"
case kit_report_most_first {inv_2 with two findings comes before buf_4 with one} {
    lassign [kit_report_run most_first [file join $cases kit_report_findings.json]] status output text
    kit_report_rows $text "DRC with the manufacturing grid" "| cell with the most findings | findings |"
} {{| sky130_fd_sc_hd__inv_2 | 2 |} {| sky130_fd_sc_hd__buf_4 | 1 |}}
case kit_report_most_reversed {buf_4 with two findings comes before inv_2 with one} {
    lassign [kit_report_run most_reversed [file join $cases kit_report_reversed.json]] status output text
    kit_report_rows $text "DRC with the manufacturing grid" "| cell with the most findings | findings |"
} {{| sky130_fd_sc_hd__buf_4 | 2 |} {| sky130_fd_sc_hd__inv_2 | 1 |}}
case kit_report_most_larger_last {the larger count is picked when it comes last} {
    kit_report::most {cell_a 1 cell_b 3}
} {{cell_b 3} {cell_a 1}}
case kit_report_most_larger_first {the larger count is picked when it comes first} {
    kit_report::most {cell_a 3 cell_b 1}
} {{cell_a 3} {cell_b 1}}
case kit_report_most_limit {six cells with findings give the five with the most} {
    kit_report::most {c_1 1 c_2 2 c_3 3 c_4 4 c_5 5 c_6 6}
} {{c_6 6} {c_5 5} {c_4 4} {c_3 3} {c_2 2}}
case kit_report_most_tie {equal counts go by name} {
    kit_report::most {cell_b 2 cell_a 2}
} {{cell_a 2} {cell_b 2}}

# Reports that stop the driver
puts "tests: kit report refusals"
foreach {name file pattern} {
    no_lef kit_report_no_lef.json {FAIL \S+kit_report_no_lef.json has no lef check}
    garbled kit_report_garbled.json {FAIL garbled JSON in \S+kit_report_garbled.json}
    error kit_report_error.json {FAIL signoff gave SIGNOFF ERROR in \S+kit_report_error.json}
    missing kit_report_nothing.json {FAIL no signoff report \S+kit_report_nothing.json}
    stranger kit_report_stranger.json {FAIL item run \(error: signoff itself failed [^\n]*names no cell of the run}
    unjudged kit_report_unjudged.json {FAIL the drc check of \S+ judged no item of sky130_fd_sc_hd__buf_4}
} {
    case kit_report_$name "the driver fails on $file" {
        lassign [kit_report_run $name [file join $cases $file]] status output text
        list $status [regexp $pattern $output] $text
    } {1 1 {}}
}
case kit_report_nokit_cell {a cell that the kit's LEF does not hold fails, naming it} {
    lassign [kit_report_run nokit_cell [file join $cases kit_report_findings.json] \
        --cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nokit_1}] status output text
    list $status [regexp {FAIL the kit's LEF \S+ holds no macro sky130_fd_sc_hd__nokit_1$} $output] $text
} {1 1 {}}
case kit_report_cell_twice {a cell given twice fails} {
    lassign [kit_report_run cell_twice [file join $cases kit_report_findings.json] \
        --cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__inv_2}] status output text
    list $status [regexp {FAIL sky130_fd_sc_hd__inv_2 given twice} $output]
} {1 1}
foreach {name option file pattern} {
    seam_missing --seam kit_report_nothing.md {FAIL no seam report \S+kit_report_nothing.md}
    seam_sum --seam kit_report_seam_sum.md {FAIL the rules of \S+ add up to 20 findings, not 19}
    seam_cells --seam kit_report_seam_cells.md {FAIL \S+ lists 2 cells with findings and 2 without, not 3}
    access_missing --access kit_report_nothing.md {FAIL no access report \S+kit_report_nothing.md}
    access_count --access kit_report_access_count.md {FAIL \S+ lists 3 pins under ontrack, not 2}
    access_garbled --access kit_report_access_garbled.md {FAIL garbled pin 'sky130_fd_sc_hd__dlclkp_1' under 'Pins with no OpenROAD access point'}
    access_no_overlap --access kit_report_access_no_overlap.md {FAIL \S+ has no section 'Pins whose li1 overlaps li1 OBS'}
    access_overlap_count --access kit_report_access_overlap_count.md {FAIL \S+ lists 2 pins of 2 macros under overlaps, not 3 of 2}
} {
    case kit_report_$name "the driver fails on $file as $option" {
        lassign [kit_report_run $name [file join $cases kit_report_findings.json] $option [file join $cases $file]] status output text
        list $status [regexp $pattern $output] $text
    } {1 1 {}}
}

# Per-cell views cut from the kit's files
puts "tests: kit report per-cell views"
case kit_report_cut_spice {a subcircuit comes with the subcircuits that it places, those first} {
    set path [file join $cases kit_report_nested.spice]
    set text [kit_report::cut_spice [kit_report::read_spice $path] nested_pair $path]
    lmap line [split $text \n] {
        if {![string match .* $line]} continue
        set line
    }
} {{.subckt nested_inv A VGND VNB VPB VPWR Y} .ends {.subckt nested_pair A VGND VNB VPB VPWR Y} .ends}
case kit_report_spice_no_cell {a cell that the SPICE does not hold fails} -body {
    set path [file join $cases kit_report_nested.spice]
    refused {kit_report::cut_spice [kit_report::read_spice $path] nested_nokit $path}
} -result {kit_report: the kit's SPICE * holds no .subckt nested_nokit} -match glob
case kit_report_spice_unended {a SPICE that ends inside a subcircuit fails} -body {
    refused {kit_report::read_spice [file join $cases kit_report_unended.spice]}
} -result {kit_report: * ends inside .subckt unended_inv} -match glob
case kit_report_cut_lef {the cut LEF holds the header, one macro and END LIBRARY} {
    set lef [kit_report::read_lef [kit_files::pdk_file $kit_report::kit_lef]]
    set path [file join $work kit_report_inv_2.lef]
    kit_report::write_text $path [kit_report::cut_lef $lef sky130_fd_sc_hd__inv_2]
    set macros [access::read_lef $path]
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    list [dict keys $macros] [lindex $lines 0] [lindex $lines end] \
        [string equal [dict get $macros sky130_fd_sc_hd__inv_2 text] [dict get $lef macros sky130_fd_sc_hd__inv_2 text]]
} {sky130_fd_sc_hd__inv_2 {VERSION 5.7 ;} {END LIBRARY} 1}
case kit_report_row_macros {the row macros are the kit's macros 2.72 um high} {
    set lef [kit_report::read_lef [kit_files::pdk_file $kit_report::kit_lef]]
    set cells [kit_report::row_macros $lef]
    list [expr {"sky130_fd_sc_hd__inv_2" in $cells}] \
        [expr {"sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4" in $cells}]
} {1 0}

# Seam continuity tests

source [file join $root qa seam.tcl]
set seam_script [file join $root qa seam.tcl]
set variant_script [file join $root tests cases layout_variant.py]
set built_inv_2 [file join $root build gds burnish__inv_2.gds]

# Run qa/seam on one broken copy of inv_2
proc seam_variant {variant} {
    set folder [file join $::work seam_$variant]
    file mkdir [file join $folder cell]
    set copy [file join $folder cell burnish__inv_2.gds]
    lassign [run [seam::python] $::variant_script $::built_inv_2 $copy $variant] status output
    if {$status != 0} { error "the variant $variant was not written: $output" }
    lassign [run tclsh $::seam_script --out [file join $folder run] --library $copy] status output
    set findings [lsearch -all -inline [split $output \n] {seam: FINDING *}]
    puts [join [lrange $findings 0 2] \n]
    if {[llength $findings] > 3} { puts "    and [expr {[llength $findings] - 3}] more findings" }
    puts [join [lsearch -all -inline -regexp [split $output \n] {seam: (FAIL|PASS)}] \n]
    list $status $output
}

# This library's cells in every arrangement
puts "tests: seam on the built cells"
case seam_built {the built cells give no finding in any arrangement} {
    set cells [lsort [glob -directory [file join $root build gds] burnish__*.gds]]
    lassign [run tclsh $seam_script --out [file join $work seam_built] --library {*}$cells] status output
    puts [join [lsearch -all -inline -regexp [split $output \n] {PASS|FAIL|FINDING}] \n]
    list $status [regexp "seam: PASS \[0-9\]+ arrangements of [llength $cells] cells, no finding" $output]
} {0 1}

# Broken copies, each just past or just at a limit
puts "tests: seam on broken copies of inv_2"
foreach {variant pattern} {
    nwell_short {FINDING \S+ burnish__inv_2 right \S+ nwell [^\n]*does not reach the right boundary}
    nsdm_short {FINDING \S+ burnish__inv_2 right \S+ nsdm [^\n]*does not reach the right boundary}
    met1_short {FINDING \S+ burnish__inv_2 right \S+ met1 }
    lvtn_0.375 {FINDING \S+ burnish__inv_2 right \S+ lvtn [^\n]*0\.375}
    lvtn_left {FINDING \S+ burnish__inv_2 [^\n]* lvtn\.4b }
    hvtp_none {FINDING \S+ burnish__inv_2 [^\n]* hvtp\.1 }
    hvtp_band_only {FINDING \S+ burnish__inv_2 [^\n]* hvtp\.1 }
} {
    case seam_$variant "inv_2 as $variant is found" {
        lassign [seam_variant $variant] status output
        list $status [regexp $pattern $output]
    } {1 1}
}
foreach variant {nwell_exact lvtn_0.380} {
    case seam_$variant "inv_2 as $variant is clean" {
        lassign [seam_variant $variant] status output
        list $status [regexp {seam: PASS} $output]
    } {0 1}
}

# Inputs that stop the check
puts "tests: seam refusals"
case seam_no_standardc {a cell without areaid.standardc fails} {
    lassign [seam_variant no_standardc] status output
    list $status [regexp {FAIL [^\n]*has no areaid\.standardc \(81/4\)} $output]
} {1 1}
case seam_missing_gds {a missing layout fails} {
    lassign [run tclsh $seam_script --out [file join $work seam_missing] --library [file join $work nothing.gds]] status output
    list $status [regexp {seam: FAIL no layout } $output]
} {1 1}
case seam_missing_deck {a missing kit deck fails} -body {
    refused {seam::write_feol_deck [file join $work no_deck.lydrc] [file join $work copy.lydrc]}
} -result {seam: no kit deck *no_deck.lydrc} -match glob
case seam_no_switch {a kit deck without its front-end switch line fails} -body {
    refused {seam::write_feol_deck [file join $cases seam_no_switch.lydrc] [file join $work copy.lydrc]}
} -result {seam: the front-end switch line 'FEOL = false' was not found once in *} -match glob
case seam_switch_on {the copy of the kit's deck turns on only the front-end switch} {
    set copy [seam::write_feol_deck [seam::pdk_file $seam::feol_deck] [file join $work feol.lydrc]]
    set handle [open [seam::pdk_file $seam::feol_deck]]
    set original [split [read $handle] \n]
    close $handle
    set handle [open $copy]
    set changed [split [read $handle] \n]
    close $handle
    set differences {}
    foreach old $original new $changed {
        if {$old ne $new} { lappend differences $new }
    }
    set differences
} {{FEOL    = true # front-end-of-line checks}}
case seam_no_report {a deck report that was not written fails} -body {
    refused {seam::read_report [file join $work no_report.xml]}
} -result {seam: the kit's deck wrote no report *no_report.xml} -match glob
case seam_report_items {a deck report gives each marker's rule, cell and first point} {
    seam::read_report [file join $cases seam_report.xml]
} {{lvtn.4b burnish__inv_2 1.36 0.984} {hvtp.1 library 12.5 2.72}}
case seam_report_garbled {a deck report with an item that has no point fails} -body {
    refused {seam::read_report [file join $cases seam_report_garbled.xml]}
} -result {seam: garbled item in *} -match glob
case seam_findings_truncated {a findings file without its END line fails} -body {
    refused {seam::read_findings [file join $cases seam_truncated.findings]}
} -result {seam: * has no END line; the row builder stopped early} -match glob
case seam_findings_garbled {a findings file with a garbled line fails} -body {
    refused {seam::read_findings [file join $cases seam_garbled.findings]}
} -result {seam: garbled line 'FINDING burnish__inv_2:C|C right x=1.84 nwell 1.305' in *} -match glob

# Smallest lvtn to hvtp distance, with the smaller value first and last
case seam_smallest_first {the smallest distance is found when it comes first} {
    seam::smallest_distances [dict create a [dict create distances {cell_a 0.400}] b [dict create distances {cell_a 0.520}]]
} {cell_a 0.400}
case seam_smallest_last {the smallest distance is found when it comes last} {
    seam::smallest_distances [dict create a [dict create distances {cell_a 0.520}] b [dict create distances {cell_a 0.400}]]
} {cell_a 0.400}
case seam_smallest_none {a cell without lvtn keeps no distance} {
    seam::smallest_distances [dict create a [dict create distances {cell_a none}] b [dict create distances {cell_a 0.450}]]
} {cell_a 0.450}

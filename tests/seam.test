# Seam continuity tests

source [file join $root qa seam.tcl]
set seam_script [file join $root qa seam.tcl]
set variant_script [file join $root tests cases layout_variant.py]
set built_inv_2 [file join $root build gds burnish__inv_2.gds]

# Run qa/seam on one broken copy of inv_2, once for each variant
proc seam_variant {variant} {
    if {[info exists ::seam_runs($variant)]} {
        return $::seam_runs($variant)
    }
    set folder [file join $::work seam_$variant]
    file mkdir [file join $folder cell]
    set copy [file join $folder cell burnish__inv_2.gds]
    lassign [run [kit_files::python] $::variant_script $::built_inv_2 $copy $variant] status output
    if {$status != 0} { error "the variant $variant was not written: $output" }
    lassign [run tclsh $::seam_script --out [file join $folder run] --library $copy --jobs 2] status output
    set findings [lsearch -all -inline [split $output \n] {seam: FINDING *}]
    puts [join [lrange $findings 0 2] \n]
    if {[llength $findings] > 3} { puts "    and [expr {[llength $findings] - 3}] more findings" }
    puts [join [lsearch -all -inline -regexp [split $output \n] {seam: (FAIL|PASS)}] \n]
    set ::seam_runs($variant) [list $status $output]
}

# Name the arrangements in which a side of the cell, in its own frame, meets another cell
proc seam_sides_at_seams {rows side} {
    set places [dict get [seam::read_rows $rows] places]
    set found {}
    foreach place $places {
        lassign $place row cell role orientation - - left bottom right
        if {$role ne "check"} { continue }
        set facing [expr {$orientation in {FN S} ? ($side eq "right" ? "left" : "right") : $side}]
        set edge [expr {$facing eq "right" ? $right : $left}]
        foreach other $places {
            lassign $other other_row - - - - - other_left other_bottom other_right
            if {$other_row eq $row && $other_bottom == $bottom
                    && ($facing eq "right" ? $other_left == $edge : $other_right == $edge)} {
                lappend found $row
            }
        }
    }
    lsort -unique $found
}

# Name the arrangements that hold a finding of the given pattern
proc seam_rows_found {output pattern} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp "^seam: FINDING (\\S+) $pattern" $line -> row]} { lappend found $row }
    }
    lsort -unique $found
}

# This library's cells in every arrangement
puts "tests: seam on the built cells"
case seam_built {the built cells give no finding in any arrangement} {
    set cells [lsort [glob -directory [file join $root build gds] burnish__*.gds]]
    lassign [run tclsh $seam_script --out [file join $work seam_built] --library {*}$cells --jobs 2] status output
    puts [join [lsearch -all -inline -regexp [split $output \n] {PASS|FAIL|FINDING}] \n]
    list $status [regexp "seam: PASS \[0-9\]+ arrangements of [llength $cells] cells, no finding" $output]
} {0 1}

# Broken copies, each just past or just at a limit
puts "tests: seam on broken copies of inv_2"
foreach {variant pattern} {
    nwell_short {FINDING \S+ burnish__inv_2 N right \S+ nwell [^\n]*does not reach the right boundary}
    nsdm_short {FINDING \S+ burnish__inv_2 N right \S+ nsdm [^\n]*does not reach the right boundary}
    met1_short {FINDING \S+ burnish__inv_2 N right \S+ met1 }
    lvtn_0.375 {FINDING \S+ burnish__inv_2 N right \S+ lvtn [^\n]*0\.375}
    lvtn_left {FINDING \S+ burnish__inv_2 [^\n]* lvtn\.4b }
    hvtp_none {FINDING \S+ burnish__inv_2 [^\n]* hvtp\.1 }
    hvtp_band_only {FINDING \S+ burnish__inv_2 [^\n]* hvtp\.1 }
} {
    case seam_$variant "inv_2 as $variant is found" {
        lassign [seam_variant $variant] status output
        list $status [regexp $pattern $output]
    } {1 1}
}
case seam_flipped_right {a fault on the right side of a flipped copy names FN and the right side} {
    lassign [seam_variant nwell_short] status output
    list $status [regexp {FINDING \S+:C\|FN\(C\):\S+ burnish__inv_2 FN right x=\S+ nwell [^\n]*does not reach the right boundary} $output] \
        [regexp {FINDING \S+ burnish__inv_2 \S+ left x=\S+ nwell [^\n]*does not reach} $output]
} {1 1 0}

# hvtp at the sides and across VPWR
puts "tests: seam on hvtp and psdm at the sides and rails"
case seam_hvtp_rail_short {two rows whose hvtp stop 0.005 short of the VPWR line are found} {
    lassign [seam_variant hvtp_rail_short] status output
    list $status [regexp {FINDING \S+:vpwr burnish__inv_2 N vpwr hvtp 2\.719 to 2\.721: hvtp of the two rows does not cover the VPWR line} $output]
} {1 1}
case seam_hvtp_side_cut {hvtp cut back 0.01 from the right side is found by the own rule} {
    lassign [seam_variant hvtp_side_cut] status output
    list $status [regexp {FINDING \S+ burnish__inv_2 N right x=\S+ hvtp 2\.34 to 2\.72: hvtp does not reach the right boundary} $output]
} {1 1}
case seam_hvtp_no_foot {a removed right hvtp foot is found in every arrangement with that side at a seam} {
    lassign [seam_variant hvtp_no_foot] status output
    set expected [seam_sides_at_seams [file join $work seam_hvtp_no_foot run library.rows] right]
    set found [seam_rows_found $output {burnish__inv_2 \S+ \S+ x=\S+ hvtp 2\.34 to 2\.53: hvtp does not reach the right boundary}]
    puts "    the right side meets a cell in [llength $expected] arrangements, found in [llength $found]"
    list $status [expr {[llength $expected] > 0}] [expr {$found eq $expected}] [llength [seam_rows_found $output {burnish__inv_2 \S+ \S+ x=\S+ hvtp [^\n]*left boundary}]]
} {1 1 1 0}
case seam_psdm_corner {psdm ending 0.005 below VPWR is found by a rail rule in a shifted corner arrangement} {
    lassign [seam_variant psdm_vpwr_short] status output
    list $status [regexp {FINDING burnish__inv_2:corner:shift[+-][1-9][0-9]*:\S+ burnish__inv_2 (N|FS) vpwr psdm 2\.719 to 2\.721: psdm of the two rows does not cover the VPWR line} $output]
} {1 1}

foreach variant {nwell_exact lvtn_0.380 hvtp_rail_exact} {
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
case seam_no_threads {a kit deck without its thread line fails} -body {
    refused {seam::write_feol_deck [file join $cases seam_no_threads.lydrc] [file join $work copy.lydrc]}
} -result {seam: the thread line 'threads(N)' was not found once in *} -match glob
case seam_two_threads {a kit deck with two thread lines fails} -body {
    refused {seam::write_feol_deck [file join $cases seam_two_threads.lydrc] [file join $work copy.lydrc]}
} -result {seam: the thread line 'threads(N)' was not found once in *} -match glob
case seam_no_thr {a first deck that does not read thr fails} -body {
    refused {seam::check_mr_deck [file join $cases seam_no_thr.drc]}
} -result {seam: seam_no_thr.drc does not set its threads from $thr, so -rd thr=1 would be ignored}
case seam_mr_thr {the kit's first deck reads thr} {
    file tail [seam::check_mr_deck [kit_files::pdk_file $seam::mr_deck]]
} {sky130A_mr.drc}
case seam_switch_on {the copy of the kit's deck turns on only the front-end switch} {
    set copy [seam::write_feol_deck [kit_files::pdk_file $seam::feol_deck] [file join $work feol.lydrc]]
    set handle [open [kit_files::pdk_file $seam::feol_deck]]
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
} {{FEOL    = true # front-end-of-line checks} threads(1)}
case seam_no_report {a deck report that was not written fails} -body {
    refused {seam::read_report [file join $work no_report.xml]}
} -result {seam: the kit's deck wrote no report *no_report.xml} -match glob
case seam_report_items {a deck report gives each marker's rule, cell, first point and bounding box} {
    seam::read_report [file join $cases seam_report.xml]
} {{lvtn.4b burnish__inv_2 1.36 0.984 1.21 0.271 1.36 0.984} {hvtp.1 library 12.5 2.72 12.5 2.72 12.69 2.91}}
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

# Kit report examples: the first cell by name for each own rule, in both orders
proc example_results {first second} {
    dict create a [dict create findings [list $first]] b [dict create findings [list $second]]
}
set finding_b {own row1 kit_b {N left x=0} psdm 1.355 1.715 {psdm does not reach the left boundary}}
set finding_a {own row2 kit_a {FN right x=2.76} psdm 1.355 1.715 {psdm does not reach the right boundary}}
case seam_example_first {the first cell by name is the example when it comes first} {
    lindex [dict get [seam::own_examples [example_results $finding_a $finding_b]] psdm] 0
} kit_a
case seam_example_last {the first cell by name is the example when it comes last} {
    lindex [dict get [seam::own_examples [example_results $finding_b $finding_a]] psdm] 0
} kit_a
case seam_example_deck {a deck finding gives no own example} {
    seam::own_examples [example_results {deck row1 kit_a {N} m5.2 0 1 marker} {deck row2 kit_b {N} m5.2 0 1 marker}]
} {}
case seam_meaning_unknown {an own rule without a meaning fails} -body {
    refused {seam::meaning spare_layer}
} -result {seam: no meaning for own rule spare_layer}

# Corner shifts of a wide cell
puts "tests: seam corner shifts"
case seam_shifts_wide {the corner shifts of a 13-site cell hold -13, -10, 0 and 13 beside the range} {
    lassign [run [kit_files::python] -c "import sys; sys.path.insert(0, '[file join $root qa]'); import seam_rows; print(*seam_rows.corner_shifts(13))"] status output
    list $status $output
} {0 {-13 -10 -4 -3 -2 -1 0 1 2 3 4 13}}
case seam_shifts_narrow {the corner shifts of a 4-site cell hold no shift twice} {
    lassign [run [kit_files::python] -c "import sys; sys.path.insert(0, '[file join $root qa]'); import seam_rows; print(*seam_rows.corner_shifts(4))"] status output
    list $status $output
} {0 {-4 -3 -2 -1 0 1 2 3 4}}

# Deck markers inside a kit cell of a row that holds this library's cell
puts "tests: seam markers inside kit cells"
proc seam_kit_markers {kit_report} {
    set mixed [seam::read_rows [file join $::cases seam_mixed.rows]]
    set library [seam::deck_findings sky130A.lydrc [seam::read_report [file join $::cases seam_mixed_report.xml]] \
        [dict get $mixed rows] [dict get $mixed places] library library burnish__inv_2]
    set known [dict create]
    if {$kit_report ne ""} {
        set own [seam::read_rows [file join $::cases seam_kit_own.rows]]
        set kit [seam::deck_findings sky130A.lydrc [seam::read_report [file join $::cases $kit_report]] \
            [dict get $own rows] [dict get $own places] kit_01 kit sky130_fd_sc_hd__inv_2]
        foreach mark [dict get $kit own_marks] { dict set known $mark 1 }
    }
    set judged [seam::kit_marker_findings [dict get $library kit_markers] [dict get $mixed places] $known]
    list [llength [dict get $library findings]] [dict get $judged matched] \
        [lmap finding [dict get $judged findings] {lrange $finding 1 2}]
}
case seam_kit_marker_found {a marker inside a kit cell of a mixed row is a finding on each row} {
    seam_kit_markers ""
} {0 0 {{burnish__inv_2:inv|C|inv:alone burnish__inv_2} {burnish__inv_2:inv|C|inv:vgnd burnish__inv_2}}}
case seam_kit_marker_own {a marker also inside the kit cell in its own rows is no finding} {
    seam_kit_markers seam_kit_own_report.xml
} {0 1 {}}
case seam_kit_marker_own_flipped {a marker at the same place of a flipped copy in the kit cell's own rows is no finding} {
    seam_kit_markers seam_kit_own_top_report.xml
} {0 1 {}}
case seam_kit_marker_moved {a marker 0.005 away from the one in the kit cell's own rows is a finding} {
    lrange [seam_kit_markers seam_kit_own_moved_report.xml] 1 2
} {0 {{burnish__inv_2:inv|C|inv:alone burnish__inv_2} {burnish__inv_2:inv|C|inv:vgnd burnish__inv_2}}}
case seam_kit_marker_unplaced {a marker inside a cell that no row places fails} -body {
    set mixed [seam::read_rows [file join $cases seam_mixed.rows]]
    refused {seam::deck_findings sky130A.lydrc {{hvtp.1 sky130_fd_sc_hd__buf_4 1 2 1 2 1.2 2.2}} \
        [dict get $mixed rows] [dict get $mixed places] library library burnish__inv_2}
} -result {seam: sky130A.lydrc marker hvtp.1 lies inside sky130_fd_sc_hd__buf_4, which no row places}
case seam_rows_garbled_place {a row list with a garbled placement fails} -body {
    set path [file join $work garbled.rows]
    set handle [open $path w]
    puts $handle "ROW burnish__inv_2:C|C:alone 0 4 -0.24 2.96"
    puts $handle "PLACE burnish__inv_2:C|C:alone burnish__inv_2 check NE 0.19 0 0.19 0 2.03 2.72"
    close $handle
    refused {seam::read_rows $path}
} -result {seam: garbled line 'PLACE burnish__inv_2:C|C:alone burnish__inv_2 check NE *} -match glob
case seam_rows_place_no_row {a placement in a row that the list does not hold fails} -body {
    set path [file join $work orphan.rows]
    set handle [open $path w]
    puts $handle "ROW burnish__inv_2:C|C:alone 0 4 -0.24 2.96"
    puts $handle "PLACE burnish__inv_2:C|C:vgnd burnish__inv_2 check N 0.19 0 0.19 0 2.03 2.72"
    close $handle
    refused {seam::read_rows $path}
} -result {seam: burnish__inv_2 is placed in burnish__inv_2:C|C:vgnd, which is no row of *} -match glob

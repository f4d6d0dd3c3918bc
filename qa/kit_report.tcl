# Kit report

package require json

namespace eval kit_report {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable kit_gds sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
    variable kit_lef sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
    variable kit_spice sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    variable config signoff/kit.toml
    variable checks {lef drc lvs}
    variable titles {lef "LEF against layout" drc "DRC with the manufacturing grid" lvs "LVS"}
    variable use_cases {seam 1 ontrack 3 overlap 3 pinaccess 3 lef 2 drc 3 lvs -}
    variable most 5
    variable usage "usage: tclsh qa/kit_report.tcl --name NAME (--cells CELL ... | --all) --seam REPORT --access REPORT --out REPORT ?--cores N? ?--how TEXT? ?--json REPORT_JSON?"
}

source [file join $kit_report::here access.tcl]
source [file join $kit_report::here kit_files.tcl]

# Stop with a message naming what failed
proc kit_report::fail {message} {
    return -code error "kit_report: $message"
}

proc kit_report::read_text {path what} {
    if {![file isfile $path]} {
        kit_report::fail "no $what $path"
    }
    set handle [open $path]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    return $text
}

proc kit_report::write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle $text
    close $handle
}

# Read the kit's LEF: each macro's height and text, and the header before the first macro
proc kit_report::read_lef {path} {
    if {[catch {access::read_lef $path} macros]} {
        kit_report::fail [regsub {^access: } $macros {}]
    }
    set text [kit_report::read_text $path LEF]
    if {![regexp -indices -line {^\s*MACRO\s} $text first]} {
        kit_report::fail "no MACRO in $path"
    }
    set header [string range $text 0 [expr {[lindex $first 0] - 1}]]
    dict create header $header macros $macros
}

# List the macros that are one row high
proc kit_report::row_macros {lef} {
    set cells [kit_files::row_macros [dict get $lef macros]]
    if {![llength $cells]} {
        kit_report::fail "no macro 2720 nm high in the kit's LEF"
    }
    return $cells
}

# Refuse cells that the kit's LEF does not hold
proc kit_report::check_cells {lef cells path} {
    set missing [lmap cell $cells {
        if {[dict exists $lef macros $cell]} continue
        set cell
    }]
    if {[llength $missing]} {
        kit_report::fail "the kit's LEF $path holds no macro [join $missing {, }]"
    }
    set twice [lmap cell [lsort -unique $cells] {
        if {[llength [lsearch -all -exact $cells $cell]] == 1} continue
        set cell
    }]
    if {[llength $twice]} {
        kit_report::fail "[join $twice {, }] given twice"
    }
}

# Cut one macro from the kit's LEF, with the LEF's header
proc kit_report::cut_lef {lef cell} {
    set text [string trimright [dict get $lef header]]
    append text \n [dict get $lef macros $cell text] \n "END LIBRARY" \n
}

# Read the kit's subcircuits: name, statement lines, and the names that its lines mention
proc kit_report::read_spice {path} {
    set subcircuits [dict create]
    set name ""
    set number 0
    foreach line [split [kit_report::read_text $path SPICE] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$name eq ""} {
            if {$keyword eq ".subckt"} {
                if {[llength $words] < 2} {
                    kit_report::fail "garbled .subckt line $number of $path"
                }
                set name [lindex $words 1]
                if {[dict exists $subcircuits $name]} {
                    kit_report::fail ".subckt $name is defined twice in $path"
                }
                set lines [list $line]
                set mentions {}
            } elseif {$keyword eq ".ends"} {
                kit_report::fail ".ends without .subckt at line $number of $path"
            }
            continue
        }
        lappend lines $line
        if {$keyword eq ".subckt"} {
            kit_report::fail ".subckt inside .subckt $name at line $number of $path"
        } elseif {$keyword eq ".ends"} {
            dict set subcircuits $name [dict create lines $lines mentions [lsort -unique $mentions]]
            set name ""
        } elseif {![string match {\**} $keyword]} {
            lappend mentions {*}[lrange $words 1 end]
        }
    }
    if {$name ne ""} {
        kit_report::fail "$path ends inside .subckt $name"
    }
    if {![dict size $subcircuits]} {
        kit_report::fail "no .subckt in $path"
    }
    return $subcircuits
}

# Cut one subcircuit, with the kit's subcircuits that it places, those first
proc kit_report::cut_spice {subcircuits cell path} {
    if {![dict exists $subcircuits $cell]} {
        kit_report::fail "the kit's SPICE $path holds no .subckt $cell"
    }
    set order {}
    set waiting [list $cell]
    while {[llength $waiting]} {
        set waiting [lassign $waiting name]
        if {$name in $order} {
            continue
        }
        set order [linsert $order 0 $name]
        foreach word [dict get $subcircuits $name mentions] {
            if {$word ne $name && [dict exists $subcircuits $word] && $word ni $order} {
                lappend waiting $word
            }
        }
    }
    set text ""
    foreach name $order {
        append text [join [dict get $subcircuits $name lines] \n] \n\n
    }
    return $text
}

# Write the per-cell views and the cell list of a run
proc kit_report::write_views {folder cells lef spice spice_path} {
    variable here
    file delete -force $folder
    file mkdir $folder
    set log [file join $folder cells.log]
    if {[catch {exec [kit_files::python] [file join $here kit_cells.py] [kit_files::pdk_file $kit_report::kit_gds] \
            $folder {*}$cells >& $log}]} {
        set last [lindex [split [string trim [kit_report::read_text $log log]] \n] end]
        kit_report::fail "kit_cells.py failed: $last (log $log)"
    }
    foreach cell $cells {
        if {![file isfile [file join $folder $cell.gds]]} {
            kit_report::fail "kit_cells.py wrote no [file join $folder $cell.gds]"
        }
        kit_report::write_text [file join $folder $cell.lef] [kit_report::cut_lef $lef $cell]
        kit_report::write_text [file join $folder $cell.spice] [kit_report::cut_spice $spice $cell $spice_path]
    }
    set names [join [lmap cell $cells {format {"%s"} $cell}] ", "]
    kit_report::write_text [file join $folder cells.toml] \
        "# Cells of the run [file tail $folder], written by qa/kit_report.tcl\n\n\[library\]\ncells = \[$names\]\n"
}

# Write the views of some kit cells from the kit's LEF, read by read_lef, and its SPICE
proc kit_report::write_kit_views {folder cells lef} {
    set spice_path [kit_files::pdk_file $kit_report::kit_spice]
    set spice [kit_report::read_spice $spice_path]
    foreach cell $cells {
        kit_report::cut_spice $spice $cell $spice_path
    }
    kit_report::write_views $folder $cells $lef $spice $spice_path
}

# Run signoff on the written views and return its report.json
# A kit finding makes signoff exit 1, which is no failure of the run.
proc kit_report::run_signoff {name cores} {
    variable root
    variable config
    variable checks
    set log [file join $root build kit $name signoff.log]
    set command [list signoff run $config --only [join $checks ,] -D run=$name -j $cores]
    set status [catch {exec {*}$command >& $log} message options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            kit_report::fail "signoff did not run: $message"
        }
    }
    set lines [split [string trim [kit_report::read_text $log log]] \n]
    foreach line $lines {
        if {[regexp {^(PASS|FAIL|ERROR|OPEN|N/A) } $line]} {
            puts "kit_report:   $line"
        }
    }
    if {$code ni {0 1}} {
        kit_report::fail "signoff exited $code on the run $name: [lindex $lines end] (log $log)"
    }
    file join $root build signoff kit-$name report.json
}

# Read one report.json into findings, refusing what it cannot place
proc kit_report::read_report {path cells} {
    variable checks
    set text [kit_report::read_text $path "signoff report"]
    if {[catch {json::json2dict $text} report]} {
        kit_report::fail "garbled JSON in $path: [lindex [split $report \n] 0]"
    }
    if {[catch {dict size $report}] || ![dict exists $report verdict] || ![dict exists $report checks]} {
        kit_report::fail "$path has no verdict and checks"
    }
    set verdict [dict get $report verdict]
    if {$verdict eq "ERROR"} {
        kit_report::fail "signoff gave SIGNOFF ERROR in $path"
    }
    if {$verdict ni {PARTIAL FAIL}} {
        kit_report::fail "unexpected verdict '$verdict' in $path; a run of some checks is PARTIAL or FAIL"
    }
    set version [expr {[dict exists $report version] ? [dict get $report version] : ""}]
    if {$version eq ""} {
        kit_report::fail "$path names no signoff version"
    }

    set results [dict create]
    foreach check $checks {
        if {![dict exists $report checks $check]} {
            kit_report::fail "$path has no $check check"
        }
        set result [dict get $report checks $check]
        if {[catch {dict exists $result items} has_items] || !$has_items} {
            kit_report::fail "the $check check of $path has no items"
        }
        set items {}
        set judged {}
        foreach item [dict get $result items] {
            if {[catch {dict size $item}] || ![dict exists $item name] || ![dict exists $item status] || ![dict exists $item text]} {
                kit_report::fail "garbled item '$item' in the $check check of $path"
            }
            set name [dict get $item name]
            set status [dict get $item status]
            if {$status ni {pass fail error}} {
                kit_report::fail "unknown status '$status' of $name in the $check check of $path"
            }
            set cell [lindex [split $name /] 0]
            set kind [join [lrange [split $name /] 1 end] /]
            if {$cell ni $cells} {
                kit_report::fail "item $name ($status: [dict get $item text]) of the $check check in $path names no cell of the run"
            }
            lappend judged $cell
            lappend items [list $cell $kind $status [dict get $item text]]
        }
        set unjudged [lmap cell $cells {
            if {$cell in $judged} continue
            set cell
        }]
        if {[llength $unjudged]} {
            kit_report::fail "the $check check of $path judged no item of [join $unjudged {, }]"
        }
        dict set results $check $items
    }
    dict create version $version results $results
}

# Name the kind of a finding
proc kit_report::kind {check kind status text} {
    if {$status eq "error"} {
        return "not judged"
    }
    if {$kind eq ""} {
        return [dict get {lef abstract drc violation lvs "layout against schematic"} $check]
    }
    if {$check eq "drc" && [regexp {^(\S+): } $text -> tool]} {
        return "$kind ($tool)"
    }
    return $kind
}

# Count one check's cells, findings and kinds
proc kit_report::tally {check items} {
    set cells [dict create]
    set kinds [dict create]
    set listed {}
    foreach item $items {
        lassign $item cell kind status text
        if {![dict exists $cells $cell]} {
            dict set cells $cell 0
        }
        if {$status eq "pass"} {
            continue
        }
        dict incr cells $cell
        set name [kit_report::kind $check $kind $status $text]
        dict update kinds $name entry {
            if {![info exists entry]} {
                set entry [dict create items 0 cells {}]
            }
            dict incr entry items
            if {$cell ni [dict get $entry cells]} {
                dict lappend entry cells $cell
            }
        }
        lappend listed [list $cell $kind $status $text]
    }
    set found [dict filter $cells value {[1-9]*}]
    set findings 0
    dict for {cell count} $found {
        incr findings $count
    }
    dict create checked [dict size $cells] found [dict size $found] findings $findings kinds $kinds \
        listed [lsort -index 0 $listed] most [kit_report::most $found]
}

# Pick the cells with the most findings, most first, then by name
proc kit_report::most {counts} {
    variable most
    set pairs [lsort -index 0 [lmap {cell count} $counts {list $cell $count}]]
    lrange [lsort -integer -decreasing -index 1 $pairs] 0 [expr {$most - 1}]
}

# Read the seam report's figures
proc kit_report::read_seam {path} {
    set text [kit_report::read_text $path "seam report"]
    set lines [split $text \n]
    set flat [join $lines " "]
    if {![regexp {Written by qa/seam\.tcl \(([^)]*)\) on ([0-9]+) kit cells} $flat -> how checked]} {
        kit_report::fail "$path has no 'Written by qa/seam.tcl (...) on N kit cells' line"
    }
    set index [lsearch -exact $lines "| arrangements | side seams and rail crossings | findings |"]
    if {$index < 0 || ![regexp {^\| ([0-9]+) \| ([0-9]+) \| ([0-9]+) \|$} [lindex $lines $index+2] -> arrangements seams findings]} {
        kit_report::fail "$path has no arrangements table"
    }
    set rules [kit_report::table $lines "| rule | findings |" $path]
    set kinds [dict create]
    set counted 0
    foreach row $rules {
        lassign $row rule count
        if {[llength $row] != 2 || ![string is integer -strict $count]} {
            kit_report::fail "garbled rule row '[join $row { | }]' in $path"
        }
        if {$rule eq "none"} {
            continue
        }
        incr counted $count
        if {[regexp {^(\S+\.(?:lydrc|drc)) (\S+)$} $rule -> deck name]} {
            dict update kinds $deck entry {
                if {![info exists entry]} {
                    set entry {0 0}
                }
                set entry [list [expr {[lindex $entry 0] + 1}] [expr {[lindex $entry 1] + $count}]]
            }
        } elseif {[regexp {^own (\S+)$} $rule]} {
            dict set kinds $rule [list 1 $count]
        } else {
            kit_report::fail "unknown rule '$rule' in $path"
        }
    }
    if {$counted != $findings} {
        kit_report::fail "the rules of $path add up to $counted findings, not $findings"
    }
    set found 0
    foreach row [kit_report::table $lines "| cell | arrangements | own findings | deck findings |" $path] {
        if {[llength $row] != 4 || ![string is integer -strict [lindex $row 2]] || ![string is integer -strict [lindex $row 3]]} {
            kit_report::fail "garbled cell row '[join $row { | }]' in $path"
        }
        incr found
    }
    if {![regexp {([0-9]+) cells have no finding:} $text -> clean]} {
        kit_report::fail "$path has no line of cells without findings"
    }
    if {$found + $clean != $checked} {
        kit_report::fail "$path lists $found cells with findings and $clean without, not $checked"
    }
    dict create how $how checked $checked found $found findings $findings kinds $kinds
}

# Read the rows of the table under a header line
proc kit_report::table {lines header path} {
    set index [lsearch -exact $lines $header]
    if {$index < 0} {
        kit_report::fail "$path has no table '$header'"
    }
    set rows {}
    foreach line [lrange $lines $index+2 end] {
        if {![string match |* $line]} {
            break
        }
        if {![regexp {^\|(.*)\|$} $line -> inside]} {
            kit_report::fail "garbled table row '$line' in $path"
        }
        lappend rows [lmap cell [split $inside |] {string trim $cell}]
    }
    return $rows
}

# Read a list section of the access report: pins as "cell pin", or None
proc kit_report::pin_list {lines title path} {
    set index [lsearch -exact $lines "## $title"]
    if {$index < 0} {
        kit_report::fail "$path has no section '$title'"
    }
    set body [string trim [lindex $lines $index+2]]
    if {$body eq "None."} {
        return {}
    }
    # Take one pin at a time, since the orientations in brackets hold commas too
    set pins {}
    set rest $body
    while {$rest ne ""} {
        if {![regexp {^([^ ,]+) ([^ ,]+)(?: \([^)]*\))?(?:, |$)(.*)$} $rest -> cell pin rest]} {
            kit_report::fail "garbled pin '[lindex [split $rest ,] 0]' under '$title' in $path"
        }
        lappend pins [list $cell $pin]
    }
    return $pins
}

# Read the access report's figures
proc kit_report::read_access {path} {
    set text [kit_report::read_text $path "access report"]
    set lines [split $text \n]
    set flat [join $lines " "]
    if {![regexp {Written by qa/access_report\.tcl \(([^)]*)\) from qa/access\.tcl and qa/pinaccess\.tcl on ([0-9]+) kit\s+macros} $flat -> how both]} {
        kit_report::fail "$path has no 'Written by qa/access_report.tcl (...) on N kit macros' line"
    }
    set rows [kit_report::table $lines "| check | pins checked | pins without access | clock pins checked | clock pins without access |" $path]
    set figures [dict create]
    foreach row $rows {
        if {[llength $row] != 5 || [llength [lsearch -all -regexp -not [lrange $row 1 end] {^[0-9]+$}]]} {
            kit_report::fail "garbled check row '[join $row { | }]' in $path"
        }
        switch -glob -- [lindex $row 0] {
            "on-track*" { dict set figures ontrack [lrange $row 1 end] }
            "OpenROAD*" { dict set figures pinaccess [lrange $row 1 end] }
            default { kit_report::fail "unknown check '[lindex $row 0]' in $path" }
        }
    }
    foreach check {ontrack pinaccess} {
        if {![dict exists $figures $check]} {
            kit_report::fail "$path has no $check row"
        }
    }
    set index [lsearch -exact $lines "## Macros that only the on-track check reads"]
    if {$index < 0} {
        kit_report::fail "$path has no section 'Macros that only the on-track check reads'"
    }
    set body [string trim [lindex $lines $index+4]]
    set grid_only [expr {$body eq "None." ? 0 : [llength [split $body ,]]}]
    set disagree [kit_report::table $lines "| cell | pin | on-track points | least router points | verdict |" $path]
    set router_only [llength [lsearch -all -exact -index 4 $disagree "router only"]]
    set lists [dict create]
    foreach {check title} {ontrack "Pins with no on-track point" clock "Clock pins with no on-track point" \
            pinaccess "Pins with no OpenROAD access point"} {
        dict set lists $check [kit_report::pin_list $lines $title $path]
    }

    # Hold each list to its count in the table
    foreach {check list column} {ontrack ontrack 1 ontrack clock 3 pinaccess pinaccess 1} {
        set count [lindex [dict get $figures $check] $column]
        if {[llength [dict get $lists $list]] != $count} {
            kit_report::fail "$path lists [llength [dict get $lists $list]] pins under $list, not $count"
        }
    }
    set result [dict create how $how router_only $router_only overlap [kit_report::read_overlaps $lines $path]]
    foreach {check macros} [list ontrack [expr {$both + $grid_only}] pinaccess $both] {
        lassign [dict get $figures $check] pins pins_without clock_pins clock_without
        set cells [lsort -unique [lmap pin [dict get $lists $check] {lindex $pin 0}]]
        dict set result $check [dict create checked $macros found [llength $cells] pins $pins \
            pins_without $pins_without clock_pins $clock_pins clock_without $clock_without]
    }
    return $result
}

# Read the access report's pins whose li1 overlaps li1 OBS of their macro
proc kit_report::read_overlaps {lines path} {
    set index [lsearch -exact $lines "## Pins whose li1 overlaps li1 OBS"]
    if {$index < 0} {
        kit_report::fail "$path has no section 'Pins whose li1 overlaps li1 OBS'"
    }
    set flat [join [lrange $lines $index end] " "]
    if {![regexp {Every pin of the ([0-9]+) macros that the on-track check reads} $flat -> checked]
            || ![regexp {([0-9]+) pins of ([0-9]+) macros overlap\.} $flat -> pins cells]} {
        kit_report::fail "$path has no count of macros read and pins that overlap OBS"
    }
    set rows [kit_report::table [lrange $lines $index end] "| cell | pin | overlap (um) |" $path]
    if {$rows eq {{none {} {}}}} {
        set rows {}
    }
    foreach row $rows {
        if {[llength $row] != 3 || ![regexp {^(-?[0-9]+\.[0-9]{3} ){3}-?[0-9]+\.[0-9]{3}$} [lindex $row 2]]} {
            kit_report::fail "garbled overlap row '[join $row { | }]' in $path"
        }
    }

    # Hold the rows to the counts above them
    set listed_pins [llength [lsort -unique [lmap row $rows {lrange $row 0 1}]]]
    set listed_cells [llength [lsort -unique [lmap row $rows {lindex $row 0}]]]
    if {$listed_pins != $pins || $listed_cells != $cells} {
        kit_report::fail "$path lists $listed_pins pins of $listed_cells macros under overlaps, not $pins of $cells"
    }
    dict create checked $checked found $cells pins_without $pins
}

# Give a link from one folder to a file, both under the project
proc kit_report::link {from path} {
    set from [file split [file normalize $from]]
    set to [file split [file normalize $path]]
    set common 0
    while {$common < [llength $from] && $common < [llength $to] - 1 && [lindex $from $common] eq [lindex $to $common]} {
        incr common
    }
    set parts [lrepeat [expr {[llength $from] - $common}] ..]
    file join {*}$parts {*}[lrange $to $common end]
}

proc kit_report::shown {path} {
    variable root
    set normal [file normalize $path]
    if {[string first $root/ $normal] == 0} {
        return [string range $normal [string length $root/] end]
    }
    return $path
}

# Write the report
proc kit_report::report_lines {options tallies version seam access} {
    variable titles
    variable use_cases
    set out [dict get $options out]
    set folder [file dirname [file normalize $out]]
    set how [dict get $options how]
    set cells [dict get $options cells]
    set seam_path [dict get $options seam]
    set access_path [dict get $options access]
    set seam_link "\[[kit_report::shown $seam_path]\]([kit_report::link $folder $seam_path])"
    set access_link "\[[kit_report::shown $access_path]\]([kit_report::link $folder $access_path])"
    set signoff_how "signoff $version, `signoff run signoff/kit.toml --only drc,lef,lvs` ($how)"
    if {[dict get $options json] ne ""} {
        set signoff_how "signoff $version, the given [kit_report::shown [dict get $options json]] ($how)"
    }

    set lines [list "# Kit report of sky130_fd_sc_hd" "" \
        "Written by qa/kit_report.tcl ($how). The checks of this library run on kit cells here," \
        "without a pass mark. `original` is not run, because every kit cell equals itself." "" \
        "A seam finding is one rule broken at one seam or rail crossing of one arrangement, and an access" \
        "finding is one pin without access or one pin whose li1 overlaps li1 OBS of its macro. A signoff" \
        "finding is one item of its report.json that failed, or that signoff could not judge as given" \
        "(not judged), with signoff's text." "" \
        "| use case | check | cells checked | cells with findings | findings | full list | made by |" \
        "|---|---|---|---|---|---|---|" \
        "| [dict get $use_cases seam] | seam continuity | [dict get $seam checked] | [dict get $seam found] | [dict get $seam findings] | $seam_link | qa/seam.tcl ([dict get $seam how]) |"]
    foreach {check title} {ontrack "on-track access" overlap "pin li1 over li1 OBS" pinaccess "OpenROAD pin access"} {
        set figures [dict get $access $check]
        lappend lines "| [dict get $use_cases $check] | $title | [dict get $figures checked] | [dict get $figures found] | [dict get $figures pins_without] | $access_link | qa/[expr {$check eq "pinaccess" ? "pinaccess" : "access"}].tcl, qa/access_report.tcl ([dict get $access how]) |"
    }
    foreach check {lef drc lvs} {
        set tally [dict get $tallies $check]
        lappend lines "| [dict get $use_cases $check] | [dict get $titles $check] | [dict get $tally checked] | [dict get $tally found] | [dict get $tally findings] | below | $signoff_how |"
    }

    # Seam continuity
    lappend lines "" "## Seam continuity" "" \
        "| kind | rules | findings |" "|---|---|---|"
    dict for {kind entry} [dict get $seam kinds] {
        lassign $entry rules count
        lappend lines "| $kind | $rules | $count |"
    }
    if {![dict size [dict get $seam kinds]]} {
        lappend lines "| none | 0 | 0 |"
    }

    # Pin access
    set ontrack [dict get $access ontrack]
    set pinaccess [dict get $access pinaccess]
    lappend lines "" "## Pin access" "" \
        "Every pin but the supply and well pins is counted, clock pins among them." "" \
        "| check | kind of finding | pins checked | clock pins checked | clock pins with the finding |" \
        "|---|---|---|---|---|" \
        "| on-track access | no mcon square on the li1 track grid fits inside the pin | [dict get $ontrack pins] | [dict get $ontrack clock_pins] | [dict get $ontrack clock_without] |" \
        "| OpenROAD pin access | no access point in some orientation | [dict get $pinaccess pins] | [dict get $pinaccess clock_pins] | [dict get $pinaccess clock_without] |" "" \
        "Of the pins with no on-track point, OpenROAD reaches [dict get $access router_only] in every orientation."

    # The three signoff checks
    foreach check {lef drc lvs} {
        set tally [dict get $tallies $check]
        lappend lines "" "## [dict get $titles $check]" "" \
            "signoff's $check check on [dict get $tally checked] cells." ""
        if {![dict size [dict get $tally kinds]]} {
            lappend lines "No finding."
            continue
        }
        lappend lines "| kind | cells | findings |" "|---|---|---|"
        foreach kind [lsort [dict keys [dict get $tally kinds]]] {
            set entry [dict get $tally kinds $kind]
            lappend lines "| $kind | [llength [dict get $entry cells]] | [dict get $entry items] |"
        }
        lappend lines "" "| cell with the most findings | findings |" "|---|---|"
        foreach pair [dict get $tally most] {
            lappend lines "| [lindex $pair 0] | [lindex $pair 1] |"
        }
        lappend lines "" "| cell | item | status | signoff's text |" "|---|---|---|---|"
        foreach finding [dict get $tally listed] {
            lassign $finding cell item status text
            set status [expr {$status eq "error" ? "not judged" : $status}]
            lappend lines "| $cell | [expr {$item eq "" ? "-" : $item}] | $status | [string map {| /} $text] |"
        }
    }
    lappend lines "" "## Cells" "" [join $cells ", "]
    return $lines
}

# Read the command line
proc kit_report::options {arguments} {
    variable usage
    set options [dict create name "" cells {} all 0 seam "" access "" out "" cores 1 how "qa/kit_report.tcl" json ""]
    set key ""
    foreach argument $arguments {
        switch -- $argument {
            --name - --seam - --access - --out - --cores - --how - --json - --cells {
                set key [string range $argument 2 end]
            }
            --all {
                dict set options all 1
                set key ""
            }
            default {
                if {$key eq ""} {
                    kit_report::fail "unexpected argument '$argument'; $usage"
                } elseif {$key eq "cells"} {
                    dict lappend options cells $argument
                } else {
                    dict set options $key $argument
                    set key ""
                }
            }
        }
    }
    if {$key ni {"" cells}} {
        kit_report::fail "--$key needs a value"
    }
    foreach key {name seam access out} {
        if {[dict get $options $key] eq ""} {
            kit_report::fail "give --$key; $usage"
        }
    }
    if {![regexp {^\w[\w.-]*$} [dict get $options name]]} {
        kit_report::fail "the run name '[dict get $options name]' may hold only letters, digits and _ . -"
    }
    if {[dict get $options all] == [expr {[llength [dict get $options cells]] > 0}]} {
        kit_report::fail "give either --cells CELL ... or --all"
    }
    if {![string is integer -strict [dict get $options cores]] || [dict get $options cores] < 1} {
        kit_report::fail "--cores needs a whole number of 1 or more"
    }
    return $options
}

proc kit_report::main {arguments} {
    variable root
    variable checks
    set started [clock seconds]
    set options [kit_report::options $arguments]
    foreach key {seam access out json} {
        if {[dict get $options $key] ne ""} {
            dict set options $key [file normalize [dict get $options $key]]
        }
    }
    cd $root

    # Check every input before the first step
    set lef_path [kit_files::pdk_file $kit_report::kit_lef]
    set lef [kit_report::read_lef $lef_path]
    if {[dict get $options all]} {
        dict set options cells [kit_report::row_macros $lef]
    }
    set cells [dict get $options cells]
    kit_report::check_cells $lef $cells $lef_path
    set seam [kit_report::read_seam [dict get $options seam]]
    set access [kit_report::read_access [dict get $options access]]

    # Run signoff on the kit's views, or read a given report
    set path [dict get $options json]
    if {$path eq ""} {
        if {[auto_execok signoff] eq ""} {
            kit_report::fail "no signoff command on PATH"
        }
        set name [dict get $options name]
        puts "kit_report: run kit-$name, [llength $cells] cells"
        kit_report::write_kit_views [file join $root build kit $name] $cells $lef
        set path [kit_report::run_signoff $name [dict get $options cores]]
    }

    # Read the report and count its findings
    set report [kit_report::read_report $path $cells]
    set tallies [dict create]
    foreach check $checks {
        dict set tallies $check [kit_report::tally $check [dict get $report results $check]]
        set tally [dict get $tallies $check]
        puts "kit_report: $check on [dict get $tally checked] cells: [dict get $tally findings] findings on [dict get $tally found] cells"
    }

    # Write the report, without a pass mark
    set lines [kit_report::report_lines $options $tallies [dict get $report version] $seam $access]
    kit_report::write_text [dict get $options out] [join $lines \n]\n
    puts "kit_report: wrote [kit_report::shown [dict get $options out]] in [expr {[clock seconds] - $started}] s; kit findings carry no pass mark"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {kit_report::main $argv} message]} {
        regsub {^kit_report: } $message {} message
        puts "kit_report: FAIL $message"
        exit 1
    }
}

# Seam continuity check

namespace eval seam {
    variable here [file dirname [file normalize [info script]]]
    variable kit_gds sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
    variable kit_lef sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
    variable feol_deck sky130A/libs.tech/klayout/drc/sky130A.lydrc
    variable mr_deck sky130A/libs.tech/klayout/drc/sky130A_mr.drc
    variable batch_size 40
    variable kit_neighbours {sky130_fd_sc_hd__tapvpwrvgnd_1 sky130_fd_sc_hd__inv_2}
}

source [file join $seam::here access.tcl]
source [file join $seam::here kit_files.tcl]

# Stop with a message naming what failed
proc seam::fail {message} {
    return -code error "seam: $message"
}

# Copy the kit's second deck with its front-end switch on and one thread
proc seam::write_feol_deck {source target} {
    if {![file exists $source]} {
        seam::fail "no kit deck $source"
    }
    set handle [open $source]
    set text [read $handle]
    close $handle
    set count [regsub -all -line {^(FEOL\s*=\s*)false\M} $text {\1true} text]
    if {$count != 1} {
        seam::fail "the front-end switch line 'FEOL = false' was not found once in $source"
    }
    set count [regsub -all -line {^(\s*threads\(\s*)[0-9]+(\s*\))} $text {\11\2} text]
    if {$count != 1} {
        seam::fail "the thread line 'threads(N)' was not found once in $source"
    }
    set handle [open $target w]
    puts -nonewline $handle $text
    close $handle
    return $target
}

# Make sure the kit's first deck takes its thread count from the variable thr
proc seam::check_mr_deck {path} {
    if {![file exists $path]} {
        seam::fail "no kit deck $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\s*threads\(\$thr\)} $text]} {
        seam::fail "[file tail $path] does not set its threads from \$thr, so -rd thr=1 would be ignored"
    }
    return $path
}

# List the kit's macros that are one row high, read with the on-track check's LEF reader
proc seam::row_macros {lef} {
    if {[catch {access::read_lef $lef} read]} {
        seam::fail [regsub {^access: } $read {}]
    }
    set macros [kit_files::row_macros $read]
    if {[llength $macros] == 0} {
        seam::fail "no macro 2.72 high in $lef"
    }
    return $macros
}

# Read the rows that seam_rows.py placed, and each cell placed in them
proc seam::read_rows {path} {
    if {![file exists $path]} {
        seam::fail "no row list $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set rows {}
    set places {}
    set number {-?[0-9]+(?:\.[0-9]+)?}
    foreach line $lines {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp "^ROW (\\S+) ($number) ($number) ($number) ($number)\$" $line -> name left right bottom top]} {
            lappend rows [list $name $left $right $bottom $top]
        } elseif {[regexp "^PLACE (\\S+) (\\S+) (check|kit) (N|FN|FS|S) ($number) ($number) ($number) ($number) ($number) ($number)\$" \
                      $line -> row cell role orientation dx dy left bottom right top]} {
            lappend places [list $row $cell $role $orientation $dx $dy $left $bottom $right $top]
        } else {
            seam::fail "garbled line '$line' in $path"
        }
    }
    if {[llength $rows] == 0} {
        seam::fail "no rows in $path"
    }
    set names [lmap row $rows {lindex $row 0}]
    foreach place $places {
        if {[lindex $place 0] ni $names} {
            seam::fail "[lindex $place 1] is placed in [lindex $place 0], which is no row of $path"
        }
    }
    return [dict create rows $rows places $places]
}

# Read the continuity findings, the lvtn distances and the closing count
proc seam::read_findings {path} {
    if {![file exists $path]} {
        seam::fail "no findings file $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set result [dict create findings {} distances {} end {}]
    foreach line $lines {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[dict get $result end] ne ""} {
            seam::fail "garbled line '$line' after the END line in $path"
        }
        if {[regexp {^FINDING (\S+) (\S+) (N|FN|FS|S) ((?:left|right) x=-?[0-9.]+|vpwr|vgnd) (\S+) (-?[0-9.]+) (-?[0-9.]+) (.+)$} \
                $line -> row cell orientation seam layer low high message]} {
            dict lappend result findings [list own $row $cell "$orientation $seam" $layer $low $high $message]
        } elseif {[regexp {^LVTN_HVTP (\S+) (\S+)$} $line -> cell distance]
                  && ($distance eq "none" || [string is double -strict $distance])} {
            dict set result distances $cell $distance
        } elseif {[regexp {^END rows ([0-9]+) seams ([0-9]+) findings ([0-9]+)$} $line -> rows seams count]} {
            dict set result end [list $rows $seams $count]
        } else {
            seam::fail "garbled line '$line' in $path"
        }
    }
    if {[dict get $result end] eq ""} {
        seam::fail "$path has no END line; the row builder stopped early"
    }
    set count [lindex [dict get $result end] 2]
    if {$count != [llength [dict get $result findings]]} {
        seam::fail "$path promises $count findings and holds [llength [dict get $result findings]]"
    }
    return $result
}

# Read a KLayout report database into category, cell, first point and bounding box
proc seam::read_report {path} {
    if {![file exists $path]} {
        seam::fail "the kit's deck wrote no report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {<report-database>} $text] || ![regexp {<items>|<items/>} $text]} {
        seam::fail "report $path has no items section"
    }
    set items {}
    foreach {- body} [regexp -all -inline {<item>(.*?)</item>} $text] {
        if {![regexp {<category>'?([^<']+)'?</category>} $body -> category]
                || ![regexp {<cell>([^<]*)</cell>} $body -> cell]
                || ![regexp {<value>([^<(]*\([^<]*)</value>} $body -> value]
                || ![regexp {\((-?[0-9.e+-]+),(-?[0-9.e+-]+)} $value -> x y]} {
            seam::fail "garbled item in $path: [string range [string trim $body] 0 80]"
        }
        set xs {}
        set ys {}
        foreach {- px py} [regexp -all -inline {(-?[0-9.e+-]+),(-?[0-9.e+-]+)} $value] {
            if {![string is double -strict $px] || ![string is double -strict $py]} {
                seam::fail "garbled point ($px,$py) in $path"
            }
            lappend xs $px
            lappend ys $py
        }
        regsub {\$.*$} $cell {} cell
        lappend items [list $category $cell $x $y \
            [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    }
    return $items
}

# Name the row that holds a point of the top cell
proc seam::locate {rows x y} {
    foreach row $rows {
        lassign $row name left right bottom top
        if {$x >= $left && $x <= $right && $y >= $bottom && $y <= $top} {
            return $name
        }
    }
    return ""
}

# Move a point of a placed cell into the top cell, or back
proc seam::to_top {place x y} {
    lassign $place - - - orientation dx dy
    lassign [seam::mirror $orientation $x $y] x y
    list [expr {$x + $dx}] [expr {$y + $dy}]
}

proc seam::to_cell {place x y} {
    lassign $place - - - orientation dx dy
    seam::mirror $orientation [expr {$x - $dx}] [expr {$y - $dy}]
}

proc seam::mirror {orientation x y} {
    switch -- $orientation {
        N { list $x $y }
        FN { list [expr {-$x}] $y }
        FS { list $x [expr {-$y}] }
        S { list [expr {-$x}] [expr {-$y}] }
    }
}

# Move a box with either mover, as left, bottom, right and top rounded to 1 nm
proc seam::move_box {mover place left bottom right top} {
    lassign [$mover $place $left $bottom] x1 y1
    lassign [$mover $place $right $top] x2 y2
    lmap value [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {
        format %.3f $value
    }
}

proc seam::inside {place x y} {
    lassign $place - - - - - - left bottom right top
    expr {$x >= $left && $x <= $right && $y >= $bottom && $y <= $top}
}

# Say which placed cell of a row holds a point
proc seam::describe {places row x y} {
    set checked {}
    set kit {}
    foreach place $places {
        lassign $place name cell role orientation
        if {$name ne $row || ![seam::inside $place $x $y]} {
            continue
        }
        if {$role eq "check"} {
            lappend checked $orientation
        } else {
            lappend kit "$cell $orientation"
        }
    }
    if {[llength $checked]} {
        return "[join $checked /] at ($x, $y)"
    } elseif {[llength $kit]} {
        return "at ($x, $y) in [join $kit " and "]"
    }
    return "at ($x, $y)"
}

# Turn deck items into findings on rows or cells, and keep the markers of kit cells
# A marker inside a kit cell of a library batch is only kept here, and judged once the
# kit cell's own rows are known. In a kit batch, the markers of each cell under check
# are kept in that cell's own frame.
proc seam::deck_findings {deck items rows places top kind checked} {
    set findings {}
    set kit_markers {}
    set own_marks {}
    foreach item $items {
        lassign $item category cell x y left bottom right top_y
        if {$cell eq $top} {
            set row [seam::locate $rows $x $y]
            if {$row eq ""} {
                seam::fail "$deck marker $category at ($x, $y) lies in no row"
            }
            set owner [lindex [split $row :] 0]
            lappend findings [list $deck $row $owner [seam::describe $places $row $x $y] $category \
                $bottom $top_y "$category from $deck"]
            if {$kind eq "kit"} {
                set middle_x [expr {($left + $right) / 2.0}]
                set middle_y [expr {($bottom + $top_y) / 2.0}]
                foreach place $places {
                    lassign $place name placed
                    if {$name eq $row && $placed eq $owner && [seam::inside $place $middle_x $middle_y]} {
                        lappend own_marks [list $deck $category $owner \
                            {*}[seam::move_box seam::to_cell $place $left $bottom $right $top_y]]
                    }
                }
            }
        } elseif {$cell in $checked} {
            lappend findings [list $deck inside $cell "N at ($x, $y)" $category $bottom $top_y "$category from $deck"]
            if {$kind eq "kit"} {
                lappend own_marks [list $deck $category $cell {*}[lmap value [list $left $bottom $right $top_y] {
                    format %.3f $value
                }]]
            }
        } elseif {$kind eq "library"} {
            if {[lsearch -exact -index 1 $places $cell] < 0} {
                seam::fail "$deck marker $category lies inside $cell, which no row places"
            }
            lappend kit_markers [list $deck $category $cell {*}[lmap value [list $left $bottom $right $top_y] {
                format %.3f $value
            }]]
        } else {
            lappend findings [list $deck inside $cell "N at ($x, $y)" $category $bottom $top_y "$category from $deck"]
        }
    }
    dict create findings $findings kit_markers $kit_markers own_marks $own_marks
}

# Judge the markers inside kit cells of a library batch against the kit cells' own rows
proc seam::kit_marker_findings {markers places known} {
    set findings {}
    set matched 0
    foreach marker [lsort -unique $markers] {
        if {[dict exists $known $marker]} {
            incr matched
            continue
        }
        lassign $marker deck category cell left bottom right top
        set rows {}
        foreach place $places {
            lassign $place row placed
            if {$placed ne $cell || $row in $rows} {
                continue
            }
            lappend rows $row
            lassign [lmap value [seam::move_box seam::to_top $place $left $bottom $right $top] {format %g $value}] \
                x low - high
            lappend findings [list $deck $row [lindex [split $row :] 0] \
                "at ($x, $low) inside $cell [lindex $place 3]" $category $low $high \
                "$category from $deck inside $cell, not marked in its own rows"]
        }
    }
    dict create findings $findings matched $matched
}

# Run a command with its output in a log, and fail with the log's last line
proc seam::run {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        set handle [open $log]
        set lines [split [string trim [read $handle]] \n]
        close $handle
        set last [lindex [lsearch -all -inline -regexp $lines {FAIL|ERROR|Error}] end]
        if {$last eq ""} {
            set last [lindex $lines end]
        }
        seam::fail "[file tail [lindex $args 0]] failed: $last (log $log)"
    }
}

# Build one batch's rows and run both decks on them
proc seam::run_batch {folder batch kind cells} {
    variable here
    variable mr_deck
    set options [expr {$kind eq "library" ? "--check" : "--check-kit"}]
    set arguments [list $folder --batch $batch $options {*}$cells]
    seam::run [file join $folder $batch.rows.log] [kit_files::python] [file join $here seam_rows.py] {*}$arguments

    set gds [file join $folder $batch.gds]
    set feol_report [file join $folder $batch.feol.xml]
    set mr_report [file join $folder $batch.mr.xml]
    file delete $feol_report $mr_report
    seam::run [file join $folder $batch.feol.log] klayout -b -r [file join $folder sky130A_feol.lydrc] \
        -rd input=$gds -rd report=$feol_report
    seam::read_report $feol_report
    seam::run [file join $folder $batch.mr.log] klayout -b -r [seam::check_mr_deck [kit_files::pdk_file $mr_deck]] \
        -rd input=$gds -rd top_cell=$batch -rd report=$mr_report \
        -rd feol=true -rd beol=true -rd offgrid=true -rd thr=1
    seam::read_report $mr_report
}

# Collect one finished batch
proc seam::collect {folder batch kind checked} {
    set placed [seam::read_rows [file join $folder $batch.rows]]
    set rows [dict get $placed rows]
    set places [dict get $placed places]
    set own [seam::read_findings [file join $folder $batch.findings]]
    set findings [dict get $own findings]
    set kit_markers {}
    set own_marks {}
    foreach {deck file} {sky130A.lydrc feol sky130A_mr.drc mr} {
        set items [seam::read_report [file join $folder $batch.$file.xml]]
        set deck_result [seam::deck_findings $deck $items $rows $places $batch $kind $checked]
        lappend findings {*}[dict get $deck_result findings]
        lappend kit_markers {*}[dict get $deck_result kit_markers]
        lappend own_marks {*}[dict get $deck_result own_marks]
    }
    dict create rows $rows places $places seams [lindex [dict get $own end] 1] findings $findings \
        distances [dict get $own distances] kit_markers $kit_markers own_marks $own_marks
}

# Run batches, a few at a time, each in a child process
proc seam::run_batches {folder batches jobs} {
    set waiting $batches
    set running {}
    set failures {}
    while {[llength $waiting] || [llength $running]} {
        while {[llength $waiting] && [llength $running] / 2 < $jobs} {
            set waiting [lassign $waiting batch]
            lassign $batch name kind cells
            puts "seam: batch $name, [llength $cells] cells"
            set command [list [info nameofexecutable] [file join $seam::here seam.tcl] --batch $folder $name $kind {*}$cells]
            lappend running $name [open |[list {*}$command 2>@1] r]
        }
        set running [lassign $running name channel]
        set output [read $channel]
        if {[catch {close $channel}]} {
            regsub -all -line {^seam: (FAIL )?} [string trim $output] {} output
            lappend failures "batch $name: [lindex [split $output \n] end]"
        } else {
            puts -nonewline $output
        }
    }
    if {[llength $failures]} {
        seam::fail [join $failures "; "]
    }
}

# Write the findings file of a run
proc seam::write_findings {path results} {
    set handle [open $path w]
    dict for {batch result} $results {
        foreach finding [dict get $result findings] {
            lassign $finding source row cell where layer low high message
            puts $handle "$source $row $cell $where $layer $low $high: $message"
        }
    }
    close $handle
}

# Give the smallest lvtn-to-hvtp distance of each cell
proc seam::smallest_distances {results} {
    set smallest [dict create]
    dict for {batch result} $results {
        dict for {cell distance} [dict get $result distances] {
            if {$distance eq "none"} {
                if {![dict exists $smallest $cell]} {
                    dict set smallest $cell none
                }
                continue
            }
            if {![dict exists $smallest $cell] || [dict get $smallest $cell] eq "none"
                    || $distance < [dict get $smallest $cell]} {
                dict set smallest $cell $distance
            }
        }
    }
    return $smallest
}

# Count rows, seams and findings of each cell under check
proc seam::tally {results cells} {
    set tally [dict create]
    foreach cell $cells {
        dict set tally $cell [dict create rows 0 own 0 deck 0]
    }
    dict for {batch result} $results {
        foreach row [dict get $result rows] {
            set cell [lindex [split [lindex $row 0] :] 0]
            if {[dict exists $tally $cell]} {
                dict set tally $cell rows [expr {[dict get $tally $cell rows] + 1}]
            }
        }
        foreach finding [dict get $result findings] {
            set cell [lindex $finding 2]
            set kind [expr {[lindex $finding 0] eq "own" ? "own" : "deck"}]
            if {![dict exists $tally $cell]} {
                dict set tally $cell [dict create rows 0 own 0 deck 0]
            }
            dict set tally $cell $kind [expr {[dict get $tally $cell $kind] + 1}]
        }
    }
    return $tally
}

# Write this library's summary
proc seam::library_summary {path results cells how} {
    set tally [seam::tally $results $cells]
    set distances [seam::smallest_distances $results]
    set seams 0
    dict for {batch result} $results {
        incr seams [dict get $result seams]
    }
    set lines [list "# Seam continuity of the burnish cells" "" \
        "Written by qa/seam.tcl ($how) from the built GDS, with its own rules and the kit's" \
        "sky130A.lydrc (front-end rules on) and sky130A_mr.drc on every arrangement." "" \
        "| cell | arrangements | own findings | deck findings | smallest lvtn to kit hvtp (um) | limit (um) |" \
        "|---|---|---|---|---|---|"]
    foreach cell $cells {
        set distance [expr {[dict exists $distances $cell] ? [dict get $distances $cell] : "none"}]
        if {$distance ne "none"} {
            set distance [format %.3f $distance]
        }
        lappend lines "| $cell | [dict get $tally $cell rows] | [dict get $tally $cell own] | [dict get $tally $cell deck] | $distance | 0.38 |"
    }
    lappend lines "" "The arrangements hold $seams side seams and rail crossings of these cells."
    set found 0
    dict for {cell counts} $tally {
        incr found [expr {[dict get $counts own] + [dict get $counts deck]}]
    }
    if {$found == 0} {
        lappend lines "No rule and no deck found anything."
    } else {
        lappend lines "" "| source | arrangement | cell | place | rule | finding |" "|---|---|---|---|---|---|"
        dict for {batch result} $results {
            foreach finding [dict get $result findings] {
                lassign $finding source row cell where layer low high message
                lappend lines "| $source | $row | $cell | $where | $layer | $message |"
            }
        }
    }
    seam::write_lines $path $lines
}

# Write the kit's summary, without a pass mark
proc seam::kit_summary {path results cells how} {
    set tally [seam::tally $results $cells]
    set by_rule [dict create]
    dict for {batch result} $results {
        foreach finding [dict get $result findings] {
            lassign $finding source row cell where layer
            set rule [expr {$source eq "own" ? "own $layer" : "$source $layer"}]
            dict incr by_rule $rule
        }
    }
    set arrangements 0
    set seams 0
    set total 0
    dict for {batch result} $results {
        incr arrangements [llength [dict get $result rows]]
        incr seams [dict get $result seams]
        incr total [llength [dict get $result findings]]
    }
    set lines [list "# Seam continuity of sky130_fd_sc_hd" "" \
        "Written by qa/seam.tcl ($how) on [llength $cells] kit cells in [dict size $results] batches, with the" \
        "same rows, rules and decks as the burnish cells. Kit findings carry no pass mark." "" \
        "| arrangements | side seams and rail crossings | findings |" "|---|---|---|" \
        "| $arrangements | $seams | $total |" "" \
        "| rule | findings |" "|---|---|"]
    foreach rule [lsort [dict keys $by_rule]] {
        lappend lines "| $rule | [dict get $by_rule $rule] |"
    }
    if {[dict size $by_rule] == 0} {
        lappend lines "| none | 0 |"
    }
    set examples [seam::own_examples $results]
    if {[dict size $examples]} {
        lappend lines "" "## One example of each own rule" "" \
            "Each example is the first kit cell by name with a finding of that rule." "" \
            "| rule | example cell | finding | what it means in a placed row |" "|---|---|---|---|"
        dict for {layer example} $examples {
            lassign $example cell where low high message
            lappend lines "| own $layer | $cell | $where, y $low to $high, $message | [seam::meaning $layer] |"
        }
    }
    lappend lines "" "| cell | arrangements | own findings | deck findings |" "|---|---|---|---|"
    set clean {}
    foreach cell [lsort [dict keys $tally]] {
        set counts [dict get $tally $cell]
        if {[dict get $counts own] + [dict get $counts deck] == 0} {
            lappend clean $cell
            continue
        }
        lappend lines "| $cell | [dict get $counts rows] | [dict get $counts own] | [dict get $counts deck] |"
    }
    lappend lines "" "[llength $clean] cells have no finding:" "" [join $clean ", "]
    seam::write_lines $path $lines
}

# Pick the first cell by name with a finding of each own rule
proc seam::own_examples {results} {
    set examples [dict create]
    dict for {batch result} $results {
        foreach finding [dict get $result findings] {
            lassign $finding source row cell where layer low high message
            if {$source ne "own"} {
                continue
            }
            if {![dict exists $examples $layer] || [string compare $cell [lindex [dict get $examples $layer] 0]] < 0} {
                dict set examples $layer [list $cell $where $low $high $message]
            }
        }
    }
    return [dict create {*}[lsort -stride 2 -index 0 $examples]]
}

# Say what a finding of an own rule means where the cell is placed
proc seam::meaning {layer} {
    switch -- $layer {
        nwell { return "the nwell is notched or broken at the seam, so the pfets beside it sit in a well that the neighbour does not continue" }
        nsdm - psdm { return "the implant steps at every side seam beside a cell whose $layer reaches the boundary, leaving an unimplanted notch between the two cells' implants" }
        hvtp { return "hvtp steps at the seam or across VPWR, leaving a notch or a gap in the threshold implant that the neighbour's hvtp does not fill" }
        nsdm/psdm { return "the two implants overlap at the seam, where one diffusion would get both" }
        lvtn { return "lvtn comes too near the boundary or a neighbour's hvtp, which the kit's rules lvtn.2 and lvtn.9 forbid" }
        met1 - li1 { return "the supply rails do not meet, so the row's supply is broken at the seam" }
        default { seam::fail "no meaning for own rule $layer" }
    }
}

proc seam::write_lines {path lines} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    puts "seam: wrote $path"
}

# Split names into batches of about the batch size
proc seam::batches {prefix names} {
    variable batch_size
    set count [expr {max(1, int(ceil(double([llength $names]) / $batch_size)))}]
    set size [expr {int(ceil(double([llength $names]) / $count))}]
    set batches {}
    for {set index 0} {$index < $count} {incr index} {
        set part [lrange $names [expr {$index * $size}] [expr {($index + 1) * $size - 1}]]
        if {[llength $part]} {
            lappend batches [list [format %s_%02d $prefix [expr {$index + 1}]] kit $part]
        }
    }
    return $batches
}

# Read the command line
proc seam::options {arguments} {
    set options [dict create out "" library {} kit {} kit_all 0 summary "" kit_summary "" jobs 1 how "qa/seam.tcl"]
    set key ""
    foreach argument $arguments {
        switch -- $argument {
            --out - --summary - --kit-summary - --jobs - --how {
                set key [string map {- _} [string range $argument 2 end]]
                dict set options $key ""
            }
            --library - --kit {
                set key [string range $argument 2 end]
            }
            --kit-all {
                dict set options kit_all 1
                set key ""
            }
            default {
                if {$key eq ""} {
                    seam::fail "unexpected argument '$argument'"
                } elseif {$key in {library kit}} {
                    dict lappend options $key $argument
                } else {
                    dict set options $key $argument
                    set key ""
                }
            }
        }
    }
    if {[dict get $options out] eq ""} {
        seam::fail "give --out FOLDER"
    }
    if {![string is integer -strict [dict get $options jobs]] || [dict get $options jobs] < 1} {
        seam::fail "--jobs needs a whole number of 1 or more"
    }
    if {![llength [dict get $options library]] && ![llength [dict get $options kit]] && ![dict get $options kit_all]} {
        seam::fail "give --library GDS ..., --kit NAME ... or --kit-all"
    }
    return $options
}

proc seam::main {arguments} {
    variable feol_deck
    variable kit_lef
    variable kit_neighbours
    set options [seam::options $arguments]
    set folder [file normalize [dict get $options out]]
    file mkdir $folder

    # Check every input before the first step
    kit_files::pdk_file $seam::kit_gds
    seam::check_mr_deck [kit_files::pdk_file $seam::mr_deck]
    set library [lmap gds [dict get $options library] {
        if {![file exists $gds]} {
            seam::fail "no layout $gds"
        }
        file normalize $gds
    }]
    seam::write_feol_deck [kit_files::pdk_file $feol_deck] [file join $folder sky130A_feol.lydrc]
    set kit [dict get $options kit]
    if {[dict get $options kit_all]} {
        set kit [seam::row_macros [kit_files::pdk_file $kit_lef]]
    }

    # Run the kit cells that meet this library's cells in their own rows too
    if {[llength $library]} {
        foreach name $kit_neighbours {
            if {$name ni $kit} {
                lappend kit $name
            }
        }
    }

    # Build the batches and run them
    set batches {}
    if {[llength $library]} {
        lappend batches [list library library $library]
    }
    lappend batches {*}[seam::batches kit $kit]
    seam::run_batches $folder $batches [dict get $options jobs]

    # Judge this library's cells and report the kit's
    set library_cells [lmap gds $library {file rootname [file tail $gds]}]
    set library_results [dict create]
    set kit_results [dict create]
    foreach batch $batches {
        lassign $batch name kind cells
        if {$kind eq "library"} {
            dict set library_results $name [seam::collect $folder $name $kind $library_cells]
        } else {
            dict set kit_results $name [seam::collect $folder $name $kind $cells]
        }
    }

    # Judge markers inside kit cells of the library's rows against the kit cells' own rows
    set known [dict create]
    dict for {batch result} $kit_results {
        foreach mark [dict get $result own_marks] {
            dict set known $mark 1
        }
    }
    dict for {batch result} $library_results {
        set judged [seam::kit_marker_findings [dict get $result kit_markers] [dict get $result places] $known]
        dict lappend result findings {*}[dict get $judged findings]
        dict set library_results $batch $result
        if {[dict get $judged matched]} {
            puts "seam: [dict get $judged matched] markers inside kit cells of batch $batch are also marked in the kit cells' own rows"
        }
    }
    set status 0
    if {[llength $library]} {
        seam::write_findings [file join $folder findings.txt] $library_results
        if {[dict get $options summary] ne ""} {
            seam::library_summary [dict get $options summary] $library_results $library_cells [dict get $options how]
        }
        set tally [seam::tally $library_results $library_cells]
        dict for {batch result} $library_results {
            foreach finding [dict get $result findings] {
                lassign $finding source row cell where layer low high message
                if {$cell in $library_cells} {
                    puts "seam: FINDING $row $cell $where $layer $low to $high: $message"
                    set status 1
                }
            }
        }
        set rows 0
        dict for {cell counts} $tally {
            incr rows [dict get $counts rows]
        }
        if {$status} {
            puts "seam: FAIL findings on this library's cells, listed in [file join $folder findings.txt]"
        } else {
            puts "seam: PASS $rows arrangements of [llength $library_cells] cells, no finding"
        }
    }
    if {[dict size $kit_results]} {
        seam::write_findings [file join $folder kit_findings.txt] $kit_results
        if {[dict get $options kit_summary] ne ""} {
            seam::kit_summary [dict get $options kit_summary] $kit_results $kit [dict get $options how]
        }
        set count 0
        dict for {batch result} $kit_results {
            incr count [llength [dict get $result findings]]
        }
        puts "seam: $count findings on [llength $kit] kit cells, reported without a pass mark"
    }
    return $status
}

# Run one batch in a child process
proc seam::batch_main {arguments} {
    set cells [lassign $arguments folder name kind]
    seam::run_batch $folder $name $kind $cells
    puts "seam: batch $name done"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "--batch"} {
        set code [catch {seam::batch_main [lrange $argv 1 end]} message]
        if {!$code} {
            set message 0
        }
    } else {
        set code [catch {seam::main $argv} message]
    }
    if {$code} {
        regsub {^seam: } $message {} message
        puts "seam: FAIL $message"
        exit 1
    }
    exit $message
}

# Pin access reports

namespace eval access_report {
    variable target 2
}

proc access_report::fail {message} {
    return -code error "access_report: $message"
}

# Read the on-track counts file: macro, pin, use and points, each overlap of pin li1 and OBS li1,
# and the number of macros read
proc access_report::read_counts {path} {
    set counts [dict create]
    set overlaps {}
    set ended 0
    set number {(-?[0-9]+\.[0-9]{3})}
    foreach line [access_report::lines $path] {
        if {$ended} {
            access_report::fail "line '$line' after END in $path"
        }
        if {[regexp {^ONTRACK (\S+) (\S+) (SIGNAL|CLOCK|ANALOG) ([0-9]+)$} $line -> macro pin use count]} {
            dict set counts $macro $pin [list $use $count]
        } elseif {[regexp "^OVERLAP (\\S+) (\\S+) $number $number $number $number\$" $line -> macro pin x1 y1 x2 y2]} {
            lappend overlaps [list $macro $pin "$x1 $y1 $x2 $y2"]
        } elseif {[regexp {^END macros ([0-9]+) pins [0-9]+$} $line -> macros]} {
            set ended 1
        } else {
            access_report::fail "garbled line '$line' in $path"
        }
    }
    if {!$ended} {
        access_report::fail "$path has no END line; the check stopped early"
    }
    dict create counts $counts overlaps $overlaps macros $macros
}

proc access_report::read_ontrack {path} {
    dict get [access_report::read_counts $path] counts
}

# Write the section of pins whose li1 overlaps li1 OBS of their macro
proc access_report::overlap_lines {overlaps macros} {
    set pins [lsort -unique [lmap overlap $overlaps {lrange $overlap 0 1}]]
    set cells [lsort -unique [lmap overlap $overlaps {lindex $overlap 0}]]
    set lines [list "## Pins whose li1 overlaps li1 OBS" "" \
        "Every pin of the $macros macros that the on-track check reads is compared, supply and well pins among them." \
        "A pin's li1 rectangle that shares area with an li1 OBS rectangle of its macro is a short as the LEF" \
        "describes it. [llength $pins] pins of [llength $cells] macros overlap." "" \
        "| cell | pin | overlap (um) |" "|---|---|---|"]
    foreach overlap $overlaps {
        lassign $overlap macro pin rectangle
        lappend lines "| $macro | $pin | $rectangle |"
    }
    if {![llength $overlaps]} {
        lappend lines "| none | | |"
    }
    return $lines
}

# Read the router's counts: the least over instances of each macro, pin and orientation
proc access_report::read_pinaccess {path} {
    set counts [dict create]
    set ended 0
    foreach line [access_report::lines $path] {
        if {$ended} {
            access_report::fail "line '$line' after END in $path"
        }
        if {[regexp {^PINACCESS (\S+) (\S+) (\S+) (\S+) ([0-9]+)$} $line -> macro orientation instance pin count]} {
            if {![dict exists $counts $macro $pin $orientation] || $count < [dict get $counts $macro $pin $orientation]} {
                dict set counts $macro $pin $orientation $count
            }
        } elseif {[regexp {^END instances [0-9]+ pins [0-9]+$} $line]} {
            set ended 1
        } else {
            access_report::fail "garbled line '$line' in $path"
        }
    }
    if {!$ended} {
        access_report::fail "$path has no END line; the check stopped early"
    }
    return $counts
}

proc access_report::lines {path} {
    if {![file exists $path]} {
        access_report::fail "no counts file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    lsearch -all -inline -not -regexp [split $text \n] {^\s*$}
}

# Give the least router count of a pin over its orientations
proc access_report::least {orientations} {
    if {[dict size $orientations] == 0} {
        access_report::fail "a pin with no orientation"
    }
    set least ""
    dict for {orientation count} $orientations {
        if {$least eq "" || $count < $least} {
            set least $count
        }
    }
    return $least
}

# Pair each pin's two figures, and say where the checks disagree
proc access_report::pairs {ontrack pinaccess macros} {
    set pairs {}
    foreach macro $macros {
        if {![dict exists $ontrack $macro]} {
            access_report::fail "no on-track counts for $macro"
        }
        dict for {pin used} [dict get $ontrack $macro] {
            lassign $used use points
            if {![dict exists $pinaccess $macro $pin]} {
                access_report::fail "no router counts for $macro $pin"
            }
            set orientations [dict get $pinaccess $macro $pin]
            set least [access_report::least $orientations]
            set verdict agree
            if {$points == 0 && $least > 0} {
                set verdict "router only"
            } elseif {$points > 0 && $least == 0} {
                set verdict "grid only"
            }
            lappend pairs [list $macro $pin $points $orientations $least $verdict $use]
        }
    }
    return $pairs
}

# Write this library's table, and list the pins below the design target and the overlaps
proc access_report::library_lines {pairs {overlaps {}} {macros_read 0}} {
    variable target
    set orientations {}
    foreach pair $pairs {
        foreach orientation [dict keys [lindex $pair 3]] {
            if {$orientation ni $orientations} {
                lappend orientations $orientation
            }
        }
    }
    set lines [list "# Pin access of the burnish cells" "" \
        "Written by qa/access_report.tcl from the counts of qa/access.tcl (on-track points of the LEF) and" \
        "qa/pinaccess.tcl (OpenROAD's pin_access in a placed block, least over the instances of each orientation)." \
        "Every pin but the supply and well pins is counted." "" \
        "| cell | pin | use | on-track points | [join [lmap o $orientations {set o "router $o"}] { | }] |" \
        "|---|---|---|---|[string repeat ---| [llength $orientations]]"]
    set below {}
    foreach pair $pairs {
        lassign $pair macro pin points counts least verdict use
        set row "| $macro | $pin | $use | $points |"
        foreach orientation $orientations {
            append row " [expr {[dict exists $counts $orientation] ? [dict get $counts $orientation] : "-"}] |"
        }
        lappend lines $row
        if {$points < $target || $least < $target} {
            lappend below "| $macro | $pin | $points | $least |"
        }
    }
    lappend lines "" {*}[access_report::overlap_lines $overlaps $macros_read]
    lappend lines "" "## Pins below the design target" "" \
        "The target is $target or more on-track points and $target or more router points in every orientation." ""
    if {[llength $below]} {
        lappend lines "| cell | pin | on-track points | least router points |" "|---|---|---|---|" {*}$below
    } else {
        lappend lines "None."
    }
    return $lines
}

# Write the kit's report, without a pass mark
proc access_report::kit_lines {pairs how {grid_only_macros {}} {overlaps {}} {macros_read 0}} {
    set grid_none {}
    set router_none {}
    set disagree {}
    set clock_pins 0
    set clock_grid_none {}
    set clock_router_none 0
    foreach pair $pairs {
        lassign $pair macro pin points counts least verdict use
        if {$use eq "CLOCK"} {
            incr clock_pins
            if {$points == 0} {
                lappend clock_grid_none "$macro $pin"
            }
            if {$least == 0} {
                incr clock_router_none
            }
        }
        if {$points == 0} {
            lappend grid_none "$macro $pin"
        }
        if {$least == 0} {
            lappend router_none "$macro $pin ([join [lmap {o c} $counts {if {$c > 0} continue; set o}] {, }])"
        }
        if {$verdict ne "agree"} {
            lappend disagree "| $macro | $pin | $points | $least | $verdict |"
        }
    }
    set macros [llength [lsort -unique [lmap pair $pairs {lindex $pair 0}]]]
    set lines [list "# Pin access of sky130_fd_sc_hd" "" \
        "Written by qa/access_report.tcl ($how) from qa/access.tcl and qa/pinaccess.tcl on $macros kit" \
        "macros. Kit results carry no pass mark." "" \
        "Every pin but the supply and well pins is counted, clock pins among them." "" \
        "| check | pins checked | pins without access | clock pins checked | clock pins without access |" \
        "|---|---|---|---|---|" \
        "| on-track points of the LEF | [llength $pairs] | [llength $grid_none] | $clock_pins | [llength $clock_grid_none] |" \
        "| OpenROAD pin_access, every orientation | [llength $pairs] | [llength $router_none] | $clock_pins | $clock_router_none |" "" \
        "## Pins where the checks disagree" "" \
        "A pin is router only when it has no on-track point yet OpenROAD finds access in every orientation," \
        "and grid only when it has an on-track point yet OpenROAD finds none in some orientation." "" \
        "| cell | pin | on-track points | least router points | verdict |" "|---|---|---|---|---|"]
    lappend lines {*}$disagree
    if {![llength $disagree]} {
        lappend lines "| none | | | | |"
    }
    lappend lines "" "## Macros that only the on-track check reads" "" \
        "These macros have counted pins but are not 2.72 um high, so the placed block holds none of them." ""
    if {[llength $grid_only_macros]} {
        lappend lines [join $grid_only_macros ", "]
    } else {
        lappend lines "None."
    }
    foreach {title pins} [list "Clock pins with no on-track point" $clock_grid_none \
            "Pins with no on-track point" $grid_none "Pins with no OpenROAD access point" $router_none] {
        lappend lines "" "## $title" ""
        if {[llength $pins]} {
            lappend lines [join $pins ", "]
        } else {
            lappend lines "None."
        }
    }
    lappend lines "" {*}[access_report::overlap_lines $overlaps $macros_read]
    return $lines
}

proc access_report::write {path lines} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    puts "access_report: wrote $path"
}

# Read the command line and write one report
proc access_report::main {arguments} {
    set options [dict create how "qa/access_report.tcl"]
    foreach {key value} $arguments {
        if {$key ni {--ontrack --pinaccess --library --kit --how}} {
            access_report::fail "unknown option '$key'"
        }
        dict set options [string range $key 2 end] $value
    }
    foreach key {ontrack pinaccess} {
        if {![dict exists $options $key]} {
            access_report::fail "give --$key COUNTS"
        }
    }
    set read [access_report::read_counts [dict get $options ontrack]]
    set ontrack [dict get $read counts]
    set overlaps [dict get $read overlaps]
    set pinaccess [access_report::read_pinaccess [dict get $options pinaccess]]
    if {[dict exists $options library]} {
        set pairs [access_report::pairs $ontrack $pinaccess [lsort [dict keys $ontrack]]]
        access_report::write [dict get $options library] \
            [access_report::library_lines $pairs $overlaps [dict get $read macros]]
    } elseif {[dict exists $options kit]} {
        set both {}
        set grid_only {}
        foreach macro [lsort [dict keys $ontrack]] {
            if {[dict exists $pinaccess $macro]} {
                lappend both $macro
            } else {
                lappend grid_only $macro
            }
        }
        set pairs [access_report::pairs $ontrack $pinaccess $both]
        access_report::write [dict get $options kit] \
            [access_report::kit_lines $pairs [dict get $options how] $grid_only $overlaps [dict get $read macros]]
    } else {
        access_report::fail "give --library REPORT or --kit REPORT"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {access_report::main $argv} message]} {
        regsub {^access_report: } $message {} message
        puts "access_report: FAIL $message"
        exit 1
    }
}

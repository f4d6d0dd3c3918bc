# Rise and fall match of the clock buffers

# Return the mismatch in percent of the faster edge
proc mismatch {rise fall} {
    foreach value [list $rise $fall] {
        if {![string is double -strict $value] || $value <= 0} {
            error "clock_match: delay '$value' is not a positive number"
        }
    }
    expr {100.0 * abs($rise - $fall) / min($rise, $fall)}
}

# Read every "name = number" figure of a run log
proc read_figures {path} {
    if {![file exists $path]} {
        error "clock_match: no run log $path"
    }
    set handle [open $path]
    set figures {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                close $handle
                error "clock_match: garbled figure '$line' in $path"
            }
            dict set figures $name $value
        }
    }
    close $handle
    return $figures
}

# Return each target's cell and loads: CELL alone for fanout4 and fixed,
# or CELL:LOAD,LOAD for the loads named
proc targets {arguments} {
    if {![llength $arguments]} {
        error "clock_match: no cell to report"
    }
    set result {}
    foreach argument $arguments {
        if {![regexp {^(\w+)(?::(\w+(?:,\w+)*))?$} $argument -> cell points]} {
            error "clock_match: garbled target '$argument', not CELL or CELL:LOAD,LOAD"
        }
        if {$points eq ""} {
            set points {fanout4 fixed}
        } else {
            set points [split $points ,]
        }
        lappend result $cell $points
    }
    return $result
}

# Return the mismatch of each cell and load from the bench's log
proc report {path arguments} {
    set figures [read_figures $path]
    set lines {}
    foreach {cell points} [targets $arguments] {
        foreach point $points {
            set names [list ${cell}_${point}_rise_ps ${cell}_${point}_fall_ps]
            foreach name $names {
                if {![dict exists $figures $name]} {
                    error "clock_match: no figure $name in $path"
                }
            }
            set value [mismatch [dict get $figures [lindex $names 0]] [dict get $figures [lindex $names 1]]]
            lappend lines [format "%s_%s_match_pct = %.3f" $cell $point $value]
        }
    }
    return $lines
}

if {[info exists argv0] && [file tail $argv0] eq "clock_match.tcl"} {
    if {[catch {report [file join $env(SIGNOFF_DIR) run.log] $argv} lines]} {
        puts stderr $lines
        exit 1
    }
    puts [join $lines \n]
}

# ngspice results of one corner

# Return the text of a file, refusing a missing one
proc char::read_text {path what} {
    if {![file exists $path]} {
        error "$what $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Write lines to a file, making its folder
proc char::write_lines {path lines} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Read the RESULT lines of a log and check them against the promised keys
proc char::read_results {log expected} {
    set text [read_text $log "results: no ngspice log"]

    # Stop on any error that ngspice printed
    foreach line [split $text \n] {
        if {[regexp {^(Error|ERROR)\y|failed!} $line]} {
            error "results: ngspice reported '[string trim $line]' in $log"
        }
    }

    # Keep each value under its key
    set results {}
    set ended 0
    foreach line [split $text \n] {
        if {![string match "RESULT *" $line]} continue
        if {[string trim $line] eq "RESULT END"} {
            set ended 1
            continue
        }
        set fields [lrange [split [string trim $line]] 1 end]
        if {[llength $fields] != 5} {
            error "results: garbled line '$line' in $log"
        }
        lassign $fields cell quantity i j value
        if {![string is double -strict $value]} {
            error "results: garbled value in '$line' in $log"
        }
        set key [list $cell $quantity $i $j]
        if {[dict exists $results $key]} {
            error "results: [join $key] appears twice in $log"
        }
        dict set results $key $value
    }
    if {!$ended} {
        error "results: $log is truncated, with no RESULT END"
    }

    # Refuse a missing or unexpected measurement
    foreach key $expected {
        if {![dict exists $results $key]} {
            error "results: missing measurement [join $key] in $log"
        }
    }
    foreach key [dict keys $results] {
        if {$key ni $expected} {
            error "results: unexpected measurement [join $key] in $log"
        }
    }
    return $results
}

# Return the largest value of a list, refusing an empty one
proc char::largest {values} {
    if {[llength $values] == 0} {
        error "largest: no values"
    }
    set best [lindex $values 0]
    foreach value $values {
        if {$value > $best} { set best $value }
    }
    return $best
}

# Write the keys that a deck promises, one a line
proc char::write_keys {path keys} {
    write_lines $path $keys
}

# Read the keys that a deck promised, refusing a missing file or a garbled line
proc char::read_keys {path} {
    set keys {}
    foreach line [split [string trim [read_text $path "results: no keys file"]] \n] {
        if {[catch {llength $line} count] || $count != 4} {
            error "results: garbled key '$line' in $path"
        }
        lappend keys $line
    }
    if {![llength $keys]} {
        error "results: no keys in $path"
    }
    return $keys
}

# Read the "name = value" lines that a bench deck's .meas lines print, for
# the keys {kind name 0 0} that it promised, refusing an error, a failed or
# missing measure, a garbled value and a log without RESULT END
proc char::read_bench_results {log expected} {
    set text [read_text $log "results: no ngspice log"]
    foreach line [split $text \n] {
        if {[regexp {^(Error|ERROR)\y|failed!} $line]} {
            error "results: ngspice reported '[string trim $line]' in $log"
        }
    }
    if {[lsearch -exact [lmap line [split $text \n] {string trim $line}] "RESULT END"] < 0} {
        error "results: $log is truncated, with no RESULT END"
    }
    set results {}
    foreach key $expected {
        set name [lindex $key 1]
        set found [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)" $text]
        if {![llength $found]} {
            error "results: missing measurement $name in $log"
        }
        if {[llength $found] > 2} {
            error "results: $name appears twice in $log"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value]} {
            error "results: garbled value '$value' of $name in $log"
        }
        dict set results $key $value
    }
    return $results
}

# Read the results of one deck of a folder against the keys that it promised
proc char::read_deck_results {folder deck} {
    set keys [read_keys [file join $folder $deck.keys]]
    set log [file join $folder $deck.log]
    if {[string match bench_* $deck]} {
        return [read_bench_results $log $keys]
    }
    read_results $log $keys
}

# Merge two sets of results, refusing a key that both hold
proc char::merge_results {first second} {
    dict for {key value} $second {
        if {[dict exists $first $key]} {
            error "results: [join $key] comes from two decks"
        }
        dict set first $key $value
    }
    return $first
}

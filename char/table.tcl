# Liberty tables: interpolation and a reader for the kit's files

# Return the interval of an index that holds a value
proc char::bracket {index value what} {
    set last [expr {[llength $index] - 1}]
    set tolerance [expr {1e-9 * max(abs([lindex $index end]), 1e-12)}]
    if {$value < [lindex $index 0] - $tolerance || $value > [lindex $index end] + $tolerance} {
        error "interpolate: $what $value is outside the table, from [lindex $index 0] to [lindex $index end]"
    }
    for {set k 0} {$k < $last - 1} {incr k} {
        if {$value <= [lindex $index [expr {$k + 1}]]} break
    }
    return $k
}

# Interpolate a table bilinearly at (slew, load), refusing a point outside it
proc char::interpolate {index_1 index_2 values slew load} {
    if {[llength $values] != [llength $index_1]} {
        error "interpolate: [llength $values] rows for [llength $index_1] slews"
    }
    set i [bracket $index_1 $slew slew]
    set j [bracket $index_2 $load load]
    set x0 [lindex $index_1 $i]
    set x1 [lindex $index_1 [expr {$i + 1}]]
    set y0 [lindex $index_2 $j]
    set y1 [lindex $index_2 [expr {$j + 1}]]
    set u [expr {($slew - $x0) / ($x1 - $x0)}]
    set v [expr {($load - $y0) / ($y1 - $y0)}]
    set row0 [lindex $values $i]
    set row1 [lindex $values [expr {$i + 1}]]
    expr {(1 - $u) * (1 - $v) * [lindex $row0 $j] + (1 - $u) * $v * [lindex $row0 [expr {$j + 1}]]
          + $u * (1 - $v) * [lindex $row1 $j] + $u * $v * [lindex $row1 [expr {$j + 1}]]}
}

# Return the text of a named group, such as cell ("name"), with its braces
proc char::group_text {text head} {
    set start [string first $head $text]
    if {$start < 0} {
        error "liberty: no group '$head'"
    }
    set open [string first "\{" $text $start]
    set depth 0
    set length [string length $text]
    for {set k $open} {$k < $length} {incr k} {
        set character [string index $text $k]
        if {$character eq "\{"} {
            incr depth
        } elseif {$character eq "\}"} {
            incr depth -1
            if {$depth == 0} { return [string range $text $open $k] }
        }
    }
    error "liberty: group '$head' is not closed"
}

# Return index_1, index_2 and values of a table in a group's text
proc char::read_table {text name} {
    set body [group_text $text "$name ("]
    foreach key {index_1 index_2 values} {
        if {![regexp "$key\\s*\\(\\s*(\[^;\]*)\\)\\s*;" $body -> raw]} {
            error "liberty: table $name has no $key"
        }
        set rows [regexp -all -inline {"[^"]*"} $raw]
        set parsed [lmap row $rows { split [string map {" " ""} [string trim $row \"]] , }]
        foreach row $parsed {
            foreach value $row {
                if {![string is double -strict $value]} {
                    error "liberty: table $name has a garbled value '$value'"
                }
            }
        }
        set table($key) $parsed
    }
    list [lindex $table(index_1) 0] [lindex $table(index_2) 0] $table(values)
}

# Read one cell's group from a Liberty file
proc char::liberty_cell {path cell} {
    group_text [read_text $path "liberty: no file"] "cell (\"$cell\")"
}

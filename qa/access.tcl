# On-track pin access check

namespace eval access {
    variable offset_x 230
    variable pitch_x 460
    variable offset_y 170
    variable pitch_y 340
    variable half_contact 85
    variable usage "usage: tclsh qa/access.tcl check --out COUNTS LEF ...\n       tclsh qa/access.tcl kit --out COUNTS LEF ?MACRO ...?"
}

# Stop with a message naming what failed
proc access::fail {message} {
    return -code error "access: $message"
}

# Convert a LEF number in microns to whole nm
proc access::nm {text where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)$} $text]} {
        access::fail "'$text' is not a number in $where"
    }
    # Scan the text, since expr would read a leading zero as octal
    scan $text %f value
    set scaled [expr {$value * 1000.0}]
    set whole [expr {round($scaled)}]
    if {abs($scaled - $whole) > 1e-6} {
        access::fail "'$text' is off the 1 nm grid in $where"
    }
    return $whole
}

# Read a RECT line into a rectangle in nm, lower left first
proc access::rect {words where} {
    if {[llength $words] != 6 || [lindex $words 5] ne ";"} {
        access::fail "garbled RECT line in $where"
    }
    lassign [lmap field [lrange $words 1 4] {access::nm $field $where}] x1 y1 x2 y2
    list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

# Read the macros of a LEF: origin, size, each pin's use and li1 rectangles in nm, the li1 OBS
# rectangles in nm, and the macro's text. A pin without a USE statement is a signal pin, as LEF
# defines it. OBS rectangles of other layers are read for their syntax only.
proc access::read_lef {path} {
    if {![file isfile $path]} {
        access::fail "no LEF $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set macros [dict create]
    set state top
    set number 0
    foreach line $lines {
        incr number
        regsub {#.*$} $line {} line
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        set keyword [lindex $words 0]
        set where "line $number of $path: '[string trim $line]'"

        switch -- $state {
            top {
                if {$keyword eq "MACRO"} {
                    if {[llength $words] != 2} {
                        access::fail "garbled MACRO line in $where"
                    }
                    set macro [lindex $words 1]
                    set start [expr {$number - 1}]
                    if {[dict exists $macros $macro]} {
                        access::fail "MACRO $macro is defined twice in $path"
                    }
                    set origin {0 0}
                    set size {}
                    set pins [dict create]
                    set obstructions {}
                    set state macro
                }
            }
            macro {
                switch -- $keyword {
                    ORIGIN {
                        if {[llength $words] != 4 || [lindex $words 3] ne ";"} {
                            access::fail "garbled ORIGIN line in $where"
                        }
                        set origin [lmap field [lrange $words 1 2] {access::nm $field $where}]
                    }
                    SIZE {
                        if {[llength $words] != 5 || [lindex $words 2] ne "BY" || [lindex $words 4] ne ";"} {
                            access::fail "garbled SIZE line in $where"
                        }
                        set size [list [access::nm [lindex $words 1] $where] [access::nm [lindex $words 3] $where]]
                    }
                    PIN {
                        if {[llength $words] != 2} {
                            access::fail "garbled PIN line in $where"
                        }
                        set pin [lindex $words 1]
                        set use SIGNAL
                        set rects {}
                        set state pin
                    }
                    OBS {
                        if {[llength $words] != 1} {
                            access::fail "garbled OBS line in $where"
                        }
                        set layer ""
                        set state obs
                    }
                    END {
                        if {[lindex $words 1] ne $macro} {
                            access::fail "unexpected END inside MACRO $macro at $where"
                        }
                        if {![llength $size]} {
                            access::fail "MACRO $macro has no SIZE in $path"
                        }
                        set text [join [lrange $lines $start [expr {$number - 1}]] \n]
                        dict set macros $macro [dict create origin $origin size $size pins $pins \
                            obstructions $obstructions text $text]
                        set state top
                    }
                }
            }
            pin {
                switch -- $keyword {
                    USE {
                        if {[llength $words] != 3 || [lindex $words 2] ne ";"} {
                            access::fail "garbled USE line in $where"
                        }
                        set use [lindex $words 1]
                    }
                    PORT {
                        set layer ""
                        set state port
                    }
                    END {
                        if {[lindex $words 1] ne $pin} {
                            access::fail "unexpected END inside PIN $pin of $macro at $where"
                        }
                        dict set pins $pin [dict create use $use rects $rects]
                        set state macro
                    }
                }
            }
            port {
                switch -- $keyword {
                    LAYER {
                        if {[llength $words] != 3 || [lindex $words 2] ne ";"} {
                            access::fail "unparsed LAYER statement in PORT of $macro $pin at $where"
                        }
                        set layer [lindex $words 1]
                    }
                    RECT {
                        set rect [access::rect $words $where]
                        if {$layer eq ""} {
                            access::fail "RECT before any LAYER in PORT of $macro $pin at $where"
                        }
                        if {$layer eq "li1"} {
                            lappend rects $rect
                        }
                    }
                    END {
                        if {[llength $words] != 1} {
                            access::fail "unexpected END inside PORT of $macro $pin at $where"
                        }
                        set state pin
                    }
                    default {
                        access::fail "unparsed statement in PORT of $macro $pin at $where"
                    }
                }
            }
            obs {
                switch -- $keyword {
                    LAYER {
                        if {[llength $words] != 3 || [lindex $words 2] ne ";"} {
                            access::fail "unparsed LAYER statement in OBS of $macro at $where"
                        }
                        set layer [lindex $words 1]
                    }
                    RECT {
                        set rect [access::rect $words $where]
                        if {$layer eq ""} {
                            access::fail "RECT before any LAYER in OBS of $macro at $where"
                        }
                        if {$layer eq "li1"} {
                            lappend obstructions $rect
                        }
                    }
                    END {
                        if {[llength $words] != 1} {
                            access::fail "unexpected END inside OBS of $macro at $where"
                        }
                        set state macro
                    }
                    default {
                        access::fail "unparsed statement in OBS of $macro at $where"
                    }
                }
            }
        }
    }

    if {$state ne "top"} {
        access::fail "$path ends inside MACRO $macro"
    }
    if {![dict size $macros]} {
        access::fail "no MACRO in $path"
    }
    return $macros
}

# Tell whether the union of the rectangles covers a box.
# Cutting the box at every rectangle edge leaves pieces that each lie wholly
# inside or outside each rectangle, so one test per piece is exact.
proc access::covered {rects left bottom right top} {
    set inside {}
    set xs [list $left $right]
    set ys [list $bottom $top]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x2 <= $left || $x1 >= $right || $y2 <= $bottom || $y1 >= $top} {
            continue
        }
        set x1 [expr {max($x1, $left)}]
        set y1 [expr {max($y1, $bottom)}]
        set x2 [expr {min($x2, $right)}]
        set y2 [expr {min($y2, $top)}]
        lappend inside [list $x1 $y1 $x2 $y2]
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    if {![llength $inside]} {
        return 0
    }

    # Check every piece between neighbouring cuts
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
        foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
            set found 0
            foreach rect $inside {
                lassign $rect x1 y1 x2 y2
                if {$x1 <= $xa && $xb <= $x2 && $y1 <= $ya && $yb <= $y2} {
                    set found 1
                    break
                }
            }
            if {!$found} {
                return 0
            }
        }
    }
    return 1
}

# Give the part that two rectangles share, or nothing where they share no area.
# Rectangles that only meet at an edge or a corner share no area.
proc access::overlap {first second} {
    lassign $first x1 y1 x2 y2
    lassign $second x3 y3 x4 y4
    set left [expr {max($x1, $x3)}]
    set bottom [expr {max($y1, $y3)}]
    set right [expr {min($x2, $x4)}]
    set top [expr {min($y2, $y4)}]
    if {$left >= $right || $bottom >= $top} {
        return {}
    }
    list $left $bottom $right $top
}

# List the track grid points whose contact square lies inside the rectangles and
# shares no area with an obstruction, since a router cannot drop an mcon there.
# LEF shapes are drawn with the cell's lower left corner at minus ORIGIN.
proc access::points {rects width height {origin {0 0}} {obstructions {}}} {
    variable offset_x
    variable pitch_x
    variable offset_y
    variable pitch_y
    variable half_contact
    if {![llength $rects]} {
        return {}
    }
    lassign $origin origin_x origin_y
    set left [expr {-$origin_x}]
    set bottom [expr {-$origin_y}]

    # Bound the search by the rectangles
    lassign [lindex $rects 0] low_x low_y high_x high_y
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set low_x [expr {min($low_x, $x1)}]
        set low_y [expr {min($low_y, $y1)}]
        set high_x [expr {max($high_x, $x2)}]
        set high_y [expr {max($high_y, $y2)}]
    }

    set points {}
    for {set x [expr {$left + $offset_x}]} {$x <= $left + $width} {incr x $pitch_x} {
        if {$x - $half_contact < $low_x || $x + $half_contact > $high_x} {
            continue
        }
        for {set y [expr {$bottom + $offset_y}]} {$y <= $bottom + $height} {incr y $pitch_y} {
            if {$y - $half_contact < $low_y || $y + $half_contact > $high_y} {
                continue
            }
            set square [list [expr {$x - $half_contact}] [expr {$y - $half_contact}] \
                [expr {$x + $half_contact}] [expr {$y + $half_contact}]]
            if {![access::covered $rects {*}$square]} {
                continue
            }
            set blocked 0
            foreach obstruction $obstructions {
                if {[llength [access::overlap $square $obstruction]]} {
                    set blocked 1
                    break
                }
            }
            if {!$blocked} {
                lappend points [list $x $y]
            }
        }
    }
    return $points
}

# Tell whether a pin of this use is counted: every pin but supply and well pins
proc access::counted {use where} {
    switch -- $use {
        SIGNAL - CLOCK - ANALOG { return 1 }
        POWER - GROUND { return 0 }
        default { access::fail "unknown USE $use in $where" }
    }
}

# Count the access points of each counted pin of one macro, with its use
proc access::counts {macro} {
    lassign [dict get $macro size] width height
    set counts [dict create]
    dict for {pin data} [dict get $macro pins] {
        if {![access::counted [dict get $data use] "pin $pin"]} {
            continue
        }
        set points [access::points [dict get $data rects] $width $height [dict get $macro origin] \
            [dict get $macro obstructions]]
        dict set counts $pin [list [dict get $data use] [llength $points]]
    }
    return $counts
}

# List where the li1 of any pin of one macro overlaps its li1 OBS: pin and shared rectangle
proc access::overlaps {macro} {
    set found {}
    dict for {pin data} [dict get $macro pins] {
        foreach rect [dict get $data rects] {
            foreach obstruction [dict get $macro obstructions] {
                set shared [access::overlap $rect $obstruction]
                if {[llength $shared]} {
                    lappend found [list $pin {*}$shared]
                }
            }
        }
    }
    return $found
}

# Write a length in nm as microns with three decimals
proc access::um {nm} {
    set sign [expr {$nm < 0 ? "-" : ""}]
    set nm [expr {abs($nm)}]
    format %s%d.%03d $sign [expr {$nm / 1000}] [expr {$nm % 1000}]
}

# Write an overlap as its pin and rectangle in microns
proc access::overlap_text {overlap} {
    lassign $overlap pin x1 y1 x2 y2
    string cat $pin " " [join [lmap value [list $x1 $y1 $x2 $y2] {access::um $value}] " "]
}

# Pick the pin with the fewest points, the first listed on a tie
proc access::least {counts} {
    set least {}
    dict for {pin count} $counts {
        if {![llength $least] || $count < [lindex $least 1]} {
            set least [list $pin $count]
        }
    }
    return $least
}

# Tally the supply and well pins, which are not counted
proc access::other_uses {macros} {
    set uses [dict create]
    dict for {name macro} $macros {
        dict for {pin data} [dict get $macro pins] {
            if {![access::counted [dict get $data use] "pin $pin of $name"]} {
                dict incr uses [dict get $data use]
            }
        }
    }
    return [lmap {use count} [lsort -stride 2 $uses] {string cat "USE $use $count"}]
}

# Write the counts file, one line a pin, then one line for each overlap of pin li1 and OBS
proc access::write_counts {path results overlaps} {
    set pins 0
    set handle [open $path w]
    dict for {macro counts} $results {
        dict for {pin used} $counts {
            puts $handle "ONTRACK $macro $pin [join $used { }]"
            incr pins
        }
        foreach overlap [dict get $overlaps $macro] {
            puts $handle "OVERLAP $macro [access::overlap_text $overlap]"
        }
    }
    puts $handle "END macros [dict size $results] pins $pins"
    close $handle
    return $pins
}

proc access::main {arguments} {
    variable usage
    set arguments [lassign $arguments command]
    if {$command ni {check kit} || [lindex $arguments 0] ne "--out" || [llength $arguments] < 3} {
        access::fail $usage
    }
    set arguments [lassign $arguments - out]

    # Leave no counts from an earlier run behind a run that stops
    file delete $out
    file mkdir [file dirname $out]

    # Read the LEFs and select the macros
    if {$command eq "check"} {
        set selected {}
        foreach lef $arguments {
            puts "access: reading $lef"
            set macros [access::read_lef $lef]
            lappend selected $macros [dict keys $macros]
        }
    } else {
        set names [lassign $arguments lef]
        puts "access: reading $lef"
        set macros [access::read_lef $lef]
        foreach name $names {
            if {![dict exists $macros $name]} {
                access::fail "no MACRO $name in $lef"
            }
        }
        if {![llength $names]} {
            set names [dict keys $macros]
        }
        set selected [list $macros $names]
    }

    # Count the points of every pin but supply and well pins, and find pin li1 over OBS li1
    set results [dict create]
    set overlaps [dict create]
    set missing {}
    set shorted {}
    foreach {macros names} $selected {
        foreach name $names {
            set macro [dict get $macros $name]
            set counts [access::counts $macro]
            dict set results $name $counts
            dict set overlaps $name [access::overlaps $macro]
            foreach overlap [dict get $overlaps $name] {
                if {"$name [lindex $overlap 0]" ni $shorted} {
                    lappend shorted "$name [lindex $overlap 0]"
                }
            }
            dict for {pin used} $counts {
                lassign $used use count
                if {$command eq "check"} {
                    puts "access: $name $pin $use $count"
                }
                if {$count == 0} {
                    lappend missing "$name $pin"
                }
            }
            if {$command eq "check" && [dict size $counts]} {
                lassign [access::least [dict map {pin used} $counts {lindex $used 1}]] pin count
                puts "access: $name least $count at $pin"
            }
        }
        set others [access::other_uses [dict filter $macros script {name macro} {expr {$name in $names}}]]
        if {[llength $others]} {
            puts "access: not counted, [join $others {, }]"
        }
    }
    set pins [access::write_counts $out $results $overlaps]
    puts "access: wrote $out, [dict size $results] macros, $pins pins"

    # Judge this library, report the kit
    if {$command eq "kit"} {
        puts "access: [llength $missing] of $pins kit pins have no on-track point, reported without a pass mark"
        access::list_some "no point" $missing $out
        puts "access: [llength $shorted] kit pins have li1 that overlaps li1 OBS of their macro, reported without a pass mark"
        access::list_some "li1 over OBS" $shorted $out
        return 0
    }
    foreach pin $missing {
        puts "access: FAIL $pin has no on-track access point"
    }
    dict for {name found} $overlaps {
        foreach overlap $found {
            puts "access: FAIL $name [lindex $overlap 0] li1 overlaps li1 OBS of its macro at [lrange [access::overlap_text $overlap] 1 end]"
        }
    }
    if {[llength $missing] || [llength $shorted]} {
        return 1
    }
    puts "access: PASS every one of $pins pins in [dict size $results] macros has an on-track access point, and no pin li1 overlaps li1 OBS"
    return 0
}

# Print the first five of a list of kit pins
proc access::list_some {label pins out} {
    foreach pin [lrange $pins 0 4] {
        puts "access: $label $pin"
    }
    if {[llength $pins] > 5} {
        puts "access: and [expr {[llength $pins] - 5}] more, listed in $out"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {access::main $argv} message]} {
        regsub {^access: } $message {} message
        puts "access: FAIL $message"
        exit 1
    }
    exit $message
}

# OpenROAD pin access check

namespace eval pinaccess {
    variable here [file dirname [file normalize [info script]]]
    variable kit_lef sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
    variable tech_lef platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
    variable tracks platforms/sky130hd/make_tracks.tcl
    variable tap sky130_fd_sc_hd__tapvpwrvgnd_1
    variable neighbour sky130_fd_sc_hd__inv_2
    variable site_width 460
    variable row_height 2720
    variable orientations {N FN FS S}
}

source [file join $pinaccess::here access.tcl]

# Stop with a message naming what failed
proc pinaccess::fail {message} {
    return -code error "pinaccess: $message"
}

# Find a file of the PDK or of the flow scripts
proc pinaccess::setup_file {variable relative} {
    global env
    if {![info exists env($variable)]} {
        pinaccess::fail "$variable is not set"
    }
    set path [file join $env($variable) $relative]
    if {![file exists $path]} {
        pinaccess::fail "no [file tail $path] at $path"
    }
    return $path
}

# Read the size, pins and text of each macro of a LEF with the on-track check's reader
proc pinaccess::read_lef {path} {
    if {![file exists $path]} {
        pinaccess::fail "no LEF $path"
    }
    if {[catch {access::read_lef $path} macros]} {
        pinaccess::fail [regsub {^access: } $macros {}]
    }
    set result [dict create]
    dict for {macro data} $macros {
        lassign [dict get $data size] width height
        set pins [dict map {pin pin_data} [dict get $data pins] {string toupper [dict get $pin_data use]}]
        dict set result $macro [dict create width $width height $height pins $pins text [dict get $data text] lef $path]
    }
    return $result
}

# List the pins of a macro that the check counts: every pin but supply and well pins
proc pinaccess::counted_pins {macros macro} {
    set pins {}
    dict for {pin use} [dict get $macros $macro pins] {
        switch -- $use {
            SIGNAL - CLOCK - ANALOG { lappend pins $pin }
            POWER - GROUND {}
            default { pinaccess::fail "unknown USE $use of pin $pin in $macro" }
        }
    }
    return $pins
}

# List the pins that get a net
proc pinaccess::net_pins {macros macro} {
    set pins {}
    dict for {pin use} [dict get $macros $macro pins] {
        if {$use ni {POWER GROUND}} {
            lappend pins $pin
        }
    }
    return $pins
}

# Name the block's master of a macro in one orientation
proc pinaccess::master_name {macro orientation} {
    if {$orientation eq "N"} {
        return $macro
    }
    return ${macro}__$orientation
}

# Refuse a cell that does not fit the one-row block
proc pinaccess::check_macro {macros macro} {
    variable site_width
    variable row_height
    if {![dict exists $macros $macro]} {
        pinaccess::fail "no macro $macro in the LEFs read"
    }
    set width [dict get $macros $macro width]
    set height [dict get $macros $macro height]
    if {$height != $row_height} {
        pinaccess::fail "macro $macro is [format %.3f [expr {$height / 1000.0}]] um high; the block holds cells 2.72 um high only"
    }
    if {$width <= 0 || $width % $site_width != 0} {
        pinaccess::fail "macro $macro is [format %.3f [expr {$width / 1000.0}]] um wide, not a whole number of 0.46 um sites"
    }
}

# Place each cell in every orientation between a tap and an inv_2
proc pinaccess::place {macros cells} {
    variable tap
    variable neighbour
    variable row_height
    set placements {}
    set right 0
    foreach {row y orientations} [list N 0 {N FN} FS $row_height {FS S}] {
        set x 0
        set index 0
        foreach cell $cells {
            incr index
            foreach orientation $orientations {
                foreach {role macro place} [list tap $tap $row cell $cell $orientation inverter $neighbour $row] {
                    lappend placements [list ${role}_${index}_$orientation $macro $place $x $y $role]
                    incr x [dict get $macros $macro width]
                }
            }
        }
        lappend placements [list tap_end_$row $tap $row $x $y tap]
        incr x [dict get $macros $tap width]
        set right [expr {max($right, $x)}]
    }
    return [list $right $placements]
}

# Write the block with every connected pin on a net of its own
proc pinaccess::write_def {path macros width placements dropped} {
    variable site_width
    variable row_height
    set sites [expr {$width / $site_width}]
    set components {}
    set nets {}
    foreach placement $placements {
        lassign $placement instance macro orientation x y
        set master [pinaccess::master_name $macro $orientation]
        lappend components "- $instance $master + FIXED ( $x $y ) $orientation ;"
        foreach pin [pinaccess::net_pins $macros $macro] {
            if {"$master $pin" in $dropped} {
                continue
            }
            lappend nets "- net_[expr {[llength $nets] + 1}] ( $instance $pin ) ;"
        }
    }
    set lines [list "VERSION 5.8 ;" "DIVIDERCHAR \"/\" ;" "BUSBITCHARS \"\[\]\" ;" "DESIGN pinaccess ;" \
        "UNITS DISTANCE MICRONS 1000 ;" "DIEAREA ( 0 0 ) ( $width [expr {2 * $row_height}] ) ;" \
        "ROW row_0 unithd 0 0 N DO $sites BY 1 STEP $site_width 0 ;" \
        "ROW row_1 unithd 0 $row_height FS DO $sites BY 1 STEP $site_width 0 ;" \
        "COMPONENTS [llength $components] ;" {*}$components "END COMPONENTS" \
        "NETS [llength $nets] ;" {*}$nets "END NETS" "END DESIGN"]
    pinaccess::write_lines $path $lines
}

# Write a renamed copy of each macro for each orientation but N
# OpenROAD's Tcl and Python bindings give no access point list for an instance terminal,
# and the block's list names each point's pin but not its unique instance. A master
# placed in one orientation forms one unique instance, so its points can be counted.
proc pinaccess::write_copies {path macros placements} {
    set lines [list "VERSION 5.7 ;" "BUSBITCHARS \"\[\]\" ;" "DIVIDERCHAR \"/\" ;"]
    set copies [dict create]
    foreach placement $placements {
        lassign $placement instance macro orientation
        set master [pinaccess::master_name $macro $orientation]
        if {$master eq $macro || [dict exists $copies $master]} {
            continue
        }
        if {[dict exists $macros $master]} {
            pinaccess::fail "the copy name $master is already a macro of the LEFs read"
        }
        dict set copies $master $macro
        set text [split [dict get $macros $macro text] \n]
        set text [lreplace $text 0 0 "MACRO $master"]
        set text [lreplace $text end end "END $master"]
        lappend lines {*}$text ""
    }
    lappend lines "END LIBRARY"
    pinaccess::write_lines $path $lines
    return $copies
}

proc pinaccess::write_lines {path lines} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Read a counts file that OpenROAD wrote
proc pinaccess::read_counts {path} {
    variable orientations
    if {![file exists $path]} {
        pinaccess::fail "no counts file $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set records {}
    set end {}
    foreach line $lines {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $end]} {
            pinaccess::fail "garbled line '$line' after the END line in $path"
        }
        if {[regexp {^PINACCESS (\S+) (\S+) (\S+) (\S+) ([0-9]+)$} $line -> macro orientation instance pin count]
                && $orientation in $orientations} {
            lappend records [list $macro $orientation $instance $pin $count]
        } elseif {[regexp {^END instances ([0-9]+) pins ([0-9]+)$} $line -> instances pins]} {
            set end [list $instances $pins]
        } else {
            pinaccess::fail "garbled line '$line' in $path"
        }
    }
    if {![llength $end]} {
        pinaccess::fail "$path has no END line; OpenROAD stopped before the end of its counts"
    }
    if {[lindex $end 1] != [llength $records]} {
        pinaccess::fail "$path promises [lindex $end 1] pins and holds [llength $records]"
    }
    return $records
}

# Keep the least count of each macro, pin and orientation over its instances
proc pinaccess::table {records} {
    set table [dict create]
    foreach record $records {
        lassign $record macro orientation instance pin count
        if {![dict exists $table $macro $pin $orientation]
                || $count < [dict get $table $macro $pin $orientation]} {
            dict set table $macro $pin $orientation $count
        }
    }
    return $table
}

# Give the least count of a macro over its pins and orientations
proc pinaccess::weakest {table macro} {
    set least {}
    dict for {pin counts} [dict get $table $macro] {
        dict for {orientation count} $counts {
            if {![llength $least] || $count < [lindex $least 0]} {
                set least [list $count $pin $orientation]
            }
        }
    }
    return $least
}

# List the counted pins of the cells under check that have no access point
proc pinaccess::judge {table macros cells} {
    variable orientations
    set missing {}
    set failures {}
    foreach cell $cells {
        foreach pin [pinaccess::counted_pins $macros $cell] {
            foreach orientation $orientations {
                if {![dict exists $table $cell $pin $orientation]} {
                    lappend missing "$cell $orientation pin $pin"
                } elseif {[dict get $table $cell $pin $orientation] == 0} {
                    lappend failures [list $cell $orientation $pin]
                }
            }
        }
    }
    if {[llength $missing]} {
        pinaccess::fail "missing from the result: [join [lrange $missing 0 4] {, }][expr {[llength $missing] > 5 ? ", and [expr {[llength $missing] - 5}] more" : ""}]"
    }
    return $failures
}

# Format the counts of some macros, one line a pin
proc pinaccess::count_lines {table macros names} {
    variable orientations
    set lines [list [format "%-36s %-8s %5s %5s %5s %5s" cell pin {*}$orientations]]
    foreach macro $names {
        foreach pin [pinaccess::counted_pins $macros $macro] {
            set row {}
            foreach orientation $orientations {
                if {[dict exists $table $macro $pin $orientation]} {
                    lappend row [dict get $table $macro $pin $orientation]
                } else {
                    lappend row -
                }
            }
            lappend lines [format "%-36s %-8s %5s %5s %5s %5s" $macro $pin {*}$row]
        }
    }
    return $lines
}

# Pick the errors and the pins without access points from an OpenROAD log
proc pinaccess::log_errors {log} {
    set handle [open $log]
    set lines [split [read $handle] \n]
    close $handle
    set errors {}
    set unreached {}
    foreach line $lines {
        if {[regexp {^\[ERROR DRT-0073\] No access point for ([^/\s]+)/(\S+?) \((\S+)\)\.$} $line -> instance pin master]} {
            lappend unreached [list $instance $pin $master]
        } elseif {[regexp {^\[ERROR |^Error: } $line] && ![regexp {^Error: .* DRT-0073$} $line]} {
            lappend errors $line
        }
    }
    list $errors $unreached [lindex [lsearch -all -inline -not -exact $lines ""] end]
}

# Write the settings that qa/pinaccess_openroad.tcl reads
proc pinaccess::write_run {path settings} {
    variable here
    set lines [list "# Pin access run settings"]
    dict for {name value} $settings {
        lappend lines [list set $name $value]
    }
    lappend lines [list source [file join $here pinaccess_openroad.tcl]]
    pinaccess::write_lines $path $lines
}

# Run OpenROAD until no pin stops its pin access
proc pinaccess::run_openroad {folder macros width placements settings threads} {
    set openroad [auto_execok openroad]
    if {$openroad eq ""} {
        pinaccess::fail "no openroad command on PATH"
    }
    set by_instance [dict create]
    foreach placement $placements {
        dict set by_instance [lindex $placement 0] [lrange $placement 1 2]
    }
    set dropped {}
    set attempt 0
    while 1 {
        incr attempt
        set def [file join $folder block.def]
        pinaccess::write_def $def $macros $width $placements $dropped
        set run [file join $folder run.tcl]
        pinaccess::write_run $run [dict merge $settings [dict create def $def]]
        set log [file join $folder openroad_$attempt.log]
        puts "pinaccess: OpenROAD run $attempt on [llength $placements] instances, log $log"
        set start [clock milliseconds]
        set status [catch {exec {*}$openroad -threads $threads -no_init -no_splash -exit $run >& $log}]
        puts "pinaccess: OpenROAD run $attempt took [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
        lassign [pinaccess::log_errors $log] errors unreached last
        if {[llength $errors]} {
            pinaccess::fail "OpenROAD failed: [lindex $errors 0] (log $log)"
        }
        if {$status && ![llength $unreached]} {
            pinaccess::fail "OpenROAD exited with an error: $last (log $log)"
        }
        if {![llength $unreached]} {
            break
        }

        # Leave out the nets of the pins that stopped pin access
        # pin_access ends with DRT-0073 at a pin without access points and skips a pin on
        # no net. It names only the first such pin of each master, so a run may find more.
        foreach item $unreached {
            lassign $item instance pin master
            if {![dict exists $by_instance $instance]} {
                pinaccess::fail "OpenROAD names an unknown instance $instance (log $log)"
            }
            if {"$master $pin" in $dropped} {
                pinaccess::fail "OpenROAD again finds no access point for $instance/$pin after its nets were left out (log $log)"
            }
            lassign [dict get $by_instance $instance] macro orientation
            puts "pinaccess: $macro $orientation pin $pin has no access point; its nets are left out of the next run"
            lappend dropped "$master $pin"
        }
    }
    return $attempt
}

# Read the command line
proc pinaccess::options {arguments} {
    set usage "usage: tclsh qa/pinaccess.tcl check --out FOLDER LEF ... | kit --out FOLDER ?MACRO ...?"
    set mode [lindex $arguments 0]
    if {$mode ni {check kit}} {
        pinaccess::fail $usage
    }
    set options [dict create mode $mode out "" threads 1 names {}]
    set key ""
    foreach argument [lrange $arguments 1 end] {
        if {$key ne ""} {
            dict set options $key $argument
            set key ""
        } elseif {$argument in {--out --threads}} {
            set key [string range $argument 2 end]
        } elseif {[string match --* $argument]} {
            pinaccess::fail "unknown option $argument; $usage"
        } else {
            dict lappend options names $argument
        }
    }
    if {$key ne ""} {
        pinaccess::fail "--$key needs a value"
    }
    if {[dict get $options out] eq ""} {
        pinaccess::fail "give --out FOLDER"
    }
    if {![string is integer -strict [dict get $options threads]] || [dict get $options threads] < 1} {
        pinaccess::fail "--threads needs a whole number of 1 or more"
    }
    if {$mode eq "check" && ![llength [dict get $options names]]} {
        pinaccess::fail "give at least one LEF to check"
    }
    return $options
}

proc pinaccess::main {arguments} {
    variable kit_lef
    variable tech_lef
    variable tracks
    variable tap
    variable neighbour
    variable row_height
    set started [clock milliseconds]
    set options [pinaccess::options $arguments]
    set mode [dict get $options mode]
    set folder [file normalize [dict get $options out]]

    # Check every input before the first step
    set kit_path [pinaccess::setup_file PDK_ROOT $kit_lef]
    set tech_path [pinaccess::setup_file FLOW_HOME $tech_lef]
    set tracks_path [pinaccess::setup_file FLOW_HOME $tracks]
    if {[auto_execok openroad] eq ""} {
        pinaccess::fail "no openroad command on PATH"
    }
    set kit [pinaccess::read_lef $kit_path]
    foreach macro [list $tap $neighbour] {
        if {![dict exists $kit $macro]} {
            pinaccess::fail "no $macro in the kit's LEF $kit_path"
        }
    }
    set macros $kit
    set library {}
    if {$mode eq "check"} {
        set library [lmap lef [dict get $options names] {file normalize $lef}]
        set cells {}
        foreach lef $library {
            dict for {macro data} [pinaccess::read_lef $lef] {
                if {[dict exists $macros $macro]} {
                    pinaccess::fail "macro $macro of $lef is already in [dict get $macros $macro lef]"
                }
                dict set macros $macro $data
                lappend cells $macro
            }
        }
    } elseif {[llength [dict get $options names]]} {
        set cells [dict get $options names]
    } else {
        set cells [lsort [dict keys [dict filter $kit script {macro data} {
            expr {[dict get $data height] == $row_height}
        }]]]
    }
    foreach cell $cells {
        pinaccess::check_macro $macros $cell
    }

    # Refuse two LEFs of one file name
    # OpenROAD names a library after its LEF file and skips a second library of that name.
    set kit_link [file join $folder kit_[file tail $kit_path]]
    set copies_lef [file join $folder orientations.lef]
    set names {}
    foreach lef [list $tech_path $kit_link $copies_lef {*}$library] {
        set name [file rootname [file tail $lef]]
        if {$name in $names} {
            pinaccess::fail "two LEFs are named $name; give each LEF a file name of its own"
        }
        lappend names $name
    }

    # Write the block and the renamed copies
    # The kit's LEF is read through a link, as its name is that of the platform's technology LEF.
    file mkdir $folder
    file delete $kit_link
    file link -symbolic $kit_link $kit_path
    lassign [pinaccess::place $macros $cells] width placements
    set copies [pinaccess::write_copies $copies_lef $macros $placements]
    puts "pinaccess: block of [llength $cells] cells in N, FN, FS and S, [format %.2f [expr {$width / 1000.0}]] um wide, in $folder"

    # Run OpenROAD and read its counts
    set counts [file join $folder counts.txt]
    file delete $counts
    set settings [dict create tech_lef $tech_path lefs [list $kit_link {*}$library $copies_lef] \
        tracks $tracks_path counts_file $counts copies $copies]
    pinaccess::run_openroad $folder $macros $width $placements $settings [dict get $options threads]
    set records [pinaccess::read_counts $counts]
    set table [pinaccess::table $records]
    set failures [pinaccess::judge $table $macros $cells]
    set seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]

    # Report this library against its pass mark
    if {$mode eq "check"} {
        puts "pinaccess: access points by cell, pin and orientation"
        foreach line [pinaccess::count_lines $table $macros $cells] {
            puts "pinaccess:   $line"
        }
        puts "pinaccess: kit cells around them, least over their instances"
        foreach line [pinaccess::count_lines $table $macros [list $neighbour]] {
            puts "pinaccess:   $line"
        }
        foreach failure $failures {
            lassign $failure cell orientation pin
            puts "pinaccess: FAIL $cell in $orientation: pin $pin has no access point"
        }
        if {[llength $failures]} {
            return 1
        }
        set pins 0
        foreach cell $cells {
            incr pins [llength [pinaccess::counted_pins $macros $cell]]
        }
        puts "pinaccess: PASS $pins pins of [llength $cells] cells have access points in N, FN, FS and S ($seconds s)"
        return 0
    }

    # Report the kit without a pass mark
    set pins 0
    foreach cell $cells {
        incr pins [llength [pinaccess::counted_pins $macros $cell]]
    }
    set unreached [lsort -unique [lmap failure $failures {lrange $failure 0 0}]]
    set unreached_pins [lsort -unique [lmap failure $failures {join [lreplace $failure 1 1] /}]]
    puts "pinaccess: [llength $cells] kit cells with $pins pins, counts in $counts ($seconds s)"
    puts "pinaccess: [llength $unreached_pins] pins of [llength $unreached] kit cells have no access point in some orientation"
    foreach failure $failures {
        lassign $failure cell orientation pin
        puts "pinaccess: no access point: $cell $orientation pin $pin"
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pinaccess::main $argv} message]} {
        regsub {^pinaccess: } $message {} message
        puts "pinaccess: FAIL $message"
        exit 1
    }
    exit $message
}

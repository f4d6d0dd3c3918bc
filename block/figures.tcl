# Routed block figures and report

namespace eval figures {}

# Read the lines that block/timing.tcl writes
proc figures::read {path} {
    if {![file exists $path]} {
        error "figures: no figures file $path"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle

    set figures [dict create masters {} arrivals {} drivers {} access {}]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set key [lindex $fields 0]
        switch -- $key {
            period - setup_slack - hold_slack - cell_area - utilisation {
                figures::expect_fields $line $fields 2 $path
                dict set figures $key [figures::number [lindex $fields 1] $line $path]
            }
            core {
                figures::expect_fields $line $fields 3 $path
                dict set figures core [list [figures::number [lindex $fields 1] $line $path] \
                                            [figures::number [lindex $fields 2] $line $path]]
            }
            master {
                figures::expect_fields $line $fields 3 $path
                set count [lindex $fields 2]
                if {![string is integer -strict $count] || $count < 1} {
                    error "figures: garbled line '$line' in $path"
                }
                dict set figures masters [lindex $fields 1] $count
            }
            access {
                figures::expect_fields $line $fields 5 $path
                lassign $fields - master instance pin count
                if {![string is integer -strict $count] || $count < 0} {
                    error "figures: garbled line '$line' in $path"
                }
                dict lappend figures access [list $master $instance $pin $count]
            }
            arrival {
                figures::expect_fields $line $fields 5 $path
                lassign $fields - clock pin value driver
                dict set figures arrivals $clock $pin [figures::number $value $line $path]
                dict set figures drivers $clock $pin $driver
            }
            default {
                error "figures: garbled line '$line' in $path"
            }
        }
    }

    # Refuse a file that lacks a figure
    foreach key {period setup_slack hold_slack cell_area utilisation core} {
        if {![dict exists $figures $key]} {
            error "figures: no $key in $path"
        }
    }
    if {[dict size [dict get $figures masters]] == 0} {
        error "figures: no cell counts in $path"
    }
    if {[llength [dict get $figures access]] == 0} {
        error "figures: no access points in $path"
    }
    foreach clock {clk clk_n} {
        if {![dict exists $figures arrivals $clock]} {
            error "figures: no arrival for clock $clock in $path"
        }
    }
    return $figures
}

# Refuse a register that no buffer of the clock's tree drives
proc figures::check_trees {figures buffers} {
    dict for {clock drivers} [dict get $figures drivers] {
        dict for {pin driver} $drivers {
            if {$driver ni $buffers} {
                error "figures: $pin on $clock is driven by $driver, not by a clock buffer of its tree ([join $buffers {, }])"
            }
        }
    }
}

proc figures::expect_fields {line fields count path} {
    if {[llength $fields] != $count} {
        error "figures: garbled line '$line' in $path"
    }
}

proc figures::number {value line path} {
    if {![string is double -strict $value]} {
        error "figures: garbled line '$line' in $path"
    }
    return $value
}

# Give one tree's sinks, insertion delays and skew
proc figures::tree {arrivals} {
    set pins [dict keys $arrivals]
    if {[llength $pins] == 0} {
        error "figures: a tree with no sinks"
    }
    set first [lindex $pins 0]
    set earliest $first
    set latest $first
    set total 0.0
    dict for {pin value} $arrivals {
        if {$value < [dict get $arrivals $earliest]} {
            set earliest $pin
        }
        if {$value > [dict get $arrivals $latest]} {
            set latest $pin
        }
        set total [expr {$total + $value}]
    }
    set minimum [dict get $arrivals $earliest]
    set maximum [dict get $arrivals $latest]
    dict create sinks [llength $pins] minimum $minimum maximum $maximum \
        mean [expr {$total / [llength $pins]}] skew [expr {$maximum - $minimum}] \
        earliest $earliest latest $latest
}

# Refuse negative slack
proc figures::check_slack {kind value} {
    if {$value < 0} {
        error "figures: $kind slack [format %.4f $value] ns is negative"
    }
}

# Split the masters into the library's, the kit's logic and the kit's row cells
proc figures::counts {masters} {
    set counts [dict create burnish {} logic 0 physical 0]
    dict for {master count} $masters {
        if {[string match burnish__* $master]} {
            dict set counts burnish $master $count
        } elseif {[regexp {^sky130_fd_sc_hd__(tapvpwrvgnd|fill|decap|tap)} $master]} {
            dict incr counts physical $count
        } else {
            dict incr counts logic $count
        }
    }
    return $counts
}

# Say how far the mean arrival of CLK_N lies from that of CLK, in ps
proc figures::arrival_sentence {difference} {
    set side [expr {$difference < 0 ? "before" : "after"}]
    format "The mean arrival of CLK_N is %.1f ps %s that of CLK." [expr {abs($difference)}] $side
}

# Write the report as Markdown lines
proc figures::report_lines {figures} {
    set clk [figures::tree [dict get $figures arrivals clk]]
    set clk_n [figures::tree [dict get $figures arrivals clk_n]]
    set counts [figures::counts [dict get $figures masters]]
    lassign [dict get $figures core] width height
    set lines {}

    lappend lines "# Routed block burnish_csa16" ""
    lappend lines "Written by block/figures.tcl from the routed block's 6_final.odb, 6_final.sdc and" \
                  "6_final.spef at tt, read by block/timing.tcl in OpenROAD." ""

    lappend lines "| figure | value |" "|---|---|"
    lappend lines "| period | [format %.2f [dict get $figures period]] ns |"
    lappend lines "| worst setup slack | [format %.3f [dict get $figures setup_slack]] ns |"
    lappend lines "| worst hold slack | [format %.3f [dict get $figures hold_slack]] ns |"
    lappend lines "| core | [format %.2f $width] x [format %.2f $height] um |"
    lappend lines "| cell area | [format %.1f [dict get $figures cell_area]] um2 |"
    lappend lines "| utilisation | [format %.1f [expr {100.0 * [dict get $figures utilisation]}]]% |" ""

    lappend lines "Clock arrivals run from the rising edge of each clock at the clock port," \
                  "through the clock driver, clkdiff_4 and the tree, to the clock pins of the flip-flops." ""
    lappend lines "| tree | sinks | earliest (ns) | latest (ns) | mean (ns) | skew (ps) |" "|---|---|---|---|---|---|"
    foreach {name tree} [list CLK $clk CLK_N $clk_n] {
        lappend lines [format "| %s | %d | %.4f | %.4f | %.4f | %.1f |" $name \
            [dict get $tree sinks] [dict get $tree minimum] [dict get $tree maximum] \
            [dict get $tree mean] [expr {1000.0 * [dict get $tree skew]}]]
    }
    set difference [expr {1000.0 * ([dict get $clk_n mean] - [dict get $clk mean])}]
    lappend lines "" [figures::arrival_sentence $difference] ""

    lappend lines "| cell | instances |" "|---|---|"
    dict for {master count} [dict get $counts burnish] {
        lappend lines "| $master | $count |"
    }
    lappend lines "| kit logic cells | [dict get $counts logic] |"
    lappend lines "| kit tap and fill cells | [dict get $counts physical] |" ""

    set pins [dict get $figures access]
    set without [lmap entry $pins {
        if {[lindex $entry 3] > 0} { continue }
        format "%s %s/%s" {*}[lrange $entry 0 2]
    }]
    if {[llength $without] == 0} {
        lappend lines "Each of the [llength $pins] signal pins of the library's cells has an access point in the detailed router."
    } else {
        lappend lines "Signal pins of the library's cells with no access point in the detailed router:" ""
        foreach pin $without {
            lappend lines "- $pin"
        }
    }
    return $lines
}

# Refuse a block that lacks a cell of the library
proc figures::check_cells {figures cells} {
    set missing {}
    foreach cell $cells {
        if {![dict exists [dict get $figures masters] $cell]} {
            lappend missing $cell
        }
    }
    if {[llength $missing]} {
        error "figures: the routed block holds no [join $missing {, }]"
    }
}

# Read, check and write the report
proc figures::main {input output cells} {
    set figures [figures::read $input]
    set lines [figures::report_lines $figures]
    set handle [open $output w]
    puts $handle [join $lines \n]
    close $handle
    puts "figures: wrote $output"
    figures::check_slack setup [dict get $figures setup_slack]
    figures::check_slack hold [dict get $figures hold_slack]
    puts "figures: setup and hold slack are not negative"
    set buffers {burnish__clkbuf_4 burnish__clkbuf_8 burnish__clkbuf_16}
    figures::check_trees $figures $buffers
    puts "figures: a clock buffer of the library drives every register's clock"
    figures::check_cells $figures $cells
    puts "figures: the routed block holds every one of the [llength $cells] library cells"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts "usage: tclsh block/figures.tcl FIGURES REPORT CELL ..."
        exit 2
    }
    if {[catch {figures::main [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]} message]} {
        regsub {^figures: } $message {} message
        puts "figures: FAIL $message"
        exit 1
    }
}

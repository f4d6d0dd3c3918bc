# Driven skew bench tests

puts "tests: driven skew bench with stand-in cells"
source [file join $root stages session.tcl]
set driven_names {wire_ff a_rise_ps a_fall_ps driven_skew_rise_ps driven_skew_fall_ps}

# Write the bench with vdd and stand-in cells after its title line
proc driven_deck {path cells vdd} {
    set handle [open [file join $::root benches skew_driven.spice]]
    set lines [split [read -nonewline $handle] \n]
    close $handle
    set deck [list [lindex $lines 0]]
    if {$vdd ne ""} { lappend deck ".param vdd=$vdd" }
    foreach cell $cells {
        set handle [open [file join $::cases skew_driven_$cell.spice]]
        lappend deck [read -nonewline $handle]
        close $handle
    }
    set handle [open $path w]
    puts $handle [join [concat $deck [lrange $lines 1 end]] \n]
    close $handle
}

# Run the bench once for each name, in a folder of its own, and return its
# exit status and output. A run that takes over 120 s is stopped and fails.
proc driven_run {name cells {vdd 1.8}} {
    if {[info exists ::driven_outcome($name)]} { return $::driven_outcome($name) }
    set folder [file join $::work skew_driven_$name]
    session::write_init $folder
    driven_deck [file join $folder deck.spice] $cells $vdd
    set start [clock milliseconds]
    cd $folder
    set outcome [run timeout 120 env -u SPICE_USERINIT_DIR ngspice -b deck.spice]
    cd $::root
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts "    ran $name in [format %.1f $seconds] s, exit status [lindex $outcome 0]"
    set ::driven_outcome($name) $outcome
}

# Return the bench's figures, refusing a failed run or a garbled figure
proc driven_figures {outcome} {
    lassign $outcome status output
    if {$status != 0} { error "skew_driven: ngspice failed with status $status" }
    set figures {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (.*)$} $line -> name value] || $name ni $::driven_names} { continue }
        if {![string is double -strict $value]} { error "skew_driven: garbled figure '$line'" }
        dict set figures $name $value
    }
    return $figures
}

# Return one figure, refusing a run that lacks it
proc driven_figure {figures name} {
    if {![dict exists $figures $name]} { error "skew_driven: no $name in the output" }
    dict get $figures $name
}

# Compare a figure with its hand value, returning "within" or the miss
proc within {value hand tolerance} {
    if {abs($value - $hand) <= $tolerance} { return within }
    return "$value is not within $tolerance of $hand"
}

# Return the output lines that name a driven skew figure
proc skew_lines {outcome} {
    lsearch -all -inline -regexp [split [lindex $outcome 1] \n] {driven_skew_}
}

# Find the wire by hand: a step through R into C rises in R C ln 4
puts "tests: driven skew wire search"
set base_cells {clkbuf_4 clkbuf_16 clkdiff_4_late}
case skew_driven_init {ngspice reads the run folder's start-up file, with hsa mode} {
    string match "*Compatibility modes selected: hs a*" [lindex [driven_run base $base_cells] 1]
} 1
case skew_driven_wire {1 kOhm and no input capacitance need 50 ps / (1 kOhm x ln 4) = 36.07 fF of wire} {
    set wire [driven_figure [driven_figures [driven_run base $base_cells]] wire_ff]
    set hand [expr {50e-12 / (1e3 * log(4)) * 1e15}]
    puts "    wire: $wire fF, by hand [format %.4f $hand] fF"
    within $wire $hand 0.01
} within
case skew_driven_wire_input {10 fF of input capacitance leaves 26.07 fF for the wire} {
    set wire [driven_figure [driven_figures [driven_run input {clkbuf_4 clkbuf_16 clkdiff_4_input}]] wire_ff]
    set hand [expr {50e-12 / (1e3 * log(4)) * 1e15 - 10}]
    puts "    wire: $wire fF, by hand [format %.4f $hand] fF"
    within $wire $hand 0.01
} within
case skew_driven_a_edges {A rises and falls in 50 ps at the wire found} {
    set figures [driven_figures [driven_run base $base_cells]]
    list [within [driven_figure $figures a_rise_ps] 50 0.01] [within [driven_figure $figures a_fall_ps] 50 0.01]
} {within within}

# The bench's search divides by the change of the rise between its last two
# steps. On this linear stand-in it settles at its third step, and signoff
# voids any run in which ngspice reports an error.
case skew_driven_no_error {a settled search prints no ngspice error} {
    lsearch -all -inline -regexp [split [lindex [driven_run base $base_cells] 1] \n] {^\s*(Error|ERROR)\y}
} {}

# Signed skew in both senses, and with edges of different skew
puts "tests: driven skew figures"
foreach {name cells rise fall about} {
    late {clkbuf_4 clkbuf_16 clkdiff_4_late} 3 3 {CLK_N 3 ps after CLK gives +3.00 ps on both edges}
    early {clkbuf_4 clkbuf_16 clkdiff_4_early} -3 -3 {CLK_N 3 ps before CLK gives -3.00 ps on both edges}
    edges {clkbuf_4 clkbuf_16 clkdiff_4_edges} 4 2 {CLK_N 4 ps late on the rise and 2 ps on the fall gives +4.00 and +2.00 ps}
} {
    case skew_driven_$name $about {
        set figures [driven_figures [driven_run $name $cells]]
        set skew_rise [driven_figure $figures driven_skew_rise_ps]
        set skew_fall [driven_figure $figures driven_skew_fall_ps]
        puts "    skew: $skew_rise ps rising, $skew_fall ps falling"
        list [within $skew_rise $rise 0.01] [within $skew_fall $fall 0.01]
    } {within within}
}

# A that rises just inside and just past 0.25 ps of 50 ps with no wire
puts "tests: driven skew search limit"
case skew_driven_near {3623 Ohm into 10 fF rises in 50.23 ps, inside the limit, and prints both skews} {
    set figures [driven_figures [driven_run near {clkbuf_4 clkbuf_16_near clkdiff_4_input}]]
    set rise [driven_figure $figures a_rise_ps]
    puts "    rise: $rise ps"
    list [driven_figure $figures wire_ff] [within $rise [expr {3623 * 10e-15 * log(4) * 1e12}] 0.005] \
        [within [driven_figure $figures driven_skew_rise_ps] 3 0.01] \
        [within [driven_figure $figures driven_skew_fall_ps] 3 0.01]
} {0 within within within}
case skew_driven_past {3626 Ohm into 10 fF rises in 50.27 ps, past the limit, and prints the miss and no skew} {
    set outcome [driven_run past {clkbuf_4 clkbuf_16_past clkdiff_4_input}]
    set rise [driven_figure [driven_figures $outcome] a_rise_ps]
    puts "    rise: $rise ps"
    set misses [lsearch -all -inline [split [lindex $outcome 1] \n] {skew_driven: the search left A's rise at * ps, not 50 ps}]
    list [within $rise [expr {3626 * 10e-15 * log(4) * 1e12}] 0.005] [llength $misses] [skew_lines $outcome]
} {within 1 {}}

# Missing and garbled inputs
puts "tests: driven skew inputs"
foreach {name cells vdd about} {
    no_clkbuf_16 {clkbuf_4 clkdiff_4_late} 1.8 {a deck without the clkbuf_16 stand-in}
    no_clk_n {clkbuf_4 clkbuf_16 clkdiff_4_no_clk_n} 1.8 {a clkdiff_4 stand-in without its CLK_N port}
    no_vdd {clkbuf_4 clkbuf_16 clkdiff_4_late} {} {a deck without vdd}
} {
    case skew_driven_$name "$about fails and prints no skew" {
        set outcome [driven_run $name $cells $vdd]
        list [expr {[lindex $outcome 0] != 0}] [skew_lines $outcome]
    } {1 {}}
}

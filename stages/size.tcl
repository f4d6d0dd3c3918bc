# Stage sizing by repeat and weight

namespace eval size {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable max_iterations 12
    variable top_share 0.2
    variable tie_ps 0.1
    variable rails {VGND VPWR}
    variable edge_ns 0.2
    variable stop_ns 0.6
    variable max_step_ps 1
    variable vdd 1.8
    variable usage "usage: tclsh stages/size.tcl STAGE --netlist SPICE --clock CLOCK_NETLIST --out SIZES ?--table TABLE?"
}

source [file join $size::here stage.tcl]
source [file join $size::here session.tcl]

# Round a width to 0.01 um, never below the smallest model bin
proc size::snap {width} {
    set snapped [expr {round($width * 100.0) / 100.0}]
    format %.2f [expr {max($snapped, $stage::min_width)}]
}

# Return the starting width of each transistor, refusing one below the smallest bin
proc size::start_widths {body} {
    set widths {}
    dict for {name device} [dict get $body transistors] {
        set width [expr {[dict exists $device width] ? [dict get $device width] : $stage::min_width}]
        if {![string is double -strict $width]} {
            error "size: $name has a garbled width '$width'"
        }
        if {$width < $stage::min_width - 1e-9} {
            error "size: $name has W = $width, under $stage::min_width, for which ngspice has no model bin"
        }
        dict set widths $name [format %.2f $width]
    }
    return $widths
}

# Return the paths in the top share by delay, counted from the slowest and
# rounded up, with every path that ties the last one taken within tie_ps
proc size::top_paths {delays} {
    variable top_share
    variable tie_ps
    if {![dict size $delays]} {
        error "size: no path delays"
    }
    dict for {path delay} $delays {
        if {![string is double -strict $delay]} {
            error "size: path $path has a garbled delay '$delay'"
        }
    }
    set sorted [lsort -stride 2 -index 1 -real -decreasing $delays]
    set count [expr {int(ceil($top_share * [dict size $delays] - 1e-9))}]
    set last [lindex $sorted [expr {2 * $count - 1}]]
    set chosen {}
    foreach {path delay} $sorted {
        if {$delay >= $last - $tie_ps} {
            lappend chosen $path
        }
    }
    lsort -dictionary $chosen
}

# Return the transistors of some paths
proc size::path_transistors {body paths} {
    set names {}
    foreach path $paths {
        foreach name [dict get $body paths $path transistors] {
            if {$name ni $names} { lappend names $name }
        }
    }
    lsort -dictionary $names
}

# Return the transistors that share a drain or source net other than a rail
# with one of the given transistors and are not among them
proc size::neighbours {body names} {
    variable rails
    set nets {}
    foreach name $names {
        foreach terminal {drain source} {
            set net [dict get $body transistors $name $terminal]
            if {$net ni $rails} { lappend nets $net }
        }
    }
    set found {}
    dict for {name device} [dict get $body transistors] {
        if {$name in $names} { continue }
        if {[dict get $device drain] in $nets || [dict get $device source] in $nets} {
            lappend found $name
        }
    }
    lsort -dictionary $found
}

# Return one transistor's new width by equations 3.2 to 3.5
proc size::grow {width repeat weight} {
    expr {$width * (1.0 + double($repeat) / (1 + $repeat) * $weight)}
}
proc size::shrink {width repeat weight was_grown} {
    set smaller [expr {$width * (1.0 - double($repeat) / (1 + $repeat) * $weight)}]
    expr {$was_grown ? ($width + $smaller) / 2.0 : $smaller}
}

# Take one sizing step: grow set x, shrink set z. Return the new widths with both sets.
proc size::step {body widths delays previous_x} {
    set repeats [stage::repeats $body]
    set set_x [path_transistors $body [top_paths $delays]]
    set set_z [neighbours $body $set_x]
    set new $widths
    foreach name $set_x {
        set width [grow [dict get $widths $name] [dict get $repeats $name] [dict get $body transistors $name weight]]
        dict set new $name [snap $width]
    }
    foreach name $set_z {
        set width [shrink [dict get $widths $name] [dict get $repeats $name] [dict get $body transistors $name weight] \
            [expr {$name in $previous_x}]]
        dict set new $name [snap $width]
    }
    list $new $set_x $set_z
}

# Return the largest path delay, refusing a garbled one
proc size::worst {delays} {
    if {![dict size $delays]} {
        error "size: no path delays"
    }
    set worst {}
    dict for {path delay} $delays {
        if {![string is double -strict $delay]} {
            error "size: path $path has a garbled delay '$delay'"
        }
        if {![llength $worst] || $delay > $worst} {
            set worst $delay
        }
    }
    return $worst
}

# Size a stage: simulate, step, and stop when a step does not lower the worst
# delay or after max_iterations steps. simulate takes widths and returns the
# delay of each path in ps. Return the best widths and the table of rows
# {iteration worst set_x set_z}.
proc size::run {body simulate} {
    variable max_iterations
    set widths [start_widths $body]
    set delays [{*}$simulate $widths]
    set worst [worst $delays]
    set best [list $widths $worst 0]
    set table [list [list 0 $worst {} {}]]
    puts "size: iteration 0, worst path delay [format %.2f $worst] ps"
    set previous_x {}
    for {set iteration 1} {$iteration <= $max_iterations} {incr iteration} {
        lassign [step $body $widths $delays $previous_x] widths set_x set_z
        set delays [{*}$simulate $widths]
        set worst [worst $delays]
        lappend table [list $iteration $worst $set_x $set_z]
        puts "size: iteration $iteration, worst path delay [format %.2f $worst] ps, set x [join $set_x {, }], set z [join $set_z {, }]"
        if {$worst >= [lindex $best 1]} {
            puts "size: iteration $iteration does not lower the worst delay; iteration [lindex $best 2] is kept"
            break
        }
        set best [list $widths $worst $iteration]
        set previous_x $set_x
    }
    list [lindex $best 0] $table [lindex $best 2]
}

# Write the deck that simulates every path at tt: each path's inputs held,
# a clkdiff_4 of its own on the clock, and its output loaded
proc size::write_deck {path body netlist clock_netlist} {
    variable edge_ns
    variable vdd
    set ramp [expr {0.05 / 0.6}]
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set name [dict get $body name]
    set lines [list "* [dict get $body name] paths at tt, written by stages/size.tcl" \
        ".lib $models tt" ".temp 25" ".option numdgt=10" \
        ".include [file normalize $clock_netlist]" ".include [file normalize $netlist]"]
    dict for {transistor device} [dict get $body transistors] {
        lappend lines ".param [stage::width_parameter $transistor]=$stage::min_width"
    }
    lappend lines "vsup sup 0 $vdd" \
        [format "vclock clock_in 0 PWL(0 0 %gn 0 %gn %s)" $edge_ns [expr {$edge_ns + $ramp}] $vdd]
    set ports [concat [dict get $body inputs] {VGND VNB VPB VPWR} [dict keys [dict get $body outputs]]]
    dict for {number spec} [dict get $body paths] {
        set levels [stage::levels $body $number $vdd]
        lappend lines "x_clock_$number clock_in 0 0 sup sup clock_$number clock_n_$number burnish__clkdiff_4"
        set nodes [list clock_$number]
        foreach input [dict get $body inputs] {
            lappend lines "v_${number}_$input in_${number}_$input 0 [dict get $levels $input]"
            lappend nodes in_${number}_$input
        }
        lappend nodes 0 0 sup sup
        foreach output [dict keys [dict get $body outputs]] {
            lappend nodes out_${number}_$output
            lappend lines "c_${number}_$output out_${number}_$output 0 [dict get $body load]p"
        }
        lappend lines "x_stage_$number $nodes $name"
    }
    lappend lines ".end"
    stage::write_text $path [join $lines \n]
}

# Return the session commands that simulate every path at some widths
proc size::path_commands {body widths} {
    variable stop_ns
    variable max_step_ps
    variable vdd
    set half [expr {$vdd / 2.0}]
    set commands {}
    dict for {name width} $widths {
        lappend commands "alterparam [stage::width_parameter $name]=$width"
    }
    lappend commands "reset" "tran 1p ${stop_ns}n 0 ${max_step_ps}p"
    dict for {number spec} [dict get $body paths] {
        set output [dict get $spec output]
        lappend commands "meas tran delay_$number trig v(clock_$number) val=$half rise=1 targ v(out_${number}_$output) val=$half rise=1" \
            "echo RESULT delay_$number \$&delay_$number"
    }
    return $commands
}

# Simulate every path at some widths in a running session, returning delays in ps
proc size::simulate {channel body widths} {
    set results [session::results [session::run $channel [path_commands $body $widths]]]
    set delays {}
    dict for {number spec} [dict get $body paths] {
        if {![dict exists $results delay_$number]} {
            error "size: no delay of path $number in the ngspice output"
        }
        dict set delays $number [expr {[dict get $results delay_$number] * 1e12}]
    }
    return $delays
}

# Return the lines of the iteration table
proc size::table_lines {table kept} {
    set lines [list "| iteration | worst path delay (ps) | set x | set z |" "|---|---|---|---|"]
    foreach row $table {
        lassign $row iteration worst set_x set_z
        set mark [expr {$iteration == $kept ? " (kept)" : ""}]
        lappend lines [format "| %d%s | %.2f | %s | %s |" $iteration $mark $worst \
            [expr {[llength $set_x] ? [join $set_x {, }] : "-"}] [expr {[llength $set_z] ? [join $set_z {, }] : "-"}]]
    }
    return $lines
}

# Size one stage from the command line
proc size::main {arguments} {
    variable usage
    if {[llength $arguments] % 2 != 1} {
        error "size: $usage"
    }
    set options [dict create table ""]
    set description [lindex $arguments 0]
    foreach {option value} [lrange $arguments 1 end] {
        switch -- $option {
            --netlist { dict set options netlist $value }
            --clock { dict set options clock $value }
            --out { dict set options out $value }
            --table { dict set options table $value }
            default { error "size: unknown option '$option'; $usage" }
        }
    }
    foreach key {netlist clock out} {
        if {![dict exists $options $key]} {
            error "size: no --$key; $usage"
        }
        if {$key ne "out" && ![file isfile [dict get $options $key]]} {
            error "size: no $key file [dict get $options $key]"
        }
    }
    set body [stage::read $description]
    stage::check_netlist $body [dict get $options netlist]
    start_widths $body

    # Simulate in one ngspice process for every iteration
    set out [file normalize [dict get $options out]]
    set folder [file join [file dirname $out] size_[dict get $body name]]
    set deck [file join $folder paths.spice]
    file mkdir $folder
    write_deck $deck $body [dict get $options netlist] [dict get $options clock]
    set channel [session::start $folder]
    if {[catch {
        session::run $channel [list "source $deck"]
        lassign [run $body [list size::simulate $channel $body]] widths table kept
    } message]} {
        session::stop $channel
        error $message
    }
    session::stop $channel

    stage::write_text $out [stage::sizes_text $body $widths "stages/size.tcl"]
    puts "size: wrote [dict get $options out], iteration $kept kept"
    if {[dict get $options table] ne ""} {
        stage::write_text [dict get $options table] [join [table_lines $table $kept] \n]
        puts "size: wrote [dict get $options table]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {size::main $argv} message]} {
        regsub {^size: } $message {} message
        puts "size: FAIL $message"
        exit 1
    }
}

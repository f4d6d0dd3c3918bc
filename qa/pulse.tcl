# Pulse-width check of dynamic stages

namespace eval pulse {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable low_ns 0.0
    variable high_ns 2.0
    variable halvings 10
    variable fixed_ns 1.0
    variable start_ns 0.2
    variable ramp_ns [expr {0.05 / 0.6}]
    variable share 0.1
    variable max_step_ps 5
    variable clock_cell burnish__clkdiff_4
    variable usage "usage: tclsh qa/pulse.tcl STAGE --netlist SPICE --sizes SIZES ?--header HEADER --cells CELLS --vdd VDD --folder FOLDER?"
}

source [file join $pulse::root stages stage.tcl]
source [file join $pulse::root stages session.tcl]

# Find the shortest passing value between low and high by bisection. probe
# takes a value and returns 1 where the stage works. A stage that fails at
# high is a failure with that figure, never a skip. Return {works value}.
proc pulse::bisect {probe low high halvings} {
    if {![string is integer -strict $halvings] || $halvings < 1} {
        error "pulse: the number of halvings must be a whole number of 1 or more, not '$halvings'"
    }
    if {![{*}$probe $high]} {
        return [list 0 $high]
    }
    for {set step 0} {$step < $halvings} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$probe $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    list 1 $high
}

# Return the check list: every path's vector in order, the held-top path first
proc pulse::vectors {body} {
    set first [dict get $body held_top path]
    set order [list $first]
    dict for {number spec} [dict get $body paths] {
        if {$number ne $first} { lappend order $number }
    }
    return $order
}

# Return the times of a probe's clock edges at the clock driver's input, in ns:
# a rising and a falling edge for each vector, each phase after the precharge
proc pulse::edges {count evaluate precharge} {
    variable start_ns
    set edges {}
    set time $start_ns
    for {set k 0} {$k < $count} {incr k} {
        lappend edges $time [expr {$time + $evaluate}]
        set time [expr {$time + $evaluate + $precharge}]
    }
    return $edges
}

# Write the probe deck: the clock driver, the stage with loaded outputs and
# input sources that change in the middle of each precharge
proc pulse::write_deck {path body header cells netlist sizes vdd} {
    variable ramp_ns
    variable start_ns
    set order [vectors $body]
    set count [llength $order]
    set lines [list "* [dict get $body name] pulse probes, written by qa/pulse.tcl" \
        ".include [file normalize $header]" ".include [file normalize $cells]" \
        ".include [file normalize $netlist]" ".include [file normalize $sizes]" ".option numdgt=10" \
        ".param evaluate=1n precharge=1n ramp=${ramp_ns}n start=${start_ns}n" "vsup sup 0 $vdd"]

    # Clock driver input: rise and fall for each vector
    set points [list 0 0]
    for {set k 0} {$k < $count} {incr k} {
        set rise "start+$k*(evaluate+precharge)"
        lappend points "{$rise}" 0 "{$rise+ramp}" $vdd "{$rise+evaluate}" $vdd "{$rise+evaluate+ramp}" 0
    }
    lappend lines "vclock clock_in 0 PWL([join $points])" \
        "x_clock clock_in 0 0 sup sup clock clock_n $pulse::clock_cell"

    # Inputs: the first vector from the start, each next one in the middle of the precharge before it
    foreach input [dict get $body inputs] {
        set points {}
        for {set k 0} {$k < $count} {incr k} {
            set level [dict get [stage::levels $body [lindex $order $k] $vdd] $input]
            if {$k == 0} {
                lappend points 0 $level
                set previous $level
                continue
            }
            set change "start+$k*(evaluate+precharge)-precharge/2"
            lappend points "{$change}" $previous "{$change+precharge/4}" $level
            set previous $level
        }
        lappend lines "v_$input in_$input 0 PWL([join $points])"
    }
    set nodes [list clock {*}[lmap input [dict get $body inputs] { format in_%s $input }] 0 0 sup sup]
    foreach output [dict keys [dict get $body outputs]] {
        lappend nodes out_$output
        lappend lines "c_$output out_$output 0 [dict get $body load]p"
    }
    lappend lines "x_stage $nodes [dict get $body name]" ".end"
    stage::write_text $path [join $lines \n]
}

# Return the session commands of one probe and the checks that its results
# must meet, as {commands checks}, the checks as judge reads them. The
# commands run the probe and find the clock's extremes: the clock at the
# stage must rise past half the supply in each evaluation and fall past it in
# each precharge, within the driver input's phases widened by the clock's
# delays, or the pulse is too short to reach the stage.
proc pulse::probe_commands {body evaluate precharge vdd delays} {
    variable max_step_ps
    variable ramp_ns
    lassign $delays rise_delay fall_delay
    set order [vectors $body]
    set count [llength $order]
    set half [expr {$vdd / 2.0}]
    set edges [edges $count $evaluate $precharge]
    set stop [expr {[lindex $edges end] + $ramp_ns + max($rise_delay, $fall_delay) + $precharge + 0.1}]
    set commands [list "alterparam evaluate=${evaluate}n" "alterparam precharge=${precharge}n" "reset" \
        "tran 1p ${stop}n 0 ${max_step_ps}p"]
    set checks {}
    for {set k 1} {$k <= $count} {incr k} {
        set rise [lindex $edges [expr {2 * ($k - 1)}]]
        set fall [lindex $edges [expr {2 * $k - 1}]]
        set next [expr {$k < $count ? [lindex $edges [expr {2 * $k}]] : $stop - $ramp_ns - $rise_delay}]
        lappend commands [format "meas tran high_%d max v(clock) from=%.6fn to=%.6fn" $k $rise [expr {$fall + $ramp_ns + $fall_delay}]] \
            [format "meas tran low_%d min v(clock) from=%.6fn to=%.6fn" $k $fall [expr {$next + $ramp_ns + $rise_delay}]] \
            "echo RESULT high_$k \$&high_$k" "echo RESULT low_$k \$&low_$k"
        lappend checks [list high_$k above $half] [list low_$k below $half]
    }
    list $commands $checks
}

# Return the commands that read the stage of a probe that reached it, and the
# checks on them. Each output is read where the clock at the stage falls
# through half the supply, the end of the evaluation, and each dynamic node
# where it rises, the end of the precharge.
proc pulse::stage_commands {body vdd} {
    variable share
    set order [vectors $body]
    set count [llength $order]
    set half [expr {$vdd / 2.0}]
    set low [expr {$share * $vdd}]
    set high [expr {(1.0 - $share) * $vdd}]
    set commands {}
    set checks {}
    for {set k 1} {$k <= $count} {incr k} {
        set true [dict get $body paths [lindex $order [expr {$k - 1}]] output]

        # Each output on its rail at the end of the evaluation
        foreach output [dict keys [dict get $body outputs]] {
            set name end_${k}_$output
            lappend commands "meas tran $name find v(out_$output) when v(clock)=$half fall=$k" \
                "echo RESULT $name \$&$name"
            if {$output eq $true} {
                lappend checks [list $name above $high]
            } else {
                lappend checks [list $name below $low]
            }
        }

        # Each dynamic node high again before the evaluation, after a real precharge
        if {$k > 1} {
            dict for {output nodes} [dict get $body outputs] {
                set name start_${k}_$output
                lappend commands "meas tran $name find v(x_stage.[string tolower [dict get $nodes dynamic]]) when v(clock)=$half rise=$k" \
                    "echo RESULT $name \$&$name"
                lappend checks [list $name above $high]
            }
        }
    }
    list $commands $checks
}

# Judge a probe's results against its checks, each {name above|below limit}
# for a node that must be near its high or its low rail; return 1 where every
# check holds. A node beyond its rail, as a clock edge can push it, is on it.
proc pulse::judge {results checks} {
    foreach check $checks {
        lassign $check name side limit
        if {![dict exists $results $name]} {
            error "pulse: no $name in the ngspice output"
        }
        set value [dict get $results $name]
        if {$side eq "above" ? $value < $limit : $value > $limit} {
            return 0
        }
    }
    return 1
}

# Run one probe in a session and return 1 where the stage works: the clock
# reaches the stage in every phase and every check of the stage holds
proc pulse::probe {channel body vdd delays kind value} {
    variable fixed_ns
    if {$kind eq "evaluate"} {
        lassign [probe_commands $body $value $fixed_ns $vdd $delays] commands checks
    } else {
        lassign [probe_commands $body $fixed_ns $value $vdd $delays] commands checks
    }
    set works [judge [session::results [session::run $channel $commands]] $checks]
    if {$works} {
        lassign [stage_commands $body $vdd] commands checks
        set works [judge [session::results [session::run $channel $commands]] $checks]
    }
    puts "pulse: [dict get $body name] $kind [format %.1f [expr {$value * 1000.0}]] ps [expr {$works ? "works" : "fails"}]"
    return $works
}

# Run the stage with both phases fixed. Return the clock's rise and fall
# delays from the driver input in ns and the evaluate delay in ps: from the
# clock's 50% point to the true output's 50% point, the slowest over the vectors.
proc pulse::delay {channel body vdd} {
    variable fixed_ns
    variable max_step_ps
    variable ramp_ns
    set order [vectors $body]
    set count [llength $order]
    set half [expr {$vdd / 2.0}]
    set edges [edges $count $fixed_ns $fixed_ns]
    set stop [expr {[lindex $edges end] + $fixed_ns + 0.5}]
    set commands [list "alterparam evaluate=${fixed_ns}n" "alterparam precharge=${fixed_ns}n" "reset" \
        "tran 1p ${stop}n 0 ${max_step_ps}p" \
        "meas tran clock_rise trig v(clock_in) val=$half rise=1 targ v(clock) val=$half rise=1" \
        "meas tran clock_fall trig v(clock_in) val=$half fall=1 targ v(clock) val=$half fall=1" \
        "echo RESULT clock_rise \$&clock_rise" "echo RESULT clock_fall \$&clock_fall"]
    for {set k 1} {$k <= $count} {incr k} {
        set true [dict get $body paths [lindex $order [expr {$k - 1}]] output]
        set start [lindex $edges [expr {2 * ($k - 1)}]]
        lappend commands "meas tran delay_$k trig v(clock) val=$half rise=$k targ v(out_$true) val=$half rise=1 td=${start}n" \
            "echo RESULT delay_$k \$&delay_$k"
    }
    set results [session::results [session::run $channel $commands]]
    foreach name {clock_rise clock_fall} {
        if {![dict exists $results $name]} {
            error "pulse: no $name in the ngspice output"
        }
    }
    list [list [expr {[dict get $results clock_rise] * 1e9}] [expr {[dict get $results clock_fall] * 1e9}]] \
        [slowest $results $count]
}

# Return the slowest of the delays delay_1 to delay_COUNT of some results, in ps
proc pulse::slowest {results count} {
    set slowest {}
    for {set k 1} {$k <= $count} {incr k} {
        if {![dict exists $results delay_$k] || ![string is double -strict [dict get $results delay_$k]]} {
            error "pulse: no delay_$k in the ngspice output"
        }
        set delay [expr {[dict get $results delay_$k] * 1e12}]
        if {![llength $slowest] || $delay > $slowest} {
            set slowest $delay
        }
    }
    return $slowest
}

# Return the lines that the bench prints for a stage's figures
proc pulse::figure_lines {name figures} {
    set lines {}
    foreach kind {evaluate precharge} {
        if {![dict get $figures ${kind}_works]} {
            lappend lines "pulse: $name fails at the longest $kind pulse searched, [format %.0f [dict get $figures $kind]] ps"
        }
    }
    lappend lines [format "%s_evaluate_ps = %.1f" $name [dict get $figures evaluate]] \
        [format "%s_precharge_ps = %.1f" $name [dict get $figures precharge]] \
        [format "%s_delay_ps = %.2f" $name [dict get $figures delay]]
}

# Search both pulses of a stage in one ngspice process and return its figures in ps
proc pulse::search {body deck folder vdd} {
    variable low_ns
    variable high_ns
    variable halvings
    set channel [session::start $folder]
    if {[catch {
        session::run $channel [list "source [file normalize $deck]"]
        lassign [delay $channel $body $vdd] delays delay
        set figures [dict create delay $delay]
        if {![probe $channel $body $vdd $delays evaluate $pulse::fixed_ns]} {
            error "[dict get $body name] does not work with both phases at $pulse::fixed_ns ns"
        }
        foreach kind {evaluate precharge} {
            lassign [bisect [list pulse::probe $channel $body $vdd $delays $kind] $low_ns $high_ns $halvings] works value
            dict set figures $kind [expr {$value * 1000.0}]
            dict set figures ${kind}_works $works
        }
    } message]} {
        session::stop $channel
        error $message
    }
    session::stop $channel
    return $figures
}

# Read a check's command line: the stage description, then options whose
# defaults come from signoff's environment. Every option must be given, every
# file must exist and the supply must be a number. Return {description options}.
proc pulse::options {tool arguments usage keys files} {
    if {[llength $arguments] % 2 != 1} {
        error "$tool: $usage"
    }
    set options {}
    foreach {key name} {header SIGNOFF_HEADER cells SIGNOFF_NETLIST vdd SIGNOFF_VDD folder SIGNOFF_DIR} {
        dict set options $key [expr {[info exists ::env($name)] ? $::env($name) : ""}]
    }
    foreach {option value} [lrange $arguments 1 end] {
        set key [string range $option 2 end]
        if {![string match --* $option] || $key ni $keys} {
            error "$tool: unknown option '$option'; $usage"
        }
        dict set options $key $value
    }
    foreach key $keys {
        if {![dict exists $options $key] || [dict get $options $key] eq ""} {
            error "$tool: no --$key; $usage"
        }
    }
    foreach key $files {
        if {![file isfile [dict get $options $key]]} {
            error "$tool: no $key file [dict get $options $key]"
        }
    }
    set vdd [dict get $options vdd]
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "$tool: garbled supply '$vdd'"
    }
    list [lindex $arguments 0] $options
}

# Read a stage and search its pulses in a folder of the run's own. Return {body figures}.
proc pulse::find {description options prefix} {
    set vdd [dict get $options vdd]
    set body [stage::read $description]
    stage::check_netlist $body [dict get $options netlist]
    stage::read_sizes $body [dict get $options sizes]
    set folder [file join [file normalize [dict get $options folder]] ${prefix}_[dict get $body name]]
    set deck [file join $folder probe.spice]
    write_deck $deck $body [dict get $options header] [dict get $options cells] [dict get $options netlist] \
        [dict get $options sizes] $vdd
    list $body [search $body $deck $folder $vdd]
}

# Check one stage at one corner from the command line, inside signoff or alone
proc pulse::main {arguments} {
    variable usage
    lassign [options pulse $arguments $usage {netlist sizes header cells vdd folder} {netlist sizes header cells}] \
        description options
    lassign [find $description $options pulse] body figures
    puts [join [figure_lines [dict get $body name] $figures] \n]
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pulse::main $argv} message]} {
        regsub {^pulse: } $message {} message
        puts "pulse: FAIL $message"
        exit 1
    }
}

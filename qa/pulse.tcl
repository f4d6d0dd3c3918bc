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
    variable bracket 0.05
    variable usage "usage: tclsh qa/pulse.tcl STAGE --netlist SPICE --sizes SIZES --plain DECK ?--header HEADER --cells CELLS --vdd VDD --folder FOLDER?"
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

# Return 1 where ngspice should get the project's start-up file in a run
# folder. Under signoff, SPICE_USERINIT_DIR names signoff's own file, with
# one thread, hsa mode and ten digits, and a file in the run folder would hide it.
proc pulse::own_init {} {
    if {![info exists ::env(SPICE_USERINIT_DIR)] || $::env(SPICE_USERINIT_DIR) eq ""} {
        return 1
    }
    expr {![file isfile [file join $::env(SPICE_USERINIT_DIR) .spiceinit]]}
}

# Search both pulses of a stage in one ngspice process and return its figures in ps
proc pulse::search {body deck folder vdd} {
    variable low_ns
    variable high_ns
    variable halvings
    set channel [session::start $folder [own_init]]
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

# Run the plain deck once at given clock high and low times in ns, and return
# the figures that it printed
proc pulse::run_plain {folder name options evaluate precharge} {
    set deck [file join $folder $name.spice]
    stage::write_text $deck [join [list "* plain deck at evaluate $evaluate ns and precharge $precharge ns, written by qa/pulse.tcl" \
        ".include [file normalize [dict get $options header]]" ".include [file normalize [dict get $options cells]]" \
        ".include [file normalize [dict get $options netlist]]" ".include [file normalize [dict get $options sizes]]" \
        [format ".param evaluate=%.6fn precharge=%.6fn" $evaluate $precharge] \
        ".include [file normalize [dict get $options plain]]" ".end"] \n]
    if {[own_init]} {
        session::write_init $folder
    }
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b [file tail $deck] 2>@1} output]
    cd $here
    stage::write_text [file join $folder $name.log] $output
    if {$status && ![regexp -line {^\s*works\s*=} $output]} {
        error "pulse: ngspice failed on the plain deck $name: [lindex [split [string trim $output] \n] end]"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(works|delay_ps)\s*=\s*(\S+)} $line -> key value]} {
            if {![string is double -strict $value]} {
                error "pulse: garbled line '$line' in the plain deck $name"
            }
            dict set figures $key $value
        }
    }
    return $figures
}

# Return 1 where the plain deck works, refusing a run that gave no verdict
proc pulse::works {figures name} {
    if {![dict exists $figures works]} {
        error "pulse: the plain deck $name printed no works figure"
    }
    expr {[dict get $figures works] > 0.5}
}

# Return 1 where a pulse brackets the plain deck's verdicts: it works 5%
# above the pulse and fails 5% below it
proc pulse::bracket {above below} {
    expr {$above && !$below}
}

# Return how far the plain deck's delay lies from the check's, in percent of the plain deck's
proc pulse::agreement {check plain} {
    if {![string is double -strict $check] || ![string is double -strict $plain] || $plain <= 0} {
        error "pulse: no delays to compare, $check and $plain ps"
    }
    expr {100.0 * abs($check - $plain) / $plain}
}

# Run the plain deck 5% above and below each pulse that the search found, and
# with both phases fixed for the delay. Return the lines that the bench prints.
proc pulse::second_simulation {body found options} {
    variable bracket
    variable fixed_ns
    set name [dict get $body name]
    set folder [file join [file normalize [dict get $options folder]] plain_$name]
    set lines {}
    foreach kind {evaluate precharge} {
        set pulse [expr {[dict get $found $kind] / 1000.0}]
        if {![dict get $found ${kind}_works]} {
            puts "pulse: $name fails at the longest $kind pulse, so there is no pulse to bracket"
            lappend lines "${name}_${kind}_bracket = 0"
            continue
        }
        set verdicts {}
        foreach {side factor} [list above [expr {1.0 + $bracket}] below [expr {1.0 - $bracket}]] {
            set value [expr {$pulse * $factor}]
            set times [expr {$kind eq "evaluate" ? [list $value $fixed_ns] : [list $fixed_ns $value]}]
            set works [works [run_plain $folder ${kind}_$side $options {*}$times] ${kind}_$side]
            puts "pulse: $name plain deck, $kind pulse [format %.1f [expr {$value * 1000.0}]] ps, [expr {$works ? "works" : "fails"}]"
            lappend verdicts $works
        }
        lappend lines "${name}_${kind}_bracket = [bracket {*}$verdicts]"
    }
    set plain [run_plain $folder delay $options $fixed_ns $fixed_ns]
    if {![works $plain delay]} {
        error "pulse: the plain deck of $name does not work with both phases at $fixed_ns ns"
    }
    if {![dict exists $plain delay_ps]} {
        error "pulse: the plain deck of $name printed no delay"
    }
    puts [format "pulse: %s evaluate delay %.2f ps in the check, %.2f ps in the plain deck" $name \
        [dict get $found delay] [dict get $plain delay_ps]]
    lappend lines [format "%s_delay_agreement_pct = %.3f" $name [agreement [dict get $found delay] [dict get $plain delay_ps]]]
}

# Check one stage at one corner from the command line, inside signoff or alone:
# search the pulses, then hold them and the delay to the plain deck
proc pulse::main {arguments} {
    variable usage
    lassign [options pulse $arguments $usage {netlist sizes plain header cells vdd folder} \
        {netlist sizes plain header cells}] description options
    lassign [find $description $options pulse] body figures
    puts [join [figure_lines [dict get $body name] $figures] \n]
    puts [join [second_simulation $body $figures $options] \n]
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pulse::main $argv} message]} {
        regsub {^pulse: } $message {} message
        puts "pulse: FAIL $message"
        exit 1
    }
}

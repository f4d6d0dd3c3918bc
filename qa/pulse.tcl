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
    variable change_from 0.25
    variable change_to 0.5
    variable domino_after 0.25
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

# Return the outputs that each path's vector discharges, as a dictionary
proc pulse::discharges {body} {
    set discharges {}
    dict for {number spec} [dict get $body paths] {
        dict set discharges $number [stage::discharged $body $number]
    }
    return $discharges
}

# Return the ordered pairs of outputs {first second} that the vectors can
# show: a vector discharges the first, and another the second but not the first
proc pulse::output_pairs {outputs discharges} {
    set pairs {}
    foreach first $outputs {
        foreach second $outputs {
            if {$first eq $second} { continue }
            set before 0
            set after 0
            dict for {number found} $discharges {
                if {$first in $found} { set before 1 }
                if {$second in $found && $first ni $found} { set after 1 }
            }
            if {$before && $after} { lappend pairs [list $first $second] }
        }
    }
    return $pairs
}

# Return the pairs of some that one vector followed by another shows
proc pulse::shown_pairs {pairs discharges from to} {
    set shown {}
    foreach pair $pairs {
        lassign $pair first second
        if {$first in [dict get $discharges $from] && $second in [dict get $discharges $to]
                && $first ni [dict get $discharges $to]} {
            lappend shown $pair
        }
    }
    return $shown
}

# Return the check list: the held-top vector first, then an order in which
# each pair of outputs that the vectors can show follows at least once, and
# every path's vector runs. A stage that evaluates the next vector early
# shows a wrong output only where that vector discharges an output that the
# current one leaves high. Each next vector shows the most pairs not shown
# yet, then is one not run yet, then discharges the first output of the most
# pairs not shown yet, then comes first in the description.
proc pulse::vectors {body} {
    set discharges [discharges $body]
    set paths [dict keys $discharges]
    set pairs [output_pairs [dict keys [dict get $body outputs]] $discharges]
    set order [list [dict get $body held_top path]]
    set waiting [lsearch -all -inline -not -exact $paths [lindex $order 0]]
    set limit [expr {2 * ([llength $pairs] + [llength $paths])}]
    while {[llength $pairs] || [llength $waiting]} {
        if {[llength $order] >= $limit} {
            error "pulse: no order of $limit vectors shows every pair of outputs of [dict get $body name]"
        }
        set from [lindex $order end]
        set best {}
        foreach to $paths {
            if {$to eq $from} { continue }
            set leads 0
            foreach pair $pairs {
                if {[lindex $pair 0] in [dict get $discharges $to]} { incr leads }
            }
            set score [list [llength [shown_pairs $pairs $discharges $from $to]] [expr {$to in $waiting}] $leads]
            if {![llength $best] || [first_larger $score [lindex $best 1]]} {
                set best [list $to $score]
            }
        }
        set to [lindex $best 0]
        foreach pair [shown_pairs $pairs $discharges $from $to] {
            set pairs [lsearch -all -inline -not -exact $pairs $pair]
        }
        set waiting [lsearch -all -inline -not -exact $waiting $to]
        lappend order $to
    }
    return $order
}

# Return 1 where one list of whole numbers is larger than another, first element first
proc pulse::first_larger {score best} {
    foreach mine $score theirs $best {
        if {$mine != $theirs} { return [expr {$mine > $theirs}] }
    }
    return 0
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

# Return the stage's high and low times in ns, from the driver input's and
# the clock's rise and fall delays
proc pulse::phases {evaluate precharge delays} {
    lassign $delays rise_delay fall_delay
    list [expr {$evaluate + $fall_delay - $rise_delay}] [expr {$precharge + $rise_delay - $fall_delay}]
}

# Return 1 where the stage's phases hold its input edges: a low phase for a
# held stage, and for a domino stage also a high phase longer than an input's rise
proc pulse::fits {convention evaluate precharge delays} {
    variable ramp_ns
    lassign [phases $evaluate $precharge $delays] high low
    expr {$low > 0 && ($convention eq "held" || $high > $ramp_ns)}
}

# Return the input edges of cycle k, counted from 0, in ns, timed from the
# clock at the stage. A held input changes into vector k from a quarter to
# half of the low phase before it. A domino input rises with the 0.05 ns edge
# from a quarter of that edge after the clock's 50% point, and falls from a
# quarter to half of the low phase after it. Held: {start end}; domino:
# {rise_start rise_end fall_start fall_end}.
proc pulse::input_edges {convention evaluate precharge delays k} {
    variable start_ns
    variable ramp_ns
    variable change_from
    variable change_to
    variable domino_after
    lassign $delays rise_delay fall_delay
    lassign [phases $evaluate $precharge $delays] high low
    set rise [expr {$start_ns + $k * ($evaluate + $precharge) + $ramp_ns / 2.0 + $rise_delay}]
    set fall [expr {$rise - $rise_delay + $evaluate + $fall_delay}]
    if {$convention eq "held"} {
        set before [expr {$fall - $evaluate - $precharge}]
        return [list [expr {$before + $change_from * $low}] [expr {$before + $change_to * $low}]]
    }
    list [expr {$rise + $domino_after * $ramp_ns}] [expr {$rise + (1 + $domino_after) * $ramp_ns}] \
        [expr {$fall + $change_from * $low}] [expr {$fall + $change_to * $low}]
}

# Return the deck expression of a time of cycle k: the clock at the stage
# rising or falling, moved by a share of the input edge or of the low phase
proc pulse::time_expression {k edge {share 0}} {
    set expression "start+$k*(evaluate+precharge)+ramp/2"
    if {$edge eq "rise"} {
        append expression "+clock_rise+$share*ramp"
    } else {
        append expression "+evaluate+clock_fall+$share*(precharge+clock_rise-clock_fall)"
    }
    return "{$expression}"
}

# Write the probe deck: the clock driver, the stage with loaded outputs and
# input sources timed from the clock at the stage by the stage's convention
proc pulse::write_deck {path body header cells netlist sizes vdd} {
    variable ramp_ns
    variable start_ns
    variable change_from
    variable change_to
    variable domino_after
    set order [vectors $body]
    set count [llength $order]
    set held [expr {[dict get $body convention] eq "held"}]
    set lines [list "* [dict get $body name] pulse probes, written by qa/pulse.tcl" \
        "* vector order [join $order]" \
        ".include [file normalize $header]" ".include [file normalize $cells]" \
        ".include [file normalize $netlist]" ".include [file normalize $sizes]" ".option numdgt=10" \
        ".param evaluate=1n precharge=1n clock_rise=0 clock_fall=0 ramp=${ramp_ns}n start=${start_ns}n" "vsup sup 0 $vdd"]

    # Clock driver input: rise and fall for each vector
    set points [list 0 0]
    for {set k 0} {$k < $count} {incr k} {
        set rise "start+$k*(evaluate+precharge)"
        lappend points "{$rise}" 0 "{$rise+ramp}" $vdd "{$rise+evaluate}" $vdd "{$rise+evaluate+ramp}" 0
    }
    lappend lines "vclock clock_in 0 PWL([join $points])" \
        "x_clock clock_in 0 0 sup sup clock clock_n $pulse::clock_cell"

    # Inputs: held ones change in the low phase before each vector, domino
    # ones rise in each evaluation and fall in the low phase after it
    foreach input [dict get $body inputs] {
        set points {}
        set previous 0
        for {set k 0} {$k < $count} {incr k} {
            set level [dict get [stage::levels $body [lindex $order $k] $vdd] $input]
            if {$held && $k == 0} {
                lappend points 0 $level
            } elseif {$held} {
                lappend points [time_expression [expr {$k - 1}] fall $change_from] $previous \
                    [time_expression [expr {$k - 1}] fall $change_to] $level
            } else {
                if {$k == 0} { lappend points 0 0 }
                lappend points [time_expression $k rise $domino_after] 0 [time_expression $k rise [expr {1 + $domino_after}]] $level \
                    [time_expression $k fall $change_from] $level [time_expression $k fall $change_to] 0
            }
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

# Return the session commands that set a probe's phases and the clock's
# delays and run it
proc pulse::run_commands {evaluate precharge delays stop} {
    variable max_step_ps
    lassign $delays rise_delay fall_delay
    list "alterparam evaluate=${evaluate}n" "alterparam precharge=${precharge}n" \
        "alterparam clock_rise=${rise_delay}n" "alterparam clock_fall=${fall_delay}n" "reset" \
        "tran 1p ${stop}n 0 ${max_step_ps}p"
}

# Return the session commands of one probe and the checks that its results
# must meet, as {commands checks}, the checks as judge reads them. The
# commands run the probe and find the clock's extremes: the clock at the
# stage must rise past half the supply in each evaluation and fall past it in
# each precharge, within the driver input's phases widened by the clock's
# delays, or the pulse is too short to reach the stage.
proc pulse::probe_commands {body evaluate precharge vdd delays} {
    variable ramp_ns
    lassign $delays rise_delay fall_delay
    set order [vectors $body]
    set count [llength $order]
    set half [expr {$vdd / 2.0}]
    set edges [edges $count $evaluate $precharge]
    set stop [expr {[lindex $edges end] + $ramp_ns + max($rise_delay, $fall_delay) + $precharge + 0.1}]
    set commands [run_commands $evaluate $precharge $delays $stop]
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
# where it rises, the end of the precharge. The clock's crossings themselves
# are read too, for timing_checks.
proc pulse::stage_commands {body vdd} {
    variable share
    set order [vectors $body]
    set discharges [discharges $body]
    set count [llength $order]
    set half [expr {$vdd / 2.0}]
    set low [expr {$share * $vdd}]
    set high [expr {(1.0 - $share) * $vdd}]
    set commands {}
    set checks {}
    for {set k 1} {$k <= $count} {incr k} {
        set true [dict get $discharges [lindex $order [expr {$k - 1}]]]
        foreach edge {rise fall} {
            lappend commands "meas tran clock_${edge}_$k when v(clock)=$half $edge=$k" "echo RESULT clock_${edge}_$k \$&clock_${edge}_$k"
        }

        # Each output on its rail at the end of the evaluation
        foreach output [dict keys [dict get $body outputs]] {
            set name end_${k}_$output
            lappend commands "meas tran $name find v(out_$output) when v(clock)=$half fall=$k" \
                "echo RESULT $name \$&$name"
            if {$output in $true} {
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

# Return the input edges that lie outside the phase that the convention
# allows, from the clock's crossings of half the supply that a probe read,
# as lines that name the cycle. Held edges must lie inside the stage's low
# phase; a domino input must rise inside the high phase and fall inside the
# low phase after it.
proc pulse::timing_faults {convention evaluate precharge delays count results} {
    set faults {}
    for {set k 0} {$k < $count} {incr k} {
        foreach name [list clock_rise_[expr {$k + 1}] clock_fall_[expr {$k + 1}]] {
            if {![dict exists $results $name] || ![string is double -strict [dict get $results $name]]} {
                error "pulse: no $name in the ngspice output"
            }
        }
        set rise [expr {[dict get $results clock_rise_[expr {$k + 1}]] * 1e9}]
        set fall [expr {[dict get $results clock_fall_[expr {$k + 1}]] * 1e9}]
        set edges [input_edges $convention $evaluate $precharge $delays $k]
        if {$convention eq "held"} {
            if {$k == 0} { continue }
            set before [expr {[dict get $results clock_fall_$k] * 1e9}]
            lassign $edges from to
            if {$from <= $before || $to >= $rise} {
                lappend faults [format "vector %d changes from %.4f to %.4f ns, outside the low phase from %.4f to %.4f ns" \
                    [expr {$k + 1}] $from $to $before $rise]
            }
        } else {
            set next [expr {$k + 2 <= $count ? [dict get $results clock_rise_[expr {$k + 2}]] * 1e9 : Inf}]
            lassign $edges rise_from rise_to fall_from fall_to
            if {$rise_from <= $rise || $rise_to >= $fall || $fall_from <= $fall || $fall_to >= $next} {
                lappend faults [format "vector %d rises from %.4f to %.4f ns and falls from %.4f to %.4f ns, outside the high phase from %.4f to %.4f ns" \
                    [expr {$k + 1}] $rise_from $rise_to $fall_from $fall_to $rise $fall]
            }
        }
    }
    return $faults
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

# Run one probe in a session and return 1 where the stage works: its phases
# hold the input edges, the clock reaches the stage in every phase, every
# input edge lay inside its phase and every check of the stage holds. The
# clock's delays at a short phase differ from those at 1 ns, so a probe
# whose input edges left their phases runs again with the delays of its own
# crossings. An edge still outside its phase stops the check, because the
# probe was not the one that the convention asks for.
proc pulse::probe {channel body vdd delays kind value} {
    variable fixed_ns
    set times [expr {$kind eq "evaluate" ? [list $value $fixed_ns] : [list $fixed_ns $value]}]
    set convention [dict get $body convention]
    set count [llength [vectors $body]]
    set label "[dict get $body name] $kind [format %.1f [expr {$value * 1000.0}]] ps"
    for {set attempt 1} {1} {incr attempt} {
        set works [fits $convention {*}$times $delays]
        if {$works} {
            lassign [probe_commands $body {*}$times $vdd $delays] commands checks
            set works [judge [session::results [session::run $channel $commands]] $checks]
        }
        if {!$works} { break }
        lassign [stage_commands $body $vdd] commands checks
        set results [session::results [session::run $channel $commands]]
        set faults [timing_faults $convention {*}$times $delays $count $results]
        if {![llength $faults]} {
            set works [judge $results $checks]
            break
        }
        if {$attempt > 1} {
            error "pulse: $label: [join $faults {; }]"
        }
        set delays [crossing_delays {*}$times $count $results]
        puts [format "pulse: %s, inputs placed again from the clock's own delays, rise %.1f ps, fall %.1f ps" $label \
            [expr {[lindex $delays 0] * 1000.0}] [expr {[lindex $delays 1] * 1000.0}]]
    }
    puts "pulse: $label [expr {$works ? "works" : "fails"}]"
    return $works
}

# Return the clock's rise and fall delays from the driver input in ns at
# some phases, from the clock's crossings of half the supply in a run of
# three cycles: the fall of the second cycle and the rise after it, because
# a short phase changes the delays of the edges that follow it. A clock that
# does not cross in those cycles gives no delays, an empty list.
proc pulse::phase_delays {channel vdd evaluate precharge} {
    variable start_ns
    variable ramp_ns
    set half [expr {$vdd / 2.0}]
    set stop [expr {$start_ns + 3 * ($evaluate + $precharge) + $ramp_ns + 0.3}]
    set commands [list {*}[run_commands $evaluate $precharge {0 0} $stop] \
        "meas tran phase_fall when v(clock)=$half fall=2" "meas tran phase_rise when v(clock)=$half rise=3" \
        "echo RESULT phase_fall \$&phase_fall" "echo RESULT phase_rise \$&phase_rise"]
    set results [session::results [session::run $channel $commands]]
    if {![dict exists $results phase_fall] || ![dict exists $results phase_rise]} {
        return {}
    }
    set period [expr {$evaluate + $precharge}]
    list [expr {[dict get $results phase_rise] * 1e9 - ($start_ns + 2 * $period + $ramp_ns / 2.0)}] \
        [expr {[dict get $results phase_fall] * 1e9 - ($start_ns + $period + $evaluate + $ramp_ns / 2.0)}]
}

# Return the clock's mean rise and fall delays in ns over the cycles of a
# probe, from its own crossings of half the supply. The first rise follows
# the long start and the last fall no low phase, so both are left out.
proc pulse::crossing_delays {evaluate precharge count results} {
    variable start_ns
    variable ramp_ns
    if {$count < 2} {
        error "pulse: a probe of $count vectors has no cycle to take the clock's delays from"
    }
    set period [expr {$evaluate + $precharge}]
    set rises 0.0
    set falls 0.0
    for {set k 1} {$k < $count} {incr k} {
        foreach name [list clock_rise_[expr {$k + 1}] clock_fall_$k] {
            if {![dict exists $results $name] || ![string is double -strict [dict get $results $name]]} {
                error "pulse: no $name in the ngspice output"
            }
        }
        set rises [expr {$rises + [dict get $results clock_rise_[expr {$k + 1}]] * 1e9 - ($start_ns + $k * $period + $ramp_ns / 2.0)}]
        set falls [expr {$falls + [dict get $results clock_fall_$k] * 1e9 - ($start_ns + ($k - 1) * $period + $evaluate + $ramp_ns / 2.0)}]
    }
    list [expr {$rises / ($count - 1)}] [expr {$falls / ($count - 1)}]
}

# Run the stage with both phases fixed and return the evaluate delay in ps:
# from the clock's 50% point to the 50% point of each output that a vector
# discharges, the slowest over the vectors
proc pulse::delay {channel body vdd delays} {
    variable fixed_ns
    set order [vectors $body]
    set discharges [discharges $body]
    set count [llength $order]
    set half [expr {$vdd / 2.0}]
    set edges [edges $count $fixed_ns $fixed_ns]
    set commands [run_commands $fixed_ns $fixed_ns $delays [expr {[lindex $edges end] + $fixed_ns + 0.5}]]
    set names {}
    for {set k 1} {$k <= $count} {incr k} {
        set start [lindex $edges [expr {2 * ($k - 1)}]]
        foreach output [dict get $discharges [lindex $order [expr {$k - 1}]]] {
            lappend commands "meas tran delay_${k}_$output trig v(clock) val=$half rise=$k targ v(out_$output) val=$half rise=1 td=${start}n" \
                "echo RESULT delay_${k}_$output \$&delay_${k}_$output"
            lappend names delay_${k}_$output
        }
    }
    slowest [session::results [session::run $channel $commands]] $names
}

# Return the slowest of some delays of some results, in ps
proc pulse::slowest {results names} {
    if {![llength $names]} {
        error "pulse: no vector discharges an output"
    }
    set slowest {}
    foreach name $names {
        if {![dict exists $results $name] || ![string is double -strict [dict get $results $name]]} {
            error "pulse: no $name in the ngspice output"
        }
        set delay [expr {[dict get $results $name] * 1e12}]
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
    variable fixed_ns
    variable bracket
    set channel [session::start $folder [own_init]]
    if {[catch {
        session::run $channel [list "source [file normalize $deck]"]
        set delays [phase_delays $channel $vdd $fixed_ns $fixed_ns]
        if {![llength $delays]} {
            error "the clock at the stage does not cross half the supply with both phases at $fixed_ns ns"
        }
        puts [format "pulse: %s clock at the stage, rise delay %.1f ps, fall delay %.1f ps" [dict get $body name] \
            [expr {[lindex $delays 0] * 1000.0}] [expr {[lindex $delays 1] * 1000.0}]]
        set figures [dict create delay [delay $channel $body $vdd $delays] clock_delays $delays]
        if {![probe $channel $body $vdd $delays evaluate $fixed_ns]} {
            error "[dict get $body name] does not work with both phases at $fixed_ns ns"
        }
        foreach kind {evaluate precharge} {
            lassign [bisect [list pulse::probe $channel $body $vdd $delays $kind] $low_ns $high_ns $halvings] works value
            dict set figures $kind [expr {$value * 1000.0}]
            dict set figures ${kind}_works $works
        }

        # The clock's delays at the plain deck's pulses, 5% each side of each pulse
        foreach kind {evaluate precharge} {
            foreach {side factor} [list above [expr {1.0 + $bracket}] below [expr {1.0 - $bracket}]] {
                set value [expr {[dict get $figures $kind] / 1000.0 * $factor}]
                set times [expr {$kind eq "evaluate" ? [list $value $fixed_ns] : [list $fixed_ns $value]}]
                dict set figures plain_delays ${kind}_$side [phase_delays $channel $vdd {*}$times]
            }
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
proc pulse::run_plain {folder name options evaluate precharge delays} {
    set deck [file join $folder $name.spice]
    stage::write_text $deck [join [list "* plain deck at evaluate $evaluate ns and precharge $precharge ns, written by qa/pulse.tcl" \
        ".include [file normalize [dict get $options header]]" ".include [file normalize [dict get $options cells]]" \
        ".include [file normalize [dict get $options netlist]]" ".include [file normalize [dict get $options sizes]]" \
        [format ".param evaluate=%.6fn precharge=%.6fn clock_rise=%.6fn clock_fall=%.6fn" $evaluate $precharge {*}$delays] \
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
        if {[regexp {^\s*(works|timing|delay_ps)\s*=\s*(\S+)} $line -> key value]} {
            if {![string is double -strict $value]} {
                error "pulse: garbled line '$line' in the plain deck $name"
            }
            dict set figures $key $value
        }
    }
    return $figures
}

# Return 1 where the plain deck works, refusing a run that gave no verdict
# and one whose input edges left the phases that its convention allows,
# because such a run does not show whether the stage works
proc pulse::works {figures name} {
    foreach key {works timing} {
        if {![dict exists $figures $key]} {
            error "pulse: the plain deck $name printed no $key figure"
        }
    }
    if {[dict get $figures timing] < 0.5} {
        error "pulse: the plain deck $name put an input edge outside the phase that its convention allows"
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
            set delays [dict get $found plain_delays ${kind}_$side]
            if {![llength $delays] || ![fits [dict get $body convention] {*}$times $delays]} {
                puts "pulse: $name plain deck, $kind pulse [format %.1f [expr {$value * 1000.0}]] ps, fails: no phase at the stage to hold its input edges"
                lappend verdicts 0
                continue
            }
            set works [works [run_plain $folder ${kind}_$side $options {*}$times $delays] ${kind}_$side]
            puts "pulse: $name plain deck, $kind pulse [format %.1f [expr {$value * 1000.0}]] ps, [expr {$works ? "works" : "fails"}]"
            lappend verdicts $works
        }
        lappend lines "${name}_${kind}_bracket = [bracket {*}$verdicts]"
    }
    set plain [run_plain $folder delay $options $fixed_ns $fixed_ns [dict get $found clock_delays]]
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

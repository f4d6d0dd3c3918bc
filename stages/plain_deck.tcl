# Plain check deck of a stage

namespace eval plain {
    variable here [file dirname [file normalize [info script]]]
    variable usage "usage: tclsh stages/plain_deck.tcl STAGE --out DECK"
}

source [file join [file dirname $plain::here] qa pulse.tcl]

# Return the lines that drive the clock driver's input, a rise and a fall for each vector
proc plain::clock_lines {count} {
    set lines [list "* Clock driver input: rise, evaluate, fall, precharge, $count times" "vclock clock_in 0 PWL(0 0"]
    for {set k 0} {$k < $count} {incr k} {
        set rise "start+$k*(evaluate+precharge)"
        lappend lines "+ {$rise} 0 {$rise+ramp} {vdd} {$rise+evaluate} {vdd} {$rise+evaluate+ramp} 0"
    }
    lappend lines "+ )" "xclock clock_in 0 0 sup sup clock clock_n burnish__clkdiff_4"
}

# Return the input sources, each vector's levels in turn, with the input
# edges at the times that the deck's functions give
proc plain::input_lines {body order} {
    set held [expr {[dict get $body convention] eq "held"}]
    set lines {}
    foreach input [dict get $body inputs] {
        set levels [lmap number $order { expr {[dict get [stage::levels $body $number 1] $input] ? "{vdd}" : 0} }]
        set name v[string tolower $input]
        if {$held} {
            lappend lines "$name in_$input 0 PWL(0 [lindex $levels 0]"
            for {set k 2} {$k <= [llength $order]} {incr k} {
                lappend lines "+ {change_from($k)} [lindex $levels $k-2] {change_to($k)} [lindex $levels $k-1]"
            }
        } else {
            lappend lines "$name in_$input 0 PWL(0 0"
            for {set k 1} {$k <= [llength $order]} {incr k} {
                set level [lindex $levels $k-1]
                lappend lines "+ {rise_from($k)} 0 {rise_to($k)} $level {fall_from($k)} $level {fall_to($k)} 0"
            }
        }
        lappend lines "+ )"
    }
    return $lines
}

# Return the measures: the clock's crossings and each input edge inside its
# phase, each output on its rail at the end of each evaluation, each dynamic
# node high at its start, and each discharged output's evaluate delay
proc plain::measure_lines {body order} {
    set held [expr {[dict get $body convention] eq "held"}]
    set count [llength $order]
    set outputs [dict keys [dict get $body outputs]]
    set lines [list "* The clock at the stage crossing half the supply"]
    for {set k 1} {$k <= $count} {incr k} {
        lappend lines ".meas tran clock_rise$k when v(clock)=half rise=$k" ".meas tran clock_fall$k when v(clock)=half fall=$k"
    }

    lappend lines "" "* 1 where each input edge lies inside the phase that the convention allows"
    set timing {}
    for {set k 1} {$k <= $count} {incr k} {
        if {$held} {
            if {$k == 1} { continue }
            lappend lines ".meas tran timing$k param='(change_from($k) > clock_fall[expr {$k - 1}])*(change_to($k) < clock_rise$k)'"
        } else {
            set after [expr {$k < $count ? "*(fall_to($k) < clock_rise[expr {$k + 1}])" : ""}]
            lappend lines ".meas tran timing$k param='(rise_from($k) > clock_rise$k)*(rise_to($k) < clock_fall$k)*(fall_from($k) > clock_fall$k)$after'"
        }
        lappend timing timing$k
    }
    lappend lines ".meas tran timing param='[join $timing *]'"

    lappend lines "" "* Each output where the clock at the stage falls through half the supply"
    for {set k 1} {$k <= $count} {incr k} {
        foreach output $outputs {
            set name [string tolower $output]
            lappend lines ".meas tran end${k}_$name find v(out_$name) when v(clock)=half fall=$k"
        }
    }
    lappend lines "" "* Each dynamic node where the clock rises again, after a real precharge"
    for {set k 2} {$k <= $count} {incr k} {
        dict for {output nodes} [dict get $body outputs] {
            set name [string tolower $output]
            lappend lines ".meas tran start${k}_$name find v(xstage.[string tolower [dict get $nodes dynamic]]) when v(clock)=half rise=$k"
        }
    }

    lappend lines "" "* 1 where every output ends its evaluation on its rail and every dynamic node starts it high"
    set cycles {}
    for {set k 1} {$k <= $count} {incr k} {
        set true [stage::discharged $body [lindex $order $k-1]]
        set terms {}
        foreach output $outputs {
            set name [string tolower $output]
            lappend terms [expr {$output in $true ? "(end${k}_$name>high)" : "(end${k}_$name<low)"}]
        }
        if {$k > 1} {
            foreach output $outputs {
                lappend terms "(start${k}_[string tolower $output]>high)"
            }
        }
        lappend lines ".meas tran cycle$k param='[join $terms *]'"
        lappend cycles cycle$k
    }
    lappend lines ".meas tran works param='[join $cycles *]'"

    lappend lines "" "* Evaluate delay of each vector: the clock's rise to each discharged output's rise"
    set delays {}
    set rises {}
    for {set k 1} {$k <= $count} {incr k} {
        foreach output [stage::discharged $body [lindex $order $k-1]] {
            set name [string tolower $output]
            dict incr rises $name
            lappend lines ".meas tran delay${k}_$name trig v(clock) val=half rise=$k targ v(out_$name) val=half rise=[dict get $rises $name]"
            lappend delays delay${k}_$name
        }
    }
    set largest [lindex $delays 0]
    foreach delay [lrange $delays 1 end] {
        set largest "max($largest, $delay)"
    }
    lappend lines ".meas tran delay_ps param='$largest*1e12'"
}

# Return the text of a stage's plain deck for the check's vector order
proc plain::deck_text {body} {
    set order [pulse::vectors $body]
    set count [llength $order]
    set name [dict get $body name]
    set held [expr {[dict get $body convention] eq "held"}]
    set lines [list "* $name plain deck: the vectors of paths [join $order {, }] in turn, written by stages/plain_deck.tcl" \
        "* The including deck gives the models, the cells, the supply vdd, the clock" \
        "* driver's high and low times evaluate and precharge, and the clock's rise" \
        "* and fall delays clock_rise and clock_fall from the driver's input to the stage." \
        "" ".param ramp=[format %.5f [expr {$pulse::ramp_ns}]]n start=${pulse::start_ns}n half={vdd/2} low={0.1*vdd} high={0.9*vdd}" \
        ".param low_phase={precharge+clock_rise-clock_fall}" \
        ".func rise_at(k) {start+(k-1)*(evaluate+precharge)+ramp/2+clock_rise}" \
        ".func fall_at(k) {start+(k-1)*(evaluate+precharge)+evaluate+ramp/2+clock_fall}"]
    if {$held} {
        lappend lines "* Held inputs change into vector k from a quarter to half of the low phase before it" \
            ".func change_from(k) {fall_at(k-1)+$pulse::change_from*low_phase}" \
            ".func change_to(k) {fall_at(k-1)+$pulse::change_to*low_phase}"
    } else {
        lappend lines "* Domino inputs rise just after the clock at the stage and fall in the low phase after it" \
            ".func rise_from(k) {rise_at(k)+$pulse::domino_after*ramp}" \
            ".func rise_to(k) {rise_at(k)+(1+$pulse::domino_after)*ramp}" \
            ".func fall_from(k) {fall_at(k)+$pulse::change_from*low_phase}" \
            ".func fall_to(k) {fall_at(k)+$pulse::change_to*low_phase}"
    }
    lappend lines "vsup sup 0 {vdd}" "" {*}[clock_lines $count] "" "* Inputs" {*}[input_lines $body $order]

    set nodes [list clock {*}[lmap input [dict get $body inputs] { format in_%s $input }] 0 0 sup sup]
    lappend lines "" "* The stage, with [format %g [expr {[dict get $body load] * 1000.0}]] fF on each output"
    foreach output [dict keys [dict get $body outputs]] {
        lappend nodes out_[string tolower $output]
    }
    lappend lines "xstage $nodes $name"
    foreach output [dict keys [dict get $body outputs]] {
        set node [string tolower $output]
        lappend lines "c$node out_$node 0 [dict get $body load]p"
    }
    lappend lines "" ".tran 1p {start+$count*(evaluate+precharge)+1n} 0 ${pulse::max_step_ps}p" "" \
        {*}[measure_lines $body $order]
    join $lines \n
}

proc plain::main {arguments} {
    variable usage
    if {[llength $arguments] != 3 || [lindex $arguments 1] ne "--out"} {
        error "plain: $usage"
    }
    set body [stage::read [lindex $arguments 0]]
    stage::write_text [lindex $arguments 2] [deck_text $body]
    puts "plain: wrote [lindex $arguments 2]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plain::main $argv} message]} {
        regsub {^(plain|stage): } $message {} message
        puts "plain: FAIL $message"
        exit 1
    }
}

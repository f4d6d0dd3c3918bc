# Second simulation of a stage's pulses and delay

source [file join [file dirname [file normalize [info script]]] pulse.tcl]

namespace eval stage_check {
    variable bracket 0.05
    variable usage "usage: tclsh qa/stage_check.tcl STAGE --netlist SPICE --sizes SIZES --plain DECK ?--header HEADER --cells CELLS --vdd VDD --folder FOLDER?"
}

# Run the plain deck once at given clock high and low times in ns, and return
# the figures that it printed
proc stage_check::run_plain {folder name options evaluate precharge} {
    set deck [file join $folder $name.spice]
    stage::write_text $deck [join [list "* plain deck at evaluate $evaluate ns and precharge $precharge ns, written by qa/stage_check.tcl" \
        ".include [file normalize [dict get $options header]]" ".include [file normalize [dict get $options cells]]" \
        ".include [file normalize [dict get $options netlist]]" ".include [file normalize [dict get $options sizes]]" \
        [format ".param evaluate=%.6fn precharge=%.6fn" $evaluate $precharge] \
        ".include [file normalize [dict get $options plain]]" ".end"] \n]
    stage::write_text [file join $folder .spiceinit] "set ngbehavior=hsa"
    set here [pwd]
    cd $folder
    set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b [file tail $deck] 2>@1} output]
    cd $here
    stage::write_text [file join $folder $name.log] $output
    if {$status && ![regexp -line {^\s*works\s*=} $output]} {
        error "stage_check: ngspice failed on the plain deck $name: [lindex [split [string trim $output] \n] end]"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(works|delay_ps)\s*=\s*(\S+)} $line -> key value]} {
            if {![string is double -strict $value]} {
                error "stage_check: garbled line '$line' in the plain deck $name"
            }
            dict set figures $key $value
        }
    }
    return $figures
}

# Return 1 where the plain deck works, refusing a run that gave no verdict
proc stage_check::works {figures name} {
    if {![dict exists $figures works]} {
        error "stage_check: the plain deck $name printed no works figure"
    }
    expr {[dict get $figures works] > 0.5}
}

# Return 1 where a pulse brackets the plain deck's verdicts: it works 5%
# above the pulse and fails 5% below it
proc stage_check::bracket {above below} {
    expr {$above && !$below}
}

# Return how far the plain deck's delay lies from the check's, in percent of the plain deck's
proc stage_check::agreement {check plain} {
    if {![string is double -strict $check] || ![string is double -strict $plain] || $plain <= 0} {
        error "stage_check: no delays to compare, $check and $plain ps"
    }
    expr {100.0 * abs($check - $plain) / $plain}
}

proc stage_check::main {arguments} {
    variable bracket
    variable usage
    lassign [pulse::options stage_check $arguments $usage {netlist sizes plain header cells vdd folder} \
        {netlist sizes plain header cells}] description options

    # Find the pulses as the pulse check does
    lassign [pulse::find $description $options check] body found
    set name [dict get $body name]
    set folder [file join [file normalize [dict get $options folder]] check_$name]

    # Run the plain deck 5% above and below each pulse, and with both phases fixed
    set fixed $pulse::fixed_ns
    foreach kind {evaluate precharge} {
        set pulse [expr {[dict get $found $kind] / 1000.0}]
        if {![dict get $found ${kind}_works]} {
            puts "stage_check: $name fails at the longest $kind pulse, so there is no pulse to bracket"
            puts "${name}_${kind}_bracket = 0"
            continue
        }
        set verdicts {}
        foreach {side factor} [list above [expr {1.0 + $bracket}] below [expr {1.0 - $bracket}]] {
            set value [expr {$pulse * $factor}]
            set times [expr {$kind eq "evaluate" ? [list $value $fixed] : [list $fixed $value]}]
            set works [works [run_plain $folder ${kind}_$side $options {*}$times] ${kind}_$side]
            puts "stage_check: $name plain deck, $kind pulse [format %.1f [expr {$value * 1000.0}]] ps, [expr {$works ? "works" : "fails"}]"
            lappend verdicts $works
        }
        puts "${name}_${kind}_bracket = [bracket {*}$verdicts]"
    }
    set plain [run_plain $folder delay $options $fixed $fixed]
    if {![works $plain delay]} {
        error "stage_check: the plain deck of $name does not work with both phases at $fixed ns"
    }
    if {![dict exists $plain delay_ps]} {
        error "stage_check: the plain deck of $name printed no delay"
    }
    puts [format "stage_check: %s evaluate delay %.2f ps in the check, %.2f ps in the plain deck" $name \
        [dict get $found delay] [dict get $plain delay_ps]]
    puts [format "%s_delay_agreement_pct = %.3f" $name [agreement [dict get $found delay] [dict get $plain delay_ps]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stage_check::main $argv} message]} {
        regsub {^stage_check: } $message {} message
        puts "stage_check: FAIL $message"
        exit 1
    }
}

# Clock match and agreement bench tests

# Clock buffer match: figures around the 10% limit, in both orders
puts "tests: clock match bench"
source [file join $root benches clock_match.tcl]
case match_under {a rise 9.9% slower than the fall gives 9.900} {
    format %.3f [mismatch 109.9 100]
} 9.900
case match_over {a rise 10.1% slower than the fall gives 10.100} {
    format %.3f [mismatch 110.1 100]
} 10.100
case match_order {a fall 9.9% slower than the rise gives the same figure} {
    format %.3f [mismatch 100 109.9]
} 9.900
case match_negative {a negative delay is refused} {
    refused {mismatch -5 100}
} {clock_match: delay '-5' is not a positive number}
case match_report {the bench's log gives both figures} {
    report [file join $cases clock_match_good.log] clkbuf_8
} {{clkbuf_8_fanout4_match_pct = 10.100} {clkbuf_8_fixed_match_pct = 9.900}}
foreach {name message} {garbled {clock_match: garbled figure 'clkbuf_8_fixed_fall_ps = 1O9.9'*}
                        missing {clock_match: no figure clkbuf_8_fixed_fall_ps in *}} {
    case match_$name "a $name log stops the bench" -body {
        refused {report [file join $cases clock_match_$name.log] clkbuf_8}
    } -result $message -match glob
}
case match_no_log {a missing log stops the bench} -body {
    refused {report [file join $cases no_such.log] clkbuf_8}
} -result {clock_match: no run log *} -match glob

# Named loads of a target, as clkbuf_16 has a third at 0.1 pF
puts "tests: clock match loads"
case match_targets {a cell alone gets fanout4 and fixed, a cell with loads gets those} {
    targets {clkbuf_4 clkbuf_16:fanout4,fixed,heavy}
} {clkbuf_4 {fanout4 fixed} clkbuf_16 {fanout4 fixed heavy}}
case match_loads {three named loads give three figures, the last 10.1% apart} {
    report [file join $cases clock_match_loads.log] clkbuf_16:fanout4,fixed,heavy
} {{clkbuf_16_fanout4_match_pct = 9.900} {clkbuf_16_fixed_match_pct = 9.900} {clkbuf_16_heavy_match_pct = 10.100}}
case match_no_load {a log without the named load stops the bench} -body {
    refused {report [file join $cases clock_match_no_heavy.log] clkbuf_16:fanout4,fixed,heavy}
} -result {clock_match: no figure clkbuf_16_heavy_rise_ps in *} -match glob
foreach {name target} {empty_loads clkbuf_16: empty_load clkbuf_16:fanout4,,heavy spaced {clkbuf_16: heavy}} {
    case match_garbled_$name "a target '$target' stops the bench" {
        refused [list targets [list $target]]
    } "clock_match: garbled target '$target', not CELL or CELL:LOAD,LOAD"
}
case match_no_target {a bench with no cell named stops} {
    refused {report [file join $cases clock_match_good.log] {}}
} {clock_match: no cell to report}

# Agreement of the study runs with the skew bench
puts "tests: agreement bench"
namespace eval agreement_script {
    source [file join $::root benches agreement.tcl]
}
proc agreement_lines {bench study} {
    agreement_script::compare [file join $::cases $bench] [file join $::cases $study]
}
case agreement_limits {4.9% and 5.1% on each side, with fall listed first in the study} {
    lrange [agreement_lines agreement_bench.log agreement_study.txt] 0 1
} {{skew_rise_pct = 4.900} {skew_fall_pct = 5.100}}
case agreement_slope_above {a study slope 4.9% above the bench's gives 4.900} {
    lindex [agreement_lines agreement_bench.log agreement_study.txt] 2
} {slope_pct = 4.900}
case agreement_slope_below {a study slope 5.1% below the bench's gives 5.100} {
    lindex [agreement_lines agreement_bench.log agreement_slope_below.txt] 2
} {slope_pct = 5.100}
case agreement_slope_sign {a study slope of the wrong sign differs by 200%} {
    lindex [agreement_lines agreement_bench.log agreement_slope_sign.txt] 2
} {slope_pct = 200.000}
case agreement_slope_missing {a study file without the slope stops the bench} -body {
    refused {agreement_lines agreement_bench.log agreement_slope_missing.txt}
} -result {agreement: no slope_ps in the study results *} -match glob
case agreement_swapped {a signed skew of the wrong sense differs by 200%} {
    lindex [agreement_lines agreement_bench.log agreement_swapped.txt] 0
} {skew_rise_pct = 200.000}
case agreement_resolution {a skew of 0.3 ps is below a resolution of 0.02 ps, not a figure} {
    lindex [agreement_lines agreement_small.log agreement_study.txt] 0
} {skew_rise: below resolution, 5% of 0.3 ps is 0.015000 ps, not over the measured resolution 0.020000 ps}
case agreement_resolution_above {a skew of 0.081 ps, 5% of it just over a resolution of 0.004 ps, gives a figure} {
    lindex [agreement_lines agreement_near_resolution.log agreement_fine_study.txt] 0
} {skew_rise_pct = 3785.185}
case agreement_resolution_below {a skew of -0.079 ps, 5% of it just under a resolution of 0.004 ps, is below resolution} {
    lindex [agreement_lines agreement_near_resolution.log agreement_fine_study.txt] 1
} {skew_fall: below resolution, 5% of -0.079 ps is 0.003950 ps, not over the measured resolution 0.004000 ps}
foreach {name message} {
    garbled {agreement: garbled figure 'skew_fall_ps = -2.O' in *}
    missing {agreement: no skew_fall_ps in the study results *}
    no_resolution {agreement: no skew_resolution_ps in the study results *}
    garbled_resolution {agreement: garbled figure 'skew_resolution_ps = 0.O12' in *}
    negative_resolution {agreement: a negative skew resolution, -0.012 ps, in *}
} {
    case agreement_$name "a $name study file stops the bench" -body {
        refused {agreement_lines agreement_bench.log agreement_$name.txt}
    } -result $message -match glob
}
case agreement_no_study {a missing study file stops the bench} -body {
    refused {agreement_lines agreement_bench.log no_such.txt}
} -result {agreement: no study results *} -match glob

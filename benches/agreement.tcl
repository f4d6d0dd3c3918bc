# Agreement of the study runs with the skew and fan-out benches

# Read every "name = number" figure of a file, refusing a garbled one
proc read_figures {path what} {
    if {![file exists $path]} {
        error "agreement: no $what $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(skew_\w+_ps|slope_ps)\s*=\s*(\S+)} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "agreement: garbled figure '[string trim $line]' in $path"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# Return the difference of the study's signed skew from the bench's, in
# percent, or "below" where 5% of the bench's skew does not exceed the
# resolution that the characteriser measured
proc agreement {bench study resolution} {
    if {0.05 * abs($bench) <= $resolution} {
        return below
    }
    expr {100.0 * abs($study - $bench) / abs($bench)}
}

# Return the difference of the study's fan-out slope from the bench's, in percent
proc slope_agreement {bench study} {
    if {$bench == 0} {
        error "agreement: the bench's slope is 0, so no percentage can be taken"
    }
    expr {100.0 * abs($study - $bench) / abs($bench)}
}

# Refuse a figure that either side lacks
proc require {name bench study bench_path study_path} {
    foreach {figures what} [list $bench "bench log $bench_path" $study "study results $study_path"] {
        if {![dict exists $figures $name]} {
            error "agreement: no $name in the $what"
        }
    }
}

# Return the lines that compare each equal-load skew and the fan-out slope
proc compare {bench_path study_path} {
    set bench [read_figures $bench_path "bench log"]
    set study [read_figures $study_path "study results"]
    if {![dict exists $study skew_resolution_ps]} {
        error "agreement: no skew_resolution_ps in the study results $study_path"
    }
    set resolution [dict get $study skew_resolution_ps]
    if {$resolution < 0} {
        error "agreement: a negative skew resolution, $resolution ps, in $study_path"
    }
    set lines {}
    foreach edge {rise fall} {
        set name skew_${edge}_ps
        require $name $bench $study $bench_path $study_path
        set value [agreement [dict get $bench $name] [dict get $study $name] $resolution]
        if {$value eq "below"} {
            set share [expr {0.05 * abs([dict get $bench $name])}]
            lappend lines [format "skew_%s: below resolution, 5%% of %s ps is %.6f ps, not over the measured resolution %.6f ps" \
                $edge [dict get $bench $name] $share $resolution]
        } else {
            lappend lines [format "skew_%s_pct = %.3f" $edge $value]
        }
    }
    require slope_ps $bench $study $bench_path $study_path
    lappend lines [format "slope_pct = %.3f" [slope_agreement [dict get $bench slope_ps] [dict get $study slope_ps]]]
    return $lines
}

if {[info exists argv0] && [file tail $argv0] eq "agreement.tcl"} {
    set study [file join build char $env(SIGNOFF_CORNER) study.txt]
    if {[catch {compare [file join $env(SIGNOFF_DIR) run.log] $study} lines]} {
        puts stderr $lines
        exit 1
    }
    puts [join $lines \n]
}

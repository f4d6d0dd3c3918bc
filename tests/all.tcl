# burnish-gauge test runner

set here [file dirname [file normalize [info script]]]

# Read the file filters
set patterns *.test
set excluded {}
if {[llength $argv] % 2} {
    puts "tests: usage: tclsh tests/all.tcl ?-file PATTERNS? ?-notfile PATTERNS?"
    exit 1
}
foreach {option value} $argv {
    switch -- $option {
        -file { set patterns $value }
        -notfile { set excluded $value }
        default {
            puts "tests: unknown option '$option'; use -file PATTERNS or -notfile PATTERNS"
            exit 1
        }
    }
}

# Select the test files
set all_files [lsort [glob -nocomplain -tails -directory $here *.test]]
set unmatched 0
foreach pattern $patterns {
    if {[lsearch -glob $all_files $pattern] < 0} {
        puts "tests: no test file matches '$pattern'"
        set unmatched 1
    }
}
set selected {}
foreach file $all_files {
    set wanted 0
    foreach pattern $patterns {
        if {[string match $pattern $file]} { set wanted 1 }
    }
    foreach pattern $excluded {
        if {[string match $pattern $file]} { set wanted 0 }
    }
    if {$wanted} { lappend selected $file }
}
if {$unmatched} { exit 1 }
if {![llength $selected]} {
    puts "tests: no test file left after -notfile"
    exit 1
}

# Name the work folder after a single file
set test_run [expr {[llength $selected] == 1 ? [file rootname [lindex $selected 0]] : "all"}]
source [file join $here common.tcl]

# Run each file in this interpreter
set broken {}
foreach file $selected {
    puts "tests: $file"
    if {[catch {source [file join $here $file]}]} {
        puts "tests: $file stopped before its end"
        puts $::errorInfo
        lappend broken $file
        cd $root
    }
}

# Report, with listed misses apart
set misses {}
set listed [file join $root tests misses]
if {[file exists $listed]} {
    set handle [open $listed]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*([^#\s]\S*)} $line -> name]} { lappend misses $name }
    }
    close $handle
}
set complete [expr {[llength $selected] == [llength $all_files] && ![llength $broken]}]
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set unexpected [lmap name $failed_names {
    if {$name in $misses} { puts "tests: listed miss $name"; continue }
    set name
}]
foreach name $misses {
    # A partial run judges only the misses it ran
    if {!$complete && $name ni $ran_names} { continue }
    if {$name ni $failed_names} {
        puts "tests: listed miss $name now passes; remove it from tests/misses"
        lappend unexpected $name
    }
}
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {[llength $unexpected] > 0 || [llength $broken] > 0}]

# burnish-gauge test helpers

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
# Give each run its own work folder, so that test files can run side by side
if {![info exists test_run]} { set test_run all }
set work [file join $root build tests $test_run]
set cases [file join $root tests cases]
file delete -force $work
file mkdir $work
file mkdir [file join $work tmp]
configure -verbose {start pass error} -tmpdir [file join $work tmp]

# Run a command and return its exit status and output
proc run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    if {$status == 0} { return [list 0 $output] }
    set code [lindex [dict get $options -errorcode] end]
    if {![string is integer -strict $code]} { set code 1 }
    regsub {\n?child process exited abnormally$} $output {} output
    list $code $output
}

# Run one tcltest case and note its name when it fails
set ran_names {}
set failed_names {}
proc case {name args} {
    set before $::tcltest::numTests(Failed)
    lappend ::ran_names $name
    uplevel 1 [list ::tcltest::test $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} { lappend ::failed_names $name }
}

# Return the message of a refused call, or "accepted"
proc refused {script} {
    if {[catch {uplevel 1 $script} message]} { return $message }
    return accepted
}

# ngspice processes, a few at a time

# Run each deck in its own ngspice process with one thread, at most jobs at a
# time in the given order, printing progress. Decks are {name path} pairs, and
# the result holds {status message seconds} under each name. ngspice runs in
# the deck's folder with the project's start-up file, in the HSPICE-compatible
# mode hsa that `signoff` runs it in: the default mode moved a clkdiff_4 skew
# at ss by 2.9 ps.
proc char::run_decks {decks {jobs 2}} {
    variable running {}
    variable finished
    array unset finished
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "run: the job count must be a whole number of 1 or more, not '$jobs'"
    }
    set waiting $decks
    while {[llength $waiting] || [dict size $running]} {
        while {[llength $waiting] && [dict size $running] < $jobs} {
            set waiting [lassign $waiting name deck]
            start_deck $name $deck
        }
        vwait char::finished
    }
    return [array get finished]
}

# Start one deck's ngspice process
proc char::start_deck {name deck} {
    variable running
    set here [pwd]
    set folder [file dirname [file normalize $deck]]
    session::write_init $folder
    set log [open [file rootname [file normalize $deck]].log w]
    cd $folder
    set pipe [open "|env OMP_NUM_THREADS=1 stdbuf -oL ngspice -b [file normalize $deck] 2>@1" r]
    cd $here
    fconfigure $pipe -blocking 0 -buffering line
    dict set running $pipe [list $name $log [clock milliseconds]]
    fileevent $pipe readable [list char::read_pipe $pipe]
}

# Copy one process's output to its log and its progress to the console
proc char::read_pipe {pipe} {
    variable running
    variable finished
    lassign [dict get $running $pipe] name log started
    while {[gets $pipe line] >= 0} {
        puts $log $line
        if {[string match "PROGRESS *" $line]} { puts "char: [string range $line 9 end]" }
    }
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        set status [catch {close $pipe} message]
        close $log
        set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
        puts "char: $name ngspice finished in [format %.1f $seconds] s"
        dict unset running $pipe
        set finished($name) [list $status $message $seconds]
    }
}

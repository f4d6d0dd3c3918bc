# ngspice processes, one a corner

# Run each deck in its own ngspice process with one thread, printing progress.
# ngspice runs in the deck's folder, in the HSPICE-compatible mode hsa that
# `signoff` runs it in: the default mode moved a clkdiff_4 skew at ss by 2.9 ps.
proc char::run_decks {decks} {
    variable running {}
    variable finished
    array unset finished
    set here [pwd]
    foreach {corner deck} $decks {
        set folder [file dirname [file normalize $deck]]
        write_lines [file join $folder .spiceinit] {"set ngbehavior=hsa"}
        set log [open [file rootname [file normalize $deck]].log w]
        cd $folder
        set pipe [open "|env OMP_NUM_THREADS=1 stdbuf -oL ngspice -b [file normalize $deck] 2>@1" r]
        cd $here
        fconfigure $pipe -blocking 0 -buffering line
        dict set running $pipe [list $corner $log [clock milliseconds]]
        fileevent $pipe readable [list char::read_pipe $pipe]
    }
    while {[dict size $running] > 0} { vwait char::finished }
    return [array get finished]
}

# Copy one process's output to its log and its progress to the console
proc char::read_pipe {pipe} {
    variable running
    variable finished
    lassign [dict get $running $pipe] corner log started
    while {[gets $pipe line] >= 0} {
        puts $log $line
        if {[string match "PROGRESS *" $line]} { puts "char: [string range $line 9 end]" }
    }
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        set status [catch {close $pipe} message]
        close $log
        set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
        puts "char: $corner ngspice finished in [format %.1f $seconds] s"
        dict unset running $pipe
        set finished($corner) [list $status $message $seconds]
    }
}

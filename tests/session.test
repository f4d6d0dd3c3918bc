# ngspice start-up file tests

puts "tests: ngspice start-up file"
source [file join $root stages session.tcl]

# Run a deck in a folder and return the most threads that ngspice held. A
# run that holds a second thread is stopped at once, because two threads
# that spin against each other on a busy machine can take minutes.
proc most_threads {folder deck} {
    set here [pwd]
    cd $folder
    set pipe [open "|env -u SPICE_USERINIT_DIR ngspice -b [file normalize $deck] 2>@1" r]
    cd $here
    fconfigure $pipe -blocking 0
    set process [lindex [pid $pipe] end]
    set most 0
    while {![eof $pipe]} {
        read $pipe
        set most [expr {max($most, [llength [glob -nocomplain /proc/$process/task/*]])}]
        if {$most > 1} {
            exec kill $process
            break
        }
        after 20
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message] && $most < 2} {
        error "ngspice failed in $folder: $message"
    }
    return $most
}

# One thread from the project's file, two without its setting
set deck [file join $cases session_threads.spice]
case session_init_text {the start-up file sets hsa mode and one thread} {
    set folder [file join $work init_text]
    session::write_init $folder
    set handle [open [file join $folder .spiceinit]]
    set text [read $handle]
    close $handle
    split [string trim $text] \n
} {{set ngbehavior=hsa} {set num_threads=1}}
case session_init_one_thread {ngspice runs with one thread in a folder of the project's start-up file} {
    set folder [file join $work init_own]
    session::write_init $folder
    set most [most_threads $folder $deck]
    puts "    most threads: $most"
    set most
} 1
case session_init_hsa_only {ngspice runs with two threads where the start-up file lacks the thread setting} {
    set folder [file join $work init_hsa_only]
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set ngbehavior=hsa"
    close $handle
    set most [most_threads $folder $deck]
    puts "    most threads: $most"
    expr {$most > 1}
} 1
case session_init_missing_deck {a run that ngspice cannot start is refused} -body {
    set folder [file join $work init_missing]
    session::write_init $folder
    most_threads $folder [file join $cases no_such.spice]
} -returnCodes error -match glob -result {ngspice failed in *}

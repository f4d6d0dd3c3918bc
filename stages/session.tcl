# ngspice session through a pipe

namespace eval session {
    variable count 0
}

# Write the project's ngspice start-up file into a folder. ngspice sets two
# threads itself and ignores OMP_NUM_THREADS, and two such runs on two cores
# spin against each other, so the file holds one thread beside hsa mode.
proc session::write_init {folder} {
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set ngbehavior=hsa"
    puts $handle "set num_threads=1"
    close $handle
}

# Start ngspice in a folder, reading commands from a pipe, with one thread.
# With own_init 0 the folder gets no start-up file, so that the one that
# signoff names in SPICE_USERINIT_DIR stays in force.
proc session::start {folder {own_init 1}} {
    file mkdir $folder
    if {$own_init} {
        write_init $folder
    }
    set here [pwd]
    cd $folder
    set channel [open "|env OMP_NUM_THREADS=1 ngspice -p 2>@1" r+]
    cd $here
    fconfigure $channel -buffering line -blocking 1
    session::run $channel {"set num_threads=1"}
    return $channel
}

# Send commands and return the lines that ngspice printed for them. A line
# that ngspice marks as an error, or a session that ends early, stops the run.
proc session::run {channel commands} {
    variable count
    incr count
    set marker "SESSION_DONE_$count"
    foreach command $commands {
        puts $channel $command
    }
    puts $channel "echo $marker"
    flush $channel
    set lines {}
    while {1} {
        if {[gets $channel line] < 0} {
            if {[eof $channel]} {
                catch {close $channel}
                error "session: ngspice ended before it finished: [join [lrange $lines end-3 end] { | }]"
            }
            continue
        }
        if {[string match "*$marker*" $line] && ![string match "*echo $marker*" $line]} {
            break
        }
        if {[regexp {^\s*(Error|ERROR)\y|\yfailed\y|\ycould not find a valid modelname\y} $line]} {
            catch {puts $channel quit; close $channel}
            error "session: ngspice reported '[string trim $line]'"
        }
        lappend lines $line
    }
    return $lines
}

# Return the figures of RESULT lines as a dictionary, refusing a garbled one
proc session::results {lines} {
    set results {}
    foreach line $lines {
        if {![string match "RESULT *" $line]} { continue }
        set fields [split [string trim $line]]
        if {[llength $fields] != 3 || ![string is double -strict [lindex $fields 2]]} {
            error "session: garbled line '$line'"
        }
        dict set results [lindex $fields 1] [lindex $fields 2]
    }
    return $results
}

# End the session
proc session::stop {channel} {
    catch {puts $channel quit; flush $channel}
    catch {close $channel}
}

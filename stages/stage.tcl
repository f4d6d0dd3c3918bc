# Stage descriptions

namespace eval stage {
    variable min_width 0.42
    variable min_weight 0.05
    variable max_weight 0.5
    variable conventions {held domino}
    variable fixed_devices {precharge foot inverter_p inverter_n}
}

# Stop with a message naming what failed
proc stage::fail {message} {
    return -code error "stage: $message"
}

# Return the text of a file, refusing a missing one
proc stage::read_text {path what} {
    if {![file isfile $path]} {
        stage::fail "no $what $path"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    return $text
}

# Read a stage description, refusing a missing or garbled one
proc stage::read {path} {
    set text [read_text $path "stage description"]

    # Drop comment lines, then read the rest as a dictionary
    set kept {}
    foreach line [split $text \n] {
        if {[string match "#*" [string trimleft $line]]} { continue }
        lappend kept $line
    }
    set body [join $kept \n]
    if {[catch {dict size $body}]} {
        stage::fail "$path is not a list of keys and values"
    }
    foreach key {name convention clock inputs outputs fixed load transistors paths held_top} {
        if {![dict exists $body $key]} {
            stage::fail "$path has no $key"
        }
    }
    stage::check $body $path
    return $body
}

# Check every part of a description against the others
proc stage::check {body path} {
    variable min_width
    variable min_weight
    variable max_weight
    variable conventions
    variable fixed_devices

    if {[dict get $body convention] ni $conventions} {
        stage::fail "$path has the convention '[dict get $body convention]', not one of [join $conventions {, }]"
    }

    # Inputs come in pairs, each with its complement
    set inputs [dict get $body inputs]
    foreach input $inputs {
        set base [regsub {_N$} $input {}]
        if {$base ni $inputs || "${base}_N" ni $inputs} {
            stage::fail "$path has input $input without its pair"
        }
    }

    # Each output names its dynamic node and foot
    if {[catch {dict size [dict get $body outputs]}] || ![dict size [dict get $body outputs]]} {
        stage::fail "$path has no outputs"
    }
    dict for {output nodes} [dict get $body outputs] {
        if {[catch {dict get $nodes dynamic}] || [catch {dict get $nodes foot}]} {
            stage::fail "$path has output $output without its dynamic node and foot"
        }
    }

    # Fixed devices and the load
    foreach device $fixed_devices {
        if {[catch {dict get [dict get $body fixed] $device} width] || ![string is double -strict $width]} {
            stage::fail "$path has no width for its $device"
        }
        if {$width < $min_width - 1e-9} {
            stage::fail "$path gives its $device W = $width, under $min_width"
        }
    }
    set load [dict get $body load]
    if {![string is double -strict $load] || $load <= 0} {
        stage::fail "$path has a garbled load '$load'"
    }

    # Pull-down transistors with inputs on their gates and weights in range
    if {[catch {dict size [dict get $body transistors]}] || ![dict size [dict get $body transistors]]} {
        stage::fail "$path has no transistors"
    }
    dict for {name device} [dict get $body transistors] {
        foreach key {gate drain source weight} {
            if {[catch {dict get $device $key}]} {
                stage::fail "$path has transistor $name without its $key"
            }
        }
        if {[dict get $device gate] ni $inputs} {
            stage::fail "$path has transistor $name on gate [dict get $device gate], which is no input"
        }
        set weight [dict get $device weight]
        if {![string is double -strict $weight]} {
            stage::fail "$path has transistor $name with a garbled weight '$weight'"
        }
        if {$weight < $min_weight - 1e-9 || $weight > $max_weight + 1e-9} {
            stage::fail "$path gives transistor $name the weight $weight, outside $min_weight to $max_weight"
        }
    }

    # Paths of known transistors, each with a full input vector
    if {[catch {dict size [dict get $body paths]}] || ![dict size [dict get $body paths]]} {
        stage::fail "$path has no paths"
    }
    set bases [lsearch -all -inline -not -regexp $inputs {_N$}]
    dict for {number spec} [dict get $body paths] {
        foreach key {transistors output inputs} {
            if {[catch {dict get $spec $key}]} {
                stage::fail "$path has path $number without its $key"
            }
        }
        foreach name [dict get $spec transistors] {
            if {![dict exists [dict get $body transistors] $name]} {
                stage::fail "$path has path $number through $name, which is no transistor"
            }
        }
        if {![dict exists [dict get $body outputs] [dict get $spec output]]} {
            stage::fail "$path has path $number to [dict get $spec output], which is no output"
        }
        set vector [dict get $spec inputs]
        if {[catch {dict size $vector}] || [lsort [dict keys $vector]] ne [lsort $bases]} {
            stage::fail "$path has path $number without a level for each of [join $bases {, }]"
        }
        dict for {input level} $vector {
            if {$level ni {0 1}} {
                stage::fail "$path has path $number with $input at '$level', not 0 or 1"
            }
        }
    }
    # The path whose top input stays high through precharge
    set held [dict get $body held_top]
    if {[catch {dict get $held path} number] || ![dict exists [dict get $body paths] $number]} {
        stage::fail "$path names no path of its own as held_top"
    }
    set top [lindex [dict get $body paths $number transistors] 0]
    if {[catch {dict get $held transistor} transistor] || $transistor ne $top
            || [catch {dict get $held input} input] || $input ne [dict get $body transistors $top gate]
            || [dict get $body paths $number inputs $input] != 1} {
        stage::fail "$path has a held_top that is not path $number's top transistor $top with its input high"
    }
}

# Return the number of paths that each transistor lies in
proc stage::repeats {body} {
    set repeats {}
    dict for {name device} [dict get $body transistors] {
        dict set repeats $name 0
    }
    dict for {number spec} [dict get $body paths] {
        foreach name [dict get $spec transistors] {
            dict incr repeats $name
        }
    }
    return $repeats
}

# Return the level of every input, complements included, for a path's vector
proc stage::levels {body number vdd} {
    set levels {}
    dict for {input level} [dict get $body paths $number inputs] {
        dict set levels $input [expr {$level ? $vdd : 0}]
        dict set levels ${input}_N [expr {$level ? 0 : $vdd}]
    }
    return $levels
}

# Return the outputs whose dynamic node a path's vector joins to its foot
# through pull-down transistors that the vector turns on
proc stage::discharged {body number} {
    set levels [levels $body $number 1]
    set found {}
    dict for {output nodes} [dict get $body outputs] {
        set reached [list [dict get $nodes dynamic]]
        set grown 1
        while {$grown} {
            set grown 0
            dict for {name device} [dict get $body transistors] {
                if {![dict get $levels [dict get $device gate]]} { continue }
                foreach {from to} [list [dict get $device drain] [dict get $device source] \
                        [dict get $device source] [dict get $device drain]] {
                    if {$from in $reached && $to ni $reached} {
                        lappend reached $to
                        set grown 1
                    }
                }
            }
        }
        if {[dict get $nodes foot] in $reached} {
            lappend found $output
        }
    }
    return $found
}

# Return the parameter name of a transistor's width
proc stage::width_parameter {name} {
    return "w_[string tolower $name]"
}

# Return the text of a sizes file: one parameter a transistor, in um
proc stage::sizes_text {body widths generator} {
    set lines [list "* [dict get $body name] widths, written by $generator"]
    dict for {name device} [dict get $body transistors] {
        lappend lines [format ".param %s = %.2f" [width_parameter $name] [dict get $widths $name]]
    }
    join $lines \n
}

# Read a sizes file back into widths, refusing a missing or garbled one
proc stage::read_sizes {body path} {
    set text [read_text $path "sizes file"]
    set widths {}
    foreach line [split $text \n] {
        if {[string match "\\**" $line] || [string trim $line] eq ""} { continue }
        if {![regexp {^\.param\s+w_(t\S+)\s*=\s*(\S+)$} $line -> name value] || ![string is double -strict $value]} {
            stage::fail "garbled line '$line' in $path"
        }
        dict set widths [string toupper $name] $value
    }
    dict for {name device} [dict get $body transistors] {
        if {![dict exists $widths $name]} {
            stage::fail "$path has no width for $name"
        }
    }
    return $widths
}

# Write text to a file, making its folder
proc stage::write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# Check a stage's exported netlist against its description: every pull-down
# transistor on its nets with its width parameter, and every fixed device of
# each output at its width. Refuse a missing or garbled netlist.
proc stage::check_netlist {body path} {
    set text [read_text $path "stage netlist"]
    set name [dict get $body name]
    if {![regexp -line "^\\.subckt $name (.*)$" $text -> ports]} {
        stage::fail "$path has no subcircuit $name"
    }
    set expected [concat [dict get $body clock] [dict get $body inputs] {VGND VNB VPB VPWR} [dict keys [dict get $body outputs]]]
    if {[string trim $ports] ne [join $expected]} {
        stage::fail "$path has the ports '[string trim $ports]', not '[join $expected]'"
    }
    set devices {}
    foreach line [split $text \n] {
        if {[regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\S+)\s.*\sW=(\S+)} $line -> instance drain gate source body_net model width]} {
            dict set devices $instance [list $drain $gate $source $model $width]
        }
    }
    dict for {transistor device} [dict get $body transistors] {
        if {![dict exists $devices $transistor]} {
            stage::fail "$path has no transistor $transistor"
        }
        lassign [dict get $devices $transistor] drain gate source model width
        set nets [list [dict get $device drain] [dict get $device gate] [dict get $device source]]
        if {[list $drain $gate $source] ne $nets || $model ne "nfet_01v8_lvt"
                || $width ne "\{[width_parameter $transistor]\}"} {
            stage::fail "$path draws $transistor as $model on $drain $gate $source with W=$width, not nfet_01v8_lvt on [join $nets] with W=\{[width_parameter $transistor]\}"
        }
    }
    set fixed [dict get $body fixed]
    dict for {output nodes} [dict get $body outputs] {
        foreach {prefix key model} [list MP_ precharge pfet_01v8 T21_ foot nfet_01v8_lvt MI_P_ inverter_p pfet_01v8 MI_N_ inverter_n nfet_01v8_lvt] {
            set instance $prefix$output
            if {![dict exists $devices $instance]} {
                stage::fail "$path has no $key device $instance"
            }
            lassign [dict get $devices $instance] drain gate source found width
            if {$found ne $model || abs($width - [dict get $fixed $key]) > 1e-9} {
                stage::fail "$path draws $instance as $found with W=$width, not $model with W=[dict get $fixed $key]"
            }
        }
    }
}

# Pin access of the check block

# Read the technology, the cells and the block
read_lef $tech_lef
foreach lef $lefs {
    read_lef $lef
}
read_def $def

# Find the access points as the platform's flow does
source $tracks
set_routing_layers -signal met1-met5
pin_access

# Check that each master forms one unique instance
# The block's access points name their pin but not their unique instance, so the counts
# of a master in two orientations would mix. qa/pinaccess.tcl gives each its own master.
set block [ord::get_db_block]
set classes [dict create]
foreach instance [$block getInsts] {
    set master [[$instance getMaster] getName]
    set class [$instance getPinAccessIdx]
    if {[dict exists $classes $master] && [dict get $classes $master] != $class} {
        error "master $master forms more than one unique instance"
    }
    dict set classes $master $class
}

# Count the access points of each master pin
set counts [dict create]
foreach point [$block getAccessPoints] {
    set pin [$point getMPin]
    if {$pin eq "NULL"} {
        continue
    }
    set terminal [$pin getMTerm]
    dict incr counts "[[$terminal getMaster] getName] [$terminal getName]"
}

# Write one line for each pin of each instance but supply and well pins
set orientation_names {R0 N MY FN MX FS R180 S}
set handle [open $counts_file w]
set lines 0
set instances [$block getInsts]
foreach instance $instances {
    set master [[$instance getMaster] getName]
    set macro [expr {[dict exists $copies $master] ? [dict get $copies $master] : $master}]
    set orientation [dict get $orientation_names [$instance getOrient]]
    foreach terminal [$instance getITerms] {
        set pin [$terminal getMTerm]
        if {[$pin getSigType] in {POWER GROUND}} {
            continue
        }
        set key "$master [$pin getName]"
        set count [expr {[dict exists $counts $key] ? [dict get $counts $key] : 0}]
        puts $handle "PINACCESS $macro $orientation [$instance getName] [$pin getName] $count"
        incr lines
    }
}
puts $handle "END instances [llength $instances] pins $lines"
close $handle
puts "pinaccess: wrote $lines counts to $counts_file"

# Build one cell's layout views

set root [file normalize [file join [file dirname [info script]] ..]]
set name $env(CELL)
set source [expr {[info exists env(CELL_SOURCE)] ? $env(CELL_SOURCE) : [file join $root layout $name.tcl]}]
set out [expr {[info exists env(BUILD)] ? $env(BUILD) : [file join $root build]}]
source [file join $root layout template.tcl]

# Generate the cell
puts "layout: generating $name"
if {[catch {source $source} message]} {
    puts stderr "layout: $name refused: $message"
    if {[info exists env(DEBUG)]} { puts stderr $::errorInfo }
    exit 1
}

# Write the views
foreach folder {mag gds lef} { file mkdir [file join $out $folder] }
gds write [file join $out gds $name.gds]
lef write [file join $out lef $name.lef]
save [file join $out mag $name.mag]
puts "layout: wrote $name views"
quit -noprompt

# Kit files and the Python with KLayout

namespace eval kit_files {}

# Return a file of the PDK, failing when PDK_ROOT or the file is missing
proc kit_files::pdk_file {relative} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) $relative]
    if {![file exists $path]} {
        error "no [file tail $path] at $path"
    }
    return $path
}

# Return the Python that has the klayout module
proc kit_files::python {} {
    global env
    if {[info exists env(PYTHON_EXE)]} {
        return $env(PYTHON_EXE)
    }
    return python3
}

# List the macros one row high, 2.72 um, of a LEF read by access::read_lef
proc kit_files::row_macros {macros} {
    lsort [dict keys [dict filter $macros script {name macro} {
        expr {[lindex [dict get $macro size] 1] == 2720}
    }]]
}

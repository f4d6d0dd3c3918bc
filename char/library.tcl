# Library cells and corners for characterisation

namespace eval char {
    # Groups in the order they are characterised
    variable groups {central other}

    # Largest load of each output: the load at which its rise transition at
    # 0.01 ns input slew reaches 1.5 ns at tt, rounded down to 0.01 pF, as the
    # kit sizes its own. Each output names its nearest kit cell and pin. Each
    # family has one footprint, as in the kit, for OpenROAD's footprint match.
    variable cells {
        burnish__inv_2 {group central footprint burnish__inv input A outputs {
            Y {function "(!A)" sense negative_unate max_load 0.27 kit {sky130_fd_sc_hd__inv_2 Y}}}}
        burnish__buf_4 {group central footprint burnish__buf input A outputs {
            X {function "(A)" sense positive_unate max_load 0.37 kit {sky130_fd_sc_hd__buf_4 X}}}}
        burnish__clkbuf_8 {group central footprint burnish__clkbuf input A clock 1 outputs {
            X {function "(A)" sense positive_unate max_load 0.71 kit {sky130_fd_sc_hd__clkbuf_8 X}}}}
        burnish__clkdiff_4 {group central footprint burnish__clkdiff input A clock 1 outputs {
            CLK {function "(A)" sense positive_unate max_load 0.58 kit {sky130_fd_sc_hd__clkbuf_4 X}}
            CLK_N {function "(!A)" sense negative_unate max_load 0.58 kit {sky130_fd_sc_hd__clkinv_4 Y}}}}
        burnish__inv_4 {group other footprint burnish__inv input A outputs {
            Y {function "(!A)" sense negative_unate max_load 0.53 kit {sky130_fd_sc_hd__inv_4 Y}}}}
        burnish__inv_8 {group other footprint burnish__inv input A outputs {
            Y {function "(!A)" sense negative_unate max_load 0.89 kit {sky130_fd_sc_hd__inv_8 Y}}}}
        burnish__buf_2 {group other footprint burnish__buf input A outputs {
            X {function "(A)" sense positive_unate max_load 0.27 kit {sky130_fd_sc_hd__buf_2 X}}}}
        burnish__buf_8 {group other footprint burnish__buf input A outputs {
            X {function "(A)" sense positive_unate max_load 1.02 kit {sky130_fd_sc_hd__buf_8 X}}}}
        burnish__clkbuf_4 {group other footprint burnish__clkbuf input A clock 1 outputs {
            X {function "(A)" sense positive_unate max_load 0.42 kit {sky130_fd_sc_hd__clkbuf_4 X}}}}
        burnish__clkbuf_16 {group other footprint burnish__clkbuf input A clock 1 outputs {
            X {function "(A)" sense positive_unate max_load 1.51 kit {sky130_fd_sc_hd__clkbuf_16 X}}}}
    }

    # The skew study: the skew bench's circuit, edge and loads in pF
    variable study_cell burnish__clkdiff_4
    variable study_loads {equal {0.01 0.01} clk20_clkn5 {0.02 0.005} clk5_clkn20 {0.005 0.02}}
    variable study_max_step_ps 0.1

    # The skew bench's deck, run beside the study at the same step and both
    # again at a finer step, so that the largest change of a skew gives the
    # resolution of the skew measurements
    variable skew_bench benches/skew.spice
    variable fine_step_factor 0.5

    # The fan-out study: the fan-out bench's driver, multiplexer and counts of S inputs
    variable fanout_driver burnish__clkbuf_8
    variable fanout_complement burnish__inv_2
    variable fanout_mux benches/dynamic_mux_2.spice
    variable fanout_counts {3 4 5 6}

    variable corners {
        tt {process tt vdd 1.80 temp 25 liberty burnish__tt_025C_1v80 kit_liberty sky130_fd_sc_hd__tt_025C_1v80}
        ss {process ss vdd 1.60 temp 100 liberty burnish__ss_100C_1v60 kit_liberty sky130_fd_sc_hd__ss_100C_1v60}
    }

    # Table indexes and simulation settings
    variable slews {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}
    variable first_load 0.0005
    variable points 7
    variable max_step_ps 5
    variable settle_ns 10
    variable edge_start_ns 0.2
    variable capacitance_slew 0.05
    variable compare_slew 0.05
    variable compare_load 0.02
    variable verilog_slew 0.05
    variable verilog_load 0.01

    # Settling time of each load in the first table row: the full settling
    # time in proportion to the load's share of the largest load, plus a
    # margin for the cell's own delay
    variable first_margin_ns 1.0

    # Settling time of each load in the table rows after the first: the
    # slowest need of the first row at that load, with a margin. No later
    # row of the ten-cell tables needed more than its group's first row.
    variable window_factor 1.2
    variable window_margin_ns 0.2

    # Edges and stop times of the skew and fan-out studies, as in the benches
    variable study_edges_ns {0.1 0.9}
    variable study_stop_ns 1.4
    variable fanout_clock_ns 0.1
    variable fanout_edge_ns 0.3
    variable fanout_stop_ns 0.7
}

# Return the load index of an output: geometric from the first load to its largest
proc char::loads {max_load} {
    variable first_load
    variable points
    set ratio [expr {pow($max_load / $first_load, 1.0 / ($points - 1))}]
    set loads {}
    for {set i 0} {$i < $points} {incr i} {
        lappend loads [format %.7f [expr {$first_load * pow($ratio, $i)}]]
    }
    lset loads end [format %.7f $max_load]
    return $loads
}

# Return the testbenches of one group: its library cells, then each kit cell
# that no earlier group holds, so that no cell is simulated twice
proc char::benches {group} {
    variable cells
    variable groups
    if {$group ni $groups} {
        error "char: unknown group '$group'"
    }
    set benches {}
    set kits {}
    set earlier {}
    foreach current $groups {
        dict for {cell spec} $cells {
            if {[dict get $spec group] ni $groups} {
                error "char: $cell is in unknown group '[dict get $spec group]'"
            }
            if {[dict get $spec group] ne $current} {
                continue
            }
            set outputs [dict map {pin output} [dict get $spec outputs] { dict get $output sense }]
            if {$current eq $group} {
                lappend benches [list $cell [dict get $spec input] $outputs library]
            }
            dict for {pin output} [dict get $spec outputs] {
                lassign [dict get $output kit] kit kit_pin
                if {$kit in $earlier || [dict exists $kits $kit]} {
                    continue
                }
                if {$current eq $group} {
                    dict set kits $kit [list $kit A [dict create $kit_pin [dict get $output sense]] kit]
                } else {
                    lappend earlier $kit
                }
            }
        }
        if {$current eq $group} {
            break
        }
    }
    concat $benches [dict values $kits]
}

# Return the library cells of one group
proc char::group_cells {group} {
    variable cells
    dict keys [dict filter $cells script {cell spec} {expr {[dict get $spec group] eq $group}}]
}

# Routed block tests

source [file join $root block figures.tcl]
set block [file join $root build block]
set kit_verilog [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set models [lsort [glob -directory [file join $root verilog] burnish__*.v]]

# Compile and run the testbench on a list of sources
proc testbench {name args} {
    set folder [file join $::work block_$name]
    file mkdir $folder
    set program [file join $folder $name.vvp]
    lassign [run iverilog -g2012 -o $program [file join $::root tests block_tb.v] {*}$args] status output
    if {$status != 0} {
        return [list compile $output]
    }
    lassign [run vvp -n $program] status output
    puts [join [lsearch -all -inline [split $output \n] {tb: [0-9]*}] \n]
    list $status $output
}

# Figures: picks, limits and refusals
puts "tests: block figures"
case figures_tree_ascending {the earliest and latest sinks are found in a tree listed in rising order} {
    set tree [figures::tree [dict get [figures::read [file join $cases block_figures_good.txt]] arrivals clk]]
    list [dict get $tree earliest] [dict get $tree latest] [format %.4f [dict get $tree skew]] [format %.4f [dict get $tree mean]]
} {{a_q[0]$_DFF_P_/CLK} {a_q[2]$_DFF_P_/CLK} 0.0500 0.3200}
case figures_tree_descending {the same picks in a tree listed in falling order} {
    set tree [figures::tree [dict get [figures::read [file join $cases block_figures_good.txt]] arrivals clk_n]]
    list [dict get $tree earliest] [dict get $tree latest] [format %.4f [dict get $tree skew]] [format %.4f [dict get $tree mean]]
} {{group0_q[2]$_DFF_P_/CLK} {group0_q[0]$_DFF_P_/CLK} 0.0400 0.3400}
case figures_report {the report gives both trees, their difference and the pin without access} {
    set lines [figures::report_lines [figures::read [file join $cases block_figures_good.txt]]]
    list [lsearch -inline $lines {| CLK |*}] [lsearch -inline $lines {| CLK_N |*}] \
        [lsearch -inline $lines {The mean arrival*}] [lsearch -inline $lines {- *}] \
        [lsearch -inline $lines {| kit logic cells*}] [lsearch -inline $lines {| kit tap*}]
} {{| CLK | 3 | 0.3000 | 0.3500 | 0.3200 | 50.0 |} {| CLK_N | 3 | 0.3200 | 0.3600 | 0.3400 | 40.0 |} {The mean arrival of CLK_N is 20.0 ps after that of CLK.} {- burnish__buf_4 input1/X} {| kit logic cells | 89 |} {| kit tap and fill cells | 313 |}}
case figures_arrival_later {a later CLK_N is after CLK} {
    figures::arrival_sentence 3.1
} {The mean arrival of CLK_N is 3.1 ps after that of CLK.}
case figures_arrival_earlier {an earlier CLK_N is before CLK} {
    figures::arrival_sentence -0.4
} {The mean arrival of CLK_N is 0.4 ps before that of CLK.}
case figures_slack_zero {a slack of 0 passes} {
    refused {figures::check_slack setup 0.0000}
} accepted
foreach kind {setup hold} {
    case figures_${kind}_negative "a $kind slack of -0.001 ns fails the block" -body {
        set output [file join $work block_$kind.md]
        run tclsh [file join $root block figures.tcl] [file join $cases block_figures_$kind.txt] $output burnish__buf_4
    } -result [list 1 "figures: wrote $work/block_$kind.md\nfigures: FAIL $kind slack -0.0010 ns is negative"]
}
foreach {name message} {
    garbled {figures: garbled line 'arrival clk a_q\[1\]$_DFF_P_/CLK 0.31O000 burnish__clkbuf_8' in *}
    no_clk_n {figures: no arrival for clock clk_n in *}
    no_setup {figures: no setup_slack in *}
} {
    case figures_$name "a figures file with $name is refused" -body {
        refused {figures::read [file join $cases block_figures_$name.txt]}
    } -result $message -match glob
}
case figures_cells_all {a block that holds every listed cell passes} {
    refused {figures::check_cells [figures::read [file join $cases block_figures_good.txt]] {burnish__buf_4 burnish__clkdiff_4}}
} accepted
case figures_cells_missing {a block that lacks a listed cell fails, naming it} {
    refused {figures::check_cells [figures::read [file join $cases block_figures_good.txt]] {burnish__buf_4 burnish__buf_8}}
} {figures: the routed block holds no burnish__buf_8}
case figures_trees {a file in which a clock buffer drives every register passes the tree check} {
    refused {figures::check_trees [figures::read [file join $cases block_figures_good.txt]] {burnish__clkbuf_4 burnish__clkbuf_8}}
} accepted
case figures_no_tree {a register of CLK_N driven straight from clkdiff_4 fails the block} -body {
    run tclsh [file join $root block figures.tcl] [file join $cases block_figures_no_tree.txt] [file join $work block_no_tree.md] burnish__buf_4
} -result {1 {figures: wrote *
figures: setup and hold slack are not negative
figures: FAIL group0_q\[1\]$_DFF_P_/CLK on clk_n is driven by burnish__clkdiff_4, not by a clock buffer of its tree (burnish__clkbuf_4, burnish__clkbuf_8, burnish__clkbuf_16)}} -match glob
case figures_missing {a missing figures file fails the block} -body {
    run tclsh [file join $root block figures.tcl] [file join $cases no_such.txt] [file join $work block_missing.md] burnish__buf_4
} -result {1 {figures: FAIL no figures file *no_such.txt}} -match glob

# Second computation of one clock arrival in each tree
case figures_against_path_report {the flow's own path reports give the same arrival at one flip-flop of each tree} {
    set report [file join $block work reports sky130hd burnish_csa16 base 6_finish.rpt]
    set handle [open $report]
    set text [read $handle]
    close $handle
    set figures [figures::read [file join $block figures.txt]]
    set start [string first "report_checks -path_delay min" $text]
    set section [string range $text $start [string first "report_checks -path_delay max" $text]]
    set compared {}
    foreach path [regexp -all -inline {Startpoint:.*?slack \(} $section] {
        set capture [string range $path [string first "data arrival time" $path] end]
        if {![regexp {([-0-9.]+)\s+clock (\S+) \(rise edge\)} $capture -> edge clock]} { continue }
        if {![regexp {([-0-9.]+) \^ (\S+/CLK) \(sky130_fd_sc_hd__df} $capture -> arrival pin]} { continue }
        if {[dict exists $compared $clock]} { continue }
        set ours [dict get $figures arrivals $clock $pin]
        set theirs [expr {$arrival - $edge}]
        puts "    $clock $pin: figures [format %.4f $ours] ns, path report [format %.2f $theirs] ns"
        dict set compared $clock [expr {abs($ours - $theirs) <= 0.0051}]
    }
    lsort -stride 2 $compared
} {clk 1 clk_n 1}

# Testbenches of the RTL and of the routed netlist
puts "tests: block testbenches"
case block_rtl {the RTL adds 2,006 vectors without a mismatch} {
    lassign [testbench rtl [file join $root block rtl burnish_csa16.v] {*}$models] status output
    list $status [regexp {tb: 2006 vectors, 0 mismatches} $output] [regexp {tb: PASS} $output]
} {0 1 1}
case block_rtl_select_bug {a copy of the RTL with a swapped group select fails the testbench} {
    set folder [file join $work block_select_bug]
    file mkdir [file join $folder block rtl]
    file copy -force [file join $root block rtl burnish_csa16.v] [file join $folder block rtl]
    lassign [run patch -d $folder -p1 -i [file join $cases block_select_bug.patch]] status output
    if {$status != 0} { error "the deliberate bug did not apply: $output" }
    lassign [testbench select_bug [file join $folder block rtl burnish_csa16.v] {*}$models] status output
    list [regexp {tb: MISMATCH a=[0-9a-f]{4} b=[0-9a-f]{4} carry_in=[01]} $output] [regexp {tb: FAIL} $output]
} {1 1}
case block_netlist {the routed netlist with the library's and the kit's models adds 2,006 vectors} {
    lassign [testbench netlist -DFUNCTIONAL -DUNIT_DELAY=#1 [file join $block 6_final.v] {*}$models \
        [file join $kit_verilog primitives.v] [file join $kit_verilog sky130_fd_sc_hd.v]] status output
    list $status [regexp {tb: 2006 vectors, 0 mismatches} $output] [regexp {tb: PASS} $output]
} {0 1 1}

# burnish__clkdiff_4 layout

burnish::begin burnish__clkdiff_4 19

# Finger widths of the two input stacks, the drivers and the pre-driver. Each
# inverter of the cross-coupled pair takes its side's driver widths, so that its
# diffusion needs no step.
set clk_stack_n 0.48
set clk_stack_p 0.655
set clk_n 0.515
set clk_p 0.865
set clkn_n 0.515
set clkn_p 0.845
set pre_n 0.515
set pre_p 0.865
set clkn_stack_n 0.515
set clkn_stack_p 0.865
proc diff_top {bottom width} { burnish::snap [expr {$bottom + $width}] }

# Draw diffusion in three islands: CLK, CLK_N and the pre-driver with the CLK_N stack
burnish::rect ndiff 0.155 0.37 1.14 [diff_top 0.37 $clk_stack_n]
burnish::rect ndiff 1.14 0.37 3.80 [diff_top 0.37 $clk_n]
burnish::rect pdiff 0.63 1.485 1.14 [diff_top 1.485 $clk_stack_p]
burnish::rect pdiff 1.14 1.485 3.80 [diff_top 1.485 $clk_p]
burnish::rect ndiff 4.07 0.37 6.51 [diff_top 0.37 $clkn_n]
burnish::rect pdiff 4.07 1.485 6.51 [diff_top 1.485 $clkn_p]
burnish::rect ndiff 6.78 0.37 7.54 [diff_top 0.37 $pre_n]
burnish::rect ndiff 7.54 0.37 8.50 [diff_top 0.37 $clkn_stack_n]
burnish::rect pdiff 6.78 1.485 7.54 [diff_top 1.485 $pre_p]
burnish::rect pdiff 7.54 1.485 8.115 [diff_top 1.485 $clkn_stack_p]

# Draw the CLK input stack: two nfets in series under one pfet
# The series gates are 0.25 apart, too close for a step, so both take one width
burnish::nfinger 0.515 $clk_stack_n 1.295
burnish::finger 0.915 $clk_stack_n $clk_stack_p

# Draw the CLK driver and the pair's inverter onto CLK
foreach x {1.39 1.82 2.25 2.68} { burnish::finger $x $clk_n $clk_p }
burnish::finger 3.155 $clk_n $clk_p

# Draw the pair's inverter onto CLK_N and the CLK_N driver
burnish::finger 4.355 $clkn_n $clkn_p
foreach x {4.785 5.215 5.645 6.075} { burnish::finger $x $clkn_n $clkn_p }

# Draw the pre-driver and the CLK_N input stack, whose pfet is on the gate beside the shared source
burnish::finger 7.065 $pre_n $pre_p
burnish::finger 7.68 $clkn_stack_n $clkn_stack_p
burnish::nfinger 8.04 $clkn_stack_n 1.295

# Join the gates of each stage in the middle band
burnish::rect poly 0.515 1.025 1.065 1.295
burnish::rect poly 1.39 1.025 2.83 1.295
burnish::rect poly 4.785 1.025 6.53 1.295
burnish::rect poly 7.68 0.995 8.19 1.325

# Contact the CLK input stack
burnish::rect ndc 0.215 0.41 0.385 0.73
burnish::rect pdc 0.69 1.545 0.86 [diff_top 1.425 $clk_stack_p]

# Contact the drains, full height, and the sources, to the rails
foreach {x n_width p_width} [list 1.595 $clk_n $clk_p 2.455 $clk_n $clk_p 3.57 $clk_n $clk_p \
        4.13 $clkn_n $clkn_p 4.99 $clkn_n $clkn_p 5.85 $clkn_n $clkn_p] {
    set right [burnish::snap [expr {$x + 0.17}]]
    burnish::rect ndc $x 0.43 $right [diff_top 0.31 $n_width]
    burnish::rect pdc $x 1.545 $right [diff_top 1.425 $p_width]
    burnish::rect li $x 0.35 $right [diff_top 1.505 $p_width]
}
foreach {x n_top p_bottom p_top} [list 1.12 [diff_top 0.31 $clk_stack_n] 1.545 [diff_top 1.425 $clk_stack_p] \
        2.025 0.825 1.545 [diff_top 1.425 $clk_p] 2.885 0.825 1.545 [diff_top 1.425 $clk_p] \
        4.56 0.825 1.545 [diff_top 1.425 $clkn_p] 5.42 0.825 1.545 [diff_top 1.425 $clkn_p] \
        6.28 0.825 1.545 [diff_top 1.425 $clkn_p]] {
    set right [burnish::snap [expr {$x + 0.17}]]
    burnish::rect ndc $x 0.43 $right $n_top
    burnish::rect pdc $x $p_bottom $right $p_top
    burnish::rect li $x 0 $right 0.905
    burnish::rect li $x [burnish::snap [expr {$p_bottom - 0.08}]] $right 2.72
}

# Contact the pre-driver, the CLK_N stack and their shared source
burnish::rect ndc 6.84 0.41 7.01 [diff_top 0.33 $pre_n]
burnish::rect pdc 6.84 1.545 7.01 [diff_top 1.425 $pre_p]
burnish::rect li 6.84 0.33 7.01 [diff_top 1.505 $pre_p]
burnish::rect ndc 7.455 0.41 7.625 0.73
burnish::rect pdc 7.455 1.575 7.625 [diff_top 1.425 [expr {min($pre_p, $clkn_stack_p)}]]
burnish::rect li 7.455 0 7.625 0.81
burnish::rect li 7.455 1.495 7.625 2.72
burnish::rect ndc 8.27 0.41 8.44 [diff_top 0.33 $clkn_stack_n]
burnish::rect pdc 7.885 1.545 8.055 [diff_top 1.425 $clkn_stack_p]

# Route the input over two tracks to the CLK stack and, on met1, to the CLK_N stack
burnish::rect pc 0.69 1.075 0.86 1.245
burnish::rect li 0.605 1.075 1.235 1.275
burnish::rect pc 7.85 1.075 8.02 1.245
burnish::rect li 7.77 1.075 8.10 1.245
burnish::rect mcon 0.69 1.075 0.86 1.245
burnish::rect mcon 7.85 1.075 8.02 1.245
burnish::rect metal1 0.66 0.42 0.89 1.305
burnish::rect metal1 0.66 0.42 8.05 0.65
burnish::rect metal1 7.82 0.42 8.05 1.305

# Join the CLK stack's output to the CLK driver's gates on met1
burnish::rect li 0.215 0.33 0.385 0.81
burnish::rect li 0.69 1.465 0.86 [diff_top 1.505 $clk_stack_p]
burnish::rect pc 2.025 1.075 2.195 1.245
burnish::rect li 1.945 1.075 2.275 1.245
burnish::rect mcon 0.215 0.50 0.385 0.67
burnish::rect mcon 0.69 1.77 0.86 1.94
burnish::rect mcon 2.025 1.075 2.195 1.245
burnish::rect metal1 0.185 0.44 0.415 1.97
burnish::rect metal1 0.185 1.74 2.225 1.97
burnish::rect metal1 1.995 1.015 2.225 1.97

# Join the CLK drains on met1 above the stack's route
# An li1 join would have to cross the source columns and cut their pdc short.
foreach x {1.595 2.455 3.57} {
    burnish::rect mcon $x 2.14 [burnish::snap [expr {$x + 0.17}]] 2.31
}
burnish::rect metal1 1.535 2.11 3.80 2.34

# Widen one CLK drain over the 1.61 track at y = 1.19 and 1.53
burnish::rect li 1.525 1.105 1.765 1.615

# Join the CLK_N drains across the middle band
burnish::rect li 4.13 1.075 6.02 1.275

# Feed CLK to the pair's inverter onto CLK_N. Its gate runs along the middle
# band to a contact under the last CLK drain.
burnish::rect poly 3.52 1.025 4.505 1.295
burnish::rect poly 3.52 0.995 3.79 1.325
burnish::rect pc 3.57 1.075 3.74 1.245

# Feed CLK_N to the pair's inverter onto CLK on met1 over the middle band
burnish::rect poly 3.04 0.995 3.31 1.325
burnish::rect pc 3.09 1.075 3.26 1.245
burnish::rect li 3.01 1.075 3.34 1.245
burnish::rect mcon 3.09 1.075 3.26 1.245
burnish::rect mcon 4.13 1.075 4.30 1.245
burnish::rect metal1 3.06 1.015 4.33 1.305

# Join the pre-driver's output to the CLK_N driver's gates
burnish::rect pc 6.28 1.075 6.45 1.245
burnish::rect li 6.20 1.075 7.01 1.245

# Join the CLK_N stack's output and feed it to the pre-driver on met1
burnish::rect li 8.27 0.33 8.44 1.97
burnish::rect li 7.885 1.465 8.055 [diff_top 1.505 $clkn_stack_p]
burnish::rect li 7.885 1.80 8.44 1.97
burnish::rect poly 7.065 0.995 7.435 1.325
burnish::rect pc 7.215 1.075 7.385 1.245
burnish::rect li 7.215 0.995 7.385 1.325
burnish::rect mcon 7.215 1.075 7.385 1.245
burnish::rect mcon 7.885 1.80 8.055 1.97
burnish::rect metal1 7.185 1.015 7.415 2.03
burnish::rect metal1 7.185 1.74 8.115 2.03

burnish::pin A 0.69 1.19 input
burnish::pin CLK 1.61 1.19 output
burnish::pin CLK_N 5.29 1.19 output
burnish::finish

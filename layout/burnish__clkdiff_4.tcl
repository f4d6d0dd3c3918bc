# burnish__clkdiff_4 layout

burnish::begin burnish__clkdiff_4 15

# Finger widths of the input stack, the two drivers and the two pre-drivers
set stack_n 0.505
set stack_p 0.66
set clk_n 0.515
set clk_p 0.865
set clkn_n 0.515
set clkn_p 0.845
set pre2_n 0.515
set pre2_p 0.865
set pre1_n 0.51
set pre1_p 0.735
proc diff_top {bottom width} { burnish::snap [expr {$bottom + $width}] }

# Draw diffusion, stepped where neighbouring fingers differ
burnish::rect ndiff 0.155 0.37 1.14 [diff_top 0.37 $stack_n]
burnish::rect ndiff 1.14 0.37 4.88 [diff_top 0.37 $clk_n]
burnish::rect ndiff 5.15 0.37 5.91 [diff_top 0.37 $pre2_n]
burnish::rect ndiff 5.91 0.37 6.67 [diff_top 0.37 $pre1_n]
burnish::rect pdiff 0.63 1.485 1.14 [diff_top 1.485 $stack_p]
# Put the step between the drivers 0.25 past the taller side's gate
set driver_step [expr {$clk_p > $clkn_p ? 3.08 : 2.905}]
burnish::rect pdiff 1.14 1.485 $driver_step [diff_top 1.485 $clk_p]
burnish::rect pdiff $driver_step 1.485 4.88 [diff_top 1.485 $clkn_p]
burnish::rect pdiff 5.15 1.485 5.91 [diff_top 1.485 $pre2_p]
burnish::rect pdiff 5.91 1.485 6.67 [diff_top 1.485 $pre1_p]

# Draw the input stack: two nfets in series under one pfet
# The series gates are 0.25 apart, too close for a step, so both take one width
burnish::nfinger 0.515 $stack_n 1.295
burnish::finger 0.915 $stack_n $stack_p

# Draw the CLK and CLK_N drivers, four fingers each
foreach x {1.39 1.82 2.25 2.68} { burnish::finger $x $clk_n $clk_p }
foreach x {3.155 3.585 4.015 4.445} { burnish::finger $x $clkn_n $clkn_p }

# Draw the two CLK_N pre-drivers on their own diffusion
burnish::finger 5.435 $pre2_n $pre2_p
burnish::finger 6.235 $pre1_n $pre1_p

# Join the gates of each stage in the middle band
burnish::rect poly 0.515 1.025 1.065 1.295
burnish::rect poly 1.39 1.025 2.83 1.295
burnish::rect poly 3.155 1.025 4.90 1.295
burnish::rect poly 5.435 0.995 5.805 1.325
burnish::rect poly 6.015 0.995 6.385 1.325

# Contact the input stack
burnish::rect ndc 0.215 0.41 0.385 0.73
burnish::rect pdc 0.69 1.545 0.86 [diff_top 1.425 $stack_p]

# Contact the drivers: drains full height, sources to the rails
foreach x {1.595 2.455} {
    set right [burnish::snap [expr {$x + 0.17}]]
    burnish::rect ndc $x 0.43 $right 0.825
    burnish::rect pdc $x 1.545 $right [diff_top 1.425 $clk_p]
    burnish::rect li $x 0.35 $right [diff_top 1.505 $clk_p]
}
foreach x {3.36 4.22} {
    set right [burnish::snap [expr {$x + 0.17}]]
    burnish::rect ndc $x 0.43 $right 0.825
    burnish::rect pdc $x 1.545 $right [diff_top 1.425 $clkn_p]
    burnish::rect li $x 0.35 $right [diff_top 1.505 $clkn_p]
}
foreach {x n_top p_bottom p_top} [list 1.12 [diff_top 0.31 $stack_n] 1.545 [diff_top 1.425 $stack_p] \
        2.025 0.825 1.545 [diff_top 1.425 $clk_p] 2.885 0.825 1.545 [diff_top 1.425 $clk_p] \
        3.79 0.825 1.545 [diff_top 1.425 $clkn_p] 4.65 0.825 1.545 [diff_top 1.425 $clkn_p]] {
    set right [burnish::snap [expr {$x + 0.17}]]
    burnish::rect ndc $x 0.43 $right $n_top
    burnish::rect pdc $x $p_bottom $right $p_top
    burnish::rect li $x 0 $right 0.905
    burnish::rect li $x [burnish::snap [expr {$p_bottom - 0.08}]] $right 2.72
}

# Contact the pre-drivers
burnish::rect ndc 5.21 0.41 5.38 0.73
burnish::rect ndc 5.825 0.41 5.995 0.73
burnish::rect ndc 6.44 0.43 6.61 0.825
burnish::rect pdc 5.21 1.545 5.38 [diff_top 1.425 $pre2_p]
burnish::rect pdc 5.825 1.575 5.995 [diff_top 1.425 [expr {min($pre2_p, $pre1_p)}]]
burnish::rect pdc 6.44 1.545 6.61 [diff_top 1.425 $pre1_p]
burnish::rect li 5.825 0 5.995 0.81
burnish::rect li 5.825 1.495 5.995 2.72

# Route the input over two tracks to the stack and, on met1, to the first pre-driver
burnish::rect pc 0.69 1.075 0.86 1.245
burnish::rect li 0.605 1.075 1.235 1.275
burnish::rect pc 6.065 1.075 6.235 1.245
burnish::rect li 6.065 0.995 6.235 1.325
burnish::rect mcon 0.69 1.075 0.86 1.245
burnish::rect mcon 6.065 1.075 6.235 1.245
burnish::rect metal1 0.66 0.42 0.89 1.305
burnish::rect metal1 0.66 0.42 6.265 0.65
burnish::rect metal1 6.035 0.42 6.265 1.305

# Join the stack's output to the CLK driver's gates on met1
burnish::rect li 0.215 0.33 0.385 0.81
burnish::rect li 0.69 1.465 0.86 [diff_top 1.505 $stack_p]
burnish::rect pc 2.025 1.075 2.195 1.245
burnish::rect li 1.945 1.075 2.275 1.245
burnish::rect mcon 0.215 0.50 0.385 0.67
burnish::rect mcon 0.69 1.77 0.86 1.94
burnish::rect mcon 2.025 1.075 2.195 1.245
burnish::rect metal1 0.185 0.44 0.415 1.97
burnish::rect metal1 0.185 1.74 2.225 1.97
burnish::rect metal1 1.995 1.015 2.225 1.97

# Join the CLK drains on met1 above the stack's route
# An li1 join would have to cross the middle source column and cut its pdc short.
burnish::rect mcon 1.595 2.14 1.765 2.31
burnish::rect mcon 2.455 2.14 2.625 2.31
burnish::rect metal1 1.535 2.11 2.685 2.34

# Widen one CLK drain over the 1.61 track at y = 1.19 and 1.53
burnish::rect li 1.525 1.105 1.765 1.615

# Join the CLK_N drains across the middle band
burnish::rect li 3.36 1.075 4.39 1.275

# Join the second pre-driver's output to the CLK_N driver's gates
burnish::rect pc 4.65 1.075 4.82 1.245
burnish::rect li 4.57 1.075 5.38 1.245
burnish::rect li 5.21 0.33 5.38 [diff_top 1.505 $pre2_p]

# Join the first pre-driver's output to the second's gate on met1
burnish::rect pc 5.585 1.075 5.755 1.245
burnish::rect li 5.585 0.995 5.755 1.325
burnish::rect li 6.44 0.35 6.61 [diff_top 1.505 $pre1_p]
burnish::rect mcon 5.585 1.075 5.755 1.245
burnish::rect mcon 6.44 1.80 6.61 1.97
burnish::rect metal1 5.555 1.77 6.67 2.03
burnish::rect metal1 5.555 1.015 5.785 2.03

burnish::pin A 0.69 1.19 input
burnish::pin CLK 1.61 1.19 output
burnish::pin CLK_N 3.91 1.19 output
burnish::finish

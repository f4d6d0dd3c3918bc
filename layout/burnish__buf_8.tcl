# burnish__buf_8 layout

burnish::begin burnish__buf_8 12

# Draw diffusion, lower beside the first input finger
burnish::rect ndiff 0.155 0.37 0.665 0.79
burnish::rect ndiff 0.665 0.37 5.22 0.885
burnish::rect pdiff 0.155 1.485 0.665 2.17
burnish::rect pdiff 0.665 1.485 5.22 2.35

# Draw three input fingers and eight output fingers
burnish::finger 0.44 0.42 0.685
burnish::finger 0.915 0.515 0.865
burnish::finger 1.345 0.515 0.865
set outputs {}
for {set k 0} {$k < 8} {incr k} {
    lappend outputs [burnish::snap [expr {1.775 + 0.43 * $k}]]
}
foreach x $outputs {
    burnish::finger $x 0.515 0.865
}

# Join the input gates and contact them beside the first
burnish::rect poly 0.44 1.025 1.495 1.295
burnish::rect pc 0.645 1.075 0.815 1.245

# Join the output gates and contact them between the second and third
burnish::rect poly 1.775 1.025 4.935 1.295
burnish::rect pc 2.41 1.075 2.58 1.245

# Contact the inner node's drains
burnish::rect ndc 0.215 0.41 0.385 0.75
burnish::rect pdc 0.215 1.575 0.385 2.11
burnish::rect ndc 1.12 0.43 1.29 0.825
burnish::rect pdc 1.12 1.545 1.29 2.29

# Contact the sources, the one under the output gates' contact short
burnish::rect ndc 0.645 0.41 0.815 0.74
burnish::rect pdc 0.645 1.575 0.815 2.11
foreach x {1.55 2.41 3.27 4.13 4.99} {
    set right [burnish::snap [expr {$x + 0.17}]]
    burnish::rect ndc $x 0.43 $right 0.825
    burnish::rect li $x 0 $right 0.905
}
foreach x {1.55 3.27 4.13 4.99} {
    set right [burnish::snap [expr {$x + 0.17}]]
    burnish::rect pdc $x 1.545 $right 2.29
    burnish::rect li $x 1.465 $right 2.72
}
burnish::rect pdc 2.41 1.835 2.58 2.29
burnish::rect li 2.41 1.755 2.58 2.72

# Contact the output drains
foreach x {1.98 2.84 3.70 4.56} {
    set right [burnish::snap [expr {$x + 0.17}]]
    burnish::rect ndc $x 0.43 $right 0.825
    burnish::rect pdc $x 1.545 $right 2.29
}

# Tie the input stage's first source to the rails
burnish::rect li 0.645 0 0.815 0.82
burnish::rect li 0.645 1.495 0.815 2.72

# Route the output, two drains widened onto tracks, joined above the gates' contact and in the band
burnish::rect li 1.98 0.35 2.155 2.37
burnish::rect li 2.84 0.35 3.075 2.37
burnish::rect li 3.70 0.35 3.87 2.37
burnish::rect li 4.56 0.35 4.73 2.37
burnish::rect li 1.98 1.415 3.075 1.585
burnish::rect li 2.84 1.105 4.73 1.275

# Route the input across the inner node's columns to three tracks
burnish::rect li 0.145 1.075 1.30 1.275

# Join the inner node on met1, around the input's tracks
burnish::rect li 0.215 0.33 0.385 0.83
burnish::rect li 0.215 1.495 0.385 2.19
burnish::rect li 1.12 0.35 1.29 0.905
burnish::rect li 1.12 1.465 1.29 2.37
burnish::rect li 2.33 1.075 2.66 1.245
foreach x {0.215 1.12} {
    set right [burnish::snap [expr {$x + 0.17}]]
    burnish::rect mcon $x 0.41 $right 0.58
    burnish::rect mcon $x 1.83 $right 2.00
}
burnish::rect mcon 2.41 1.075 2.58 1.245
burnish::rect metal1 0.155 0.38 2.64 0.61
burnish::rect metal1 0.155 1.80 2.64 2.03
burnish::rect metal1 2.38 0.38 2.64 2.03

burnish::pin A 0.23 1.19 input
burnish::pin X 3.45 1.19 output
burnish::finish

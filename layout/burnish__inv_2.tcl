# burnish__inv_2 layout

burnish::begin burnish__inv_2 4

# Draw diffusion
burnish::rect ndiff 0.345 0.37 1.495 0.885
burnish::rect pdiff 0.345 1.485 1.495 2.35

# Draw two fingers
burnish::finger 0.63 0.515 0.865
burnish::finger 1.06 0.515 0.865

# Join the gates and contact them
burnish::rect poly 0.25 1.025 1.21 1.295
burnish::rect pc 0.33 1.075 0.50 1.245

# Contact sources and drains
foreach x {0.405 0.835 1.265} {
    set right [burnish::snap [expr {$x + 0.17}]]
    burnish::rect ndc $x 0.43 $right 0.825
}
foreach x {0.405 1.265} {
    set right [burnish::snap [expr {$x + 0.17}]]
    burnish::rect pdc $x 1.545 $right 2.29
}
burnish::rect pdc 0.835 1.545 1.005 2.29

# Tie sources to the rails
foreach x {0.405 1.265} {
    set right [burnish::snap [expr {$x + 0.17}]]
    burnish::rect li $x 0 $right 0.905
    burnish::rect li $x 1.465 $right 2.72
}

# Route the output and the input
burnish::rect li 0.835 0.35 1.005 2.37
burnish::rect li 0.835 1.105 1.235 1.275
burnish::rect li 0.145 1.075 0.58 1.275

burnish::pin A 0.23 1.19 input
burnish::pin Y 1.15 1.19 output
burnish::finish

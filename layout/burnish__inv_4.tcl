# burnish__inv_4 layout

burnish::begin burnish__inv_4 6

# Draw diffusion
burnish::rect ndiff 0.455 0.37 2.465 0.885
burnish::rect pdiff 0.455 1.485 2.465 2.35

# Draw four fingers, right of the input pad
set gates {0.74 1.17 1.60 2.03}
foreach x $gates {
    burnish::finger $x 0.515 0.865
}

# Join the gates and contact them
burnish::rect poly 0.145 1.025 2.18 1.295
burnish::rect pc 0.225 1.075 0.395 1.245

# Contact sources and drains
set sources {0.515 1.375 2.235}
set drains {0.945 1.805}
foreach x [concat $sources $drains] {
    set right [burnish::snap [expr {$x + 0.17}]]
    burnish::rect ndc $x 0.43 $right 0.825
    burnish::rect pdc $x 1.545 $right 2.29
}

# Tie sources to the rails
foreach x $sources {
    set right [burnish::snap [expr {$x + 0.17}]]
    burnish::rect li $x 0 $right 0.905
    burnish::rect li $x 1.465 $right 2.72
}

# Route the output across the middle band
foreach x $drains {
    set right [burnish::snap [expr {$x + 0.17}]]
    burnish::rect li $x 0.35 $right 2.37
}
burnish::rect li 0.945 1.105 2.155 1.275

# Route the input over two tracks
burnish::rect li 0.145 1.075 0.775 1.275

burnish::pin A 0.23 1.19 input
burnish::pin Y 1.61 1.19 output
burnish::finish

# burnish__inv_2 layout

burnish::begin burnish__inv_2 4

# Draw diffusion
burnish::rect ndiff 0.415 0.37 1.565 0.885
burnish::rect pdiff 0.415 1.485 1.565 2.35

# Draw two fingers, shifted right so that the output clears the 0.69 track.
# The right pfet then sits 0.18 from the hvtp foot, its limit.
burnish::finger 0.70 0.515 0.865
burnish::finger 1.13 0.515 0.865

# Join the gates and contact them
burnish::rect poly 0.32 1.025 1.28 1.295
burnish::rect pc 0.40 1.075 0.57 1.245

# Contact sources and drains
foreach x {0.475 0.905 1.335} {
    set right [burnish::snap [expr {$x + 0.17}]]
    burnish::rect ndc $x 0.43 $right 0.825
}
foreach x {0.475 0.905 1.335} {
    set right [burnish::snap [expr {$x + 0.17}]]
    burnish::rect pdc $x 1.545 $right 2.29
}

# Tie sources to the rails
foreach x {0.475 1.335} {
    set right [burnish::snap [expr {$x + 0.17}]]
    burnish::rect li $x 0 $right 0.905
    burnish::rect li $x 1.465 $right 2.72
}

# Route the output, crossing the gate band right of the 0.69 track
burnish::rect li 0.905 0.35 1.075 0.905
burnish::rect li 0.905 1.465 1.075 2.37
burnish::rect li 0.945 0.35 1.115 2.37
burnish::rect li 0.945 1.105 1.695 1.275

# Route the input over two tracks
burnish::rect li 0.145 1.075 0.775 1.275

burnish::pin A 0.23 1.19 input
burnish::pin Y 1.15 1.19 output
burnish::finish

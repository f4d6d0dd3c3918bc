# burnish__inv_8 layout

burnish::begin burnish__inv_8 9

# Draw diffusion
burnish::rect ndiff 0.205 0.37 3.935 0.85
burnish::rect pdiff 0.205 1.485 3.935 2.195

# Draw eight fingers, the outer ones 0.49 from the sides
set gates {}
for {set k 0} {$k < 8} {incr k} {
    lappend gates [burnish::snap [expr {0.49 + 0.43 * $k}]]
}
foreach x $gates {
    burnish::finger $x 0.48 0.71
}

# Join the gates and contact them at both ends
burnish::rect poly 0.145 1.025 3.995 1.295
burnish::rect pc 0.225 1.075 0.395 1.245
burnish::rect pc 3.745 1.075 3.915 1.245

# Contact sources and drains
set sources {}
set drains {}
for {set k 0} {$k <= 8} {incr k} {
    set x [burnish::snap [expr {0.265 + 0.43 * $k}]]
    if {$k % 2} { lappend drains $x } else { lappend sources $x }
}
foreach x [concat $sources $drains] {
    set right [burnish::snap [expr {$x + 0.17}]]
    burnish::rect ndc $x 0.41 $right 0.81
    burnish::rect pdc $x 1.525 $right 2.155
}

# Tie sources to the rails
foreach x $sources {
    set right [burnish::snap [expr {$x + 0.17}]]
    burnish::rect li $x 0 $right 0.89
    burnish::rect li $x 1.445 $right 2.72
}

# Route the output across the middle band
foreach x $drains {
    set right [burnish::snap [expr {$x + 0.17}]]
    burnish::rect li $x 0.33 $right 2.235
}
burnish::rect li [lindex $drains 0] 1.105 [burnish::snap [expr {[lindex $drains end] + 0.17}]] 1.275

# Route the input to a pad at each end
burnish::rect li 0.145 1.075 0.525 1.275
burnish::rect li 3.615 1.075 3.995 1.275

burnish::pin A 0.23 1.19 input
burnish::pin Y 2.07 1.19 output
burnish::finish

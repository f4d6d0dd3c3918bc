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

# Run each drain through the middle band to its pfet
foreach x $drains {
    burnish::rect li $x 0.33 [burnish::snap [expr {$x + 0.17}]] 2.235
}

# Widen each drain above the band over its track
foreach x $drains track {0.69 1.61 2.53 3.45} {
    set left [burnish::snap [expr {min($x, $track - 0.085)}]]
    set right [burnish::snap [expr {max($x + 0.17, $track + 0.085)}]]
    burnish::rect li $left 1.445 $right 2.295
    burnish::rect mcon [burnish::snap [expr {$track - 0.085}]] 2.125 [burnish::snap [expr {$track + 0.085}]] 2.295
}

# Join the drains on met1 below VPWR
burnish::rect metal1 0.545 2.095 3.595 2.325

# Contact the gate band at each inner source
foreach x [lrange $sources 1 end-1] {
    burnish::rect pc $x 1.075 [burnish::snap [expr {$x + 0.17}]] 1.245
    burnish::rect li [burnish::snap [expr {$x - 0.09}]] 1.075 [burnish::snap [expr {$x + 0.26}]] 1.275
}

# Draw the input pads at both ends
burnish::rect li 0.145 1.075 0.525 1.275
burnish::rect li 3.615 1.075 3.995 1.275

# Join the input contacts on met1.
# The strap keeps the gate poly's resistance out of the input: every gate has
# a poly contact beside it. The end pads give the outer mcons 0.06 of met1
# above and below, as met1.5 asks where the strap leaves them sideways.
foreach track {0.23 1.15 2.07 2.99 3.91} {
    burnish::rect mcon [burnish::snap [expr {$track - 0.085}]] 1.105 [burnish::snap [expr {$track + 0.085}]] 1.275
}
burnish::rect metal1 0.115 1.075 4.025 1.305
burnish::rect metal1 0.115 1.045 0.345 1.335
burnish::rect metal1 3.795 1.045 4.025 1.335

burnish::pin A 0.23 1.19 input
burnish::pin Y 2.53 1.87 output
burnish::finish

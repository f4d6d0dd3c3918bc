# burnish__clkbuf_8 layout

burnish::begin burnish__clkbuf_8 11

# Draw diffusion, stepped between the two stages
burnish::rect ndiff 0.275 0.37 1.215 0.79
burnish::rect ndiff 1.215 0.37 4.48 0.885
burnish::rect pdiff 0.275 1.485 1.39 2.35
burnish::rect pdiff 1.39 1.485 4.48 2.185

# Draw two input fingers and seven output fingers
burnish::finger 0.56 0.42 0.865
burnish::finger 0.99 0.42 0.865
set outputs {}
for {set k 0} {$k < 7} {incr k} {
    lappend outputs [burnish::snap [expr {1.465 + 0.43 * $k}]]
}
foreach x $outputs {
    burnish::finger $x 0.515 0.70
}

# Join and contact the input gates on the left
burnish::rect poly 0.145 1.025 1.14 1.295
burnish::rect pc 0.225 1.075 0.395 1.245

# Route the input over three tracks, across the inner node's column
burnish::rect li 0.145 1.075 1.235 1.275

# Join the output gates
burnish::rect poly 1.465 1.025 4.195 1.295

# Contact the input stage: sources, inner node, shared source
foreach x {0.335 0.765 1.195} {
    set right [burnish::snap [expr {$x + 0.17}]]
    burnish::rect ndc $x 0.41 $right 0.75
}
foreach x {0.335 0.765} {
    set right [burnish::snap [expr {$x + 0.17}]]
    burnish::rect pdc $x 1.545 $right 2.29
}
burnish::rect pdc 1.195 1.545 1.365 2.125

# Contact the output drains and the sources between them
set drains {1.67 2.53 3.39 4.25}
set sources {2.10 2.96 3.82}
foreach x $drains {
    set right [burnish::snap [expr {$x + 0.17}]]
    burnish::rect ndc $x 0.43 $right 0.825
    burnish::rect pdc $x 1.545 $right 2.125
    burnish::rect li $x 0.35 $right 2.205
}
foreach x $sources {
    set right [burnish::snap [expr {$x + 0.17}]]
    burnish::rect ndc $x 0.43 $right 0.825
    burnish::rect pdc $x 1.835 $right 2.125
    burnish::rect li $x 0 $right 0.905
    burnish::rect li $x 1.755 $right 2.72
}

# Tie the input stage's sources to the rails
foreach x {0.335 1.195} {
    set right [burnish::snap [expr {$x + 0.17}]]
    burnish::rect li $x 0 $right 0.83
    burnish::rect li $x 1.465 $right 2.72
}

# Join the output drains and widen one over the 3.45 track, full height
burnish::rect li 1.67 1.415 4.42 1.585
burnish::rect li 3.365 0.35 3.56 2.205

# Join the inner node to the output gates on met1, below and above the
# input's access points. The bottom drain's mcon gets a pad 0.06 past it
# above and below, as Magic's met1.5 and the kit deck's m1.5 ask where the
# strap leaves it sideways.
burnish::rect li 0.765 0.33 0.935 0.83
burnish::rect li 0.765 1.465 0.935 2.37
burnish::rect pc 2.10 1.075 2.27 1.245
burnish::rect li 2.02 1.075 2.35 1.245
burnish::rect mcon 0.765 0.50 0.935 0.67
burnish::rect mcon 0.765 1.80 0.935 1.97
burnish::rect mcon 2.10 1.075 2.27 1.245
burnish::rect metal1 0.735 0.44 0.965 0.73
burnish::rect metal1 0.735 0.52 2.30 0.66
burnish::rect metal1 0.705 1.77 2.30 2.03
burnish::rect metal1 2.07 0.52 2.30 2.03

burnish::pin A 0.23 1.19 input
burnish::pin X 3.45 1.19 output
burnish::finish

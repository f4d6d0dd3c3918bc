# burnish__buf_4 layout

burnish::begin burnish__buf_4 6

# Draw diffusion, lower beside the input finger
burnish::rect ndiff 0.155 0.37 0.665 0.79
burnish::rect ndiff 0.665 0.37 2.215 0.885
burnish::rect pdiff 0.155 1.485 0.665 2.17
burnish::rect pdiff 0.665 1.485 2.215 2.35

# Draw the input finger and three output fingers
burnish::finger 0.44 0.42 0.685
burnish::finger 0.915 0.515 0.865
burnish::finger 1.345 0.515 0.865
burnish::finger 1.775 0.515 0.865

# Contact the input gate
burnish::rect poly 0.38 0.995 0.65 1.325
burnish::rect pc 0.43 1.075 0.60 1.245

# Join the output gates and contact them
burnish::rect poly 0.915 1.025 1.925 1.295
burnish::rect pc 1.55 1.075 1.72 1.245

# Contact the inner node
burnish::rect ndc 0.215 0.41 0.385 0.75
burnish::rect pdc 0.215 1.575 0.385 2.11

# Contact the sources, the upper middle one short
burnish::rect ndc 0.645 0.41 0.815 0.74
burnish::rect pdc 0.645 1.575 0.815 2.11
burnish::rect ndc 1.55 0.43 1.72 0.825
burnish::rect pdc 1.55 1.835 1.72 2.29

# Contact the output drains
foreach x {1.12 1.985} {
    set right [burnish::snap [expr {$x + 0.17}]]
    burnish::rect ndc $x 0.43 $right 0.825
    burnish::rect pdc $x 1.545 $right 2.29
}

# Tie sources to the rails
burnish::rect li 0.645 0 0.815 0.82
burnish::rect li 0.645 1.495 0.815 2.72
burnish::rect li 1.55 0 1.72 0.905
burnish::rect li 1.55 1.755 1.72 2.72

# Route the output
burnish::rect li 1.12 0.35 1.29 2.37
burnish::rect li 1.985 0.35 2.155 2.37
burnish::rect li 1.12 1.415 2.155 1.585

# Route the input over two tracks
burnish::rect li 0.43 0.995 0.60 1.325
burnish::rect li 0.145 1.105 0.775 1.275

# Join the inner node on met1, below and above the input's access points.
# Each drain's mcon gets a pad 0.06 past it above and below, as Magic's
# met1.5 and the kit deck's m1.5 ask where the strap leaves it sideways.
burnish::rect li 0.215 0.33 0.385 0.83
burnish::rect li 0.215 1.495 0.385 2.19
burnish::rect li 1.47 1.075 1.80 1.245
burnish::rect mcon 0.215 0.50 0.385 0.67
burnish::rect mcon 0.215 1.80 0.385 1.97
burnish::rect mcon 1.55 1.075 1.72 1.245
burnish::rect metal1 0.185 0.44 0.415 0.73
burnish::rect metal1 0.185 0.52 1.75 0.66
burnish::rect metal1 1.52 0.52 1.75 2.03
burnish::rect metal1 0.185 1.74 0.415 2.03
burnish::rect metal1 0.185 1.80 1.75 2.03

burnish::pin A 0.69 1.19 input
burnish::pin X 2.07 1.19 output
burnish::finish

# burnish__clkbuf_4 layout

burnish::begin burnish__clkbuf_4 7

# Finger widths of the two stages. Output pfets of 0.70 against a full input
# pfet bring the rise and fall delays together, as in clkbuf_8.
set input_n 0.42
set input_p 0.865
set output_n 0.515
set output_p 0.70
proc diff_top {bottom width} { burnish::snap [expr {$bottom + $width}] }

# Draw diffusion, stepped between the two stages
burnish::rect ndiff 0.275 0.37 0.785 [diff_top 0.37 $input_n]
burnish::rect ndiff 0.785 0.37 2.76 [diff_top 0.37 $output_n]
burnish::rect pdiff 0.275 1.485 0.96 [diff_top 1.485 $input_p]
burnish::rect pdiff 0.96 1.485 2.76 [diff_top 1.485 $output_p]

# Draw the input finger, 0.56 from the side for a full pfet, and four output fingers
burnish::finger 0.56 $input_n $input_p
set outputs {1.035 1.465 1.895 2.325}
foreach x $outputs {
    burnish::finger $x $output_n $output_p
}

# Contact the input gate in the middle band
burnish::rect poly 0.50 0.995 0.77 1.325
burnish::rect pc 0.55 1.075 0.72 1.245

# Join the output gates and contact them at the middle source
burnish::rect poly 1.035 1.025 2.475 1.295
burnish::rect pc 1.67 1.075 1.84 1.245
burnish::rect li 1.59 1.075 1.92 1.245

# Contact the inner node and the shared source of the two stages
burnish::rect ndc 0.335 0.41 0.505 [diff_top 0.33 $input_n]
burnish::rect pdc 0.335 1.545 0.505 [diff_top 1.425 $input_p]
burnish::rect ndc 0.765 0.41 0.935 [diff_top 0.33 $input_n]
burnish::rect pdc 0.765 1.545 0.935 [diff_top 1.425 $output_p]

# Contact the output drains
foreach x {1.24 2.10} {
    set right [burnish::snap [expr {$x + 0.17}]]
    burnish::rect ndc $x 0.43 $right [diff_top 0.31 $output_n]
    burnish::rect pdc $x 1.545 $right [diff_top 1.425 $output_p]
    burnish::rect li $x 0.35 $right [diff_top 1.505 $output_p]
}

# Contact the output sources, short above so that the output passes below them
foreach x {1.67 2.53} {
    set right [burnish::snap [expr {$x + 0.17}]]
    burnish::rect ndc $x 0.43 $right [diff_top 0.31 $output_n]
    burnish::rect pdc $x 1.865 $right [diff_top 1.425 $output_p]
    burnish::rect li $x 0 $right 0.905
    burnish::rect li $x 1.785 $right 2.72
}

# Tie the shared source to the rails
burnish::rect li 0.765 0 0.935 0.83
burnish::rect li 0.765 1.465 0.935 2.72

# Join the output drains on the 1.53 track row, past the right source
burnish::rect li 1.24 1.445 2.615 1.615

# Route the input over two tracks
burnish::rect li 0.145 1.075 0.805 1.275

# Join the inner node on met1, below and above the input's access points
burnish::rect li 0.335 0.33 0.505 0.83
burnish::rect li 0.335 1.465 0.505 2.37
burnish::rect mcon 0.335 0.50 0.505 0.67
burnish::rect mcon 0.335 1.80 0.505 1.97
burnish::rect mcon 1.67 1.075 1.84 1.245
burnish::rect metal1 0.305 0.44 0.535 0.73
burnish::rect metal1 0.305 0.52 1.87 0.66
burnish::rect metal1 1.64 0.52 1.87 2.03
burnish::rect metal1 0.305 1.74 0.535 2.03
burnish::rect metal1 0.305 1.80 1.87 2.03

burnish::pin A 0.23 1.19 input
burnish::pin X 2.53 1.53 output
burnish::finish

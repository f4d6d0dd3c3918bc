# burnish__buf_2 layout

burnish::begin burnish__buf_2 5

# Draw diffusion, lower beside the input finger
burnish::rect ndiff 0.155 0.37 0.665 0.79
burnish::rect ndiff 0.665 0.37 1.785 0.885
burnish::rect pdiff 0.155 1.485 0.665 2.17
burnish::rect pdiff 0.665 1.485 1.785 2.35

# Draw the input finger and two output fingers
burnish::finger 0.44 0.42 0.685
burnish::finger 0.915 0.515 0.865
burnish::finger 1.345 0.515 0.865

# Contact the input gate
burnish::rect poly 0.38 0.995 0.65 1.325
burnish::rect pc 0.43 1.075 0.60 1.245

# Join the output gates and contact them beside the outer source
burnish::rect poly 0.915 1.025 1.80 1.295
burnish::rect pc 1.55 1.075 1.72 1.245

# Contact the inner node
burnish::rect ndc 0.215 0.41 0.385 0.75
burnish::rect pdc 0.215 1.575 0.385 2.11

# Contact the sources
burnish::rect ndc 0.645 0.41 0.815 0.74
burnish::rect pdc 0.645 1.575 0.815 2.11
burnish::rect ndc 1.55 0.43 1.72 0.825
burnish::rect pdc 1.55 1.545 1.72 2.29

# Contact the output drain
burnish::rect ndc 1.12 0.43 1.29 0.825
burnish::rect pdc 1.12 1.545 1.29 2.29

# Tie sources to the rails
burnish::rect li 0.645 0 0.815 0.82
burnish::rect li 0.645 1.495 0.815 2.72
burnish::rect li 1.55 0 1.72 0.905
burnish::rect li 1.55 1.465 1.72 2.72

# Route the output, widened onto the track at x = 1.15
burnish::rect li 1.065 0.35 1.29 2.37

# Route the input across the inner node's column to two tracks
burnish::rect li 0.43 0.995 0.60 1.325
burnish::rect li 0.145 1.105 0.895 1.275

# Join the inner node on met1, around the input's tracks
burnish::rect li 0.215 0.33 0.385 0.83
burnish::rect li 0.215 1.495 0.385 2.19
burnish::rect li 1.47 1.075 1.80 1.245
burnish::rect mcon 0.215 0.41 0.385 0.58
burnish::rect mcon 0.215 1.83 0.385 2.00
burnish::rect mcon 1.55 1.075 1.72 1.245
burnish::rect metal1 0.155 0.38 1.78 0.61
burnish::rect metal1 0.155 1.80 1.78 2.03
burnish::rect metal1 1.52 0.38 1.78 2.03

burnish::pin A 0.23 1.19 input
burnish::pin X 1.15 1.19 output
burnish::finish

# burnish__clkbuf_16 layout

burnish::begin burnish__clkbuf_16 20

# Place gate k at 0.44 + 0.43 k and contact k left of it: four input gates, sixteen output gates
proc gate_x {k} { burnish::snap [expr {0.44 + 0.43 * $k}] }
proc contact_x {k} { burnish::snap [expr {0.215 + 0.43 * $k}] }

# Carry pfets on gates 1 to 16. Thirteen output pfets balance the output's
# rise and fall at 0.1 pF against those at 0.02 pF.
set last_pfet 16

# Draw diffusion
burnish::rect ndiff 0.155 0.37 9.045 0.79
burnish::rect pdiff 0.585 1.485 [burnish::snap [expr {[contact_x [expr {$last_pfet + 1}]] + 0.23}]] 2.35

# Draw the fingers. The end gates hold nfets only, because a pfet 0.44 from
# the side would hold every pfet on the diffusion to 0.685 at the hvtp foot.
for {set k 0} {$k < 20} {incr k} {
    if {$k >= 1 && $k <= $last_pfet} {
        burnish::finger [gate_x $k] 0.42 0.865
    } else {
        burnish::nfinger [gate_x $k] 0.42 1.295
    }
}

# Join the input gates and the output gates, each in the middle band
burnish::rect poly 0.44 1.025 1.88 1.295
burnish::rect poly 2.16 1.025 8.76 1.295
burnish::rect pc 0.645 1.075 0.815 1.245

# Contact the input stage. The nfets of gates 0 and 1 are in series, with no
# contact between them, so that the inner node falls about as fast as it rises.
burnish::rect ndc 0.215 0.41 0.385 0.75
burnish::rect ndc 1.075 0.41 1.245 0.75
burnish::rect ndc 1.505 0.41 1.675 0.75
foreach k {1 2 3} {
    set x [contact_x $k]
    burnish::rect pdc $x 1.545 [burnish::snap [expr {$x + 0.17}]] 2.29
}

# Tie the input stage's sources to the rails
burnish::rect li 1.075 0 1.245 0.83
burnish::rect li 1.075 1.465 1.245 2.72

# Contact the output stage: drains on odd contacts, sources on even ones
for {set k 4} {$k <= 20} {incr k} {
    set x [contact_x $k]
    set right [burnish::snap [expr {$x + 0.17}]]
    set pfet [expr {$k <= $last_pfet + 1}]
    burnish::rect ndc $x 0.41 $right 0.75
    if {$k % 2} {
        if {$pfet} {
            burnish::rect pdc $x 1.545 $right 2.29
            burnish::rect li $x 0.33 $right 2.37
        } else {
            burnish::rect li $x 0.33 $right 1.615
        }
    } elseif {$k == 4} {
        # Keep the first source's pfet contact full, left of the drains' join
        burnish::rect li $x 0 $right 0.83
        burnish::rect pdc $x 1.545 $right 2.29
        burnish::rect li $x 1.465 $right 2.72
    } else {
        burnish::rect li $x 0 $right 0.83
        if {$pfet} {
            burnish::rect pdc $x 1.865 $right 2.29
            burnish::rect li $x 1.785 $right 2.72
        }
    }
}

# Join the output drains on the 1.53 track row
burnish::rect li [contact_x 5] 1.445 [burnish::snap [expr {[contact_x 19] + 0.17}]] 1.615

# Route the input over three tracks, clear of the inner node's column
burnish::rect li 0.145 1.075 1.30 1.275

# Join the inner node: its column through the band, met1 above to the pfet
# drain and below to the output gates' contacts at four sources
burnish::rect li 0.215 0.33 0.385 0.83
burnish::rect li 0.645 1.465 0.815 2.37
burnish::rect li 1.505 0.33 1.675 2.37
burnish::rect mcon 0.215 0.50 0.385 0.67
burnish::rect mcon 1.505 0.50 1.675 0.67
burnish::rect mcon 0.645 1.80 0.815 1.97
burnish::rect mcon 1.505 1.80 1.675 1.97
burnish::rect metal1 0.185 0.44 0.415 0.73
burnish::rect metal1 1.475 0.44 1.705 0.73
burnish::rect metal1 0.185 0.52 8.155 0.66
burnish::rect metal1 0.615 1.74 0.845 2.03
burnish::rect metal1 1.475 1.74 1.705 2.03
burnish::rect metal1 0.615 1.80 1.705 2.03
foreach k {6 10 14 18} {
    set x [contact_x $k]
    set right [burnish::snap [expr {$x + 0.17}]]
    burnish::rect pc $x 1.075 $right 1.245
    burnish::rect li [burnish::snap [expr {$x - 0.08}]] 1.075 [burnish::snap [expr {$right + 0.08}]] 1.245
    burnish::rect mcon $x 1.075 $right 1.245
    burnish::rect metal1 [burnish::snap [expr {$x - 0.03}]] 0.52 [burnish::snap [expr {$right + 0.03}]] 1.305
}

burnish::pin A 0.69 1.19 input
burnish::pin X 4.83 1.53 output
burnish::finish

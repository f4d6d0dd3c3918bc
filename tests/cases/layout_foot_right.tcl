# Cell whose last full pfet comes 0.555 from the right edge

burnish::begin test_foot_right 12
burnish::rect ndiff 0.185 0.37 0.695 0.79
burnish::rect ndiff 0.695 0.37 5.25 0.885
burnish::rect pdiff 0.185 1.485 0.695 2.17
burnish::rect pdiff 0.695 1.485 5.25 2.35
burnish::finger 0.47 0.42 0.685
for {set k 0} {$k < 10} {incr k} {
    burnish::finger [burnish::snap [expr {0.945 + 0.43 * $k}]] 0.515 0.865
}
burnish::finish

# Eight-finger cell whose left outer pfet is 0.715 wide

burnish::begin test_eight_pfet 9
burnish::rect ndiff 0.205 0.37 3.935 0.85
burnish::rect pdiff 0.205 1.485 3.935 2.20
burnish::finger 0.49 0.48 0.715
for {set k 1} {$k < 8} {incr k} {
    burnish::finger [burnish::snap [expr {0.49 + 0.43 * $k}]] 0.48 0.71
}
burnish::finish

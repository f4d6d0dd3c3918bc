# Eight-finger cell whose right outer nfet is 0.485 wide

burnish::begin test_eight_nfet 9
burnish::rect ndiff 0.205 0.37 3.935 0.855
burnish::rect pdiff 0.205 1.485 3.935 2.195
for {set k 0} {$k < 7} {incr k} {
    burnish::finger [burnish::snap [expr {0.49 + 0.43 * $k}]] 0.48 0.71
}
burnish::finger 3.50 0.485 0.71
burnish::finish

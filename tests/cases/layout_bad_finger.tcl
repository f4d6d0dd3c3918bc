# Cell with a finger under the smallest bin

burnish::begin test_bad_finger 4
burnish::rect ndiff 0.345 0.37 1.495 0.785
burnish::rect pdiff 0.345 1.485 1.495 2.35
burnish::finger 0.63 0.415 0.865
burnish::finish

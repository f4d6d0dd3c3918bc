# Cell whose lvtn comes 0.185 from the left edge

burnish::begin test_lvtn_edge 4
burnish::rect ndiff 0.08 0.37 1.495 0.79
burnish::rect pdiff 0.08 1.485 1.495 2.35
burnish::finger 0.365 0.42 0.865
burnish::finish

# Side by side at tt

Written by char/characterise.tcl. Every simulated figure comes from the ngspice run of build/char/tt/char.spice, on the netlists of `signoff extract`. The kit Liberty column is sky130_fd_sc_hd__tt_025C_1v80, interpolated at the same point, for context.

Input slew 0.05 ns (20% to 80%). Delays and slews in ps, energies in fJ for each output edge (less leakage and the load's C V^2), leakage in nW (the larger input state).

## burnish__inv_2 and sky130_fd_sc_hd__inv_2

| figure | burnish__inv_2 | sky130_fd_sc_hd__inv_2 | kit Liberty |
|---|---|---|---|
| area (um2) | 5.0048 | 3.7536 | |
| input capacitance (fF) | 4.01 | 4.69 | 4.46 |
| load, 4 x own input capacitance (fF) | 16.05 | 18.75 | |
| cell_rise, 4 x own input capacitance (ps) | 79.5 | 106.4 | 93.1 |
| cell_fall, 4 x own input capacitance (ps) | 51.1 | 56.4 | 57.0 |
| rise_transition, 4 x own input capacitance (ps) | 82.2 | 109.0 | 91.6 |
| fall_transition, 4 x own input capacitance (ps) | 42.3 | 44.6 | 45.3 |
| rise_power energy, 4 x own input capacitance (fJ) | 10.42 | 12.24 | 42.83 |
| fall_power energy, 4 x own input capacitance (fJ) | -2.59 | -2.24 | -33.92 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 92.0 | 111.1 | 97.0 |
| cell_fall, 0.02 pF (ps) | 58.0 | 58.4 | 59.0 |
| rise_transition, 0.02 pF (ps) | 100.6 | 115.6 | 97.2 |
| fall_transition, 0.02 pF (ps) | 50.6 | 47.1 | 47.9 |
| rise_power energy, 0.02 pF (fJ) | 10.51 | 12.28 | 44.88 |
| fall_power energy, 0.02 pF (fJ) | -2.51 | -2.21 | -35.92 |
| leakage (nW) | 0.808 | 0.012 | 0.004 |

## burnish__buf_4 and sky130_fd_sc_hd__buf_4

| figure | burnish__buf_4 | sky130_fd_sc_hd__buf_4 | kit Liberty |
|---|---|---|---|
| area (um2) | 7.5072 | 7.5072 | |
| input capacitance (fF) | 1.73 | 2.57 | 2.40 |
| load, 4 x own input capacitance (fF) | 6.93 | 10.30 | |
| cell_rise, 4 x own input capacitance (ps) | 91.8 | 108.1 | 110.7 |
| cell_fall, 4 x own input capacitance (ps) | 114.3 | 151.0 | 140.6 |
| rise_transition, 4 x own input capacitance (ps) | 36.3 | 42.7 | 43.1 |
| fall_transition, 4 x own input capacitance (ps) | 30.9 | 36.3 | 33.9 |
| rise_power energy, 4 x own input capacitance (fJ) | 15.92 | 22.69 | 38.53 |
| fall_power energy, 4 x own input capacitance (fJ) | 21.10 | 30.81 | 10.48 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 121.0 | 127.4 | 130.8 |
| cell_fall, 0.02 pF (ps) | 138.1 | 165.1 | 154.9 |
| rise_transition, 0.02 pF (ps) | 74.2 | 66.8 | 67.7 |
| fall_transition, 0.02 pF (ps) | 50.9 | 46.4 | 45.2 |
| rise_power energy, 0.02 pF (fJ) | 16.51 | 23.32 | 54.60 |
| fall_power energy, 0.02 pF (fJ) | 21.70 | 31.54 | -3.71 |
| leakage (nW) | 1.217 | 0.027 | 0.005 |

## burnish__clkbuf_8 and sky130_fd_sc_hd__clkbuf_8

| figure | burnish__clkbuf_8 | sky130_fd_sc_hd__clkbuf_8 | kit Liberty |
|---|---|---|---|
| area (um2) | 13.7632 | 13.7632 | |
| input capacitance (fF) | 3.77 | 4.24 | 3.92 |
| load, 4 x own input capacitance (fF) | 15.10 | 16.96 | |
| cell_rise, 4 x own input capacitance (ps) | 93.0 | 119.6 | 129.3 |
| cell_fall, 4 x own input capacitance (ps) | 95.4 | 144.3 | 144.4 |
| rise_transition, 4 x own input capacitance (ps) | 38.7 | 41.5 | 48.2 |
| fall_transition, 4 x own input capacitance (ps) | 26.1 | 37.3 | 38.3 |
| rise_power energy, 4 x own input capacitance (fJ) | 29.26 | 40.90 | 67.11 |
| fall_power energy, 4 x own input capacitance (fJ) | 42.82 | 51.59 | 20.37 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 98.9 | 123.0 | 133.9 |
| cell_fall, 0.02 pF (ps) | 99.5 | 147.4 | 148.2 |
| rise_transition, 0.02 pF (ps) | 46.1 | 45.2 | 52.9 |
| fall_transition, 0.02 pF (ps) | 29.3 | 39.8 | 41.3 |
| rise_power energy, 0.02 pF (fJ) | 29.53 | 41.12 | 72.32 |
| fall_power energy, 0.02 pF (fJ) | 43.17 | 51.88 | 16.11 |
| leakage (nW) | 1.806 | 0.054 | 0.007 |


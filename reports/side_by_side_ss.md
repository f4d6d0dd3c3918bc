# Side by side at ss

Written by char/characterise.tcl. Every simulated figure comes from the ngspice run of build/char/ss/char.spice, on the netlists of `signoff extract`. The kit Liberty column is sky130_fd_sc_hd__ss_100C_1v60, interpolated at the same point, for context.

Input slew 0.05 ns (20% to 80%). Delays and slews in ps, energies in fJ for each output edge (less leakage and the load's C V^2), leakage in nW (the larger input state).

## burnish__inv_2 and sky130_fd_sc_hd__inv_2

| figure | burnish__inv_2 | sky130_fd_sc_hd__inv_2 | kit Liberty |
|---|---|---|---|
| area (um2) | 5.0048 | 3.7536 | |
| input capacitance (fF) | 3.94 | 4.59 | 4.46 |
| load, 4 x own input capacitance (fF) | 15.77 | 18.35 | |
| cell_rise, 4 x own input capacitance (ps) | 98.0 | 138.9 | 137.0 |
| cell_fall, 4 x own input capacitance (ps) | 72.8 | 77.4 | 94.0 |
| rise_transition, 4 x own input capacitance (ps) | 105.0 | 146.3 | 143.0 |
| fall_transition, 4 x own input capacitance (ps) | 63.8 | 66.6 | 82.7 |
| rise_power energy, 4 x own input capacitance (fJ) | 8.49 | 9.98 | 34.21 |
| fall_power energy, 4 x own input capacitance (fJ) | -1.81 | -1.48 | -26.13 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 115.4 | 147.4 | 145.2 |
| cell_fall, 0.02 pF (ps) | 84.4 | 81.5 | 99.0 |
| rise_transition, 0.02 pF (ps) | 130.4 | 158.1 | 154.6 |
| fall_transition, 0.02 pF (ps) | 79.2 | 72.0 | 89.4 |
| rise_power energy, 0.02 pF (fJ) | 8.56 | 10.01 | 36.32 |
| fall_power energy, 0.02 pF (fJ) | -1.74 | -1.46 | -28.22 |
| leakage (nW) | 4.621 | 0.016 | 4.574 |

## burnish__buf_4 and sky130_fd_sc_hd__buf_4

| figure | burnish__buf_4 | sky130_fd_sc_hd__buf_4 | kit Liberty |
|---|---|---|---|
| area (um2) | 7.5072 | 7.5072 | |
| input capacitance (fF) | 1.70 | 2.52 | 2.41 |
| load, 4 x own input capacitance (fF) | 6.82 | 10.09 | |
| cell_rise, 4 x own input capacitance (ps) | 134.1 | 156.6 | 192.5 |
| cell_fall, 4 x own input capacitance (ps) | 160.2 | 212.6 | 242.6 |
| rise_transition, 4 x own input capacitance (ps) | 51.0 | 60.5 | 72.0 |
| fall_transition, 4 x own input capacitance (ps) | 44.7 | 51.0 | 57.6 |
| rise_power energy, 4 x own input capacitance (fJ) | 13.03 | 18.51 | 31.57 |
| fall_power energy, 4 x own input capacitance (fJ) | 16.72 | 24.47 | 9.59 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 174.4 | 184.5 | 226.5 |
| cell_fall, 0.02 pF (ps) | 195.2 | 233.4 | 267.8 |
| rise_transition, 0.02 pF (ps) | 99.8 | 94.0 | 111.0 |
| fall_transition, 0.02 pF (ps) | 76.0 | 67.0 | 78.5 |
| rise_power energy, 0.02 pF (fJ) | 13.52 | 19.04 | 44.65 |
| fall_power energy, 0.02 pF (fJ) | 17.30 | 25.08 | -1.87 |
| leakage (nW) | 6.946 | 0.037 | 6.940 |

## burnish__clkbuf_8 and sky130_fd_sc_hd__clkbuf_8

| figure | burnish__clkbuf_8 | sky130_fd_sc_hd__clkbuf_8 | kit Liberty |
|---|---|---|---|
| area (um2) | 13.7632 | 13.7632 | |
| input capacitance (fF) | 3.72 | 4.15 | 3.94 |
| load, 4 x own input capacitance (fF) | 14.86 | 16.62 | |
| cell_rise, 4 x own input capacitance (ps) | 136.2 | 185.2 | 219.0 |
| cell_fall, 4 x own input capacitance (ps) | 129.9 | 207.2 | 241.6 |
| rise_transition, 4 x own input capacitance (ps) | 54.6 | 61.1 | 78.5 |
| fall_transition, 4 x own input capacitance (ps) | 37.3 | 56.6 | 64.0 |
| rise_power energy, 4 x own input capacitance (fJ) | 24.03 | 33.16 | 54.38 |
| fall_power energy, 4 x own input capacitance (fJ) | 33.81 | 40.98 | 17.18 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 144.9 | 190.8 | 226.8 |
| cell_fall, 0.02 pF (ps) | 136.1 | 212.6 | 248.0 |
| rise_transition, 0.02 pF (ps) | 64.7 | 66.7 | 86.5 |
| fall_transition, 0.02 pF (ps) | 42.7 | 61.2 | 69.6 |
| rise_power energy, 0.02 pF (fJ) | 24.29 | 33.37 | 58.91 |
| fall_power energy, 0.02 pF (fJ) | 34.14 | 41.27 | 13.35 |
| leakage (nW) | 11.879 | 0.040 | 10.755 |


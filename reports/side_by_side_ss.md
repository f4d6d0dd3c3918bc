# Side by side at ss

Written by char/characterise.tcl. Every simulated figure comes from the ngspice run of build/char/ss/char.spice, on the netlists of `signoff extract`. The kit Liberty column is sky130_fd_sc_hd__ss_100C_1v60, interpolated at the same point, for context.

Input slew 0.05 ns (20% to 80%). Delays and slews in ps. Energies in fJ for each output edge, less leakage and the load's C V^2; a cell with two outputs gives each half of its supply energy. Leakage in nW, the larger input state. Each slope is the change of a delay or transition from the smaller load to 0.02 pF, in ps/fF. The transition slopes measure drive, and the cell_rise slope gives the added delay of one more load on a rising output.

## burnish__inv_2 Y and sky130_fd_sc_hd__inv_2 Y

| figure | burnish__inv_2 | sky130_fd_sc_hd__inv_2 | kit Liberty |
|---|---|---|---|
| area (um2) | 5.0048 | 3.7536 | |
| input capacitance (fF) | 3.94 | 4.59 | 4.46 |
| load, 4 x own input capacitance (fF) | 15.77 | 18.35 | |
| cell_rise, 4 x own input capacitance (ps) | 98.0 | 139.3 | 137.0 |
| cell_fall, 4 x own input capacitance (ps) | 72.8 | 77.4 | 94.0 |
| rise_transition, 4 x own input capacitance (ps) | 105.0 | 146.8 | 143.0 |
| fall_transition, 4 x own input capacitance (ps) | 63.8 | 66.6 | 82.7 |
| rise_power energy, 4 x own input capacitance (fJ) | 8.49 | 9.98 | 34.21 |
| fall_power energy, 4 x own input capacitance (fJ) | -1.81 | -1.48 | -26.13 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 115.4 | 147.8 | 145.2 |
| cell_fall, 0.02 pF (ps) | 84.4 | 81.5 | 99.0 |
| rise_transition, 0.02 pF (ps) | 130.4 | 158.6 | 154.6 |
| fall_transition, 0.02 pF (ps) | 79.2 | 72.0 | 89.4 |
| rise_power energy, 0.02 pF (fJ) | 8.56 | 10.01 | 36.32 |
| fall_power energy, 0.02 pF (fJ) | -1.74 | -1.46 | -28.22 |
| cell_rise slope (ps/fF) | 4.108 | 5.163 | |
| cell_fall slope (ps/fF) | 2.759 | 2.463 | |
| rise_transition slope (ps/fF) | 6.021 | 7.161 | |
| fall_transition slope (ps/fF) | 3.661 | 3.268 | |
| leakage (nW) | 4.621 | 0.016 | 4.574 |

## burnish__buf_4 X and sky130_fd_sc_hd__buf_4 X

| figure | burnish__buf_4 | sky130_fd_sc_hd__buf_4 | kit Liberty |
|---|---|---|---|
| area (um2) | 7.5072 | 7.5072 | |
| input capacitance (fF) | 1.70 | 2.52 | 2.41 |
| load, 4 x own input capacitance (fF) | 6.82 | 10.09 | |
| cell_rise, 4 x own input capacitance (ps) | 134.1 | 156.8 | 192.5 |
| cell_fall, 4 x own input capacitance (ps) | 160.2 | 213.1 | 242.6 |
| rise_transition, 4 x own input capacitance (ps) | 51.0 | 60.6 | 72.0 |
| fall_transition, 4 x own input capacitance (ps) | 44.7 | 51.1 | 57.6 |
| rise_power energy, 4 x own input capacitance (fJ) | 13.03 | 18.52 | 31.58 |
| fall_power energy, 4 x own input capacitance (fJ) | 16.72 | 24.47 | 9.58 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 174.4 | 184.8 | 226.5 |
| cell_fall, 0.02 pF (ps) | 195.2 | 233.9 | 267.8 |
| rise_transition, 0.02 pF (ps) | 99.8 | 94.3 | 111.0 |
| fall_transition, 0.02 pF (ps) | 76.0 | 67.1 | 78.5 |
| rise_power energy, 0.02 pF (fJ) | 13.52 | 19.04 | 44.65 |
| fall_power energy, 0.02 pF (fJ) | 17.30 | 25.08 | -1.87 |
| cell_rise slope (ps/fF) | 3.056 | 2.824 | |
| cell_fall slope (ps/fF) | 2.652 | 2.099 | |
| rise_transition slope (ps/fF) | 3.703 | 3.399 | |
| fall_transition slope (ps/fF) | 2.368 | 1.616 | |
| leakage (nW) | 6.946 | 0.037 | 6.940 |

## burnish__clkbuf_8 X and sky130_fd_sc_hd__clkbuf_8 X

| figure | burnish__clkbuf_8 | sky130_fd_sc_hd__clkbuf_8 | kit Liberty |
|---|---|---|---|
| area (um2) | 13.7632 | 13.7632 | |
| input capacitance (fF) | 3.72 | 4.16 | 3.94 |
| load, 4 x own input capacitance (fF) | 14.86 | 16.62 | |
| cell_rise, 4 x own input capacitance (ps) | 136.2 | 185.4 | 219.0 |
| cell_fall, 4 x own input capacitance (ps) | 129.9 | 207.7 | 241.6 |
| rise_transition, 4 x own input capacitance (ps) | 54.6 | 61.2 | 78.5 |
| fall_transition, 4 x own input capacitance (ps) | 37.3 | 56.7 | 64.1 |
| rise_power energy, 4 x own input capacitance (fJ) | 24.03 | 33.17 | 54.39 |
| fall_power energy, 4 x own input capacitance (fJ) | 33.81 | 40.98 | 17.18 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 144.9 | 191.0 | 226.8 |
| cell_fall, 0.02 pF (ps) | 136.1 | 213.1 | 248.0 |
| rise_transition, 0.02 pF (ps) | 64.7 | 66.8 | 86.5 |
| fall_transition, 0.02 pF (ps) | 42.7 | 61.3 | 69.6 |
| rise_power energy, 0.02 pF (fJ) | 24.29 | 33.37 | 58.91 |
| fall_power energy, 0.02 pF (fJ) | 34.14 | 41.28 | 13.35 |
| cell_rise slope (ps/fF) | 1.704 | 1.673 | |
| cell_fall slope (ps/fF) | 1.217 | 1.587 | |
| rise_transition slope (ps/fF) | 1.966 | 1.653 | |
| fall_transition slope (ps/fF) | 1.042 | 1.360 | |
| leakage (nW) | 11.879 | 0.040 | 10.755 |

## burnish__clkdiff_4 CLK and sky130_fd_sc_hd__clkbuf_4 X

| figure | burnish__clkdiff_4 | sky130_fd_sc_hd__clkbuf_4 | kit Liberty |
|---|---|---|---|
| area (um2) | 18.7680 | 7.5072 | |
| input capacitance (fF) | 5.58 | 2.26 | 2.12 |
| load, 4 x own input capacitance (fF) | 22.33 | 9.05 | |
| cell_rise, 4 x own input capacitance (ps) | 252.9 | 195.7 | 228.6 |
| cell_fall, 4 x own input capacitance (ps) | 247.3 | 218.6 | 241.4 |
| rise_transition, 4 x own input capacitance (ps) | 116.4 | 64.2 | 77.7 |
| fall_transition, 4 x own input capacitance (ps) | 80.2 | 59.6 | 64.6 |
| rise_power energy, 4 x own input capacitance (fJ) | 17.10 | 17.04 | 28.69 |
| fall_power energy, 4 x own input capacitance (fJ) | 22.61 | 21.22 | 8.42 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 246.0 | 229.5 | 271.1 |
| cell_fall, 0.02 pF (ps) | 242.3 | 250.2 | 277.4 |
| rise_transition, 0.02 pF (ps) | 108.6 | 100.5 | 123.0 |
| fall_transition, 0.02 pF (ps) | 75.9 | 88.7 | 98.3 |
| rise_power energy, 0.02 pF (fJ) | 17.03 | 17.53 | 43.16 |
| fall_power energy, 0.02 pF (fJ) | 22.55 | 21.92 | -4.55 |
| cell_rise slope (ps/fF) | 2.988 | 3.085 | |
| cell_fall slope (ps/fF) | 2.173 | 2.888 | |
| rise_transition slope (ps/fF) | 3.328 | 3.321 | |
| fall_transition slope (ps/fF) | 1.838 | 2.656 | |
| leakage (nW) | 10.854 | 0.021 | 6.464 |

## burnish__clkdiff_4 CLK_N and sky130_fd_sc_hd__clkinv_4 Y

| figure | burnish__clkdiff_4 | sky130_fd_sc_hd__clkinv_4 | kit Liberty |
|---|---|---|---|
| area (um2) | 18.7680 | 8.7584 | |
| input capacitance (fF) | 5.58 | 10.86 | 10.29 |
| load, 4 x own input capacitance (fF) | 22.33 | 43.44 | |
| cell_rise, 4 x own input capacitance (ps) | 248.6 | 116.1 | 135.9 |
| cell_fall, 4 x own input capacitance (ps) | 236.0 | 139.2 | 157.6 |
| rise_transition, 4 x own input capacitance (ps) | 95.2 | 116.6 | 141.5 |
| fall_transition, 4 x own input capacitance (ps) | 71.4 | 138.1 | 159.1 |
| rise_power energy, 4 x own input capacitance (fJ) | 22.61 | 25.76 | 82.72 |
| fall_power energy, 4 x own input capacitance (fJ) | 17.10 | -4.36 | -62.71 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 242.8 | 75.8 | 87.1 |
| cell_fall, 0.02 pF (ps) | 231.4 | 87.9 | 99.2 |
| rise_transition, 0.02 pF (ps) | 88.1 | 60.7 | 73.4 |
| fall_transition, 0.02 pF (ps) | 67.3 | 71.4 | 81.0 |
| rise_power energy, 0.02 pF (fJ) | 22.55 | 25.33 | 52.74 |
| fall_power energy, 0.02 pF (fJ) | 17.03 | -5.13 | -33.44 |
| cell_rise slope (ps/fF) | 2.455 | 1.720 | |
| cell_fall slope (ps/fF) | 1.976 | 2.187 | |
| rise_transition slope (ps/fF) | 3.053 | 2.387 | |
| fall_transition slope (ps/fF) | 1.769 | 2.844 | |
| leakage (nW) | 10.854 | 0.025 | 6.125 |


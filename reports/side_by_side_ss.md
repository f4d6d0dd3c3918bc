# Side by side at ss

Written by char/characterise.tcl. Every simulated figure comes from the ngspice runs of build/char/ss/GROUP/char.spice, one for each group of cells, on the netlists of `signoff extract`. The kit Liberty column is sky130_fd_sc_hd__ss_100C_1v60, interpolated at the same point, for context.

Input slew 0.05 ns (20% to 80%). Delays and slews in ps. Energies in fJ for each output edge, less leakage and the load's C V^2; a cell with two outputs gives each half of its supply energy. Leakage in nW, the larger input state. Each slope is the change of a delay or transition from the smaller load to 0.02 pF, in ps/fF. The transition slopes measure drive, and the cell_rise slope gives the added delay of one more load on a rising output.

## burnish__inv_2 Y and sky130_fd_sc_hd__inv_2 Y

| figure | burnish__inv_2 | sky130_fd_sc_hd__inv_2 | kit Liberty |
|---|---|---|---|
| area (um2) | 5.0048 | 3.7536 | |
| input capacitance (fF) | 3.97 | 4.59 | 4.46 |
| load, 4 x own input capacitance (fF) | 15.87 | 18.35 | |
| cell_rise, 4 x own input capacitance (ps) | 98.7 | 139.3 | 137.0 |
| cell_fall, 4 x own input capacitance (ps) | 73.2 | 77.4 | 94.0 |
| rise_transition, 4 x own input capacitance (ps) | 106.0 | 146.8 | 143.0 |
| fall_transition, 4 x own input capacitance (ps) | 64.3 | 66.6 | 82.7 |
| rise_power energy, 4 x own input capacitance (fJ) | 8.62 | 9.98 | 34.21 |
| fall_power energy, 4 x own input capacitance (fJ) | -1.75 | -1.48 | -26.13 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 115.7 | 147.8 | 145.2 |
| cell_fall, 0.02 pF (ps) | 84.6 | 81.5 | 99.0 |
| rise_transition, 0.02 pF (ps) | 130.8 | 158.6 | 154.6 |
| fall_transition, 0.02 pF (ps) | 79.5 | 72.0 | 89.4 |
| rise_power energy, 0.02 pF (fJ) | 8.69 | 10.01 | 36.32 |
| fall_power energy, 0.02 pF (fJ) | -1.68 | -1.46 | -28.22 |
| cell_rise slope (ps/fF) | 4.109 | 5.163 | |
| cell_fall slope (ps/fF) | 2.759 | 2.463 | |
| rise_transition slope (ps/fF) | 6.013 | 7.161 | |
| fall_transition slope (ps/fF) | 3.665 | 3.268 | |
| leakage (nW) | 4.621 | 0.016 | 4.574 |

## burnish__buf_4 X and sky130_fd_sc_hd__buf_4 X

| figure | burnish__buf_4 | sky130_fd_sc_hd__buf_4 | kit Liberty |
|---|---|---|---|
| area (um2) | 7.5072 | 7.5072 | |
| input capacitance (fF) | 1.76 | 2.52 | 2.41 |
| load, 4 x own input capacitance (fF) | 7.03 | 10.09 | |
| cell_rise, 4 x own input capacitance (ps) | 136.6 | 156.8 | 192.5 |
| cell_fall, 4 x own input capacitance (ps) | 163.1 | 213.1 | 242.6 |
| rise_transition, 4 x own input capacitance (ps) | 52.0 | 60.6 | 72.0 |
| fall_transition, 4 x own input capacitance (ps) | 45.7 | 51.1 | 57.6 |
| rise_power energy, 4 x own input capacitance (fJ) | 13.10 | 18.52 | 31.58 |
| fall_power energy, 4 x own input capacitance (fJ) | 17.14 | 24.47 | 9.58 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 176.3 | 184.8 | 226.5 |
| cell_fall, 0.02 pF (ps) | 197.6 | 233.9 | 267.8 |
| rise_transition, 0.02 pF (ps) | 100.1 | 94.3 | 111.0 |
| fall_transition, 0.02 pF (ps) | 76.5 | 67.1 | 78.5 |
| rise_power energy, 0.02 pF (fJ) | 13.58 | 19.04 | 44.65 |
| fall_power energy, 0.02 pF (fJ) | 17.72 | 25.08 | -1.87 |
| cell_rise slope (ps/fF) | 3.061 | 2.824 | |
| cell_fall slope (ps/fF) | 2.662 | 2.099 | |
| rise_transition slope (ps/fF) | 3.707 | 3.399 | |
| fall_transition slope (ps/fF) | 2.376 | 1.616 | |
| leakage (nW) | 6.946 | 0.037 | 6.940 |

## burnish__clkbuf_8 X and sky130_fd_sc_hd__clkbuf_8 X

| figure | burnish__clkbuf_8 | sky130_fd_sc_hd__clkbuf_8 | kit Liberty |
|---|---|---|---|
| area (um2) | 13.7632 | 13.7632 | |
| input capacitance (fF) | 3.77 | 4.16 | 3.94 |
| load, 4 x own input capacitance (fF) | 15.09 | 16.62 | |
| cell_rise, 4 x own input capacitance (ps) | 137.6 | 185.4 | 219.0 |
| cell_fall, 4 x own input capacitance (ps) | 131.1 | 207.7 | 241.6 |
| rise_transition, 4 x own input capacitance (ps) | 55.3 | 61.2 | 78.5 |
| fall_transition, 4 x own input capacitance (ps) | 37.7 | 56.7 | 64.1 |
| rise_power energy, 4 x own input capacitance (fJ) | 24.10 | 33.17 | 54.39 |
| fall_power energy, 4 x own input capacitance (fJ) | 34.34 | 40.98 | 17.18 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 146.0 | 191.0 | 226.8 |
| cell_fall, 0.02 pF (ps) | 137.1 | 213.1 | 248.0 |
| rise_transition, 0.02 pF (ps) | 65.0 | 66.8 | 86.5 |
| fall_transition, 0.02 pF (ps) | 42.9 | 61.3 | 69.6 |
| rise_power energy, 0.02 pF (fJ) | 24.34 | 33.37 | 58.91 |
| fall_power energy, 0.02 pF (fJ) | 34.65 | 41.28 | 13.35 |
| cell_rise slope (ps/fF) | 1.707 | 1.673 | |
| cell_fall slope (ps/fF) | 1.221 | 1.587 | |
| rise_transition slope (ps/fF) | 1.970 | 1.653 | |
| fall_transition slope (ps/fF) | 1.049 | 1.360 | |
| leakage (nW) | 11.879 | 0.040 | 10.755 |

## burnish__clkdiff_4 CLK and sky130_fd_sc_hd__clkbuf_4 X

| figure | burnish__clkdiff_4 | sky130_fd_sc_hd__clkbuf_4 | kit Liberty |
|---|---|---|---|
| area (um2) | 18.7680 | 7.5072 | |
| input capacitance (fF) | 5.62 | 2.26 | 2.12 |
| load, 4 x own input capacitance (fF) | 22.47 | 9.05 | |
| cell_rise, 4 x own input capacitance (ps) | 253.5 | 195.7 | 228.6 |
| cell_fall, 4 x own input capacitance (ps) | 247.8 | 218.6 | 241.4 |
| rise_transition, 4 x own input capacitance (ps) | 116.9 | 64.2 | 77.7 |
| fall_transition, 4 x own input capacitance (ps) | 80.5 | 59.6 | 64.6 |
| rise_power energy, 4 x own input capacitance (fJ) | 17.09 | 17.04 | 28.69 |
| fall_power energy, 4 x own input capacitance (fJ) | 22.65 | 21.22 | 8.42 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 246.1 | 229.5 | 271.1 |
| cell_fall, 0.02 pF (ps) | 242.4 | 250.2 | 277.4 |
| rise_transition, 0.02 pF (ps) | 108.7 | 100.5 | 123.0 |
| fall_transition, 0.02 pF (ps) | 75.9 | 88.7 | 98.3 |
| rise_power energy, 0.02 pF (fJ) | 17.02 | 17.53 | 43.16 |
| fall_power energy, 0.02 pF (fJ) | 22.58 | 21.92 | -4.55 |
| cell_rise slope (ps/fF) | 2.986 | 3.085 | |
| cell_fall slope (ps/fF) | 2.171 | 2.888 | |
| rise_transition slope (ps/fF) | 3.334 | 3.321 | |
| fall_transition slope (ps/fF) | 1.844 | 2.656 | |
| leakage (nW) | 10.854 | 0.021 | 6.464 |

## burnish__clkdiff_4 CLK_N and sky130_fd_sc_hd__clkinv_4 Y

| figure | burnish__clkdiff_4 | sky130_fd_sc_hd__clkinv_4 | kit Liberty |
|---|---|---|---|
| area (um2) | 18.7680 | 8.7584 | |
| input capacitance (fF) | 5.62 | 10.86 | 10.29 |
| load, 4 x own input capacitance (fF) | 22.47 | 43.44 | |
| cell_rise, 4 x own input capacitance (ps) | 248.9 | 116.1 | 135.9 |
| cell_fall, 4 x own input capacitance (ps) | 236.2 | 139.2 | 157.6 |
| rise_transition, 4 x own input capacitance (ps) | 95.6 | 116.6 | 141.5 |
| fall_transition, 4 x own input capacitance (ps) | 71.6 | 138.1 | 159.1 |
| rise_power energy, 4 x own input capacitance (fJ) | 22.65 | 25.76 | 82.72 |
| fall_power energy, 4 x own input capacitance (fJ) | 17.09 | -4.36 | -62.71 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 242.8 | 75.8 | 87.1 |
| cell_fall, 0.02 pF (ps) | 231.4 | 87.9 | 99.2 |
| rise_transition, 0.02 pF (ps) | 88.1 | 60.7 | 73.4 |
| fall_transition, 0.02 pF (ps) | 67.3 | 71.4 | 81.0 |
| rise_power energy, 0.02 pF (fJ) | 22.58 | 25.33 | 52.74 |
| fall_power energy, 0.02 pF (fJ) | 17.02 | -5.13 | -33.44 |
| cell_rise slope (ps/fF) | 2.453 | 1.720 | |
| cell_fall slope (ps/fF) | 1.973 | 2.187 | |
| rise_transition slope (ps/fF) | 3.054 | 2.387 | |
| fall_transition slope (ps/fF) | 1.773 | 2.844 | |
| leakage (nW) | 10.854 | 0.025 | 6.125 |

## burnish__inv_4 Y and sky130_fd_sc_hd__inv_4 Y

| figure | burnish__inv_4 | sky130_fd_sc_hd__inv_4 | kit Liberty |
|---|---|---|---|
| area (um2) | 7.5072 | 6.2560 | |
| input capacitance (fF) | 7.80 | 9.38 | 8.97 |
| load, 4 x own input capacitance (fF) | 31.19 | 37.52 | |
| cell_rise, 4 x own input capacitance (ps) | 97.4 | 142.4 | 159.0 |
| cell_fall, 4 x own input capacitance (ps) | 72.3 | 78.9 | 96.7 |
| rise_transition, 4 x own input capacitance (ps) | 104.0 | 150.1 | 170.3 |
| fall_transition, 4 x own input capacitance (ps) | 63.2 | 68.1 | 88.1 |
| rise_power energy, 4 x own input capacitance (fJ) | 16.95 | 20.65 | 70.01 |
| fall_power energy, 4 x own input capacitance (fJ) | -3.51 | -3.02 | -52.95 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 74.2 | 96.8 | 107.5 |
| cell_fall, 0.02 pF (ps) | 56.8 | 57.2 | 69.4 |
| rise_transition, 0.02 pF (ps) | 70.4 | 87.4 | 98.8 |
| fall_transition, 0.02 pF (ps) | 43.2 | 39.9 | 51.6 |
| rise_power energy, 0.02 pF (fJ) | 16.68 | 20.14 | 47.35 |
| fall_power energy, 0.02 pF (fJ) | -3.80 | -3.40 | -30.92 |
| cell_rise slope (ps/fF) | 2.066 | 2.600 | |
| cell_fall slope (ps/fF) | 1.389 | 1.239 | |
| rise_transition slope (ps/fF) | 3.006 | 3.580 | |
| fall_transition slope (ps/fF) | 1.783 | 1.607 | |
| leakage (nW) | 9.241 | 0.031 | 6.100 |

## burnish__inv_8 Y and sky130_fd_sc_hd__inv_8 Y

| figure | burnish__inv_8 | sky130_fd_sc_hd__inv_8 | kit Liberty |
|---|---|---|---|
| area (um2) | 11.2608 | 11.2608 | |
| input capacitance (fF) | 13.60 | 18.71 | 17.61 |
| load, 4 x own input capacitance (fF) | 54.38 | 74.85 | |
| cell_rise, 4 x own input capacitance (ps) | 103.5 | 142.6 | 172.1 |
| cell_fall, 4 x own input capacitance (ps) | 69.9 | 79.0 | 97.3 |
| rise_transition, 4 x own input capacitance (ps) | 112.0 | 150.1 | 185.7 |
| fall_transition, 4 x own input capacitance (ps) | 60.4 | 68.1 | 88.4 |
| rise_power energy, 4 x own input capacitance (fJ) | 29.42 | 41.60 | 139.47 |
| fall_power energy, 4 x own input capacitance (fJ) | -5.56 | -5.67 | -105.19 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 59.5 | 70.8 | 83.4 |
| cell_fall, 0.02 pF (ps) | 43.8 | 44.8 | 53.5 |
| rise_transition, 0.02 pF (ps) | 48.8 | 51.9 | 63.6 |
| fall_transition, 0.02 pF (ps) | 28.4 | 25.5 | 31.8 |
| rise_power energy, 0.02 pF (fJ) | 28.32 | 39.45 | 68.08 |
| fall_power energy, 0.02 pF (fJ) | -6.72 | -7.49 | -36.77 |
| cell_rise slope (ps/fF) | 1.279 | 1.309 | |
| cell_fall slope (ps/fF) | 0.762 | 0.625 | |
| rise_transition slope (ps/fF) | 1.840 | 1.790 | |
| fall_transition slope (ps/fF) | 0.930 | 0.777 | |
| leakage (nW) | 13.895 | 0.062 | 9.547 |

## burnish__buf_2 X and sky130_fd_sc_hd__buf_2 X

| figure | burnish__buf_2 | sky130_fd_sc_hd__buf_2 | kit Liberty |
|---|---|---|---|
| area (um2) | 6.2560 | 5.0048 | |
| input capacitance (fF) | 1.77 | 1.87 | 1.69 |
| load, 4 x own input capacitance (fF) | 7.09 | 7.50 | |
| cell_rise, 4 x own input capacitance (ps) | 128.8 | 169.9 | 189.0 |
| cell_fall, 4 x own input capacitance (ps) | 146.8 | 210.4 | 239.5 |
| rise_transition, 4 x own input capacitance (ps) | 59.6 | 76.5 | 80.7 |
| fall_transition, 4 x own input capacitance (ps) | 47.5 | 56.1 | 64.9 |
| rise_power energy, 4 x own input capacitance (fJ) | 8.55 | 9.53 | 19.16 |
| fall_power energy, 4 x own input capacitance (fJ) | 13.05 | 14.07 | 3.47 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 183.5 | 236.5 | 259.1 |
| cell_fall, 0.02 pF (ps) | 189.8 | 252.4 | 290.2 |
| rise_transition, 0.02 pF (ps) | 134.2 | 163.6 | 170.1 |
| fall_transition, 0.02 pF (ps) | 91.7 | 94.3 | 113.8 |
| rise_power energy, 0.02 pF (fJ) | 8.88 | 9.95 | 35.32 |
| fall_power energy, 0.02 pF (fJ) | 13.42 | 14.52 | -11.71 |
| cell_rise slope (ps/fF) | 4.241 | 5.323 | |
| cell_fall slope (ps/fF) | 3.329 | 3.356 | |
| rise_transition slope (ps/fF) | 5.778 | 6.965 | |
| fall_transition slope (ps/fF) | 3.427 | 3.054 | |
| leakage (nW) | 4.633 | 0.021 | 5.622 |

## burnish__buf_8 X and sky130_fd_sc_hd__buf_8 X

| figure | burnish__buf_8 | sky130_fd_sc_hd__buf_8 | kit Liberty |
|---|---|---|---|
| area (um2) | 15.0144 | 15.0144 | |
| input capacitance (fF) | 5.61 | 7.17 | 6.86 |
| load, 4 x own input capacitance (fF) | 22.43 | 28.69 | |
| cell_rise, 4 x own input capacitance (ps) | 117.1 | 144.4 | 185.6 |
| cell_fall, 4 x own input capacitance (ps) | 135.7 | 177.3 | 223.1 |
| rise_transition, 4 x own input capacitance (ps) | 50.6 | 71.7 | 94.6 |
| fall_transition, 4 x own input capacitance (ps) | 41.4 | 49.2 | 62.9 |
| rise_power energy, 4 x own input capacitance (fJ) | 31.53 | 37.59 | 74.00 |
| fall_power energy, 4 x own input capacitance (fJ) | 44.64 | 55.15 | 15.89 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 114.2 | 132.4 | 169.5 |
| cell_fall, 0.02 pF (ps) | 133.2 | 168.9 | 212.4 |
| rise_transition, 0.02 pF (ps) | 47.3 | 56.8 | 74.6 |
| fall_transition, 0.02 pF (ps) | 39.2 | 42.1 | 53.3 |
| rise_power energy, 0.02 pF (fJ) | 31.39 | 37.02 | 62.49 |
| fall_power energy, 0.02 pF (fJ) | 44.46 | 54.47 | 25.96 |
| cell_rise slope (ps/fF) | 1.174 | 1.390 | |
| cell_fall slope (ps/fF) | 1.034 | 0.969 | |
| rise_transition slope (ps/fF) | 1.370 | 1.718 | |
| fall_transition slope (ps/fF) | 0.896 | 0.809 | |
| leakage (nW) | 18.528 | 0.077 | 12.215 |

## burnish__clkbuf_4 X and sky130_fd_sc_hd__clkbuf_4 X

| figure | burnish__clkbuf_4 | sky130_fd_sc_hd__clkbuf_4 | kit Liberty |
|---|---|---|---|
| area (um2) | 8.7584 | 7.5072 | |
| input capacitance (fF) | 1.97 | 2.26 | 2.12 |
| load, 4 x own input capacitance (fF) | 7.87 | 9.05 | |
| cell_rise, 4 x own input capacitance (ps) | 150.9 | 195.7 | 228.6 |
| cell_fall, 4 x own input capacitance (ps) | 145.7 | 218.6 | 241.4 |
| rise_transition, 4 x own input capacitance (ps) | 55.6 | 64.2 | 77.7 |
| fall_transition, 4 x own input capacitance (ps) | 39.6 | 59.6 | 64.6 |
| rise_power energy, 4 x own input capacitance (fJ) | 14.46 | 17.04 | 28.69 |
| fall_power energy, 4 x own input capacitance (fJ) | 19.72 | 21.22 | 8.42 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 186.9 | 229.5 | 271.1 |
| cell_fall, 0.02 pF (ps) | 171.4 | 250.2 | 277.4 |
| rise_transition, 0.02 pF (ps) | 97.5 | 100.5 | 123.0 |
| fall_transition, 0.02 pF (ps) | 61.8 | 88.7 | 98.3 |
| rise_power energy, 0.02 pF (fJ) | 14.94 | 17.53 | 43.16 |
| fall_power energy, 0.02 pF (fJ) | 20.31 | 21.92 | -4.55 |
| cell_rise slope (ps/fF) | 2.968 | 3.085 | |
| cell_fall slope (ps/fF) | 2.114 | 2.888 | |
| rise_transition slope (ps/fF) | 3.450 | 3.321 | |
| fall_transition slope (ps/fF) | 1.827 | 2.656 | |
| leakage (nW) | 6.786 | 0.021 | 6.464 |

## burnish__clkbuf_16 X and sky130_fd_sc_hd__clkbuf_16 X

| figure | burnish__clkbuf_16 | sky130_fd_sc_hd__clkbuf_16 | kit Liberty |
|---|---|---|---|
| area (um2) | 25.0240 | 25.0240 | |
| input capacitance (fF) | 6.12 | 7.99 | 7.45 |
| load, 4 x own input capacitance (fF) | 24.49 | 31.94 | |
| cell_rise, 4 x own input capacitance (ps) | 170.9 | 184.0 | 229.7 |
| cell_fall, 4 x own input capacitance (ps) | 163.1 | 206.4 | 262.2 |
| rise_transition, 4 x own input capacitance (ps) | 56.1 | 60.3 | 86.0 |
| fall_transition, 4 x own input capacitance (ps) | 43.5 | 56.0 | 70.5 |
| rise_power energy, 4 x own input capacitance (fJ) | 52.73 | 66.60 | 107.76 |
| fall_power energy, 4 x own input capacitance (fJ) | 66.83 | 81.72 | 36.11 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 166.3 | 173.2 | 212.7 |
| cell_fall, 0.02 pF (ps) | 159.2 | 196.0 | 247.9 |
| rise_transition, 0.02 pF (ps) | 52.3 | 50.2 | 69.4 |
| fall_transition, 0.02 pF (ps) | 40.6 | 47.7 | 58.8 |
| rise_power energy, 0.02 pF (fJ) | 52.57 | 65.72 | 91.40 |
| fall_power energy, 0.02 pF (fJ) | 66.53 | 80.53 | 49.21 |
| cell_rise slope (ps/fF) | 1.026 | 0.911 | |
| cell_fall slope (ps/fF) | 0.853 | 0.871 | |
| rise_transition slope (ps/fF) | 0.852 | 0.845 | |
| fall_transition slope (ps/fF) | 0.656 | 0.698 | |
| leakage (nW) | 30.066 | 0.080 | 19.015 |


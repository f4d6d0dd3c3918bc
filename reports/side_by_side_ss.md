# Side by side at ss

Written by char/characterise.tcl. Every simulated figure comes from the ngspice runs of build/char/ss/GROUP/first.spice and tables.spice for this library's cells and build/char/ss/GROUP/kit.spice for the kit cells, one set for each group of cells. Both columns come from netlists that `signoff extract` wrote with resistance and capacitance, this library's through signoff/burnish.toml and the kit cells' through signoff/kit.toml. The kit Liberty column is sky130_fd_sc_hd__ss_100C_1v60, interpolated at the same point, for context.

Input slew 0.05 ns (20% to 80%). Delays and slews in ps. Energies in fJ for each output edge, less leakage and the load's C V^2; a cell with two outputs gives each half of its supply energy. Leakage in nW, the larger input state. Each slope is the change of a delay or transition from the smaller load to 0.02 pF, in ps/fF. The transition slopes measure drive, and the cell_rise slope gives the added delay of one more load on a rising output.

## burnish__inv_2 Y and sky130_fd_sc_hd__inv_2 Y

| figure | burnish__inv_2 | sky130_fd_sc_hd__inv_2 | kit Liberty |
|---|---|---|---|
| area (um2) | 5.0048 | 3.7536 | |
| input capacitance (fF) | 3.97 | 4.59 | 4.46 |
| load, 4 x own input capacitance (fF) | 15.88 | 18.37 | |
| cell_rise, 4 x own input capacitance (ps) | 107.6 | 147.5 | 137.1 |
| cell_fall, 4 x own input capacitance (ps) | 78.2 | 81.6 | 94.1 |
| rise_transition, 4 x own input capacitance (ps) | 119.0 | 157.3 | 143.2 |
| fall_transition, 4 x own input capacitance (ps) | 71.0 | 71.6 | 82.8 |
| rise_power energy, 4 x own input capacitance (fJ) | 8.65 | 10.02 | 34.24 |
| fall_power energy, 4 x own input capacitance (fJ) | -1.75 | -1.49 | -26.16 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 126.2 | 156.4 | 145.2 |
| cell_fall, 0.02 pF (ps) | 90.4 | 85.9 | 99.0 |
| rise_transition, 0.02 pF (ps) | 146.8 | 169.7 | 154.6 |
| fall_transition, 0.02 pF (ps) | 87.6 | 77.3 | 89.4 |
| rise_power energy, 0.02 pF (fJ) | 8.71 | 10.05 | 36.32 |
| fall_power energy, 0.02 pF (fJ) | -1.69 | -1.47 | -28.22 |
| cell_rise slope (ps/fF) | 4.522 | 5.465 | |
| cell_fall slope (ps/fF) | 2.960 | 2.601 | |
| rise_transition slope (ps/fF) | 6.740 | 7.650 | |
| fall_transition slope (ps/fF) | 4.021 | 3.465 | |
| leakage (nW) | 4.621 | 0.016 | 4.574 |

## burnish__buf_4 X and sky130_fd_sc_hd__buf_4 X

| figure | burnish__buf_4 | sky130_fd_sc_hd__buf_4 | kit Liberty |
|---|---|---|---|
| area (um2) | 7.5072 | 7.5072 | |
| input capacitance (fF) | 1.76 | 2.53 | 2.41 |
| load, 4 x own input capacitance (fF) | 7.03 | 10.11 | |
| cell_rise, 4 x own input capacitance (ps) | 147.8 | 171.0 | 192.5 |
| cell_fall, 4 x own input capacitance (ps) | 174.2 | 228.2 | 242.6 |
| rise_transition, 4 x own input capacitance (ps) | 61.9 | 69.7 | 72.1 |
| fall_transition, 4 x own input capacitance (ps) | 50.9 | 57.3 | 57.7 |
| rise_power energy, 4 x own input capacitance (fJ) | 13.02 | 18.35 | 31.59 |
| fall_power energy, 4 x own input capacitance (fJ) | 17.11 | 24.33 | 9.57 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 195.1 | 202.3 | 226.5 |
| cell_fall, 0.02 pF (ps) | 212.1 | 251.0 | 267.8 |
| rise_transition, 0.02 pF (ps) | 121.6 | 107.5 | 111.0 |
| fall_transition, 0.02 pF (ps) | 86.2 | 75.6 | 78.5 |
| rise_power energy, 0.02 pF (fJ) | 13.40 | 18.79 | 44.65 |
| fall_power energy, 0.02 pF (fJ) | 17.61 | 24.87 | -1.87 |
| cell_rise slope (ps/fF) | 3.642 | 3.167 | |
| cell_fall slope (ps/fF) | 2.925 | 2.309 | |
| rise_transition slope (ps/fF) | 4.598 | 3.813 | |
| fall_transition slope (ps/fF) | 2.721 | 1.849 | |
| leakage (nW) | 6.945 | 0.037 | 6.940 |

## burnish__clkbuf_8 X and sky130_fd_sc_hd__clkbuf_8 X

| figure | burnish__clkbuf_8 | sky130_fd_sc_hd__clkbuf_8 | kit Liberty |
|---|---|---|---|
| area (um2) | 13.7632 | 13.7632 | |
| input capacitance (fF) | 3.78 | 4.16 | 3.94 |
| load, 4 x own input capacitance (fF) | 15.11 | 16.65 | |
| cell_rise, 4 x own input capacitance (ps) | 151.5 | 201.6 | 219.1 |
| cell_fall, 4 x own input capacitance (ps) | 145.0 | 225.0 | 241.6 |
| rise_transition, 4 x own input capacitance (ps) | 67.5 | 74.0 | 78.6 |
| fall_transition, 4 x own input capacitance (ps) | 44.8 | 65.8 | 64.1 |
| rise_power energy, 4 x own input capacitance (fJ) | 23.95 | 32.93 | 54.43 |
| fall_power energy, 4 x own input capacitance (fJ) | 34.34 | 40.96 | 17.14 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 161.6 | 208.3 | 226.8 |
| cell_fall, 0.02 pF (ps) | 151.8 | 230.9 | 248.0 |
| rise_transition, 0.02 pF (ps) | 79.5 | 80.9 | 86.5 |
| fall_transition, 0.02 pF (ps) | 50.8 | 70.9 | 69.6 |
| rise_power energy, 0.02 pF (fJ) | 24.19 | 33.14 | 58.91 |
| fall_power energy, 0.02 pF (fJ) | 34.64 | 41.26 | 13.35 |
| cell_rise slope (ps/fF) | 2.067 | 2.002 | |
| cell_fall slope (ps/fF) | 1.393 | 1.754 | |
| rise_transition slope (ps/fF) | 2.458 | 2.070 | |
| fall_transition slope (ps/fF) | 1.232 | 1.507 | |
| leakage (nW) | 11.878 | 0.040 | 10.755 |

## burnish__clkdiff_4 CLK and sky130_fd_sc_hd__clkbuf_4 X

| figure | burnish__clkdiff_4 | sky130_fd_sc_hd__clkbuf_4 | kit Liberty |
|---|---|---|---|
| area (um2) | 23.7728 | 7.5072 | |
| input capacitance (fF) | 7.06 | 2.27 | 2.12 |
| load, 4 x own input capacitance (fF) | 28.26 | 9.07 | |
| cell_rise, 4 x own input capacitance (ps) | 308.1 | 209.6 | 228.6 |
| cell_fall, 4 x own input capacitance (ps) | 273.5 | 233.5 | 241.5 |
| rise_transition, 4 x own input capacitance (ps) | 146.8 | 73.9 | 77.7 |
| fall_transition, 4 x own input capacitance (ps) | 103.3 | 66.1 | 64.6 |
| rise_power energy, 4 x own input capacitance (fJ) | 30.23 | 16.96 | 28.71 |
| fall_power energy, 4 x own input capacitance (fJ) | 36.02 | 21.15 | 8.41 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 285.9 | 248.2 | 271.1 |
| cell_fall, 0.02 pF (ps) | 256.0 | 267.7 | 277.4 |
| rise_transition, 0.02 pF (ps) | 122.9 | 117.1 | 123.0 |
| fall_transition, 0.02 pF (ps) | 86.3 | 98.1 | 98.3 |
| rise_power energy, 0.02 pF (fJ) | 29.49 | 17.38 | 43.16 |
| fall_power energy, 0.02 pF (fJ) | 35.09 | 21.78 | -4.55 |
| cell_rise slope (ps/fF) | 2.684 | 3.535 | |
| cell_fall slope (ps/fF) | 2.117 | 3.130 | |
| rise_transition slope (ps/fF) | 2.894 | 3.951 | |
| fall_transition slope (ps/fF) | 2.064 | 2.932 | |
| leakage (nW) | 15.128 | 0.021 | 6.464 |

## burnish__clkdiff_4 CLK_N and sky130_fd_sc_hd__clkinv_4 Y

| figure | burnish__clkdiff_4 | sky130_fd_sc_hd__clkinv_4 | kit Liberty |
|---|---|---|---|
| area (um2) | 23.7728 | 8.7584 | |
| input capacitance (fF) | 7.06 | 10.87 | 10.29 |
| load, 4 x own input capacitance (fF) | 28.26 | 43.50 | |
| cell_rise, 4 x own input capacitance (ps) | 279.4 | 128.1 | 136.0 |
| cell_fall, 4 x own input capacitance (ps) | 297.0 | 148.6 | 157.7 |
| rise_transition, 4 x own input capacitance (ps) | 133.0 | 133.7 | 141.7 |
| fall_transition, 4 x own input capacitance (ps) | 94.0 | 151.8 | 159.3 |
| rise_power energy, 4 x own input capacitance (fJ) | 36.02 | 25.79 | 82.79 |
| fall_power energy, 4 x own input capacitance (fJ) | 30.23 | -4.38 | -62.78 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 257.6 | 82.6 | 87.1 |
| cell_fall, 0.02 pF (ps) | 280.6 | 93.4 | 99.2 |
| rise_transition, 0.02 pF (ps) | 106.6 | 69.7 | 73.4 |
| fall_transition, 0.02 pF (ps) | 77.3 | 78.7 | 81.0 |
| rise_power energy, 0.02 pF (fJ) | 35.09 | 25.38 | 52.74 |
| fall_power energy, 0.02 pF (fJ) | 29.49 | -5.08 | -33.44 |
| cell_rise slope (ps/fF) | 2.640 | 1.936 | |
| cell_fall slope (ps/fF) | 1.981 | 2.349 | |
| rise_transition slope (ps/fF) | 3.196 | 2.726 | |
| fall_transition slope (ps/fF) | 2.026 | 3.111 | |
| leakage (nW) | 15.128 | 0.025 | 6.125 |

## burnish__inv_4 Y and sky130_fd_sc_hd__inv_4 Y

| figure | burnish__inv_4 | sky130_fd_sc_hd__inv_4 | kit Liberty |
|---|---|---|---|
| area (um2) | 7.5072 | 6.2560 | |
| input capacitance (fF) | 7.82 | 9.39 | 8.97 |
| load, 4 x own input capacitance (fF) | 31.26 | 37.55 | |
| cell_rise, 4 x own input capacitance (ps) | 110.0 | 158.5 | 159.2 |
| cell_fall, 4 x own input capacitance (ps) | 80.2 | 86.8 | 96.8 |
| rise_transition, 4 x own input capacitance (ps) | 121.0 | 171.5 | 170.4 |
| fall_transition, 4 x own input capacitance (ps) | 72.3 | 79.4 | 88.2 |
| rise_power energy, 4 x own input capacitance (fJ) | 17.03 | 20.77 | 70.06 |
| fall_power energy, 4 x own input capacitance (fJ) | -3.49 | -2.98 | -53.00 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 83.6 | 107.0 | 107.5 |
| cell_fall, 0.02 pF (ps) | 63.0 | 62.3 | 69.4 |
| rise_transition, 0.02 pF (ps) | 81.9 | 99.9 | 98.8 |
| fall_transition, 0.02 pF (ps) | 49.1 | 46.3 | 51.6 |
| rise_power energy, 0.02 pF (fJ) | 16.77 | 20.28 | 47.35 |
| fall_power energy, 0.02 pF (fJ) | -3.76 | -3.34 | -30.92 |
| cell_rise slope (ps/fF) | 2.344 | 2.935 | |
| cell_fall slope (ps/fF) | 1.532 | 1.397 | |
| rise_transition slope (ps/fF) | 3.473 | 4.076 | |
| fall_transition slope (ps/fF) | 2.063 | 1.886 | |
| leakage (nW) | 9.241 | 0.031 | 6.100 |

## burnish__inv_8 Y and sky130_fd_sc_hd__inv_8 Y

| figure | burnish__inv_8 | sky130_fd_sc_hd__inv_8 | kit Liberty |
|---|---|---|---|
| area (um2) | 11.2608 | 11.2608 | |
| input capacitance (fF) | 14.57 | 18.73 | 17.61 |
| load, 4 x own input capacitance (fF) | 58.30 | 74.94 | |
| cell_rise, 4 x own input capacitance (ps) | 121.0 | 158.7 | 172.3 |
| cell_fall, 4 x own input capacitance (ps) | 80.1 | 87.5 | 97.4 |
| rise_transition, 4 x own input capacitance (ps) | 137.9 | 172.3 | 185.9 |
| fall_transition, 4 x own input capacitance (ps) | 75.2 | 80.8 | 88.4 |
| rise_power energy, 4 x own input capacitance (fJ) | 30.98 | 41.73 | 139.58 |
| fall_power energy, 4 x own input capacitance (fJ) | -4.78 | -5.66 | -105.30 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 65.8 | 77.1 | 83.4 |
| cell_fall, 0.02 pF (ps) | 47.7 | 48.3 | 53.5 |
| rise_transition, 0.02 pF (ps) | 56.5 | 59.7 | 63.6 |
| fall_transition, 0.02 pF (ps) | 32.4 | 28.9 | 31.8 |
| rise_power energy, 0.02 pF (fJ) | 29.76 | 39.57 | 68.08 |
| fall_power energy, 0.02 pF (fJ) | -6.02 | -7.44 | -36.77 |
| cell_rise slope (ps/fF) | 1.443 | 1.484 | |
| cell_fall slope (ps/fF) | 0.848 | 0.713 | |
| rise_transition slope (ps/fF) | 2.124 | 2.048 | |
| fall_transition slope (ps/fF) | 1.118 | 0.946 | |
| leakage (nW) | 13.894 | 0.062 | 9.547 |

## burnish__buf_2 X and sky130_fd_sc_hd__buf_2 X

| figure | burnish__buf_2 | sky130_fd_sc_hd__buf_2 | kit Liberty |
|---|---|---|---|
| area (um2) | 6.2560 | 5.0048 | |
| input capacitance (fF) | 1.77 | 1.88 | 1.69 |
| load, 4 x own input capacitance (fF) | 7.10 | 7.51 | |
| cell_rise, 4 x own input capacitance (ps) | 137.0 | 180.1 | 189.0 |
| cell_fall, 4 x own input capacitance (ps) | 155.5 | 220.1 | 239.5 |
| rise_transition, 4 x own input capacitance (ps) | 66.9 | 84.1 | 80.7 |
| fall_transition, 4 x own input capacitance (ps) | 52.0 | 60.6 | 64.9 |
| rise_power energy, 4 x own input capacitance (fJ) | 8.43 | 9.42 | 19.18 |
| fall_power energy, 4 x own input capacitance (fJ) | 12.90 | 13.97 | 3.45 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 197.1 | 251.4 | 259.1 |
| cell_fall, 0.02 pF (ps) | 201.6 | 264.9 | 290.2 |
| rise_transition, 0.02 pF (ps) | 150.5 | 179.0 | 170.1 |
| fall_transition, 0.02 pF (ps) | 100.9 | 102.8 | 113.8 |
| rise_power energy, 0.02 pF (fJ) | 8.65 | 9.73 | 35.32 |
| fall_power energy, 0.02 pF (fJ) | 13.19 | 14.33 | -11.71 |
| cell_rise slope (ps/fF) | 4.655 | 5.711 | |
| cell_fall slope (ps/fF) | 3.573 | 3.587 | |
| rise_transition slope (ps/fF) | 6.482 | 7.593 | |
| fall_transition slope (ps/fF) | 3.786 | 3.376 | |
| leakage (nW) | 4.633 | 0.021 | 5.622 |

## burnish__buf_8 X and sky130_fd_sc_hd__buf_8 X

| figure | burnish__buf_8 | sky130_fd_sc_hd__buf_8 | kit Liberty |
|---|---|---|---|
| area (um2) | 15.0144 | 15.0144 | |
| input capacitance (fF) | 5.62 | 7.18 | 6.86 |
| load, 4 x own input capacitance (fF) | 22.46 | 28.74 | |
| cell_rise, 4 x own input capacitance (ps) | 132.1 | 164.2 | 185.7 |
| cell_fall, 4 x own input capacitance (ps) | 152.7 | 196.7 | 223.2 |
| rise_transition, 4 x own input capacitance (ps) | 62.4 | 87.0 | 94.7 |
| fall_transition, 4 x own input capacitance (ps) | 49.5 | 59.8 | 63.0 |
| rise_power energy, 4 x own input capacitance (fJ) | 31.23 | 37.14 | 74.06 |
| fall_power energy, 4 x own input capacitance (fJ) | 44.53 | 54.77 | 15.83 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 128.6 | 149.9 | 169.5 |
| cell_fall, 0.02 pF (ps) | 149.8 | 186.9 | 212.4 |
| rise_transition, 0.02 pF (ps) | 58.2 | 69.3 | 74.6 |
| fall_transition, 0.02 pF (ps) | 46.9 | 51.5 | 53.3 |
| rise_power energy, 0.02 pF (fJ) | 31.09 | 36.56 | 62.49 |
| fall_power energy, 0.02 pF (fJ) | 44.36 | 54.14 | 25.96 |
| cell_rise slope (ps/fF) | 1.420 | 1.641 | |
| cell_fall slope (ps/fF) | 1.180 | 1.117 | |
| rise_transition slope (ps/fF) | 1.693 | 2.028 | |
| fall_transition slope (ps/fF) | 1.063 | 0.957 | |
| leakage (nW) | 18.527 | 0.077 | 12.215 |

## burnish__clkbuf_4 X and sky130_fd_sc_hd__clkbuf_4 X

| figure | burnish__clkbuf_4 | sky130_fd_sc_hd__clkbuf_4 | kit Liberty |
|---|---|---|---|
| area (um2) | 8.7584 | 7.5072 | |
| input capacitance (fF) | 1.97 | 2.27 | 2.12 |
| load, 4 x own input capacitance (fF) | 7.88 | 9.07 | |
| cell_rise, 4 x own input capacitance (ps) | 161.9 | 209.6 | 228.6 |
| cell_fall, 4 x own input capacitance (ps) | 157.5 | 233.5 | 241.5 |
| rise_transition, 4 x own input capacitance (ps) | 64.4 | 73.9 | 77.7 |
| fall_transition, 4 x own input capacitance (ps) | 44.6 | 66.1 | 64.6 |
| rise_power energy, 4 x own input capacitance (fJ) | 14.38 | 16.96 | 28.71 |
| fall_power energy, 4 x own input capacitance (fJ) | 19.66 | 21.15 | 8.41 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 203.3 | 248.2 | 271.1 |
| cell_fall, 0.02 pF (ps) | 185.9 | 267.7 | 277.4 |
| rise_transition, 0.02 pF (ps) | 114.4 | 117.1 | 123.0 |
| fall_transition, 0.02 pF (ps) | 70.1 | 98.1 | 98.3 |
| rise_power energy, 0.02 pF (fJ) | 14.78 | 17.38 | 43.16 |
| fall_power energy, 0.02 pF (fJ) | 20.17 | 21.78 | -4.55 |
| cell_rise slope (ps/fF) | 3.419 | 3.535 | |
| cell_fall slope (ps/fF) | 2.338 | 3.130 | |
| rise_transition slope (ps/fF) | 4.117 | 3.951 | |
| fall_transition slope (ps/fF) | 2.109 | 2.932 | |
| leakage (nW) | 6.786 | 0.021 | 6.464 |

## burnish__clkbuf_16 X and sky130_fd_sc_hd__clkbuf_16 X

| figure | burnish__clkbuf_16 | sky130_fd_sc_hd__clkbuf_16 | kit Liberty |
|---|---|---|---|
| area (um2) | 25.0240 | 25.0240 | |
| input capacitance (fF) | 6.13 | 8.00 | 7.45 |
| load, 4 x own input capacitance (fF) | 24.54 | 32.01 | |
| cell_rise, 4 x own input capacitance (ps) | 186.1 | 203.3 | 229.8 |
| cell_fall, 4 x own input capacitance (ps) | 184.1 | 228.4 | 262.3 |
| rise_transition, 4 x own input capacitance (ps) | 68.8 | 76.5 | 86.1 |
| fall_transition, 4 x own input capacitance (ps) | 53.0 | 69.8 | 70.6 |
| rise_power energy, 4 x own input capacitance (fJ) | 52.41 | 65.71 | 107.85 |
| fall_power energy, 4 x own input capacitance (fJ) | 67.10 | 81.42 | 36.04 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 180.5 | 189.6 | 212.7 |
| cell_fall, 0.02 pF (ps) | 179.7 | 216.5 | 247.9 |
| rise_transition, 0.02 pF (ps) | 63.6 | 63.2 | 69.4 |
| fall_transition, 0.02 pF (ps) | 49.5 | 60.1 | 58.8 |
| rise_power energy, 0.02 pF (fJ) | 52.27 | 64.72 | 91.40 |
| fall_power energy, 0.02 pF (fJ) | 66.84 | 80.08 | 49.21 |
| cell_rise slope (ps/fF) | 1.245 | 1.140 | |
| cell_fall slope (ps/fF) | 0.982 | 0.996 | |
| rise_transition slope (ps/fF) | 1.156 | 1.102 | |
| fall_transition slope (ps/fF) | 0.779 | 0.804 | |
| leakage (nW) | 30.065 | 0.080 | 19.015 |

## Leakage by transistor

Leakage in pW for each input state, from the same operating points. Each rail's column is the current of the transistors that are off (the gate within half the supply of the source or the drain) and touch that rail, times the supply, by model. The rest is junction and gate leakage.

| cell | A | leakage (pW) | off at VPWR (pW) | off at VGND (pW) | rest (pW) |
|---|---|---|---|---|---|
| burnish__inv_2 | 0 | 32.3 | none | 25.8 (nfet_01v8_lvt) | 6.5 |
| burnish__inv_2 | 1 | 4620.6 | 4613.8 (pfet_01v8) | none | 6.8 |
| sky130_fd_sc_hd__inv_2 | 0 | 15.5 | none | 9.0 (nfet_01v8) | 6.5 |
| sky130_fd_sc_hd__inv_2 | 1 | 8.3 | 1.4 (pfet_01v8_hvt) | none | 6.9 |
| burnish__buf_4 | 0 | 6945.4 | 6920.7 (pfet_01v8) | 8.4 (nfet_01v8_lvt) | 16.3 |
| burnish__buf_4 | 1 | 1677.8 | 1623.1 (pfet_01v8) | 38.7 (nfet_01v8_lvt) | 16.0 |
| sky130_fd_sc_hd__buf_4 | 0 | 25.6 | 2.8 (pfet_01v8_hvt) | 4.5 (nfet_01v8) | 18.4 |
| sky130_fd_sc_hd__buf_4 | 1 | 37.4 | 0.7 (pfet_01v8_hvt) | 18.0 (nfet_01v8) | 18.7 |
| burnish__clkbuf_8 | 0 | 11878.3 | 11829.4 (pfet_01v8) | 16.8 (nfet_01v8_lvt) | 32.2 |
| burnish__clkbuf_8 | 1 | 4735.0 | 4613.8 (pfet_01v8) | 90.4 (nfet_01v8_lvt) | 30.8 |
| sky130_fd_sc_hd__clkbuf_8 | 0 | 39.8 | 5.5 (pfet_01v8_hvt) | 0.3 (nfet_01v8) | 33.9 |
| sky130_fd_sc_hd__clkbuf_8 | 1 | 34.6 | 1.4 (pfet_01v8_hvt) | 1.2 (nfet_01v8) | 32.0 |
| burnish__clkdiff_4 | 0 | 13963.7 | 13841.4 (pfet_01v8) | 68.6 (nfet_01v8_lvt) | 53.6 |
| burnish__clkdiff_4 | 1 | 15127.8 | 14998.3 (pfet_01v8) | 77.4 (nfet_01v8_lvt) | 52.1 |
| sky130_fd_sc_hd__clkbuf_4 | 0 | 20.8 | 2.8 (pfet_01v8_hvt) | 0.2 (nfet_01v8) | 17.9 |
| sky130_fd_sc_hd__clkbuf_4 | 1 | 19.5 | 0.7 (pfet_01v8_hvt) | 0.6 (nfet_01v8) | 18.2 |
| sky130_fd_sc_hd__clkinv_4 | 0 | 13.2 | none | 0.6 (nfet_01v8) | 12.6 |
| sky130_fd_sc_hd__clkinv_4 | 1 | 24.9 | 4.2 (pfet_01v8_hvt) | none | 20.7 |
| burnish__inv_4 | 0 | 64.7 | none | 51.6 (nfet_01v8_lvt) | 13.0 |
| burnish__inv_4 | 1 | 9241.2 | 9227.6 (pfet_01v8) | none | 13.7 |
| sky130_fd_sc_hd__inv_4 | 0 | 31.1 | none | 18.0 (nfet_01v8) | 13.1 |
| sky130_fd_sc_hd__inv_4 | 1 | 16.5 | 2.8 (pfet_01v8_hvt) | none | 13.7 |
| burnish__inv_8 | 0 | 115.4 | none | 89.5 (nfet_01v8_lvt) | 25.9 |
| burnish__inv_8 | 1 | 13894.3 | 13866.5 (pfet_01v8) | none | 27.8 |
| sky130_fd_sc_hd__inv_8 | 0 | 62.2 | none | 36.0 (nfet_01v8) | 26.2 |
| sky130_fd_sc_hd__inv_8 | 1 | 33.1 | 5.5 (pfet_01v8_hvt) | none | 27.5 |
| burnish__buf_2 | 0 | 4633.3 | 4613.9 (pfet_01v8) | 8.4 (nfet_01v8_lvt) | 11.0 |
| burnish__buf_2 | 1 | 1660.5 | 1623.1 (pfet_01v8) | 25.8 (nfet_01v8_lvt) | 11.5 |
| sky130_fd_sc_hd__buf_2 | 0 | 12.5 | 1.4 (pfet_01v8_hvt) | 0.2 (nfet_01v8) | 11.0 |
| sky130_fd_sc_hd__buf_2 | 1 | 21.3 | 0.6 (pfet_01v8_hvt) | 9.0 (nfet_01v8) | 11.7 |
| burnish__buf_8 | 0 | 18527.3 | 18455.0 (pfet_01v8) | 34.2 (nfet_01v8_lvt) | 38.1 |
| burnish__buf_8 | 1 | 6378.0 | 6236.9 (pfet_01v8) | 103.3 (nfet_01v8_lvt) | 37.9 |
| sky130_fd_sc_hd__buf_8 | 0 | 57.7 | 5.5 (pfet_01v8_hvt) | 13.5 (nfet_01v8) | 38.7 |
| sky130_fd_sc_hd__buf_8 | 1 | 76.8 | 2.1 (pfet_01v8_hvt) | 36.0 (nfet_01v8) | 38.7 |
| burnish__clkbuf_4 | 0 | 6786.2 | 6759.7 (pfet_01v8) | 8.4 (nfet_01v8_lvt) | 18.1 |
| burnish__clkbuf_4 | 1 | 2376.8 | 2306.9 (pfet_01v8) | 51.6 (nfet_01v8_lvt) | 18.3 |
| burnish__clkbuf_16 | 0 | 30065.0 | 29989.1 (pfet_01v8) | 18.1 (nfet_01v8_lvt) | 57.8 |
| burnish__clkbuf_16 | 1 | 7117.9 | 6920.6 (pfet_01v8) | 134.1 (nfet_01v8_lvt) | 63.2 |
| sky130_fd_sc_hd__clkbuf_16 | 0 | 79.6 | 11.1 (pfet_01v8_hvt) | 0.6 (nfet_01v8) | 67.9 |
| sky130_fd_sc_hd__clkbuf_16 | 1 | 69.2 | 2.8 (pfet_01v8_hvt) | 2.4 (nfet_01v8) | 64.0 |


# Side by side at tt

Written by char/characterise.tcl. Every simulated figure comes from the ngspice runs of build/char/tt/GROUP/first.spice and tables.spice for this library's cells and build/char/tt/GROUP/kit.spice for the kit cells, one set for each group of cells. Both columns come from netlists that `signoff extract` wrote with resistance and capacitance, this library's through signoff/burnish.toml and the kit cells' through signoff/kit.toml. The kit Liberty column is sky130_fd_sc_hd__tt_025C_1v80, interpolated at the same point, for context.

Input slew 0.05 ns (20% to 80%). Delays and slews in ps. Energies in fJ for each output edge, less leakage and the load's C V^2; a cell with two outputs gives each half of its supply energy. Leakage in nW, the larger input state. Each slope is the change of a delay or transition from the smaller load to 0.02 pF, in ps/fF. The transition slopes measure drive, and the cell_rise slope gives the added delay of one more load on a rising output.

## burnish__inv_2 Y and sky130_fd_sc_hd__inv_2 Y

| figure | burnish__inv_2 | sky130_fd_sc_hd__inv_2 | kit Liberty |
|---|---|---|---|
| area (um2) | 5.0048 | 3.7536 | |
| input capacitance (fF) | 4.03 | 4.70 | 4.46 |
| load, 4 x own input capacitance (fF) | 16.14 | 18.81 | |
| cell_rise, 4 x own input capacitance (ps) | 88.5 | 113.9 | 93.2 |
| cell_fall, 4 x own input capacitance (ps) | 55.7 | 60.2 | 57.1 |
| rise_transition, 4 x own input capacitance (ps) | 95.5 | 118.9 | 91.8 |
| fall_transition, 4 x own input capacitance (ps) | 48.1 | 49.0 | 45.5 |
| rise_power energy, 4 x own input capacitance (fJ) | 10.65 | 12.32 | 42.92 |
| fall_power energy, 4 x own input capacitance (fJ) | -2.50 | -2.24 | -34.01 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 102.3 | 118.6 | 97.0 |
| cell_fall, 0.02 pF (ps) | 63.2 | 62.3 | 59.0 |
| rise_transition, 0.02 pF (ps) | 116.2 | 125.7 | 97.2 |
| fall_transition, 0.02 pF (ps) | 57.6 | 51.6 | 47.9 |
| rise_power energy, 0.02 pF (fJ) | 10.74 | 12.35 | 44.88 |
| fall_power energy, 0.02 pF (fJ) | -2.43 | -2.22 | -35.92 |
| cell_rise slope (ps/fF) | 3.563 | 4.007 | |
| cell_fall slope (ps/fF) | 1.937 | 1.744 | |
| rise_transition slope (ps/fF) | 5.367 | 5.690 | |
| fall_transition slope (ps/fF) | 2.447 | 2.165 | |
| leakage (nW) | 0.808 | 0.012 | 0.004 |

## burnish__buf_4 X and sky130_fd_sc_hd__buf_4 X

| figure | burnish__buf_4 | sky130_fd_sc_hd__buf_4 | kit Liberty |
|---|---|---|---|
| area (um2) | 7.5072 | 7.5072 | |
| input capacitance (fF) | 1.79 | 2.58 | 2.40 |
| load, 4 x own input capacitance (fF) | 7.15 | 10.31 | |
| cell_rise, 4 x own input capacitance (ps) | 103.7 | 120.4 | 110.7 |
| cell_fall, 4 x own input capacitance (ps) | 125.8 | 163.7 | 140.6 |
| rise_transition, 4 x own input capacitance (ps) | 46.6 | 51.0 | 43.1 |
| fall_transition, 4 x own input capacitance (ps) | 36.2 | 41.6 | 33.9 |
| rise_power energy, 4 x own input capacitance (fJ) | 15.86 | 22.45 | 38.55 |
| fall_power energy, 4 x own input capacitance (fJ) | 21.58 | 30.63 | 10.46 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 139.7 | 142.7 | 130.8 |
| cell_fall, 0.02 pF (ps) | 152.3 | 179.5 | 154.9 |
| rise_transition, 0.02 pF (ps) | 95.0 | 78.8 | 67.7 |
| fall_transition, 0.02 pF (ps) | 59.6 | 53.7 | 45.2 |
| rise_power energy, 0.02 pF (fJ) | 16.29 | 22.94 | 54.60 |
| fall_power energy, 0.02 pF (fJ) | 22.06 | 31.23 | -3.71 |
| cell_rise slope (ps/fF) | 2.805 | 2.295 | |
| cell_fall slope (ps/fF) | 2.057 | 1.630 | |
| rise_transition slope (ps/fF) | 3.766 | 2.870 | |
| fall_transition slope (ps/fF) | 1.827 | 1.250 | |
| leakage (nW) | 1.217 | 0.027 | 0.005 |

## burnish__clkbuf_8 X and sky130_fd_sc_hd__clkbuf_8 X

| figure | burnish__clkbuf_8 | sky130_fd_sc_hd__clkbuf_8 | kit Liberty |
|---|---|---|---|
| area (um2) | 13.7632 | 13.7632 | |
| input capacitance (fF) | 3.84 | 4.25 | 3.92 |
| load, 4 x own input capacitance (fF) | 15.35 | 16.99 | |
| cell_rise, 4 x own input capacitance (ps) | 107.1 | 133.6 | 129.4 |
| cell_fall, 4 x own input capacitance (ps) | 108.1 | 158.4 | 144.4 |
| rise_transition, 4 x own input capacitance (ps) | 51.0 | 53.1 | 48.3 |
| fall_transition, 4 x own input capacitance (ps) | 32.1 | 44.4 | 38.3 |
| rise_power energy, 4 x own input capacitance (fJ) | 29.20 | 40.58 | 67.15 |
| fall_power energy, 4 x own input capacitance (fJ) | 43.63 | 51.71 | 20.33 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 114.3 | 137.9 | 133.9 |
| cell_fall, 0.02 pF (ps) | 112.8 | 161.9 | 148.2 |
| rise_transition, 0.02 pF (ps) | 60.2 | 57.8 | 52.9 |
| fall_transition, 0.02 pF (ps) | 36.1 | 47.2 | 41.3 |
| rise_power energy, 0.02 pF (fJ) | 29.46 | 40.80 | 72.32 |
| fall_power energy, 0.02 pF (fJ) | 43.90 | 52.02 | 16.11 |
| cell_rise slope (ps/fF) | 1.556 | 1.433 | |
| cell_fall slope (ps/fF) | 0.999 | 1.160 | |
| rise_transition slope (ps/fF) | 1.966 | 1.559 | |
| fall_transition slope (ps/fF) | 0.842 | 0.943 | |
| leakage (nW) | 1.806 | 0.054 | 0.007 |

## burnish__clkdiff_4 CLK and sky130_fd_sc_hd__clkbuf_4 X

| figure | burnish__clkdiff_4 | sky130_fd_sc_hd__clkbuf_4 | kit Liberty |
|---|---|---|---|
| area (um2) | 23.7728 | 7.5072 | |
| input capacitance (fF) | 7.18 | 2.31 | 2.11 |
| load, 4 x own input capacitance (fF) | 28.73 | 9.23 | |
| cell_rise, 4 x own input capacitance (ps) | 215.1 | 137.6 | 131.8 |
| cell_fall, 4 x own input capacitance (ps) | 195.8 | 163.2 | 142.7 |
| rise_transition, 4 x own input capacitance (ps) | 114.6 | 52.6 | 46.4 |
| fall_transition, 4 x own input capacitance (ps) | 73.1 | 44.3 | 37.8 |
| rise_power energy, 4 x own input capacitance (fJ) | 39.39 | 20.85 | 35.33 |
| fall_power energy, 4 x own input capacitance (fJ) | 46.26 | 26.57 | 9.60 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 197.2 | 164.7 | 157.0 |
| cell_fall, 0.02 pF (ps) | 182.9 | 185.2 | 163.2 |
| rise_transition, 0.02 pF (ps) | 94.5 | 84.9 | 75.4 |
| fall_transition, 0.02 pF (ps) | 60.9 | 64.0 | 56.5 |
| rise_power energy, 0.02 pF (fJ) | 38.30 | 21.36 | 53.16 |
| fall_power energy, 0.02 pF (fJ) | 44.88 | 27.30 | -6.49 |
| cell_rise slope (ps/fF) | 2.052 | 2.522 | |
| cell_fall slope (ps/fF) | 1.476 | 2.051 | |
| rise_transition slope (ps/fF) | 2.301 | 3.003 | |
| fall_transition slope (ps/fF) | 1.393 | 1.825 | |
| leakage (nW) | 2.586 | 0.027 | 0.005 |

## burnish__clkdiff_4 CLK_N and sky130_fd_sc_hd__clkinv_4 Y

| figure | burnish__clkdiff_4 | sky130_fd_sc_hd__clkinv_4 | kit Liberty |
|---|---|---|---|
| area (um2) | 23.7728 | 8.7584 | |
| input capacitance (fF) | 7.18 | 11.06 | 10.22 |
| load, 4 x own input capacitance (fF) | 28.73 | 44.25 | |
| cell_rise, 4 x own input capacitance (ps) | 209.0 | 100.1 | 93.6 |
| cell_fall, 4 x own input capacitance (ps) | 203.9 | 97.9 | 94.8 |
| rise_transition, 4 x own input capacitance (ps) | 104.1 | 102.0 | 91.7 |
| fall_transition, 4 x own input capacitance (ps) | 65.0 | 95.0 | 90.1 |
| rise_power energy, 4 x own input capacitance (fJ) | 46.26 | 32.25 | 104.26 |
| fall_power energy, 4 x own input capacitance (fJ) | 39.39 | -6.65 | -81.18 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 190.9 | 65.3 | 61.9 |
| cell_fall, 0.02 pF (ps) | 191.8 | 62.6 | 60.9 |
| rise_transition, 0.02 pF (ps) | 82.0 | 52.1 | 46.4 |
| fall_transition, 0.02 pF (ps) | 53.1 | 48.2 | 45.5 |
| rise_power energy, 0.02 pF (fJ) | 44.88 | 31.49 | 64.65 |
| fall_power energy, 0.02 pF (fJ) | 38.30 | -7.72 | -42.78 |
| cell_rise slope (ps/fF) | 2.076 | 1.436 | |
| cell_fall slope (ps/fF) | 1.378 | 1.454 | |
| rise_transition slope (ps/fF) | 2.532 | 2.061 | |
| fall_transition slope (ps/fF) | 1.356 | 1.928 | |
| leakage (nW) | 2.586 | 0.036 | 0.004 |

## burnish__inv_4 Y and sky130_fd_sc_hd__inv_4 Y

| figure | burnish__inv_4 | sky130_fd_sc_hd__inv_4 | kit Liberty |
|---|---|---|---|
| area (um2) | 7.5072 | 6.2560 | |
| input capacitance (fF) | 7.94 | 9.59 | 9.00 |
| load, 4 x own input capacitance (fF) | 31.75 | 38.38 | |
| cell_rise, 4 x own input capacitance (ps) | 91.1 | 122.7 | 107.7 |
| cell_fall, 4 x own input capacitance (ps) | 57.8 | 64.3 | 59.8 |
| rise_transition, 4 x own input capacitance (ps) | 97.6 | 131.0 | 110.4 |
| fall_transition, 4 x own input capacitance (ps) | 49.2 | 55.2 | 50.2 |
| rise_power energy, 4 x own input capacitance (fJ) | 20.98 | 25.60 | 87.49 |
| fall_power energy, 4 x own input capacitance (fJ) | -4.98 | -4.45 | -68.68 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 69.3 | 82.8 | 73.6 |
| cell_fall, 0.02 pF (ps) | 45.9 | 46.8 | 43.9 |
| rise_transition, 0.02 pF (ps) | 65.1 | 74.6 | 62.5 |
| fall_transition, 0.02 pF (ps) | 34.9 | 33.3 | 30.7 |
| rise_power energy, 0.02 pF (fJ) | 20.61 | 24.84 | 57.43 |
| fall_power energy, 0.02 pF (fJ) | -5.34 | -5.02 | -39.49 |
| cell_rise slope (ps/fF) | 1.854 | 2.171 | |
| cell_fall slope (ps/fF) | 1.011 | 0.950 | |
| rise_transition slope (ps/fF) | 2.763 | 3.068 | |
| fall_transition slope (ps/fF) | 1.225 | 1.193 | |
| leakage (nW) | 1.616 | 0.024 | 0.004 |

## burnish__inv_8 Y and sky130_fd_sc_hd__inv_8 Y

| figure | burnish__inv_8 | sky130_fd_sc_hd__inv_8 | kit Liberty |
|---|---|---|---|
| area (um2) | 11.2608 | 11.2608 | |
| input capacitance (fF) | 14.82 | 19.13 | 17.65 |
| load, 4 x own input capacitance (fF) | 59.29 | 76.54 | |
| cell_rise, 4 x own input capacitance (ps) | 98.0 | 122.8 | 117.2 |
| cell_fall, 4 x own input capacitance (ps) | 56.9 | 64.9 | 61.1 |
| rise_transition, 4 x own input capacitance (ps) | 109.4 | 131.5 | 121.1 |
| fall_transition, 4 x own input capacitance (ps) | 51.0 | 56.2 | 50.8 |
| rise_power energy, 4 x own input capacitance (fJ) | 38.09 | 51.39 | 176.20 |
| fall_power energy, 4 x own input capacitance (fJ) | -6.93 | -8.55 | -135.85 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 54.2 | 60.9 | 59.0 |
| cell_fall, 0.02 pF (ps) | 34.1 | 36.8 | 34.4 |
| rise_transition, 0.02 pF (ps) | 45.1 | 44.2 | 40.4 |
| fall_transition, 0.02 pF (ps) | 25.5 | 23.3 | 21.5 |
| rise_power energy, 0.02 pF (fJ) | 36.54 | 48.42 | 82.07 |
| fall_power energy, 0.02 pF (fJ) | -8.47 | -11.19 | -47.10 |
| cell_rise slope (ps/fF) | 1.114 | 1.095 | |
| cell_fall slope (ps/fF) | 0.580 | 0.496 | |
| rise_transition slope (ps/fF) | 1.636 | 1.544 | |
| fall_transition slope (ps/fF) | 0.649 | 0.581 | |
| leakage (nW) | 2.131 | 0.048 | 0.006 |

## burnish__buf_2 X and sky130_fd_sc_hd__buf_2 X

| figure | burnish__buf_2 | sky130_fd_sc_hd__buf_2 | kit Liberty |
|---|---|---|---|
| area (um2) | 6.2560 | 5.0048 | |
| input capacitance (fF) | 1.80 | 1.92 | 1.73 |
| load, 4 x own input capacitance (fF) | 7.22 | 7.68 | |
| cell_rise, 4 x own input capacitance (ps) | 97.1 | 121.7 | 110.9 |
| cell_fall, 4 x own input capacitance (ps) | 112.7 | 153.0 | 129.8 |
| rise_transition, 4 x own input capacitance (ps) | 51.4 | 61.6 | 49.4 |
| fall_transition, 4 x own input capacitance (ps) | 36.3 | 42.4 | 35.2 |
| rise_power energy, 4 x own input capacitance (fJ) | 10.18 | 11.46 | 23.48 |
| fall_power energy, 4 x own input capacitance (fJ) | 16.13 | 17.52 | 3.46 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 143.2 | 172.8 | 153.0 |
| cell_fall, 0.02 pF (ps) | 144.0 | 183.3 | 156.1 |
| rise_transition, 0.02 pF (ps) | 118.0 | 132.1 | 106.0 |
| fall_transition, 0.02 pF (ps) | 67.9 | 70.2 | 60.5 |
| rise_power energy, 0.02 pF (fJ) | 10.43 | 11.80 | 43.51 |
| fall_power energy, 0.02 pF (fJ) | 16.41 | 17.92 | -15.56 |
| cell_rise slope (ps/fF) | 3.605 | 4.146 | |
| cell_fall slope (ps/fF) | 2.446 | 2.460 | |
| rise_transition slope (ps/fF) | 5.212 | 5.719 | |
| fall_transition slope (ps/fF) | 2.476 | 2.259 | |
| leakage (nW) | 0.813 | 0.015 | 0.004 |

## burnish__buf_8 X and sky130_fd_sc_hd__buf_8 X

| figure | burnish__buf_8 | sky130_fd_sc_hd__buf_8 | kit Liberty |
|---|---|---|---|
| area (um2) | 15.0144 | 15.0144 | |
| input capacitance (fF) | 5.71 | 7.34 | 7.01 |
| load, 4 x own input capacitance (fF) | 22.84 | 29.36 | |
| cell_rise, 4 x own input capacitance (ps) | 96.6 | 118.6 | 112.1 |
| cell_fall, 4 x own input capacitance (ps) | 113.6 | 142.8 | 132.8 |
| rise_transition, 4 x own input capacitance (ps) | 48.4 | 65.4 | 60.3 |
| fall_transition, 4 x own input capacitance (ps) | 35.3 | 43.0 | 37.6 |
| rise_power energy, 4 x own input capacitance (fJ) | 38.02 | 45.18 | 91.00 |
| fall_power energy, 4 x own input capacitance (fJ) | 56.23 | 68.81 | 16.63 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 93.5 | 107.3 | 101.3 |
| cell_fall, 0.02 pF (ps) | 111.2 | 135.5 | 126.0 |
| rise_transition, 0.02 pF (ps) | 44.5 | 51.0 | 46.4 |
| fall_transition, 0.02 pF (ps) | 33.2 | 36.9 | 31.6 |
| rise_power energy, 0.02 pF (fJ) | 37.84 | 44.44 | 75.37 |
| fall_power energy, 0.02 pF (fJ) | 56.03 | 68.02 | 30.41 |
| cell_rise slope (ps/fF) | 1.094 | 1.206 | |
| cell_fall slope (ps/fF) | 0.845 | 0.789 | |
| rise_transition slope (ps/fF) | 1.385 | 1.546 | |
| fall_transition slope (ps/fF) | 0.741 | 0.648 | |
| leakage (nW) | 3.248 | 0.058 | 0.007 |

## burnish__clkbuf_4 X and sky130_fd_sc_hd__clkbuf_4 X

| figure | burnish__clkbuf_4 | sky130_fd_sc_hd__clkbuf_4 | kit Liberty |
|---|---|---|---|
| area (um2) | 8.7584 | 7.5072 | |
| input capacitance (fF) | 2.00 | 2.31 | 2.11 |
| load, 4 x own input capacitance (fF) | 8.00 | 9.23 | |
| cell_rise, 4 x own input capacitance (ps) | 112.0 | 137.6 | 131.8 |
| cell_fall, 4 x own input capacitance (ps) | 116.1 | 163.2 | 142.7 |
| rise_transition, 4 x own input capacitance (ps) | 47.4 | 52.6 | 46.4 |
| fall_transition, 4 x own input capacitance (ps) | 32.2 | 44.3 | 37.8 |
| rise_power energy, 4 x own input capacitance (fJ) | 17.55 | 20.85 | 35.33 |
| fall_power energy, 4 x own input capacitance (fJ) | 25.01 | 26.57 | 9.60 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 142.5 | 164.7 | 157.0 |
| cell_fall, 0.02 pF (ps) | 136.1 | 185.2 | 163.2 |
| rise_transition, 0.02 pF (ps) | 86.9 | 84.9 | 75.4 |
| fall_transition, 0.02 pF (ps) | 49.3 | 64.0 | 56.5 |
| rise_power energy, 0.02 pF (fJ) | 17.97 | 21.36 | 53.16 |
| fall_power energy, 0.02 pF (fJ) | 25.46 | 27.30 | -6.49 |
| cell_rise slope (ps/fF) | 2.545 | 2.522 | |
| cell_fall slope (ps/fF) | 1.665 | 2.051 | |
| rise_transition slope (ps/fF) | 3.292 | 3.003 | |
| fall_transition slope (ps/fF) | 1.422 | 1.825 | |
| leakage (nW) | 1.032 | 0.027 | 0.005 |

## burnish__clkbuf_16 X and sky130_fd_sc_hd__clkbuf_16 X

| figure | burnish__clkbuf_16 | sky130_fd_sc_hd__clkbuf_16 | kit Liberty |
|---|---|---|---|
| area (um2) | 25.0240 | 25.0240 | |
| input capacitance (fF) | 6.25 | 8.17 | 7.40 |
| load, 4 x own input capacitance (fF) | 25.00 | 32.68 | |
| cell_rise, 4 x own input capacitance (ps) | 128.3 | 135.9 | 138.4 |
| cell_fall, 4 x own input capacitance (ps) | 135.5 | 161.9 | 158.5 |
| rise_transition, 4 x own input capacitance (ps) | 49.8 | 54.6 | 55.2 |
| fall_transition, 4 x own input capacitance (ps) | 37.7 | 47.5 | 43.7 |
| rise_power energy, 4 x own input capacitance (fJ) | 64.95 | 80.98 | 132.66 |
| fall_power energy, 4 x own input capacitance (fJ) | 86.77 | 102.93 | 42.81 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 123.8 | 125.6 | 127.3 |
| cell_fall, 0.02 pF (ps) | 132.1 | 153.4 | 149.4 |
| rise_transition, 0.02 pF (ps) | 45.3 | 43.9 | 43.2 |
| fall_transition, 0.02 pF (ps) | 35.0 | 41.0 | 36.2 |
| rise_power energy, 0.02 pF (fJ) | 64.85 | 79.71 | 111.09 |
| fall_power energy, 0.02 pF (fJ) | 86.82 | 101.39 | 61.04 |
| cell_rise slope (ps/fF) | 0.900 | 0.812 | |
| cell_fall slope (ps/fF) | 0.693 | 0.670 | |
| rise_transition slope (ps/fF) | 0.906 | 0.849 | |
| fall_transition slope (ps/fF) | 0.533 | 0.508 | |
| leakage (nW) | 5.266 | 0.108 | 0.012 |

## Leakage by transistor

Leakage in pW for each input state, from the same operating points. Each rail's column is the current of the transistors that are off (the gate within half the supply of the source or the drain) and touch that rail, times the supply, by model. The rest is junction and gate leakage.

| cell | A | leakage (pW) | off at VPWR (pW) | off at VGND (pW) | rest (pW) |
|---|---|---|---|---|---|
| burnish__inv_2 | 0 | 10.7 | none | 4.2 (nfet_01v8_lvt) | 6.5 |
| burnish__inv_2 | 1 | 808.2 | 797.0 (pfet_01v8) | none | 11.2 |
| sky130_fd_sc_hd__inv_2 | 0 | 6.9 | none | 0.4 (nfet_01v8) | 6.5 |
| sky130_fd_sc_hd__inv_2 | 1 | 11.9 | 0.0 (pfet_01v8_hvt) | none | 11.9 |
| burnish__buf_4 | 0 | 1217.0 | 1195.4 (pfet_01v8) | 1.5 (nfet_01v8_lvt) | 20.0 |
| burnish__buf_4 | 1 | 258.1 | 236.7 (pfet_01v8) | 6.3 (nfet_01v8_lvt) | 15.2 |
| sky130_fd_sc_hd__buf_4 | 0 | 27.2 | 0.0 (pfet_01v8_hvt) | 0.2 (nfet_01v8) | 27.0 |
| sky130_fd_sc_hd__buf_4 | 1 | 19.7 | 0.0 (pfet_01v8_hvt) | 0.8 (nfet_01v8) | 18.9 |
| burnish__clkbuf_8 | 0 | 1806.5 | 1758.4 (pfet_01v8) | 3.0 (nfet_01v8_lvt) | 45.1 |
| burnish__clkbuf_8 | 1 | 845.4 | 797.0 (pfet_01v8) | 14.6 (nfet_01v8_lvt) | 33.9 |
| sky130_fd_sc_hd__clkbuf_8 | 0 | 54.2 | 0.1 (pfet_01v8_hvt) | 0.1 (nfet_01v8) | 54.0 |
| sky130_fd_sc_hd__clkbuf_8 | 1 | 38.3 | 0.0 (pfet_01v8_hvt) | 0.4 (nfet_01v8) | 37.8 |
| burnish__clkdiff_4 | 0 | 2458.4 | 2390.9 (pfet_01v8) | 10.8 (nfet_01v8_lvt) | 56.6 |
| burnish__clkdiff_4 | 1 | 2586.4 | 2515.4 (pfet_01v8) | 12.5 (nfet_01v8_lvt) | 58.5 |
| sky130_fd_sc_hd__clkbuf_4 | 0 | 27.1 | 0.0 (pfet_01v8_hvt) | 0.1 (nfet_01v8) | 27.0 |
| sky130_fd_sc_hd__clkbuf_4 | 1 | 19.1 | 0.0 (pfet_01v8_hvt) | 0.2 (nfet_01v8) | 18.9 |
| sky130_fd_sc_hd__clkinv_4 | 0 | 13.2 | none | 0.2 (nfet_01v8) | 13.0 |
| sky130_fd_sc_hd__clkinv_4 | 1 | 35.7 | 0.0 (pfet_01v8_hvt) | none | 35.6 |
| burnish__inv_4 | 0 | 21.3 | none | 8.3 (nfet_01v8_lvt) | 13.0 |
| burnish__inv_4 | 1 | 1616.3 | 1593.9 (pfet_01v8) | none | 22.4 |
| sky130_fd_sc_hd__inv_4 | 0 | 13.8 | none | 0.8 (nfet_01v8) | 13.0 |
| sky130_fd_sc_hd__inv_4 | 1 | 23.8 | 0.0 (pfet_01v8_hvt) | none | 23.8 |
| burnish__inv_8 | 0 | 40.9 | none | 14.9 (nfet_01v8_lvt) | 25.9 |
| burnish__inv_8 | 1 | 2130.7 | 2086.5 (pfet_01v8) | none | 44.1 |
| sky130_fd_sc_hd__inv_8 | 0 | 27.6 | none | 1.6 (nfet_01v8) | 25.9 |
| sky130_fd_sc_hd__inv_8 | 1 | 47.6 | 0.1 (pfet_01v8_hvt) | none | 47.5 |
| burnish__buf_2 | 0 | 812.9 | 797.0 (pfet_01v8) | 1.5 (nfet_01v8_lvt) | 14.4 |
| burnish__buf_2 | 1 | 252.8 | 236.7 (pfet_01v8) | 4.2 (nfet_01v8_lvt) | 12.0 |
| sky130_fd_sc_hd__buf_2 | 0 | 15.2 | 0.0 (pfet_01v8_hvt) | 0.1 (nfet_01v8) | 15.1 |
| sky130_fd_sc_hd__buf_2 | 1 | 12.7 | 0.0 (pfet_01v8_hvt) | 0.4 (nfet_01v8) | 12.3 |
| burnish__buf_8 | 0 | 3248.0 | 3187.8 (pfet_01v8) | 5.7 (nfet_01v8_lvt) | 54.5 |
| burnish__buf_8 | 1 | 1092.9 | 1033.6 (pfet_01v8) | 16.7 (nfet_01v8_lvt) | 42.6 |
| sky130_fd_sc_hd__buf_8 | 0 | 57.9 | 0.1 (pfet_01v8_hvt) | 0.6 (nfet_01v8) | 57.2 |
| sky130_fd_sc_hd__buf_8 | 1 | 45.4 | 0.0 (pfet_01v8_hvt) | 1.6 (nfet_01v8) | 43.7 |
| burnish__clkbuf_4 | 0 | 1031.6 | 1004.8 (pfet_01v8) | 1.5 (nfet_01v8_lvt) | 25.3 |
| burnish__clkbuf_4 | 1 | 425.4 | 398.5 (pfet_01v8) | 8.3 (nfet_01v8_lvt) | 18.6 |
| burnish__clkbuf_16 | 0 | 5266.1 | 5180.2 (pfet_01v8) | 3.2 (nfet_01v8_lvt) | 82.7 |
| burnish__clkbuf_16 | 1 | 1288.0 | 1195.4 (pfet_01v8) | 23.9 (nfet_01v8_lvt) | 68.7 |
| sky130_fd_sc_hd__clkbuf_16 | 0 | 108.3 | 0.1 (pfet_01v8_hvt) | 0.2 (nfet_01v8) | 108.0 |
| sky130_fd_sc_hd__clkbuf_16 | 1 | 76.5 | 0.0 (pfet_01v8_hvt) | 0.9 (nfet_01v8) | 75.6 |


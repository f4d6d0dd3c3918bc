# Side by side at tt

Written by char/characterise.tcl. Every simulated figure comes from the ngspice runs of build/char/tt/GROUP/char.spice, one for each group of cells, on the netlists of `signoff extract`. The kit Liberty column is sky130_fd_sc_hd__tt_025C_1v80, interpolated at the same point, for context.

Input slew 0.05 ns (20% to 80%). Delays and slews in ps. Energies in fJ for each output edge, less leakage and the load's C V^2; a cell with two outputs gives each half of its supply energy. Leakage in nW, the larger input state. Each slope is the change of a delay or transition from the smaller load to 0.02 pF, in ps/fF. The transition slopes measure drive, and the cell_rise slope gives the added delay of one more load on a rising output.

## burnish__inv_2 Y and sky130_fd_sc_hd__inv_2 Y

| figure | burnish__inv_2 | sky130_fd_sc_hd__inv_2 | kit Liberty |
|---|---|---|---|
| area (um2) | 5.0048 | 3.7536 | |
| input capacitance (fF) | 4.04 | 4.69 | 4.46 |
| load, 4 x own input capacitance (fF) | 16.14 | 18.75 | |
| cell_rise, 4 x own input capacitance (ps) | 80.1 | 106.4 | 93.1 |
| cell_fall, 4 x own input capacitance (ps) | 51.4 | 56.4 | 57.0 |
| rise_transition, 4 x own input capacitance (ps) | 82.9 | 109.0 | 91.6 |
| fall_transition, 4 x own input capacitance (ps) | 42.6 | 44.6 | 45.3 |
| rise_power energy, 4 x own input capacitance (fJ) | 10.58 | 12.24 | 42.83 |
| fall_power energy, 4 x own input capacitance (fJ) | -2.51 | -2.24 | -33.92 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 92.3 | 111.1 | 97.0 |
| cell_fall, 0.02 pF (ps) | 58.2 | 58.4 | 59.0 |
| rise_transition, 0.02 pF (ps) | 100.9 | 115.6 | 97.2 |
| fall_transition, 0.02 pF (ps) | 50.8 | 47.1 | 47.9 |
| rise_power energy, 0.02 pF (fJ) | 10.66 | 12.28 | 44.88 |
| fall_power energy, 0.02 pF (fJ) | -2.43 | -2.21 | -35.92 |
| cell_rise slope (ps/fF) | 3.162 | 3.737 | |
| cell_fall slope (ps/fF) | 1.764 | 1.614 | |
| rise_transition slope (ps/fF) | 4.663 | 5.249 | |
| fall_transition slope (ps/fF) | 2.129 | 1.965 | |
| leakage (nW) | 0.808 | 0.012 | 0.004 |

## burnish__buf_4 X and sky130_fd_sc_hd__buf_4 X

| figure | burnish__buf_4 | sky130_fd_sc_hd__buf_4 | kit Liberty |
|---|---|---|---|
| area (um2) | 7.5072 | 7.5072 | |
| input capacitance (fF) | 1.79 | 2.57 | 2.40 |
| load, 4 x own input capacitance (fF) | 7.14 | 10.30 | |
| cell_rise, 4 x own input capacitance (ps) | 93.4 | 108.1 | 110.7 |
| cell_fall, 4 x own input capacitance (ps) | 116.2 | 151.0 | 140.6 |
| rise_transition, 4 x own input capacitance (ps) | 37.1 | 42.7 | 43.1 |
| fall_transition, 4 x own input capacitance (ps) | 31.7 | 36.3 | 33.9 |
| rise_power energy, 4 x own input capacitance (fJ) | 16.01 | 22.69 | 38.53 |
| fall_power energy, 4 x own input capacitance (fJ) | 21.64 | 30.81 | 10.48 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 122.2 | 127.4 | 130.8 |
| cell_fall, 0.02 pF (ps) | 139.7 | 165.1 | 154.9 |
| rise_transition, 0.02 pF (ps) | 74.4 | 66.8 | 67.7 |
| fall_transition, 0.02 pF (ps) | 51.2 | 46.4 | 45.2 |
| rise_power energy, 0.02 pF (fJ) | 16.58 | 23.32 | 54.60 |
| fall_power energy, 0.02 pF (fJ) | 22.23 | 31.54 | -3.71 |
| cell_rise slope (ps/fF) | 2.246 | 1.991 | |
| cell_fall slope (ps/fF) | 1.826 | 1.449 | |
| rise_transition slope (ps/fF) | 2.905 | 2.480 | |
| fall_transition slope (ps/fF) | 1.519 | 1.050 | |
| leakage (nW) | 1.217 | 0.027 | 0.005 |

## burnish__clkbuf_8 X and sky130_fd_sc_hd__clkbuf_8 X

| figure | burnish__clkbuf_8 | sky130_fd_sc_hd__clkbuf_8 | kit Liberty |
|---|---|---|---|
| area (um2) | 13.7632 | 13.7632 | |
| input capacitance (fF) | 3.83 | 4.24 | 3.92 |
| load, 4 x own input capacitance (fF) | 15.32 | 16.96 | |
| cell_rise, 4 x own input capacitance (ps) | 93.9 | 119.6 | 129.3 |
| cell_fall, 4 x own input capacitance (ps) | 96.2 | 144.3 | 144.4 |
| rise_transition, 4 x own input capacitance (ps) | 39.3 | 41.5 | 48.2 |
| fall_transition, 4 x own input capacitance (ps) | 26.4 | 37.3 | 38.3 |
| rise_power energy, 4 x own input capacitance (fJ) | 29.35 | 40.90 | 67.10 |
| fall_power energy, 4 x own input capacitance (fJ) | 43.49 | 51.59 | 20.37 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 99.6 | 123.0 | 133.9 |
| cell_fall, 0.02 pF (ps) | 100.2 | 147.4 | 148.2 |
| rise_transition, 0.02 pF (ps) | 46.3 | 45.2 | 52.9 |
| fall_transition, 0.02 pF (ps) | 29.5 | 39.8 | 41.3 |
| rise_power energy, 0.02 pF (fJ) | 29.60 | 41.12 | 72.32 |
| fall_power energy, 0.02 pF (fJ) | 43.82 | 51.88 | 16.11 |
| cell_rise slope (ps/fF) | 1.213 | 1.132 | |
| cell_fall slope (ps/fF) | 0.852 | 1.018 | |
| rise_transition slope (ps/fF) | 1.493 | 1.206 | |
| fall_transition slope (ps/fF) | 0.659 | 0.818 | |
| leakage (nW) | 1.806 | 0.054 | 0.007 |

## burnish__clkdiff_4 CLK and sky130_fd_sc_hd__clkbuf_4 X

| figure | burnish__clkdiff_4 | sky130_fd_sc_hd__clkbuf_4 | kit Liberty |
|---|---|---|---|
| area (um2) | 18.7680 | 7.5072 | |
| input capacitance (fF) | 5.71 | 2.30 | 2.11 |
| load, 4 x own input capacitance (fF) | 22.84 | 9.22 | |
| cell_rise, 4 x own input capacitance (ps) | 166.2 | 125.6 | 131.8 |
| cell_fall, 4 x own input capacitance (ps) | 172.6 | 151.0 | 142.7 |
| rise_transition, 4 x own input capacitance (ps) | 83.4 | 43.5 | 46.3 |
| fall_transition, 4 x own input capacitance (ps) | 55.2 | 39.0 | 37.8 |
| rise_power energy, 4 x own input capacitance (fJ) | 21.33 | 20.98 | 35.30 |
| fall_power energy, 4 x own input capacitance (fJ) | 28.37 | 26.63 | 9.63 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 160.3 | 148.4 | 157.0 |
| cell_fall, 0.02 pF (ps) | 168.4 | 170.9 | 163.2 |
| rise_transition, 0.02 pF (ps) | 76.1 | 69.6 | 75.4 |
| fall_transition, 0.02 pF (ps) | 51.9 | 56.0 | 56.5 |
| rise_power energy, 0.02 pF (fJ) | 21.24 | 21.60 | 53.16 |
| fall_power energy, 0.02 pF (fJ) | 28.29 | 27.47 | -6.49 |
| cell_rise slope (ps/fF) | 2.102 | 2.115 | |
| cell_fall slope (ps/fF) | 1.489 | 1.847 | |
| rise_transition slope (ps/fF) | 2.556 | 2.423 | |
| fall_transition slope (ps/fF) | 1.166 | 1.577 | |
| leakage (nW) | 1.739 | 0.027 | 0.005 |

## burnish__clkdiff_4 CLK_N and sky130_fd_sc_hd__clkinv_4 Y

| figure | burnish__clkdiff_4 | sky130_fd_sc_hd__clkinv_4 | kit Liberty |
|---|---|---|---|
| area (um2) | 18.7680 | 8.7584 | |
| input capacitance (fF) | 5.71 | 11.05 | 10.22 |
| load, 4 x own input capacitance (fF) | 22.84 | 44.22 | |
| cell_rise, 4 x own input capacitance (ps) | 174.3 | 89.5 | 93.6 |
| cell_fall, 4 x own input capacitance (ps) | 161.2 | 90.0 | 94.8 |
| rise_transition, 4 x own input capacitance (ps) | 70.7 | 86.3 | 91.7 |
| fall_transition, 4 x own input capacitance (ps) | 49.1 | 83.0 | 90.0 |
| rise_power energy, 4 x own input capacitance (fJ) | 28.37 | 32.14 | 104.21 |
| fall_power energy, 4 x own input capacitance (fJ) | 21.33 | -6.68 | -81.13 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 169.2 | 59.3 | 61.9 |
| cell_fall, 0.02 pF (ps) | 157.3 | 58.1 | 60.9 |
| rise_transition, 0.02 pF (ps) | 64.0 | 44.2 | 46.4 |
| fall_transition, 0.02 pF (ps) | 45.8 | 42.6 | 45.5 |
| rise_power energy, 0.02 pF (fJ) | 28.29 | 31.33 | 64.65 |
| fall_power energy, 0.02 pF (fJ) | 21.24 | -7.87 | -42.78 |
| cell_rise slope (ps/fF) | 1.796 | 1.248 | |
| cell_fall slope (ps/fF) | 1.353 | 1.318 | |
| rise_transition slope (ps/fF) | 2.366 | 1.738 | |
| fall_transition slope (ps/fF) | 1.132 | 1.669 | |
| leakage (nW) | 1.739 | 0.036 | 0.004 |

## burnish__inv_4 Y and sky130_fd_sc_hd__inv_4 Y

| figure | burnish__inv_4 | sky130_fd_sc_hd__inv_4 | kit Liberty |
|---|---|---|---|
| area (um2) | 7.5072 | 6.2560 | |
| input capacitance (fF) | 7.95 | 9.57 | 9.00 |
| load, 4 x own input capacitance (fF) | 31.82 | 38.30 | |
| cell_rise, 4 x own input capacitance (ps) | 79.1 | 108.5 | 107.5 |
| cell_fall, 4 x own input capacitance (ps) | 50.8 | 57.3 | 59.8 |
| rise_transition, 4 x own input capacitance (ps) | 81.6 | 111.4 | 110.2 |
| fall_transition, 4 x own input capacitance (ps) | 42.0 | 45.5 | 50.1 |
| rise_power energy, 4 x own input capacitance (fJ) | 20.78 | 25.31 | 87.36 |
| fall_power energy, 4 x own input capacitance (fJ) | -5.05 | -4.55 | -68.55 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 60.4 | 74.1 | 73.6 |
| cell_fall, 0.02 pF (ps) | 40.3 | 42.4 | 43.9 |
| rise_transition, 0.02 pF (ps) | 54.7 | 63.4 | 62.5 |
| fall_transition, 0.02 pF (ps) | 30.5 | 28.6 | 30.7 |
| rise_power energy, 0.02 pF (fJ) | 20.43 | 24.56 | 57.43 |
| fall_power energy, 0.02 pF (fJ) | -5.44 | -5.18 | -39.49 |
| cell_rise slope (ps/fF) | 1.581 | 1.881 | |
| cell_fall slope (ps/fF) | 0.896 | 0.815 | |
| rise_transition slope (ps/fF) | 2.275 | 2.622 | |
| fall_transition slope (ps/fF) | 0.977 | 0.925 | |
| leakage (nW) | 1.616 | 0.024 | 0.004 |

## burnish__inv_8 Y and sky130_fd_sc_hd__inv_8 Y

| figure | burnish__inv_8 | sky130_fd_sc_hd__inv_8 | kit Liberty |
|---|---|---|---|
| area (um2) | 11.2608 | 11.2608 | |
| input capacitance (fF) | 13.90 | 19.10 | 17.65 |
| load, 4 x own input capacitance (fF) | 55.58 | 76.41 | |
| cell_rise, 4 x own input capacitance (ps) | 82.7 | 108.6 | 117.1 |
| cell_fall, 4 x own input capacitance (ps) | 49.0 | 57.4 | 61.1 |
| rise_transition, 4 x own input capacitance (ps) | 86.4 | 111.3 | 120.9 |
| fall_transition, 4 x own input capacitance (ps) | 40.2 | 45.5 | 50.7 |
| rise_power energy, 4 x own input capacitance (fJ) | 35.97 | 50.96 | 175.99 |
| fall_power energy, 4 x own input capacitance (fJ) | -8.00 | -8.64 | -135.65 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 48.7 | 55.4 | 59.0 |
| cell_fall, 0.02 pF (ps) | 30.2 | 33.0 | 34.4 |
| rise_transition, 0.02 pF (ps) | 38.5 | 38.0 | 40.4 |
| fall_transition, 0.02 pF (ps) | 22.7 | 20.6 | 21.5 |
| rise_power energy, 0.02 pF (fJ) | 34.76 | 48.17 | 82.07 |
| fall_power energy, 0.02 pF (fJ) | -9.40 | -11.41 | -47.10 |
| cell_rise slope (ps/fF) | 0.956 | 0.944 | |
| cell_fall slope (ps/fF) | 0.530 | 0.433 | |
| rise_transition slope (ps/fF) | 1.347 | 1.300 | |
| fall_transition slope (ps/fF) | 0.491 | 0.441 | |
| leakage (nW) | 2.131 | 0.048 | 0.006 |

## burnish__buf_2 X and sky130_fd_sc_hd__buf_2 X

| figure | burnish__buf_2 | sky130_fd_sc_hd__buf_2 | kit Liberty |
|---|---|---|---|
| area (um2) | 6.2560 | 5.0048 | |
| input capacitance (fF) | 1.80 | 1.92 | 1.73 |
| load, 4 x own input capacitance (fF) | 7.21 | 7.67 | |
| cell_rise, 4 x own input capacitance (ps) | 89.4 | 112.8 | 110.8 |
| cell_fall, 4 x own input capacitance (ps) | 105.2 | 144.6 | 129.7 |
| rise_transition, 4 x own input capacitance (ps) | 44.2 | 54.4 | 49.4 |
| fall_transition, 4 x own input capacitance (ps) | 32.3 | 38.3 | 35.2 |
| rise_power energy, 4 x own input capacitance (fJ) | 10.38 | 11.65 | 23.46 |
| fall_power energy, 4 x own input capacitance (fJ) | 16.35 | 17.68 | 3.47 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 130.6 | 159.8 | 153.0 |
| cell_fall, 0.02 pF (ps) | 133.7 | 172.4 | 156.1 |
| rise_transition, 0.02 pF (ps) | 102.3 | 117.8 | 106.0 |
| fall_transition, 0.02 pF (ps) | 59.8 | 62.7 | 60.5 |
| rise_power energy, 0.02 pF (fJ) | 10.84 | 12.19 | 43.51 |
| fall_power energy, 0.02 pF (fJ) | 16.75 | 18.22 | -15.56 |
| cell_rise slope (ps/fF) | 3.216 | 3.808 | |
| cell_fall slope (ps/fF) | 2.229 | 2.253 | |
| rise_transition slope (ps/fF) | 4.545 | 5.142 | |
| fall_transition slope (ps/fF) | 2.149 | 1.984 | |
| leakage (nW) | 0.813 | 0.015 | 0.004 |

## burnish__buf_8 X and sky130_fd_sc_hd__buf_8 X

| figure | burnish__buf_8 | sky130_fd_sc_hd__buf_8 | kit Liberty |
|---|---|---|---|
| area (um2) | 15.0144 | 15.0144 | |
| input capacitance (fF) | 5.70 | 7.33 | 7.01 |
| load, 4 x own input capacitance (fF) | 22.80 | 29.31 | |
| cell_rise, 4 x own input capacitance (ps) | 82.4 | 101.3 | 112.1 |
| cell_fall, 4 x own input capacitance (ps) | 98.9 | 126.7 | 132.8 |
| rise_transition, 4 x own input capacitance (ps) | 37.4 | 51.6 | 60.2 |
| fall_transition, 4 x own input capacitance (ps) | 28.5 | 34.0 | 37.5 |
| rise_power energy, 4 x own input capacitance (fJ) | 38.33 | 45.72 | 90.93 |
| fall_power energy, 4 x own input capacitance (fJ) | 56.20 | 69.17 | 16.70 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 80.0 | 92.1 | 101.3 |
| cell_fall, 0.02 pF (ps) | 96.9 | 120.5 | 126.0 |
| rise_transition, 0.02 pF (ps) | 34.3 | 39.8 | 46.4 |
| fall_transition, 0.02 pF (ps) | 26.9 | 29.2 | 31.6 |
| rise_power energy, 0.02 pF (fJ) | 38.17 | 44.97 | 75.37 |
| fall_power energy, 0.02 pF (fJ) | 55.98 | 68.32 | 30.41 |
| cell_rise slope (ps/fF) | 0.855 | 0.987 | |
| cell_fall slope (ps/fF) | 0.720 | 0.663 | |
| rise_transition slope (ps/fF) | 1.112 | 1.274 | |
| fall_transition slope (ps/fF) | 0.571 | 0.518 | |
| leakage (nW) | 3.248 | 0.058 | 0.007 |

## burnish__clkbuf_4 X and sky130_fd_sc_hd__clkbuf_4 X

| figure | burnish__clkbuf_4 | sky130_fd_sc_hd__clkbuf_4 | kit Liberty |
|---|---|---|---|
| area (um2) | 8.7584 | 7.5072 | |
| input capacitance (fF) | 2.00 | 2.30 | 2.11 |
| load, 4 x own input capacitance (fF) | 7.99 | 9.22 | |
| cell_rise, 4 x own input capacitance (ps) | 102.0 | 125.6 | 131.8 |
| cell_fall, 4 x own input capacitance (ps) | 106.0 | 151.0 | 142.7 |
| rise_transition, 4 x own input capacitance (ps) | 38.8 | 43.5 | 46.3 |
| fall_transition, 4 x own input capacitance (ps) | 27.9 | 39.0 | 37.8 |
| rise_power energy, 4 x own input capacitance (fJ) | 17.69 | 20.98 | 35.30 |
| fall_power energy, 4 x own input capacitance (fJ) | 25.03 | 26.63 | 9.63 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 127.3 | 148.4 | 157.0 |
| cell_fall, 0.02 pF (ps) | 123.6 | 170.9 | 163.2 |
| rise_transition, 0.02 pF (ps) | 70.6 | 69.6 | 75.4 |
| fall_transition, 0.02 pF (ps) | 42.1 | 56.0 | 56.5 |
| rise_power energy, 0.02 pF (fJ) | 18.22 | 21.60 | 53.16 |
| fall_power energy, 0.02 pF (fJ) | 25.63 | 27.47 | -6.49 |
| cell_rise slope (ps/fF) | 2.109 | 2.115 | |
| cell_fall slope (ps/fF) | 1.468 | 1.847 | |
| rise_transition slope (ps/fF) | 2.648 | 2.423 | |
| fall_transition slope (ps/fF) | 1.179 | 1.577 | |
| leakage (nW) | 1.032 | 0.027 | 0.005 |

## burnish__clkbuf_16 X and sky130_fd_sc_hd__clkbuf_16 X

| figure | burnish__clkbuf_16 | sky130_fd_sc_hd__clkbuf_16 | kit Liberty |
|---|---|---|---|
| area (um2) | 25.0240 | 25.0240 | |
| input capacitance (fF) | 6.24 | 8.15 | 7.40 |
| load, 4 x own input capacitance (fF) | 24.95 | 32.61 | |
| cell_rise, 4 x own input capacitance (ps) | 114.2 | 118.7 | 138.4 |
| cell_fall, 4 x own input capacitance (ps) | 117.5 | 143.4 | 158.4 |
| rise_transition, 4 x own input capacitance (ps) | 38.4 | 40.7 | 55.1 |
| fall_transition, 4 x own input capacitance (ps) | 30.3 | 36.8 | 43.7 |
| rise_power energy, 4 x own input capacitance (fJ) | 65.29 | 82.12 | 132.55 |
| fall_power energy, 4 x own input capacitance (fJ) | 85.41 | 102.92 | 42.91 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 110.8 | 111.0 | 127.3 |
| cell_fall, 0.02 pF (ps) | 114.6 | 136.3 | 149.4 |
| rise_transition, 0.02 pF (ps) | 35.2 | 33.2 | 43.2 |
| fall_transition, 0.02 pF (ps) | 28.1 | 31.6 | 36.2 |
| rise_power energy, 0.02 pF (fJ) | 65.21 | 80.96 | 111.09 |
| fall_power energy, 0.02 pF (fJ) | 85.20 | 101.47 | 61.04 |
| cell_rise slope (ps/fF) | 0.693 | 0.608 | |
| cell_fall slope (ps/fF) | 0.589 | 0.568 | |
| rise_transition slope (ps/fF) | 0.649 | 0.596 | |
| fall_transition slope (ps/fF) | 0.453 | 0.412 | |
| leakage (nW) | 5.266 | 0.108 | 0.012 |


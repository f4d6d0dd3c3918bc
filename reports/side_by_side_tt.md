# Side by side at tt

Written by char/characterise.tcl. Every simulated figure comes from the ngspice run of build/char/tt/char.spice, on the netlists of `signoff extract`. The kit Liberty column is sky130_fd_sc_hd__tt_025C_1v80, interpolated at the same point, for context.

Input slew 0.05 ns (20% to 80%). Delays and slews in ps. Energies in fJ for each output edge, less leakage and the load's C V^2; a cell with two outputs gives each half of its supply energy. Leakage in nW, the larger input state. Each slope is the change of a delay or transition from the smaller load to 0.02 pF, in ps/fF. The transition slopes measure drive, and the cell_rise slope gives the added delay of one more load on a rising output.

## burnish__inv_2 Y and sky130_fd_sc_hd__inv_2 Y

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
| cell_rise slope (ps/fF) | 3.164 | 3.737 | |
| cell_fall slope (ps/fF) | 1.764 | 1.614 | |
| rise_transition slope (ps/fF) | 4.656 | 5.249 | |
| fall_transition slope (ps/fF) | 2.116 | 1.965 | |
| leakage (nW) | 0.808 | 0.012 | 0.004 |

## burnish__buf_4 X and sky130_fd_sc_hd__buf_4 X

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
| cell_rise slope (ps/fF) | 2.242 | 1.991 | |
| cell_fall slope (ps/fF) | 1.817 | 1.449 | |
| rise_transition slope (ps/fF) | 2.903 | 2.480 | |
| fall_transition slope (ps/fF) | 1.527 | 1.050 | |
| leakage (nW) | 1.217 | 0.027 | 0.005 |

## burnish__clkbuf_8 X and sky130_fd_sc_hd__clkbuf_8 X

| figure | burnish__clkbuf_8 | sky130_fd_sc_hd__clkbuf_8 | kit Liberty |
|---|---|---|---|
| area (um2) | 13.7632 | 13.7632 | |
| input capacitance (fF) | 3.77 | 4.24 | 3.92 |
| load, 4 x own input capacitance (fF) | 15.10 | 16.96 | |
| cell_rise, 4 x own input capacitance (ps) | 93.0 | 119.6 | 129.3 |
| cell_fall, 4 x own input capacitance (ps) | 95.4 | 144.3 | 144.4 |
| rise_transition, 4 x own input capacitance (ps) | 38.7 | 41.5 | 48.2 |
| fall_transition, 4 x own input capacitance (ps) | 26.1 | 37.3 | 38.3 |
| rise_power energy, 4 x own input capacitance (fJ) | 29.26 | 40.90 | 67.10 |
| fall_power energy, 4 x own input capacitance (fJ) | 42.82 | 51.59 | 20.37 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 99.0 | 123.0 | 133.9 |
| cell_fall, 0.02 pF (ps) | 99.5 | 147.4 | 148.2 |
| rise_transition, 0.02 pF (ps) | 46.1 | 45.2 | 52.9 |
| fall_transition, 0.02 pF (ps) | 29.3 | 39.8 | 41.3 |
| rise_power energy, 0.02 pF (fJ) | 29.53 | 41.12 | 72.32 |
| fall_power energy, 0.02 pF (fJ) | 43.17 | 51.88 | 16.11 |
| cell_rise slope (ps/fF) | 1.209 | 1.132 | |
| cell_fall slope (ps/fF) | 0.850 | 1.018 | |
| rise_transition slope (ps/fF) | 1.509 | 1.206 | |
| fall_transition slope (ps/fF) | 0.643 | 0.818 | |
| leakage (nW) | 1.806 | 0.054 | 0.007 |

## burnish__clkdiff_4 CLK and sky130_fd_sc_hd__clkbuf_4 X

| figure | burnish__clkdiff_4 | sky130_fd_sc_hd__clkbuf_4 | kit Liberty |
|---|---|---|---|
| area (um2) | 18.7680 | 7.5072 | |
| input capacitance (fF) | 5.68 | 2.30 | 2.11 |
| load, 4 x own input capacitance (fF) | 22.70 | 9.22 | |
| cell_rise, 4 x own input capacitance (ps) | 165.8 | 125.6 | 131.8 |
| cell_fall, 4 x own input capacitance (ps) | 172.3 | 151.0 | 142.7 |
| rise_transition, 4 x own input capacitance (ps) | 83.0 | 43.5 | 46.3 |
| fall_transition, 4 x own input capacitance (ps) | 55.0 | 39.0 | 37.8 |
| rise_power energy, 4 x own input capacitance (fJ) | 21.35 | 20.98 | 35.30 |
| fall_power energy, 4 x own input capacitance (fJ) | 28.33 | 26.63 | 9.63 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 160.2 | 148.4 | 157.0 |
| cell_fall, 0.02 pF (ps) | 168.3 | 170.9 | 163.2 |
| rise_transition, 0.02 pF (ps) | 76.1 | 69.6 | 75.4 |
| fall_transition, 0.02 pF (ps) | 51.9 | 56.0 | 56.5 |
| rise_power energy, 0.02 pF (fJ) | 21.26 | 21.60 | 53.16 |
| fall_power energy, 0.02 pF (fJ) | 28.25 | 27.47 | -6.49 |
| cell_rise slope (ps/fF) | 2.103 | 2.115 | |
| cell_fall slope (ps/fF) | 1.490 | 1.847 | |
| rise_transition slope (ps/fF) | 2.557 | 2.423 | |
| fall_transition slope (ps/fF) | 1.173 | 1.577 | |
| leakage (nW) | 1.739 | 0.027 | 0.005 |

## burnish__clkdiff_4 CLK_N and sky130_fd_sc_hd__clkinv_4 Y

| figure | burnish__clkdiff_4 | sky130_fd_sc_hd__clkinv_4 | kit Liberty |
|---|---|---|---|
| area (um2) | 18.7680 | 8.7584 | |
| input capacitance (fF) | 5.68 | 11.05 | 10.22 |
| load, 4 x own input capacitance (fF) | 22.70 | 44.22 | |
| cell_rise, 4 x own input capacitance (ps) | 174.0 | 89.5 | 93.6 |
| cell_fall, 4 x own input capacitance (ps) | 161.0 | 90.0 | 94.8 |
| rise_transition, 4 x own input capacitance (ps) | 70.4 | 86.3 | 91.7 |
| fall_transition, 4 x own input capacitance (ps) | 48.9 | 83.0 | 90.0 |
| rise_power energy, 4 x own input capacitance (fJ) | 28.33 | 32.14 | 104.21 |
| fall_power energy, 4 x own input capacitance (fJ) | 21.35 | -6.68 | -81.13 |
| load, 0.02 pF (fF) | 20.00 | 20.00 | |
| cell_rise, 0.02 pF (ps) | 169.2 | 59.3 | 61.9 |
| cell_fall, 0.02 pF (ps) | 157.3 | 58.1 | 60.9 |
| rise_transition, 0.02 pF (ps) | 64.0 | 44.2 | 46.4 |
| fall_transition, 0.02 pF (ps) | 45.8 | 42.6 | 45.5 |
| rise_power energy, 0.02 pF (fJ) | 28.25 | 31.33 | 64.65 |
| fall_power energy, 0.02 pF (fJ) | 21.26 | -7.87 | -42.78 |
| cell_rise slope (ps/fF) | 1.797 | 1.248 | |
| cell_fall slope (ps/fF) | 1.355 | 1.318 | |
| rise_transition slope (ps/fF) | 2.372 | 1.738 | |
| fall_transition slope (ps/fF) | 1.124 | 1.669 | |
| leakage (nW) | 1.739 | 0.036 | 0.004 |


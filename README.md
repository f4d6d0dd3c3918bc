# burnish-gauge

burnish-gauge is a library of high-speed row cells for SKY130 and the QA kit
that proves it. The cells are inverters, buffers and clock drivers with
pfet_01v8 pull-ups and nfet_01v8_lvt pull-downs at L = 0.15 um, drawn in the
sky130_fd_sc_hd template so that they abut the kit's own cells. Every view is
rebuilt from source on each run, and `signoff` judges the result.

## Cells

| cell | function | ports | sites | area (um2) | nearest kit cell |
|---|---|---|---|---|---|
| burnish__inv_2 | Y = !A | A, Y | 4 | 5.0048 | sky130_fd_sc_hd__inv_2 (3 sites) |
| burnish__buf_4 | X = A | A, X | 6 | 7.5072 | sky130_fd_sc_hd__buf_4 (6 sites) |
| burnish__clkbuf_8 | X = A | A, X | 11 | 13.7632 | sky130_fd_sc_hd__clkbuf_8 (11 sites) |
| burnish__clkdiff_4 | CLK = A, CLK_N = !A | A, CLK, CLK_N | 19 | 23.7728 | sky130_fd_sc_hd__clkbuf_4 with __clkinv_4 (6 + 7 sites) |
| burnish__inv_4 | Y = !A | A, Y | 6 | 7.5072 | sky130_fd_sc_hd__inv_4 (5 sites) |
| burnish__inv_8 | Y = !A | A, Y | 9 | 11.2608 | sky130_fd_sc_hd__inv_8 (9 sites) |
| burnish__buf_2 | X = A | A, X | 5 | 6.256 | sky130_fd_sc_hd__buf_2 (4 sites) |
| burnish__buf_8 | X = A | A, X | 12 | 15.0144 | sky130_fd_sc_hd__buf_8 (12 sites) |
| burnish__clkbuf_4 | X = A | A, X | 7 | 8.7584 | sky130_fd_sc_hd__clkbuf_4 (6 sites) |
| burnish__clkbuf_16 | X = A | A, X | 20 | 25.024 | sky130_fd_sc_hd__clkbuf_16 (20 sites) |

Every cell also has VPWR, VGND, VPB and VNB. The areas come from `signoff`
lvs in the CI run below. Each cell has at least as many pull-down fingers as
its kit cell, and its end gates lie 0.44 um or more from the side boundaries
under the lvtn rules, so n contacted gates need about 0.60 + 0.43 n um. inv_2
is one site wider than the kit's, because two contacted nfet_01v8_lvt fingers
need 1.46 um. inv_4 (four gates, 2.32 um) and buf_2 (three gates, 1.89 um)
are one site wider than theirs, whose 5 and 4 sites are 2.30 and 1.84 um.
clkbuf_4 is one site wider than the kit's, because its rise and fall delays
meet only with a full-width input pfet, whose gate lies 0.56 um from the side.
clkdiff_4 is six sites wider than the kit's pair, for its two stacked input
stages and the cross-coupled pair between its outputs. These keep CLK within
5 ps of CLK_N with 0.01 pF on each output and a 0.05 ns input edge, from a
straight ramp or from clkbuf_16, at tt and ss. The five area misses stand
in signoff/pending.
The template, the device rules and each cell's finger widths are in
[doc/template.rst](doc/template.rst).

![The ten cells at one scale](doc/cells.png)

`make pictures` draws doc/cells.png from the built GDS with KLayout in batch
mode (layout/picture.py), with the kit's layer properties, every cell side by
side at one scale above its name.

clkdiff_4 drives CLK and CLK_N with matched edges for full-time dynamic
stages, where alternate stages run on the inverted clock. CLK comes from A
through two inversions: an input stage whose pull-down is two nfets in series,
and a driver of four fingers. CLK_N comes through three: an input stage of the
same kind, a pre-driver and a driver of four fingers. CLK's input stage drives
the four CLK fingers, so its series pull-down slows CLK's rising edge by about
the delay of the extra inversion. Both input stages pull down through two
nfets in series, so the slow top of an edge that a cell drives onto A delays
both. A pair of cross-coupled inverters, one finger each, joins CLK and
CLK_N and pulls their edges together.

The drive bench (benches/drive.spice) holds each output at the far rail and
compares its current with that of sky130_fd_sc_hd__clkbuf_4's output, and
four spec rows hold each ratio at 1 or more at tt and ss. The side-by-side tables give each output's transition slope
beside the kit's.

Clock buffers must have rise and fall delays within 10% of each other at the
typical corner, at 0.05 ns input slew with a load of four of their own input
capacitances and with 0.02 pF, and clkbuf_16 also with 0.1 pF. The clockmatch
bench (benches/clock_match.spice and its post script) measures these points
for clkbuf_8, clkbuf_4, clkbuf_16 and each output of clkdiff_4, and spec rows
in signoff/burnish.toml hold the figures to 10%. The post script takes each
cell's name, or NAME:LOAD,LOAD where a cell has loads other than fanout4 and
fixed, as clkbuf_16:fanout4,fixed,heavy does.

## Quick start

On a fresh machine, from the project's root:

| command | what it does |
|---|---|
| `make` | builds every view, the routed block and the seam and access checks into build/, and runs `signoff run signoff/burnish.toml` |
| `make test` | builds and tests in stages that stop at the first failure, then runs `signoff` |

`make test` runs its stages in this order.

| stage | what it does |
|---|---|
| views | exports the schematics of the cells, the bench multiplexer and the dynamic stages, and generates the layouts, GDS and LEF |
| char central | extracts and characterises the central group at tt and ss |
| char other | extracts and characterises the other group and sizes the dynamic stages, then writes Liberty, Verilog and the side-by-side tables |
| cell tests | `make cell-tests`, each test file but the block's in a process of its own, side by side |
| block | places and routes the carry-select adder and writes its figures |
| block tests | `tclsh tests/all.tcl -file block.test` |
| seam | `make seam` |
| access | `make access pinaccess` |
| kit nearest | `make kit-nearest` |
| signoff | `signoff run signoff/burnish.toml` |

`make update` copies the built netlists, LEF, Liberty, Verilog and reports
over the committed ones. `signoff` rebuilt holds the netlists, the
multiplexer's exported SPICE, LEF, Liberty and Verilog equal to a fresh build.

`signoff` is the project's sign-off tool and must be installed. Only
`SIGNOFF PASS` on its last line means signed off. `SIGNOFF OPEN` means that
everything that failed stands in signoff/pending, the one list of open items,
which CI prints at the end of every run.

## Tools

| tool | version | used for |
|---|---|---|
| signoff | 1.6c | sign-off: DRC, abutment, LVS, extraction, LEF, logic, Liberty, arcs, the routed block |
| xschem | 3.4.7 | schematics and their SPICE export, with the kit's xschemrc |
| Magic | 8.3.629 | layout generator, GDS and LEF |
| KLayout | 0.30.8 (Python module 0.30.12) | corner-row check, test layouts and the block's picture |
| ngspice | 45 | simulation |
| Netgen | 1.5.321 | LVS, run by `signoff` |
| OpenSTA, OpenROAD, Yosys | 3.1.0, 26Q2, 0.69 | Liberty and block checks, run by `signoff`; the block's timing figures |
| OpenROAD flow scripts | as installed at FLOW_HOME, platform sky130hd | the routed block |
| Icarus Verilog | 13.0 (Debian's iverilog where it is missing) | the block's testbenches |
| Tcl | 8.6.16 with tcltest and tcllib's json | generator, tests and the kit report's reading of report.json |

## Characterisation

Every cell is characterised from the netlist that `signoff extract` writes
with resistance as well as capacitance (`parasitics = "rc"` in
signoff/burnish.toml). The nearest kit cells are extracted the same way,
through signoff/kit.toml, on views that qa/kit_report.tcl cuts from the kit's
files into build/kit/char_GROUP/, because `signoff extract` gives resistance
only to a configuration's own cells.

The cells are characterised in groups, the central group first. Each group's
run of `char/characterise.tcl --group NAME --jobs N` extracts its cells and
the nearest kit cells that no earlier group holds, so no cell is simulated
twice, and writes its ngspice decks into build/char/CORNER/NAME/. It runs them
at most N at a time, each in its own ngspice process with one thread, in
ngspice's HSPICE-compatible mode hsa, as `signoff` runs it, and prints each
deck's progress. `make` passes `--jobs 2`.

| deck | circuit | what it simulates |
|---|---|---|
| first | the group's cells | leakage, with each transistor's current and voltages, pin capacitance and the first table row, at 0.01 ns input slew |
| kit | the nearest kit cells of the group | leakage, pin capacitance and the two comparison points |
| skew | three copies of clkdiff_4, central group only | the skew study |
| skew_fine | the same, at half the time step | the skew study again, for the resolution |
| bench_skew, bench_skew_fine | benches/skew.spice, at its step and at half of it | the skew bench's own deck, for the resolution |
| fanout | clkbuf_8 and the multiplexers, central group only | the fan-out study |
| tables | the group's cells | the other six table rows and the two comparison points |

The tables deck runs after the others, because the first table row gives
each load its settling time there. Each deck writes the keys of the results
that it promises into NAME.keys beside it. `char/characterise.tcl --views`
then reads every group's results of a corner against those keys and writes
one Liberty file a corner, the side-by-side tables, the studies and the
Verilog models.

| group | cells |
|---|---|
| central | inv_2, buf_4, clkbuf_8, clkdiff_4 |
| other | inv_4, inv_8, buf_2, buf_8, clkbuf_4, clkbuf_16 |

| corner | process | supply (V) | temperature (C) | Liberty |
|---|---|---|---|---|
| tt | tt | 1.80 | 25 | lib/burnish__tt_025C_1v80.lib |
| ss | ss | 1.60 | 100 | lib/burnish__ss_100C_1v60.lib |

| table | index or method |
|---|---|
| input slew | 7 points from 0.01 to 1.5 ns, 20% to 80%, a straight ramp |
| output load | 7 points from 0.0005 pF, geometric, to the load at which the rise transition at 0.01 ns input slew reaches 1.5 ns at tt, rounded down to 0.01 pF |
| delay and transition | cell_rise, cell_fall at 50%; rise_transition, fall_transition from 20% to 80% |
| pin capacitance | charge over swing, with a 0.05 ns ramp |
| leakage | each input state; the cell's figure is the larger |
| internal energy | each output edge, from the supplies, less leakage and the load's C V^2; a cell with two outputs gives each half |
| time step | 5 ps at most |

Each table point and comparison point is one transient with a rising and a
falling input edge. After each edge's ramp the transient waits the point's
settling time, so most points wait a small part of the 10 ns that the
slowest edges need.

| points | settling time after each ramp |
|---|---|
| pin capacitance | 10 ns |
| first table row | 10 ns times the load's largest share of an output's largest load, plus 1 ns, and at most 10 ns |
| later table rows | 1.2 times the slowest need of the first row at that load, plus 0.2 ns |
| comparison points | that of the smallest table load at or above the point's load, for every output |
| kit cells' comparison points | 10 ns |

An edge's need is the time from the end of its input ramp to three of its 20%
to 80% transitions past its 50% point, which a single-pole edge reaches at
99% of its swing. In the tables of the ten cells no edge of a later row
needed more than the slowest edge of its group's first row at the same load.
The tables deck gets its times only when no edge of the first row needs more
than its own, and `char/characterise.tcl --views` refuses the tables when any
edge of a table or comparison point needs more than its point's time. It
prints the tightest edge of each corner. It also refuses an output whose
largest load breaks the kit's rule, judged along the last two load points.

Each cell's Liberty group carries the footprint of its family, as the kit's
does, so that OpenROAD's resizer, which matches footprints on the sky130hd
platform, swaps a cell only for another drive of the same family.

| family | footprint |
|---|---|
| inv_2, inv_4, inv_8 | burnish__inv |
| buf_2, buf_4, buf_8 | burnish__buf |
| clkbuf_4, clkbuf_8, clkbuf_16 | burnish__clkbuf |
| clkdiff_4 | burnish__clkdiff |

Resistance slowed every output's rise at its old largest load to 1.67 to 2.04
ns, so each largest load was chosen again. The table gives each with the
rise transition that `make char` printed there on the commit that set them.

| output | largest load (pF) | rise transition there at 0.01 ns (ns) |
|---|---|---|
| inv_2 Y | 0.27 | 1.4572 |
| buf_4 X | 0.37 | 1.4793 |
| clkbuf_8 X | 0.71 | 1.4979 |
| clkdiff_4 CLK | 0.58 | 1.4817 |
| clkdiff_4 CLK_N | 0.58 | 1.4885 |
| inv_4 Y | 0.53 | 1.4816 |
| inv_8 Y | 0.89 | 1.4916 |
| buf_2 X | 0.27 | 1.4562 |
| buf_8 X | 1.02 | 1.4949 |
| clkbuf_4 X | 0.42 | 1.4858 |
| clkbuf_16 X | 1.51 | 1.4953 |

The units and thresholds are the kit's. The Verilog models take their specify
delays from the typical Liberty at the slew and load that each model names.
reports/side_by_side_tt.md and reports/side_by_side_ss.md compare each cell
with its nearest kit cell at 0.05 ns input slew, with a load of four of the
cell's own input capacitances and with 0.02 pF. Both come from netlists with
resistance, simulated with the same models and options at the same corner,
this library's cells in the first and tables decks and the kit cells in the
kit deck. The kit's Liberty value at the same point stands beside them for
context.

The mean of rise and fall delay, in ps, this library's cell first and the
kit cell second, at 0.05 ns input slew:

| cell | kit cell | tt, 4 x own input capacitance | tt, 0.02 pF | ss, 4 x own input capacitance | ss, 0.02 pF |
|---|---|---|---|---|---|
| inv_2 | inv_2 | 72.1 / 87.1 | 82.8 / 90.4 | 92.9 / 114.5 | 108.3 / 121.2 |
| buf_4 | buf_4 | 114.8 / 142.1 | 146.0 / 161.1 | 161.0 / 199.6 | 203.6 / 226.7 |
| clkbuf_8 | clkbuf_8 | 107.6 / 146.0 | 113.5 / 149.9 | 148.2 / 213.3 | 156.7 / 219.6 |
| clkdiff_4 CLK | clkbuf_4 | 205.4 / 150.4 | 190.1 / 174.9 | 290.8 / 221.6 | 270.9 / 257.9 |
| clkdiff_4 CLK_N | clkinv_4 | 206.4 / 99.0 | 191.4 / 64.0 | 288.2 / 138.3 | 269.1 / 88.0 |
| inv_4 | inv_4 | 74.4 / 93.5 | 57.6 / 64.8 | 95.1 / 122.7 | 73.3 / 84.7 |
| inv_8 | inv_8 | 77.5 / 93.8 | 44.2 / 48.8 | 100.5 / 123.1 | 56.8 / 62.7 |
| buf_2 | buf_2 | 104.9 / 137.3 | 143.6 / 178.1 | 146.2 / 200.1 | 199.3 / 258.1 |
| buf_8 | buf_8 | 105.1 / 130.7 | 102.3 / 121.4 | 142.4 / 180.4 | 139.2 / 168.4 |
| clkbuf_4 | clkbuf_4 | 114.0 / 150.4 | 139.3 / 174.9 | 159.7 / 221.6 | 194.6 / 257.9 |
| clkbuf_16 | clkbuf_16 | 131.9 / 148.9 | 127.9 / 139.5 | 185.1 / 215.9 | 180.1 / 203.1 |

Every cell but clkdiff_4 is faster than its kit cell at both loads and
corners. clkdiff_4 keeps its two outputs in step rather than racing either
kit cell. Its CLK goes through a stacked input stage and is 31% to 37%
slower than sky130_fd_sc_hd__clkbuf_4 at four of its own input capacitances
and 5% to 9% slower at 0.02 pF. Its CLK_N goes through three inversions
against the one of sky130_fd_sc_hd__clkinv_4 and is 108% to 206% slower.
The cross-coupled pair adds to both delays, because each inverter of the
pair resists its output's edge until the other output has switched. Both
misses stand in signoff/pending.

The tables also give energy for each output edge and leakage, and split each
input state's leakage between the transistors that are off at each rail.
The leakage of every cell is 33 to 77 times the kit cell's at tt, in the
larger state of each. In every cell of this library the off pfet_01v8
pull-ups carry 97% or more of the larger state's leakage at tt, and the off
nfet_01v8_lvt pull-downs carry at most 24 pW in either state. The cause is the
standard-threshold pfet_01v8, which this library uses where the kit uses
pfet_01v8_hvt, not the lvt pull-downs. The off transistors of the kit cells
carry under 2 pW, and most of their leakage is junction and gate leakage.

## Skew of clkdiff_4

benches/skew.spice is a plain ngspice testbench. It drives three copies of
clkdiff_4 with a 0.05 ns edge from 20% to 80%, rising at 0.1 ns and falling at
0.9 ns, and prints the signed skew t50(CLK_N) - t50(CLK) for A rising and for
A falling, with a maximum time step of 0.1 ps, to 1.4 ns.

| loads on CLK and CLK_N (pF) | printed figures |
|---|---|
| 0.01 and 0.01 | skew_rise_ps, skew_fall_ps |
| 0.02 and 0.005 | skew_rise_clk20_clkn5_ps, skew_fall_clk20_clkn5_ps |
| 0.005 and 0.02 | skew_rise_clk5_clkn20_ps, skew_fall_clk5_clkn20_ps |

The locked spec rows hold the equal-load pair within 5 ps at tt and ss. The
characteriser runs the same circuit, edges, loads and time step in the skew
deck of each corner with its own measurement, and writes
build/char/CORNER/study.txt.

The characteriser also measures the resolution of the skews. It runs its
skew study again at half the time step, 0.05 ps, and runs the skew bench's
own deck, benches/skew.spice with its circuit and measure files, at 0.1 ps
and at 0.05 ps. The largest change of any of the six skews of either deck
is that corner's resolution, which study.txt gives as skew_resolution_ps
beside the skew and deck that set it. The agreement bench prints a skew's
agreement only where 5% of the bench's skew exceeds that resolution.
Otherwise it prints both figures and no agreement, so that the row fails
and must be listed.

| corner | resolution (ps) | set by |
|---|---|---|
| tt | 0.0049 | skew_fall_clk5_clkn20_ps of the bench's deck, 25.9621 to 25.9670 ps |
| ss | 0.0069 | skew_rise_ps of the study, 1.2190 to 1.2121 ps |

The resolutions come from `make char` on the commit that added clkdiff_4's
second input stack and cross-coupled pair. 5% of each equal-load skew
exceeds its corner's resolution, so the agreement bench gives a figure for
each.

benches/skew_driven.spice drives A as the routed block does, from a 0.05 ns
ramp through clkbuf_4 and then clkbuf_16, with 0.01 pF on each output. A
cell's edge ends more slowly than a straight ramp of the same 20% to 80%
time, and each input stage answers the top of A's edge in its own way. The
bench first finds the wire capacitance on A that makes A's rise 0.05 ns from
20% to 80%. It simulates A's rise alone at 0 and 30 fF and at four secant
steps from them, and a fifth secant step gives the capacitance at which it
then simulates both edges. It prints driven_skew_rise_ps and
driven_skew_fall_ps only where A's rise lies within 0.25 ps of 0.05 ns. The rows clkdiff_driven_skew_rise and
clkdiff_driven_skew_fall in signoff/burnish.toml hold both within 5 ps at tt
and ss. tests/skew_driven.test runs the bench's own file on stand-in cells
with ideal delays.

| figure | tt | ss |
|---|---|---|
| skew_rise_ps, straight ramp (ps) | 0.61 | 1.22 |
| skew_fall_ps, straight ramp (ps) | 2.98 | -2.42 |
| driven_skew_rise_ps, from clkbuf_16 (ps) | -1.43 | -0.67 |
| driven_skew_fall_ps, from clkbuf_16 (ps) | 2.25 | -3.41 |
| wire capacitance on A (fF) | 17.95 | 1.59 |
| skews at 0.02 and 0.005 pF (ps) | -21.2 to 26.0 | -31.5 to 30.0 |

clkdiff_4 holds CLK within 5 ps of CLK_N with 0.01 pF on each output and a
0.05 ns input edge, from a straight ramp or from clkbuf_16, at tt and ss.
With the unequal loads of the skew bench the skew exceeds 5 ps. The
benches run no other equal load and no other input edge. The figures come
from `signoff run signoff/burnish.toml` on the commit that added clkdiff_4's
second input stack and cross-coupled pair.

## Fan-out of clkbuf_8

*Timing and Power Optimization Using Mixed-Dynamic-Static CMOS* (section
2.2.3, Table 2.6) found that a 2n:n multiplexer gets slower as n grows,
because the select signal's fan-out grows with n. benches/fanout.spice
measures the same effect on SKY130 after extraction. burnish__clkbuf_8
drives the S inputs of 3, 4, 5 and 6 dynamic 2:1 multiplexers, in four copies
of the circuit, from a 0.05 ns edge (20% to 80%). A burnish__inv_2 on the same
edge drives S_N, so clkbuf_8 carries only S. The clock rises at 0.1 ns and stays
high, D0 is held at 0 and D1 at 1, and the input rises at 0.3 ns, so every
output rises.

The multiplexer is benches/dynamic_mux_2.sch, after Fig. 2.9(b) of the same
document, with its symbol and the SPICE that xschem exports,
benches/dynamic_mux_2.spice. It is a bench circuit, not a library cell, and
is simulated from its schematic. `signoff` rebuilt holds the exported SPICE
equal to a fresh export.

| port | use |
|---|---|
| CLK | precharge while low, evaluate while high |
| D0, D1 | data inputs |
| S, S_N | select and its complement |
| Y | output, low during precharge |
| VPWR, VGND, VPB, VNB | supplies and wells |

Every device has L = 0.15 um.

| device | type | W (um) | reason |
|---|---|---|---|
| MP1, precharge | pfet_01v8 | 0.42 | the whole low half of the clock charges the dynamic node, so the smallest width keeps the clock's load low |
| MN2 and MN4, select by S_N and S | nfet_01v8_lvt | 0.84 | twice the smallest width, for a fast three-high stack; next to the dynamic node, so that a rising S discharges it through a data nfet that is already on |
| MN3 and MN5, data D0 and D1 | nfet_01v8_lvt | 0.84 | the same width as the select nfets, so that the two share the stack's resistance evenly |
| MN1, foot | nfet_01v8_lvt | 1.26 | shared by both branches, 1.5 times a branch nfet so that it adds little to the stack |
| MP2, output pull-up | pfet_01v8 | 1.0 | drives the measured rising output |
| MN6, output pull-down | nfet_01v8_lvt | 0.42 | pulls the output low only during precharge, off the measured path |

| printed figure | meaning |
|---|---|
| delay_n3_ps to delay_n6_ps | from the 50% point of clkbuf_8's input to the 50% point of the slowest multiplexer output |
| slope_ps | least-squares slope of those four delays, in ps for each added S input |

The locked row mux_fanout_slope holds slope_ps at 0.5 ps or more at tt and
ss. The characteriser runs the same circuits, edges and time step of 0.1 ps
in the fan-out deck of each corner, from its own netlist text and with its
own measurement and least-squares code, and adds the delays and slope to
build/char/CORNER/study.txt.

The agreement bench runs benches/agreement.spice, which holds the skew and
fan-out circuits together in one transient, and its post script,
benches/agreement.tcl, prints skew_rise_pct, skew_fall_pct and slope_pct. Each
is the difference of the study's figure from the bench's, in percent of the
bench's, and locked rows hold each to 5%. Both benches share their circuits
and measures with the agreement deck through the files benches/skew_circuit.spice,
benches/skew_measures.spice, benches/fanout_circuit.spice and
benches/fanout_measures.spice.

| corner | delay_n3_ps | delay_n4_ps | delay_n5_ps | delay_n6_ps | slope_ps, bench | slope_ps, study |
|---|---|---|---|---|---|---|
| tt | 111.18 | 113.27 | 115.28 | 117.23 | 2.0188 | 2.0189 |
| ss | 164.73 | 167.67 | 170.51 | 173.26 | 2.8433 | 2.8430 |

The delays and bench slopes come from the fan-out bench of `signoff run
signoff/burnish.toml`, the study slopes from `make char`, both run on the
netlists with resistance of the commit that renewed this table.

A hand estimate of the slope at tt takes clkbuf_8's cell_rise slope, the
change of its 50% delay between the side-by-side table's two loads, 1.556
ps/fF in reports/side_by_side_tt.md, times the gate capacitance that one S
input adds. The select nfet has W x L = 0.84 x 0.15 um, and with the kit's
nfet_01v8_lvt oxide of 4.148 nm its channel holds 8.32 fF/um2 x 0.126 um2 =
1.05 fF, and its two overlaps 2 x 0.239 fF/um x 0.84 um = 0.40 fF, so 1.45 fF
in all. The estimate, 1.556 x 1.45 = 2.26 ps, is 1.12 times the bench's 2.019
ps. The slope comes from `make char` on the commit that renewed it.

The document's dynamic multiplexers, in 250 nm CMOS, took 138, 145, 150 and
153 ps from 6:3 to 12:6, about 5 ps for each added S input. Those figures are
context only, with no pass mark.

## Dynamic stages

The next release adds a pulse-width check and a charge-sharing check for
dynamic stages, proven on the stages of *Timing and Power Optimization Using
Mixed-Dynamic-Static CMOS*, clocked by CLK of the extracted clkdiff_4. The
first stage is comparator_2, the dynamic 2-bit comparator of section
3.2.2.1. [doc/stages.rst](doc/stages.rst) is its guide: the circuit, the
input convention, the sizing and both checks, with their figures.

| part | what it does |
|---|---|
| stages/size.tcl | sizes a stage's pull-down transistors by repeat and weight at tt, which `make` runs into build/stages/NAME.sizes.spice |
| qa/pulse.tcl | finds the shortest evaluate and precharge pulses, then runs the stage's plain deck 5% above and below each pulse and compares the evaluate delay, as the `pulse` bench of `signoff` at every corner |

The `pulse` bench prints each stage's evaluate and precharge pulses and
evaluate delay, then from the plain deck the two brackets and the delay
agreement. Each check and its plain deck share one bench, so the pulses are
searched once a corner.

| figure | tt | ss | limit |
|---|---|---|---|
| comparator_2 evaluate pulse (ps) | 173.8 | 267.6 | 500 or less |
| comparator_2 precharge pulse (ps) | 183.6 | 240.2 | 500 or less |
| comparator_2 evaluate delay (ps) | 99.04 | 155.33 | |

The check times every input edge from the clock at the stage and runs the
ten path vectors in an order in which each output follows each other output.
The pulses hold for those vectors in that order. At the precharge pulse the
stage fails when A = B = 3 is followed by A = B = 1, or A = 2, B = 0 by
A = B = 0, so other input sequences need a longer low phase. The figures
come from `signoff sim signoff/burnish.toml pulse` at each corner on the
commit that added clkdiff_4's second input stack and cross-coupled pair. The
charge-sharing rows wait for the charge-sharing check, on the pending list.

## Routed block

burnish_csa16 (block/rtl/burnish_csa16.v) is the 16-bit carry-select adder
with binary-to-excess-1 converters of *Timing and Power Optimization Using
Mixed-Dynamic-Static CMOS* (section 2.1, Fig. 2.4), in static CMOS. Bits 1:0
ripple with the carry-in. Bits 3:2, 6:4, 10:7 and 15:11 each ripple with a
carry-in of 0, and a converter one bit wider adds 1 to that result. The
multiplexer of each group picks one of the two by the carry out of the group
below. One burnish__clkdiff_4, driven from the clock port by a
burnish__clkbuf_16, makes CLK and CLK_N, and the register stages alternate
between them, as in the full-time scheme of section
2.3.1.

| stage | clock | flip-flops | logic that follows |
|---|---|---|---|
| operands | CLK | 33 (a, b, carry_in) | ripple-carry adders and converters, in half a period |
| group results | CLK_N | 39 | multiplexer chain, in half a period |
| sum | CLK | 17 (sum, carry_out) | one burnish__buf_4 to each sum output, burnish__inv_4 and burnish__inv_8 to carry_out |

| port | direction | width |
|---|---|---|
| clock | input | 1 |
| a, b | input | 16 each |
| carry_in | input | 1 |
| sum | output | 16 |
| carry_out | output | 1 |

A vector registered at one rising edge of clock gives its sum at the next.
`make block` builds the block alone, after the views and the
characterisation that it needs. It runs the OpenROAD flow scripts with
block/config.mk in build/block/work on 2 cores and copies 6_final.odb,
6_final.gds, 6_final.v, 6_final.sdc and 6_final.spef to build/block/. Then
block/timing.tcl reads them in OpenROAD, and block/figures.tcl writes
build/reports/block.md, which `make update` copies to reports/block.md. The
build fails when the worst setup or hold slack at tt is negative, or when the
routed block lacks a cell of the library.

The period is 5.5 ns. At 4.0 ns the routed block missed setup by 0.45 ns, on
the path from the 5-bit group's operands through its ripple carry into its
converter, which must settle in half a period. reports/block.md gives the
slacks, the core, the utilisation, the insertion delay and skew of each clock
tree, and the difference between the two trees' mean arrivals.

| setting in block/config.mk | value | reason |
|---|---|---|
| DONT_USE_CELLS | the kit's inv, buf, bufbuf, bufinv, clkbuf, clkinv, clkinvlp and clkdlybuf4s cells | every inverter and buffer that the tools add comes from this library |
| MIN_BUF_CELL_AND_PORTS, ABC_DRIVER_CELL | burnish__buf_2 | the smallest buffer, so that repair sizes up from it; the platform sets both with plain assignments after the design's file, so the file overrides them |
| BUFFER_PORTS_ARGS | -buffer_cell burnish__buf_2 | without it the placer buffered every input with sky130_fd_sc_hd__clkdlybuf4s25_1 |
| CTS_BUF_LIST | burnish__clkbuf_4, burnish__clkbuf_8, burnish__clkbuf_16 | both clock trees |
| CORE_UTILIZATION, CORE_MARGIN | 40%, 4 um | room between the supply vias and the pins at the die edge |
| PRE_FLOORPLAN_TCL | block/hooks/keep_instantiated.tcl | sets dont_touch on the cells that the RTL instantiates, whose names begin with keep_ |
| POST_PDN_TCL | block/hooks/connect_kept.tcl | lifts dont_touch, connects the supplies of those cells, checks each supply pin and sets dont_touch again |
| OR_SEED | 1 | a repeatable placement |

The kit's delay cells, dlygate4sd and dlymetal6s, stay in use for hold
repair. This block needs none, because every path between flip-flops runs
from one clock to the other. block/constraint.sdc puts a clock on the clock
port and a generated clock on each output of clkdiff_4, CLK_N inverted, so
that clock tree synthesis builds a tree for each.

The block of the CI run in the CI section used these cells.

| cell | instances | placed by |
|---|---|---|
| burnish__buf_2 | 33 | the placer's port buffering |
| burnish__buf_4 | 16 | the RTL, one output driver for each sum bit |
| burnish__buf_8 | 1 | the RTL, driving the select of the 12:6 multiplexer |
| burnish__clkbuf_16 | 3 | the RTL, driving clkdiff_4's input from the clock port (1), and clock tree synthesis, as dummy loads (2) |
| burnish__clkbuf_4 | 3 | clock tree synthesis, as dummy loads |
| burnish__clkbuf_8 | 11 | clock tree synthesis, the root and four leaf buffers of each tree (10) and a dummy load (1) |
| burnish__clkdiff_4 | 1 | the RTL |
| burnish__inv_2 | 4 | synthesis |
| burnish__inv_4 | 1 | the RTL, before the carry-out's driver |
| burnish__inv_8 | 1 | the RTL, driving carry_out |
| kit logic cells | 148 | synthesis, 89 of them dfxtp flip-flops |
| kit tap and fill cells | 622 | the flow |

Synthesis and repair pick buf_2, buf_4 and inv_2 on their own. Clock tree
synthesis may use all three clock buffers (CTS_BUF_LIST), builds both trees
from clkbuf_8 and balances their loads with clkbuf_4 and clkbuf_16. buf_8,
inv_4, inv_8 and one clkbuf_16 are instantiated where a designer would place
them. buf_8 drives the select of the widest multiplexer, whose six bits load
the group 3 carry. inv_4 followed by inv_8 drives the carry-out port. clkbuf_16
drives clkdiff_4's input from the clock port, which both trees share, so it
adds insertion delay to both and no skew between them.

![The routed block, with the library's cells outlined in green](doc/block.png)

`make pictures` also draws doc/block.png from build/block/6_final.gds
(block/picture.py), with the platform's layer properties. Each cell of this
library is outlined in bright green, and the routing above li1 is hidden so
that the cells show.

tests/block_tb.v is the block's testbench, which Icarus Verilog runs twice in
the block tests. It applies one vector a clock, first six end cases of the
carry chain (0xFFFF + 0x0001, 0xFFFF with carry-in, 0xFFFF + 0xFFFF with and
without carry-in, zero, 0x8000 + 0x8000 with carry-in), then 2,000 random
vectors from the fixed seed 20261. It compares each registered carry_out and
sum with a + b + carry_in and prints every mismatch with its vector.

| run | sources |
|---|---|
| RTL | block/rtl/burnish_csa16.v and the library's models in verilog/ |
| routed netlist | build/block/6_final.v, the library's models and the kit's functional models (primitives.v, sky130_fd_sc_hd.v with FUNCTIONAL and UNIT_DELAY=#1) |

## Seams of the cells

`qa/seam.tcl` checks that nwell, implants and rails run on across every seam
where a cell meets another, which `signoff` abutment does not prove. It builds
rows from the built GDS and the kit's GDS with qa/seam_rows.py, checks them
with its own rules, and runs two of the kit's decks on them: a copy of
sky130A.lydrc with its front-end rules turned on, which holds lvtn.9 and
lvtn.4b, and sky130A_mr.drc with its front-end, back-end and grid rules. Cell
edges come from areaid.standardc (81/4).

Each cell C gets 15 arrangements of rows and two corner arrangements for each
shift. tap is sky130_fd_sc_hd__tapvpwrvgnd_1 and inv is sky130_fd_sc_hd__inv_2.

| arrangement | count |
|---|---|
| C\|C, C\|FN(C), FN(C)\|C, tap\|C\|tap and inv\|C\|inv, each alone | 5 |
| the same rows stacked on their FS copy across VGND | 5 |
| the same rows stacked on their FS copy across VPWR | 5 |
| inv\|C\|inv below, with inv\|C\|inv or C\|inv\|C above in FS across VPWR, shifted by each corner shift | 2 for each shift |

The corner shifts are -4 to 4 sites, and beside them the shifts at which two
kit cells meet diagonally across VPWR for a cell w sites wide: 0 and 3 - w
with C\|inv\|C above, -w and w with inv\|C\|inv above. A cell of 4 sites has
9 shifts and 33 arrangements, and a cell of 8 sites or more has 12 shifts and
39 arrangements. reports/seam.md gives the count of each cell.

The rules read drawing datatypes only, so a pin shape never stands in for a
drawn one.

| place | rule |
|---|---|
| side seam | the two cells' nwell covers the seam line from y = 1.305 to 2.91, and the cell's own nwell reaches its boundary over that band |
| side seam | the cell's own nsdm reaches its boundary from -0.19 to 1.015, and its psdm from 1.355 to 2.91 |
| side seam | the cell's own hvtp reaches its boundary from 2.34 to 2.72, which both the kit's hvtp (1.25 to 2.72) and this library's band and feet (2.34 to 2.91) do |
| side seam | no nsdm overlaps psdm within 0.5 um of the seam |
| side seam | the cell's lvtn stays 0.19 from the boundary and 0.38 from a kit neighbour's hvtp |
| side seam | the met1 rails cover the seam line from -0.24 to 0.24 and from 2.48 to 2.96, the li1 rails from -0.085 to 0.085 and from 2.635 to 2.805 |
| across VPWR | nwell, psdm and hvtp of the two rows together cover the VPWR line, 1 nm on each side of it, and the VPWR rails merge |
| across VGND | nsdm of the two rows together covers the VGND line, 1 nm on each side of it, the VGND rails merge, and the two rows' lvtn stays 0.38 apart |

The rules across a rail ask for continuity over the whole width of the cell
where the other row has cells, so the kit's hvtp, which stops exactly at the
VPWR edge, is continuous with the hvtp of the row above. They run in every
arrangement with two rows, the shifted corner arrangements included.

A neighbour's own implants are never a finding on the cell under check, and
the band from 1.015 to 1.355 without implant is no finding. Each finding gives
the arrangement, the cell, its orientation (N, FN, FS or S), the seam with the
side named in the cell's own frame, the layer and the y range, and
build/qa/seam/findings.txt holds them all. A deck marker that KLayout places
inside a kit cell of this library's rows is a finding on each of those rows,
unless the same rule marks the same place of the kit cell in its own rows.
For that, every run with this library's cells also runs the tap cell and
inv_2 as kit cells.

| command | cells | result |
|---|---|---|
| `make seam` | this library, and the nearest kit cells (inv_2, inv_4, inv_8, buf_2, buf_4, buf_8, clkbuf_4, clkbuf_8, clkbuf_16, clkinv_4) | build/reports/seam.md, copied to reports/seam.md by `make update`; build/qa/seam/kit_nearest.md for the kit cells |
| `make kit-report` | every macro of sky130_fd_sc_hd that is 2.72 high, in batches of about 40 cells, two batches at a time | reports/seam_kit.md |

`make seam` fails on any finding on this library's cells, on a missing layout,
deck or report, on a cell without areaid.standardc and on a failed step. The
kit cells' findings never fail it and carry no pass mark. The kit deck is run
with absolute paths, because it writes a relative report path beside its
input and still exits 0 when it cannot write there, so a missing report fails
the check. Each deck runs with one thread. The copy of sky130A.lydrc changes
only the line `FEOL = false` and its `threads(4)` line, and the check fails
when either line is not found once. sky130A_mr.drc gets `-rd thr=1`, and the
check fails when the deck does not read its thread count from `$thr`.

reports/seam.md gives each cell's smallest distance from its lvtn to a kit
neighbour's hvtp against 0.38 um. Among the kit cells, the tap cell's own
nsdm and psdm stop short of its boundary, so it has findings in every
arrangement.

In reports/seam_kit.md the own rules find 7,760 psdm and 610 nsdm seams and
no hvtp seam on the kit. The psdm findings come from kit cells whose psdm
starts above 1.355, such as sky130_fd_sc_hd__a2111oi_0, whose psdm starts at
1.715, so its implant steps at every side seam. The report gives one example
of each own rule. The seam part of `make kit-report` took 11 min 22 s for 430
cells in 11 batches, held to 2 cores with `taskset -c 6,7` on this 8-core
machine, with the seam check of commit eb57e64, while other runs used the
other cores.

## Pin access

Two checks find a pin that the router cannot reach before any block is
routed. They count every pin but the supply and well pins: USE SIGNAL, CLOCK
and ANALOG, and a pin with no USE. A pin of any other USE fails the check.

| check | what it counts |
|---|---|
| qa/access.tcl | on-track access points in the LEF: points of the li1 track grid (x = 0.23 + 0.46 i, y = 0.17 + 0.34 j) where a 0.17 um mcon square lies inside the union of the pin's li1 rectangles and shares no area with an li1 OBS rectangle of the cell, compared in whole nm |
| qa/pinaccess.tcl | OpenROAD's access points after `pin_access`, in a block that the script places itself: every cell in N and FN between the kit's tap and inv_2, in two rows, the second flipped to FS and S, with every counted pin on a net of its own |

Each check fails on a pin of this library with no access point, and on a
missing LEF, a garbled line, a missing openroad or an OpenROAD error.
qa/pinaccess.tcl writes a renamed copy of each cell for every orientation, so
that each access point belongs to one orientation. When pin access stops on
a pin with no access point at all, it leaves that pin off its net, runs again
and reports the pin with a count of 0. qa/access_report.tcl then sets the two
counts side by side.

A router cannot drop an mcon into an obstruction, so qa/access.tcl keeps the
li1 OBS rectangles of each cell and counts no point whose square overlaps
one. A square that only meets an obstruction at an edge still counts. A pin
whose li1 shares area with an li1 OBS rectangle of its own cell is shorted to
it as the LEF describes it. qa/access.tcl reports each such overlap with the
cell, the pin and the shared rectangle, and on this library it fails the
check. OBS of other layers are read for their syntax only, and an OBS
statement that the check cannot parse fails it. qa/pinaccess.tcl does not
catch either fault. With li1 OBS squares planted on every on-track point of
three pins of this library, OpenROAD's pin access found the same access
points as without them.

The design target of this library is two or more on-track points on every
pin and two or more router points in every orientation, so that no pin hangs
on a single point. reports/access.md lists every pin below it with its
counts, and every pin whose li1 overlaps li1 OBS. A pin below the target does
not fail the check. Every pin of the ten cells meets it, with 2 to 15
on-track points and 3 to 19 router points, and none overlaps.

| command | cells | result |
|---|---|---|
| `make access`, `make pinaccess` | this library, and the nearest kit cells | build/reports/access.md, copied to reports/access.md by `make update`; build/qa/access/kit_nearest.md for the kit cells |
| `make kit-report` | every macro of sky130_fd_sc_hd for qa/access.tcl, every macro 2.72 high for qa/pinaccess.tcl | reports/access_kit.md, with the pins that either check leaves without access, the pins where the two disagree and the pins whose li1 overlaps li1 OBS |

In reports/access_kit.md OpenROAD reaches every one of the 1,751 kit pins
that both checks read, while 207 of them have no on-track point, most of them
li1 pins off the grid and some that have met1 only. Of the 69 clock pins, 4
have no on-track point, the CLK pins of dlclkp_1, dlclkp_2, dlclkp_4 and
sdlclkp_4. No pin of the 437 kit macros has li1 that overlaps li1 OBS of its
macro, so the kit's obstructions take no on-track point away. These figures
come from one run of `make kit-report` with the access checks of commit
3edbb3f, held to 2 cores with `taskset -c 6,7` while other runs used the
other cores. Its access part took 28 min 45 s, nearly all of it in
OpenROAD's pin access on 5,162 instances on two threads.

## Kit report

The checks of this library also run on the cells of sky130_fd_sc_hd, without
a pass mark, and qa/kit_report.tcl gathers them in one report. Seam
continuity and pin access come from the kit reports of qa/seam.tcl and
qa/access_report.tcl. LEF against layout, DRC with the manufacturing grid and
LVS come from `signoff`, run with a second configuration, signoff/kit.toml, on
views of the kit cells that the driver cuts from the kit's own files.

| view in build/kit/RUN/ | cut from |
|---|---|
| CELL.gds | the kit's GDS, the cell with its subcells, copied by qa/kit_cells.py with KLayout |
| CELL.spice | the cell's .subckt in sky130_fd_sc_hd.spice, after those of the kit cells that it places |
| CELL.lef | the cell's MACRO in sky130_fd_sc_hd.lef, with the LEF's header and END LIBRARY |
| cells.toml | the cell list, which signoff/kit.toml includes |

signoff/kit.toml is a `cells` configuration named kit-RUN. The driver sets
RUN with `-D run=RUN`, runs `signoff run signoff/kit.toml --only
drc,lef,lvs` and reads build/signoff/kit-RUN/report.json. `original` is not
run, because every kit cell equals itself. Nothing of the kit is committed,
and no kit cell becomes a cell of this library.

| command | cells | result |
|---|---|---|
| `make kit-nearest` | the nearest kit cells of `make seam` | build/qa/kit_nearest.md, with the seam and access parts from build/qa/seam/kit_nearest.md and build/qa/access/kit_nearest.md |
| `make kit-report` | every macro of sky130_fd_sc_hd that is 2.72 high | reports/kit_report.md, after renewing reports/seam_kit.md and reports/access_kit.md |
| `make kit-signoff` | every macro of sky130_fd_sc_hd that is 2.72 high | reports/kit_report.md alone, from the committed reports/seam_kit.md and reports/access_kit.md |

The report gives, for each check, the cells checked, the cells with findings
and the kinds of finding. For the `signoff` checks it also names the cells
with the most findings and lists every finding with `signoff`'s text. A
failed item of report.json is a finding, and so is an item that `signoff`
could not judge as given, which the report lists as not judged.

Findings never set the exit status. The driver fails on a cell that the
kit's LEF, SPICE or GDS does not hold or that is given twice, and on a
`signoff` exit status other than 0 or 1. It also fails on a missing or
garbled report.json, on one with the verdict ERROR or without the lef, drc or
lvs check, on an item that names no cell of the run and on a cell that a
check left without an item. A seam or access report that it cannot read, or
whose counts do not add up, fails it too.

In reports/kit_report.md the kit's LEF agrees with its layout in every cell.
DRC finds the metal1 minimum area (m1.6) broken in tapvgnd_1 and tapvgnd2_1,
by KLayout and by Magic. LVS finds met5 resistors (res_generic_m5) in the
layouts of probe_p_8 and probec_p_8 that their SPICE lacks. Magic gives the
two larger resistors of probec_p_8 a different width on each extraction,
sometimes below zero, and `signoff` then reports that it cannot judge the
cell. The tool row kit-all:lvs:sky130_fd_sc_hd__probec_p_8 in signoff/pending
says what was seen.

`make kit-report` runs its three parts, seam, access and the driver, one
after the other. One run of it at commit d3a1754, held to 2 cores with
`taskset -c 4,5` on this 8-core machine while other runs used the other
cores, took 24 min 51 s and wrote the three reports again, unchanged. Of that time, OpenROAD's
pin access on 5,162 instances took 792 s and the driver 181 s, as the run
printed them. The whole library fits in one `signoff` run, so the driver does
not split it into batches.

## Planted faults

`signoff` faults plants each fault in a copy of the project and its build.

| fault | what it plants | caught by |
|---|---|---|
| pin_one_track | pin A of the committed inv_2 LEF moved one track, 0.46 um | `signoff` lef |
| offgrid_vertex | one li1 vertex of the built inv_2 GDS moved by 0.001 um | `signoff` drc |
| nwell_notch | the nwell of the built inv_2 GDS cut 0.01 um short of its right boundary | qa/seam, which prints "nwell does not reach the right boundary" |
| slow_foot | the feet of comparator_2 drawn 2.0 um long, their widths unchanged | the spec row comparator_2_evaluate_pulse, at ss |

## Layout of the project

| folder | content |
|---|---|
| cells/ | xschem schematics and symbols |
| netlist/ | the SPICE that xschem exports, committed and held equal to build/spice by `signoff` rebuilt |
| layout/ | the Magic generator: rules.tcl, template.tcl, one short file a cell, and build.tcl, and picture.py, which draws the library |
| lef/ | the LEF that Magic writes, committed and held equal to build/lef |
| verilog/ | each cell's model with delays, written by char/ |
| char/ | the characteriser |
| lib/ | the Liberty files, written by char/ and held equal to build/lib |
| reports/ | the side-by-side tables, written by char/, the block's figures, written by block/figures.tcl, and the reports of the checks in qa/ |
| benches/ | plain ngspice testbenches, their shared circuit and measure files and post scripts, which `signoff` runs at each corner, and the dynamic multiplexer's schematic, symbol and exported SPICE |
| stages/ | the dynamic stages: each stage's schematic, symbol, exported SPICE, description, sizes and plain check deck, the stage reader, the ngspice session and the sizing tool size.tcl |
| qa/ | the kit's own checks: qa/pulse.tcl for the dynamic stages, qa/seam.tcl with its row builder, qa/access.tcl, qa/pinaccess.tcl and their report, the kit report qa/kit_report.tcl with qa/kit_cells.py, and qa/kit_files.tcl, which finds the kit's files for them |
| block/ | the routed block: RTL, flow configuration, constraints, hooks, and the scripts for its figures and picture |
| signoff/ | the sign-off configuration, the locked limits, the kit report's configuration kit.toml and the pending list |
| tests/ | all.tcl, one .test file a part, the block's testbench, the cases, and the planted faults |
| doc/ | the template guide, the stage guide, the design review and the pictures of the library and the routed block |

## CI

`.ci/run` installs what is missing (make, Tcl, tcllib, patch and Debian's iverilog),
fails with the name of a missing tool, or when FLOW_HOME holds no OpenROAD
flow scripts with the sky130hd platform, makes an empty HOME usable for
xschem, runs `make test` and prints signoff/pending.

| stage | time (s), four cells | time (s), eight cells | time (s), ten cells | time (s), ten cells with resistance | time (s), with comparator_2 | time (s), clkdiff_4 with its second stack and pair |
|---|---|---|---|---|---|---|
| views | 2 | 2 | 3 | 3 | 3 | 5 |
| characterisation, central group, with the skew and fan-out studies | 360 | 318 | 257 | 173 | 196 | 743 |
| characterisation, other group, and the sizing of the stages | | 197 | 283 | 235 | 267 | 463 |
| cell tests | 522 | 463 | 524 | 298 | 271 | 396 |
| block | 121 | 106 | 143 | 143 | 107 | 286 |
| block tests | 1 | 0 | 1 | 1 | 0 | 1 |
| seam, this library and the nearest kit cells | 50 | 57 | 72 | 39 | 30 | 49 |
| access, this library and the nearest kit cells | 13 | 9 | 21 | 21 | 16 | 34 |
| kit nearest, `signoff` lef, drc and lvs on the nearest kit cells | | | 11 | 11 | 9 | 16 |
| `signoff run` | 296 | 298 | 352 | 264 | 564 | 1007 |
| whole `.ci/run` | 1365 | 1451 | 1668 | 1188 | 1464 | 3000 |

Each column was measured by `bash .ci/run` on a clean clone with an empty
HOME, held to 2 cores with `taskset` on this 8-core machine: four cells at
commit 552a137 and ten cells at commit 5c14d33 on cores 6 and 7, eight cells
at commit 01b11d2 on cores 2 and 3, while other runs used the other cores,
and ten cells with resistance at commit 9bf4be0, with comparator_2 at
commit 10d2081 and with clkdiff_4's second stack and pair at commit a2cd96d
on cores 0 and 1 with the other cores nearly idle. With
resistance the whole run took 20 minutes, under the 35 minutes that the
budget allowed before the fast corner and the dynamic stages. comparator_2
adds its sizing, about 90 s on one core beside the other group's
characterisation, and its pulse and stage_check benches, about 60 s and 70 s
a corner, which slow the rest of `signoff run` while they share its 2 cores.
In the last run the central group's four skew decks, each with three copies
of the larger clkdiff_4 at a 0.1 or 0.05 ps step, took 72 to 133 s each at
each corner, and `signoff run` adds the skew_driven bench at each corner.
The whole run takes 50 minutes. That is within the 60-minute limit but over
the 45 minutes past which the plan asks for a budget repair before more work
is added, and the repair stands in signoff/pending.

A profile of the earlier run, before resistance, showed where the time went.
The central group alone, on 2 idle cores of this machine at commit 13aa09c,
took 291 s: 6 s for the models and leakage, 3 s for the pin capacitance, 147 s
for the 49 table points, about 3 s each because each waited 10 ns after each
edge at a 5 ps step, 9 s for the comparison points, 36 s for the skew study
and 80 s for the fan-out study, both at a 0.1 ps step. With resistance and no
other change a central table point took 6.4 s. Of the cell tests, each file
run alone on one core, tests/seam.test took 471 s, because each of its
fifteen broken copies of inv_2 ran qa/seam's library and kit batches one
after the other, against 16 s for tests/kit_report.test, 10 s for
tests/pinaccess.test, 5 s for tests/layout.test and 2 s for
tests/access.test. The review of the characterisation with resistance in
doc/design_review.rst gives what changed for each.

Dynamic stages
==============

The dynamic stages are the circuits that the pulse-width and charge-sharing
checks of the next release are proven on. Each lives in stages/ as an xschem
schematic and symbol, the SPICE that xschem exports, a stage description and
the widths that stages/size.tcl gives its pull-down transistors. They are
not row cells: they have no layout, and you simulate them from their
exported netlists, clocked by CLK of the extracted burnish__clkdiff_4.

The 2-bit comparator
--------------------

comparator_2 is the dynamic 2-bit comparator of *Timing and Power
Optimization Using Mixed-Dynamic-Static CMOS*, section 3.2.2.1, drawn from
equation 3.1 and the paths of Table 3.3, because the document's Fig. 3.4 is
not in its text. It compares A1 A0 with B1 B0.

.. list-table::
   :header-rows: 1

   * - port
     - use
   * - CLK
     - precharge while low, evaluate while high
   * - A1, A1_N, A0, A0_N, B1, B1_N, B0, B0_N
     - the inputs and their complements, set while CLK is low and held while
       it is high
   * - GT, EQ, LT
     - A>B, A=B and A<B, low through precharge
   * - VPWR, VGND, VPB, VNB
     - supplies and wells

Each output inverts a dynamic node. The node's pfet_01v8 precharges it while
CLK is low, and its pull-down network of nfet_01v8_lvt discharges it through
a clocked nfet foot while CLK is high. Every device has L = 0.15 um.

.. list-table::
   :header-rows: 1

   * - output
     - pull-down network
     - transistors
   * - EQ
     - (A1 B1 + A1_N B1_N) in series with (A0 B0 + A0_N B0_N)
     - T1 to T8
   * - GT
     - A0 B0_N (B1_N + A1), and A1 B1_N
     - T9 to T14
   * - LT
     - A0_N B0 (A1_N + B1), and A1_N B1
     - T15 to T20

.. list-table::
   :header-rows: 1

   * - device, each output
     - type
     - W (um)
     - reason
   * - MP_GT, MP_EQ, MP_LT, precharge
     - pfet_01v8
     - 0.84
     - twice the smallest width. At 0.42 the precharge took 264 ps at tt, with
       the inputs of the next vector changing halfway through it
   * - T21_GT, T21_EQ, T21_LT, foot
     - nfet_01v8_lvt
     - 1.26
     - three times the smallest width, so that it adds little to a four-high
       stack. The document's one T21 is drawn as a foot for each dynamic node
   * - MI_P_GT, MI_P_EQ, MI_P_LT, output pull-up
     - pfet_01v8
     - 1.0
     - drives the rising output, the evaluated edge
   * - MI_N_GT, MI_N_EQ, MI_N_LT, output pull-down
     - nfet_01v8_lvt
     - 0.42
     - pulls the output low only during precharge

Each output carries 5 fF, about one gate of a following stage, in the sizing
run and in both checks.

The input convention
--------------------

comparator_2 follows the held convention. Its inputs come through the CMOS
switch of section 2.3 from a stage of the other phase, so they are set while
CLK is low and held while it is high, and they may stay high through
precharge. No node that an input can join to a dynamic node has a pull-down
of its own during precharge, because such a node would fight the precharge
pfet. The stage therefore has none of the pull-downs of Fig. 3.7.

Sizing by repeat and weight
---------------------------

``tclsh stages/size.tcl stages/comparator_2.stage`` sizes T1 to T20 by the
rule of section 3.2.2.1, equations 3.2 to 3.5. `make` runs it at tt on the
extracted burnish__clkdiff_4 and writes build/stages/comparator_2.sizes.spice,
one ``.param`` a transistor. The schematic reads its widths from those
parameters, and `signoff` rebuilt holds the committed
stages/comparator_2.sizes.spice equal to the one just built.

.. list-table::
   :header-rows: 1

   * - step
     - rule
   * - start
     - every transistor at 0.42 um, or at the width that the description
       gives it, which may not be under 0.42
   * - repeat
     - the number of the ten paths of Table 3.3 that a transistor lies in
   * - weight
     - from the description, 0.05 to 0.5
   * - set x
     - the two slowest paths, the top 20% of ten, and every path within
       0.1 ps of the second; their transistors grow by equation 3.2
   * - set z
     - the transistors that share a drain or source net other than a rail
       with set x and are not in it. They shrink by equations 3.3 and 3.4 if
       they were in set x the step before, else by equation 3.5
   * - widths
     - rounded to 0.01 um and never under 0.42 um
   * - stop
     - when a step does not lower the worst path delay, or after 12 steps.
       The best step is kept

Each step simulates every path in one transient, each path with its inputs
held, a clkdiff_4 of its own and its own copy of the stage, and measures from
CLK's 50% point to the output's 50% point. All steps run in one ngspice
process, which loads the models once and moves between steps with
``alterparam`` and ``reset``.

The weights follow Table 3.4 and the document's final sizes, which grow
toward the foot: 0.5 goes to the transistor next to the foot and 0.2 or 0.3
to the one next to the dynamic node. The sentence before Table 3.4 gives 0.5
to the transistor closest to the output, but the table and the sizes do not,
and a stack whose top transistor is the widest would load the dynamic node
with the largest drain.

.. list-table::
   :header-rows: 1

   * - weight
     - four-high paths
     - three-high paths
     - two-high paths
   * - 0.5
     - T4, T8
     - T11, T12, T17, T18
     -
   * - 0.4
     - T3, T7
     -
     - T14, T20
   * - 0.3
     - T2, T6
     - T10, T16
     - T13, T19
   * - 0.2
     - T1, T5
     - T9, T15
     -

A hand calculation of T4 in the first step, where the four EQ paths are set x
and T4 lies in two paths with the weight 0.5, gives by equation 3.2

    0.42 x (1 + 2/3 x 0.5) = 0.56 um

which is the width that the tool gives T4 after the first step. Had T4 fallen
in set z the step after, equations 3.3 and 3.4 would give
(0.56 + 0.56 x (1 - 2/3 x 0.5)) / 2 = 0.47 um, and equation 3.5, for a
transistor not grown the step before, 0.56 x (1 - 2/3 x 0.5) = 0.37, held at
0.42 um. tests/size.test holds the tool to these figures.

The run of `make` on the commit that added this guide gave these steps, at
tt on the extracted clkdiff_4:

.. list-table::
   :header-rows: 1

   * - step
     - worst path delay (ps)
     - set x
     - set z
   * - 0
     - 116.46
     - -
     - -
   * - 1
     - 108.55
     - T1, T2, T3, T4, T5, T6, T7, T8
     - -
   * - 2
     - 103.87
     - T1, T2, T3, T4, T5, T6, T7, T8
     - -
   * - 3
     - 103.43
     - T9, T10, T12, T15, T16, T17
     - T11, T13, T14, T18, T19, T20
   * - 4
     - 100.52
     - T1, T2, T3, T4, T5, T6, T7, T8
     - -
   * - 5 (kept)
     - 99.43
     - T1, T2, T3, T4, T5, T6, T7, T8
     - -
   * - 6
     - 99.97
     - T1, T2, T3, T4, T5, T6, T7, T8
     - -

Step 6 did not lower the worst delay, so step 5 is kept. Its widths stand
beside the document's 250 nm sizes, which are context only.

.. list-table::
   :header-rows: 1

   * - transistor
     - W here (um)
     - W in the document (nm)
   * - T1
     - 0.69
     - 360
   * - T2
     - 0.86
     - 480
   * - T3
     - 1.08
     - 600
   * - T4
     - 1.33
     - 720
   * - T5
     - 0.69
     - 360
   * - T6
     - 0.86
     - 480
   * - T7
     - 1.08
     - 600
   * - T8
     - 1.33
     - 720
   * - T9
     - 0.48
     - 360
   * - T10
     - 0.50
     - 480
   * - T11
     - 0.42
     - 600
   * - T12
     - 0.53
     - 600
   * - T13
     - 0.42
     - 360
   * - T14
     - 0.42
     - 360
   * - T15
     - 0.48
     - 360
   * - T16
     - 0.50
     - 480
   * - T17
     - 0.53
     - 600
   * - T18
     - 0.42
     - 600
   * - T19
     - 0.42
     - 360
   * - T20
     - 0.42
     - 360
   * - T21
     - 1.26, one foot for each output
     - 960

As in the document, the EQ stacks grow toward the foot, about 1 : 1.25 :
1.57 : 1.93 here against 1 : 1.33 : 1.67 : 2 there. The GT and LT stacks
grew only once, in step 3, because the four-high EQ paths were the slowest
in every other step.

The pulse-width check
---------------------

``tclsh qa/pulse.tcl stages/comparator_2.stage`` finds the shortest clock
high time (evaluate) and the shortest clock low time (precharge) at which the
stage works for the ten path vectors in the order below. It runs as the ``pulse`` bench of `signoff` at every corner, on
CLK of the extracted clkdiff_4, whose input A gets edges of 0.05 ns from 20%
to 80%. The pulses that it reports are the high and low times of A, at their
50% points.

A probe runs the ten path vectors in one transient, in the order 1, 5, 8,
2, 9, 6, 3, 4, 7, 10. The vector of path 1 comes first, because it holds A1,
the top input of the longest path, high through precharge. In the rest of
the order each output follows each other output at least once, EQ then GT,
GT then LT, LT then EQ, EQ then LT, LT then GT and GT then EQ. A stage that
evaluates the next vector early shows a wrong output only where that vector
discharges an output that the current one leaves high, so a check list
grouped by output would hide it. The check builds the order from the stage
description: it finds the outputs that each path's vector discharges, then
picks each next vector for the pairs of outputs that it shows.

Every input edge is timed from the clock at the stage, not from the clock
driver's input, because clkdiff_4 delays the clock's edges by 100 to 220
ps. Each input changes from a quarter to half of the stage's low phase,
after CLK at the stage has fallen through half the supply and well before it
rises again. The check first runs three cycles with both phases at 1 ns for
the clock's rise and fall delays. A short phase changes the delays of the
edges that follow it, so a probe also reads the clock's own crossings, and
where an input edge lay outside its phase it runs again with the delays of
those crossings. An edge still outside its phase stops the check.

The stage works when, for every vector, each output lies within 10% of its
rail where CLK at the stage falls through half the supply, and each dynamic
node lies within 10% of VDD where CLK rises again. A probe whose clock at
the stage never crosses half the supply in a phase, or whose low phase at
the stage is too short to hold an input edge, fails.

.. list-table::
   :header-rows: 1

   * - search
     - varied
     - held
   * - evaluate
     - the high time, from 2 ns down
     - the low time at 1 ns
   * - precharge
     - the low time, from 2 ns down
     - the high time at 1 ns

Each search first probes 2 ns, where a stage that fails is a failure with
that figure, and then halves the interval between 0 and 2 ns exactly ten
times, so each result lies within 2 ps above the shortest working pulse. One
ngspice process a corner loads the models once and moves between probes with
``alterparam`` and ``reset``. The check also prints the evaluate delay, from
CLK's 50% point to the 50% point of the slowest output, with both phases at
1 ns.

Once the search has found both pulses, the same bench runs
stages/comparator_2_check.spice, a plain deck with its own measurements, 5%
above and 5% below each pulse, and with both phases at 1 ns for the delay.
stages/plain_deck.tcl writes the plain deck for the check's order, with its
input edges placed by SPICE functions of the clock's delays, which the check
measures at each of the deck's pulses. The deck measures the clock's
crossings itself and prints ``timing``, 1 where every input edge lay inside
its phase, and the check refuses a run that prints 0. `signoff` rebuilt
holds the committed deck equal to the one that `make` writes.
The bench searches the pulses once, because `signoff` runs its benches side
by side and a second bench could not read the first one's figures.
Under `signoff` the check writes no ngspice start-up file into its run
folders, so `signoff`'s own file, with one thread, hsa mode and ten digits,
stays in force. Run alone, it writes the project's file, with hsa mode and
one thread, into each folder.

.. list-table::
   :header-rows: 1

   * - printed figure
     - bench
     - meaning
   * - comparator_2_evaluate_ps
     - pulse
     - shortest clock high time, ps
   * - comparator_2_precharge_ps
     - pulse
     - shortest clock low time, ps
   * - comparator_2_delay_ps
     - pulse
     - evaluate delay of the slowest output, ps
   * - comparator_2_evaluate_bracket, comparator_2_precharge_bracket
     - pulse
     - 1 where the plain deck works 5% above the pulse and fails 5% below it
   * - comparator_2_delay_agreement_pct
     - pulse
     - the plain deck's delay against the check's, in percent of the plain deck's

`signoff sim signoff/burnish.toml pulse` at tt and at ss, on the commit that
added clkdiff_4's second input stack and cross-coupled pair, gave these
figures.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - limit
   * - evaluate pulse (ps)
     - 173.8
     - 267.6
     - 500 or less
   * - precharge pulse (ps)
     - 183.6
     - 240.2
     - 500 or less
   * - evaluate delay (ps)
     - 99.04
     - 155.33
     -
   * - evaluate bracket
     - 1
     - 1
     - 1
   * - precharge bracket
     - 1
     - 1
     - 1
   * - delay agreement (%)
     - 0.000
     - 0.000
     - 5 or less

The precharge pulse holds only for the ten vectors in the check's order. At
this low time the stage fails when A = B = 3 is followed by A = B = 1, or
A = 2, B = 0 by A = B = 0, so other input sequences need a longer low phase.
A plain deck that stages/plain_deck.tcl wrote for the order 1, 3, 7, 4, with
the check's stimulus and clock delays, left EQ's dynamic node at 0.87 and
0.77 VDD at tt and at 0.89 and 0.82 VDD at ss where CLK rose, against the
0.9 VDD that the check asks. No such pair occurs in the order 1, 5, 8, 2, 9,
6, 3, 4, 7, 10.

The earlier stimulus set the next vector's inputs before the clock at the
stage had fallen, 148.5 ps after the driver's input at tt, so at its
precharge pulse the stage evaluated the next vector while CLK was still
high, and a walk through all 16 input combinations failed 35 of 257 cycles
at tt. The ten vectors, grouped by output, seldom put a vector after one of
another output, which hid the fault.

The plain deck gave the same evaluate delay as the check to 0.01 ps at both
corners. The document's dynamic comparator, at 250 nm, had a delay of 152 ps
and a minimum clock pulse of 200 ps, for context only.

The fault slow_foot, tests/faults/slow_foot.patch, draws the three feet
2.0 um long with their widths unchanged, and `signoff` faults expects
the spec row comparator_2_evaluate_pulse to fail under it.
In `signoff run` on the commit that added clkdiff_4's second input stack
and cross-coupled pair, the row failed at ss, where the evaluate pulse rose
to 613.3 ps, and held at tt, where it rose to 396.5 ps. In a trial on an
earlier clkdiff_4, feet 1.0 um long kept the pulse inside the row at both
corners, so the patch draws them 2.0 um long.

The charge-sharing rows of comparator_2 stay on the pending list until the
charge-sharing check exists.

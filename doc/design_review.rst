Design review
=============

Each row is a failing case found in a review of the plan, with its severity,
the fix or the reason for none, and what covers it now. A row whose cover is a
pending key waits for that part; the key stands in signoff/pending until then.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - An nfet drawn where the kit draws it gets lvtn 0.055 from VGND, so
       mirrored rows leave 0.11 between their lvtn (lvtn.2), and an lvtn corner
       beside a kit cell comes 0.265 from its hvtp (lvtn.9).
     - high
     - lvtn stays 0.19 inside every edge and 0.38 from a neighbour's hvtp; nfet
       gates start at y = 0.37. The generator refuses a device that breaks
       either rule.
     - the rule cases in tests/layout.test (lvtn_*, outer_nfet_*), `signoff`
       drc and abutment of every cell, `signoff` routed on the block, where
       the cells meet kit cells in both decks, and qa/seam on every cell, whose
       rows stack across VGND and VPWR (reports/seam.md; tests seam_lvtn_0.375
       and seam_lvtn_0.380)
   * - R2
     - nsdm ends at 1.015 and psdm starts at 1.355 in every cell, so a rule of no
       gap between the implants reports 0.34 um at every seam.
     - high
     - each implant must reach the boundary over its own band and meet its like
       neighbour; the band between is no finding.
     - qa/seam on every cell with no finding (test seam_built); tests
       seam_nwell_short, seam_nwell_exact and seam_nsdm_short; the
       nwell_notch fault, caught by qa/seam in `signoff` faults
   * - R3
     - The flow's remove_buffers drops a buffer that the block instantiates only
       to use every cell, and `signoff` routed then fails.
     - high
     - instantiated cells are dont_touch before floorplan repair, and
       `signoff` routed fails when the routed block lacks a library cell.
     - `signoff` routed, which fails when the block lacks a row cell; row B1
       below
   * - R4
     - Magic keeps coordinates on 0.005 um, so an off-grid vertex planted in the
       generator is rounded away.
     - high
     - the fault moves one li1 vertex of the built GDS by 0.001 with KLayout.
     - [[fault]] offgrid_vertex, caught by `signoff` drc
   * - R5
     - The characterisation simulated only cells, while the fan-out bench
       measures to the mux output, and the skew bench's edge differed from the
       tables'.
     - high
     - study runs simulate the benches' own circuits, edge and loads; the edge
       is 0.05 ns from 20% to 80% everywhere.
     - the agreement bench at tt and ss, whose deck runs the skew and fan-out
       circuits and whose post script prints skew_rise_pct, skew_fall_pct and
       slope_pct
   * - R6
     - A 10 ps time step moved a skew by 0.72 ps, more than 5% of a 3 ps skew.
     - medium
     - study runs and benches use a 0.1 ps maximum step and the same [spice]
       options; a skew below resolution is a listed miss.
     - the agreement bench at tt and ss; tests agreement_limits,
       agreement_slope_above and agreement_slope_below, each just inside or
       just past 5%
   * - R7
     - The larger of two unsigned skews hides a swapped sense or edge, and equal
       loads hide a load-dependent error.
     - medium
     - signed skews for A rising and falling, at equal and unequal loads in
       both orders.
     - the skew bench at tt and ss, which prints all six signed skews; test
       agreement_swapped
   * - R8
     - A seam deck that looks for 236/0 finds no edge in burnish cells, which
       Magic marks with 235/4 and 81/4.
     - medium
     - cell edges come from areaid.standardc (81/4).
     - qa/seam reads edges from 81/4 and fails on a cell without it (test
       seam_no_standardc)

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Two kit cells meet only at a corner across VPWR, with burnish cells in
       the other two corners. Their hvtp bands touch at one point, and the
       kit's sky130A_mr.drc reports hvtp.1 and hvtp.2.
     - high
     - every burnish cell draws an hvtp band from 2.53 to 2.91 with a 0.38 wide
       foot down to 2.34 at each side, and keeps pfet gates 0.18 from both. The
       band alone, as first suggested, left a 0.19 neck against a kit
       neighbour's band and failed hvtp.1 in `signoff` abutment.
     - the corner rows of qa/seam, 18 for each cell, with no finding; tests
       seam_hvtp_none and seam_hvtp_band_only, which must fail; `signoff` drc
       and abutment
   * - S2
     - No check holds clock buffers to rise and fall delays within 10% of each
       other, so a 60 ps rise and 80 ps fall would pass every check.
     - medium
     - a project check of the 10% limit at tt, at the side-by-side table's
       0.05 ns slew and both of its loads, for every clock buffer.
     - the clockmatch bench and its spec rows for clkbuf_8; tests match_* of
       its post script; the other clock cells wait under brief:check:clock_match

Review of the template as built
-------------------------------

These cases came from `signoff` runs on the first two cells and changed the
template. Each fix is in the template guide.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - A burnish npc that stops 0.23 inside the cell meets a kit cell's
       full-width npc band 0.23 away (npc.2).
     - high
     - every cell draws the kit's npc band from 0.975 to 1.345 over its width.
     - `signoff` abutment
   * - T2
     - pfet gates up to 2.54 leave poly ends 0.1 apart across VPWR (poly.2).
     - high
     - pfet gates end at 2.35 under the hvtp band, so poly ends across VPWR
       are 0.48 apart.
     - `signoff` abutment, tests pfet_band_2.350 and pfet_band_2.355
   * - T3
     - Fingers of 0.42 and 0.515 on one diffusion 0.28 apart leave 0.15 of
       diffusion past the taller gate (poly.7).
     - medium
     - buf_4's output fingers start 0.325 past its input finger.
     - Magic's full DRC of buf_4 during development, then `signoff` drc

Review of the clock driver as built
-----------------------------------

These cases came from simulating clkdiff_4's schematic and its extracted
netlist while it was sized, and from the characteriser's first runs with it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - With one input stage shared by both paths, the extra pre-driver left
       CLK_N about 70 ps behind CLK on the schematic at tt.
     - high
     - CLK and CLK_N each get their own input stage from A.
     - the skew bench at tt and ss
   * - C2
     - With separate input stages of one finger each, CLK still rose about
       30 ps before CLK_N fell at tt, with every width at its limit.
     - high
     - CLK's input stage pulls down through two nfets in series; the cell
       grows from 13 to 15 sites, and the area miss is listed.
     - the skew bench; burnish:goals:burnish__clkdiff_4.area_um2
   * - C3
     - Equal series nfets made the rising skew 10 ps more negative at ss than
       at tt, too wide a spread for a 10 ps window.
     - medium
     - the inner series nfet is 0.515 wide, which narrowed the spread; the
       other widths were then chosen so that both corners fall inside it.
     - the skew bench at tt and ss
   * - C4
     - The skew study inside the characteriser's main circuit carried every
       other cell through 0.1 ps steps and took about 15 minutes a corner.
     - medium
     - the study's circuit is a file of its own, loaded by the deck after the
       tables.
     - the characterisation stage time in the README
   * - C5
     - The transition slope of a kit cell whose four input capacitances exceed
       0.02 pF was refused as a falling load.
     - low
     - the slope takes the two loads in either order and refuses only loads
       under 1 fF apart.
     - tests slope_rising, slope_falling and slope_equal
   * - C6
     - The study and the skew bench disagreed by 276% on the falling skew at
       ss: the characteriser ran ngspice in its default mode, while `signoff`
       runs it in the HSPICE-compatible mode hsa, which moved CLK's falling
       edge by 2.9 ps.
     - high
     - the characteriser runs every deck in hsa mode, from a .spiceinit in the
       deck's folder; the second simulation of the tests does the same.
     - the agreement bench at tt and ss

Review of the plan's changes
----------------------------

These cases came from the review of the plan's second version, which added
the hvtp band, the kit's checks, the block's traps and the CI budget.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The seam deck run on each of the kit's 440 cells alone takes about 10 s
       a cell, so the whole library needs more than half an hour on 2 cores
       and CI would pass its 60 minutes.
     - high
     - the deck runs on batches of about 40 cells in one layout. CI checks
       this library and the nearest kit cells; `make kit-report` checks the
       whole library and its report is committed with the run that made it.
     - qa/seam runs batches of about 40 cells, two at a time; the README gives
       the time of `make kit-report` and of the seam stage in CI
   * - V2
     - The two rows stacked across VGND keep their nwells 2.61 apart, so a rule
       that both rails merge the nwells reports every such stack.
     - medium
     - the rules differ by rail. Across VPWR the nwell, psdm, hvtp band and
       rails overlap; across VGND the nsdm and rails overlap and lvtn stays
       0.38 apart.
     - qa/seam on every cell with no finding, in rows stacked across both
       rails (test seam_built)
   * - V3
     - The block must hold every row cell, so it comes after them, yet one flat
       `make test` still characterised and routed after a central cell had
       failed.
     - medium
     - `make test` runs views, characterisation, the cell tests, the block,
       the block tests and `signoff run` in that order, and stops at the
       first stage that fails.
     - the test target of the Makefile, whose stages are chained so that a
       failed stage ends the run
   * - V4
     - The kit report covered only the seam and access checks, so kit cells
       never got the LEF and grid checks, and its scope differed between the
       pending row and the checks.
     - medium
     - a second `signoff` configuration lists kit cells and runs their layout
       checks. CI covers the nearest kit cells and `make kit-report` every
       macro.
     - waits under brief:check:kit_report
   * - V5
     - In floating point 0.23 + 0.46 x 4 + 0.085 is a little more than 2.155,
       so an mcon square that fits a pin exactly is refused. Supply and well
       pins have no li1, so every cell would fail.
     - low
     - coordinates are compared as integers of 1 nm, and only USE SIGNAL pins
       are counted.
     - tests access_float_hazard, access_exact_fit and access_narrow (the
       exact fit at i = 4 counts, 0.005 narrower does not) and access_built,
       which counts the signal pins only

Review of the routed block
--------------------------

The first four rows are the traps that the plan took from a trial run of a
smaller block. Each was run again on this block with the cover taken out, in
a scratch copy of the flow's configuration, and `signoff` routed judged the
result. The other rows came from the block's first runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - remove_buffers at global placement removes instantiated buffers. With
       no hooks it removed all 17 instantiated burnish__buf_4. The block still
       held buf_4 from port buffering, so `signoff` routed passed, but a cell
       that only the RTL places would be lost.
     - high
     - block/hooks/keep_instantiated.tcl sets dont_touch on every library cell
       whose instance name begins with keep_, before floorplan repair.
     - `signoff` routed (every row cell used); the block's floorplan log
       prints the count of kept cells
   * - B2
     - global_connect skips dont_touch instances. With the keep hook but no
       connect hook, the 18 kept cells kept open supplies and `signoff` routed
       failed LVS with 72 unmatched supply nets.
     - high
     - block/hooks/connect_kept.tcl, run after the power grid, lifts dont_touch,
       connects the supplies, fails on any supply pin left open, and sets
       dont_touch again.
     - `signoff` routed (LVS of the block)
   * - B3
     - Clock tree synthesis finds only the net of CLK, so the flip-flops on
       CLK_N get no tree.
     - high
     - block/constraint.sdc puts a generated clock on each output of
       clkdiff_4, CLK_N inverted. Clock tree synthesis then reports two clock
       nets, with 50 and 39 sinks.
     - block/figures.tcl, which fails the block build when a burnish__clkbuf_8
       of its tree does not drive a register's clock (tests figures_trees,
       figures_no_tree) or a clock has no register (figures_no_clk_n)
   * - B4
     - With a core margin of 1 um the supply vias come close to the pins at the
       die edge. The detailed router still had 8 to 10 met3 spacing
       violations after 19 passes over the stubborn tiles, when that run was
       stopped.
     - medium
     - CORE_MARGIN is 4 um, with which the router ends with no violation.
     - `signoff` routed (DRC in both decks)
   * - B5
     - The platform's config.mk sets MIN_BUF_CELL_AND_PORTS
       (sky130_fd_sc_hd__buf_4) and ABC_DRIVER_CELL (sky130_fd_sc_hd__buf_1)
       with plain assignments after the design's file, so a design's own
       setting of either is replaced without a message.
     - low
     - block/config.mk sets both with `override`.
     - read in the block's abc.constr, which names burnish__buf_4 as the
       driving cell; the cell table of reports/block.md lists no kit buffer
   * - B6
     - The placer's port buffering picked sky130_fd_sc_hd__clkdlybuf4s25_1 for
       all 33 inputs, and timing repair added clkdlybuf4s15_1, because the
       kit's clock delay buffers were not on the don't-use list.
     - medium
     - the kit's clkdlybuf4s cells are don't-use, and BUFFER_PORTS_ARGS names
       burnish__buf_4.
     - the cell table of reports/block.md, which lists no kit buffer
   * - B7
     - At a 4.0 ns period the routed block missed setup by 0.45 ns from the
       5-bit group's operands through its carry into its converter, which
       must settle in half a period.
     - medium
     - the period is 5.5 ns.
     - block/figures.tcl, which fails the block build on a negative setup or
       hold slack (tests figures_setup_negative, figures_hold_negative)

Review of the seam check as built
---------------------------------

These cases came from the first runs of qa/seam and of the two kit decks on
its rows. They changed the check from the plan, which ran sky130A.lydrc alone.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Q1
     - sky130A.lydrc refused the corner rows' layout because it had several
       top cells. Deleting the kit library's unused top cells leaves their
       subcells as new top cells.
     - high
     - the row builder prunes the kit library's other top cells with their
       subcells, so the layout has one top cell.
     - test seam_built, where both decks run on every arrangement
   * - Q2
     - The deck reports a marker inside a cell in that cell's own frame, such
       as lvtn.4b at (1.36, 0.984) in burnish__inv_2, so its point lies in no
       row of the batch.
     - medium
     - a marker whose cell is not the batch's top cell is a finding on that
       cell, placed "inside" it.
     - tests seam_lvtn_left and seam_report_items
   * - Q3
     - sky130A_mr.drc found nothing when lvtn was moved 0.03 so that it
       enclosed a gate by 0.15, which sky130A.lydrc reports as lvtn.4b. On the
       corner rows without hvtp, sky130A.lydrc reported hvtp.1 but not the
       hvtp.2 that sky130A_mr.drc reported.
     - medium
     - qa/seam runs both decks on every arrangement.
     - tests seam_lvtn_left and seam_hvtp_none
   * - Q4
     - The kit deck called with a relative output folder wrote no report, and
       the old corner-row check stopped with "wrote no report".
     - medium
     - qa/seam makes every path absolute before it calls a deck, and fails
       when the report is missing.
     - test seam_no_report
   * - Q5
     - A rail that stops 5 nm short of its boundary, beside a neighbour's rail
       that starts exactly at the seam, leaves the seam line covered if the
       line itself is all that is checked.
     - medium
     - the seam line counts as covered only where 1 nm on each side of it is
       covered.
     - test seam_met1_short
   * - Q6
     - Across VPWR the plan asks the two rows' hvtp to overlap from 2.53 to
       2.91. Every kit cell's hvtp stops at 2.72, so the rule reports 8
       arrangements of every kit cell.
     - medium
     - the rules across a rail ask for continuity: the two rows' layer
       together covers the rail line, 1 nm on each side of it. Row W1 of the
       third review.
     - tests seam_hvtp_rail_exact and seam_hvtp_rail_short; the renewed
       reports/seam_kit.md

Review of the access checks as built
------------------------------------

These cases came from the first runs of qa/access.tcl and qa/pinaccess.tcl on
this library and on the kit.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - A1
     - In this OpenROAD build an instance terminal's full list of access
       points cannot be read from Tcl or Python; only the preferred point can.
       The block's list of points names each point's pin but not which
       orientation's copy of the cell holds it.
     - high
     - qa/pinaccess.tcl writes a renamed copy of each cell for FN, FS and S,
       so that each master sits in one orientation, and stops when a master
       lands in two.
     - test pinaccess_def; on the four cells the counts add up to the
       router's own total
   * - A2
     - A pin with no access point at all stops the pin-access stage with
       DRT-0073, which then writes no point for any pin and names only the
       first such pin of each cell.
     - high
     - the script leaves each named pin off its net and runs again, and the
       pin is reported with a count of 0.
     - tests pinaccess_no_shape and pinaccess_log_no_access
   * - A3
     - OpenROAD names a library after its file, so the kit's
       sky130_fd_sc_hd.lef clashed with the platform's sky130_fd_sc_hd.tlef
       and was skipped with only a warning.
     - medium
     - the kit's LEF is read through a link with another name, and two LEFs
       with one file name are refused.
     - test pinaccess_built, whose block holds the kit's tap and inv_2
   * - A4
     - Pin access on every kit cell in four orientations took 21.8 minutes on
       two threads, mostly in a few large cells such as fa_1.
     - medium
     - CI runs the check on this library and the nearest kit cells; the whole
       kit runs in `make kit-report`.
     - the README's times for the access stage and for `make kit-report`
   * - A5
     - Only USE SIGNAL pins are counted, so the kit's 69 USE CLOCK pins are
       left out, and a pin of this library marked USE CLOCK would escape both
       checks.
     - medium
     - both checks count every pin but the supply and well pins (USE SIGNAL,
       CLOCK or ANALOG, or no USE) and fail on a pin of any other USE. Row W2
       of the third review.
     - tests access_clock_none, access_clock_two, access_unknown_use and
       pinaccess_counted_uses; reports/access_kit.md, which counts the kit's
       69 clock pins

Third review of the plan
------------------------

These cases came from reading the seam and access checks as built, their kit
reports and a set of planted faults, and from a review of the plan's sizing of
the other six cells, its characterisation groups and its CI budget. W1 and W2
are rows Q6 and A5 above.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W3
     - No side-seam rule looked at hvtp. With one hvtp foot removed, only the
       decks reported it, in 8 of 33 arrangements.
     - medium
     - the cell's own hvtp reaches its side boundary from y = 2.34 to 2.72,
       which the kit's hvtp and this library's band and feet both meet.
     - tests seam_hvtp_side_cut and seam_hvtp_no_foot
   * - W4
     - The 18 shifted corner arrangements carried no rail list, so no rail
       rule ran where a cell of this library meets kit cells across VPWR.
     - low
     - the rail rules run in every arrangement with two rows. Across a rail
       they check the width where the other row holds cells, since a shifted
       row leaves part of the cell with nothing above it.
     - test seam_psdm_corner
   * - W5
     - A deck marker inside a kit cell was a finding on that kit cell only,
       so it could never fail the library's run, even in a row that holds a
       cell of this library.
     - low
     - such a marker is a finding on each row of this library that holds it,
       unless the same rule marks the same place of the kit cell in its own
       rows. The tap cell and inv_2 run as kit cells in every run for that.
     - tests seam_kit_marker_found, seam_kit_marker_own,
       seam_kit_marker_own_flipped, seam_kit_marker_moved and
       seam_kit_marker_unplaced, on committed deck reports
   * - W6
     - One characterisation deck a corner held every cell, so a second stage
       for the other cells would simulate the four central cells again.
     - medium
     - one deck for each corner and group, the central group first, both
       feeding one Liberty file a corner; a kit cell that an earlier group
       holds is not simulated again.
     - tests groups_central, groups_other, groups_other_listed_first,
       groups_unknown and groups_unknown_request; the stages char central
       and char other in the README's CI table
   * - W7
     - The budget for ten cells summed the rows of the faster of two runs
       whose stage times differ by half.
     - high
     - every landing gives its stage times, and a 2-core run over 45 minutes
       calls for a budget repair before more is added. No stage has a time
       limit, which would fail CI on a slow machine rather than on a fault.
     - the README's CI table, from the run named there
   * - W8
     - With end gates 0.44 from the sides and a contacted pitch of 0.43, n
       gates need 0.60 + 0.43 n um, so inv_4 and buf_2 inside their kit
       footprints would drive 0.74 and 0.49 of the kit's pull-down current.
     - medium
     - drive comes first. inv_4 (four fingers) and buf_2 (one and two) are
       one site wider than their kit cells, and both area misses stand in
       signoff/pending with the arithmetic.
     - `signoff` goals, and the rows of inv_4 and buf_2 in
       reports/side_by_side_tt.md and reports/side_by_side_ss.md
   * - W9
     - The copy of sky130A.lydrc set threads(4) and sky130A_mr.drc ran with
       its default of 4, so two batches put 8 threads on a 2-core CI.
     - low
     - each deck runs with one thread. The copy changes its thread line and
       fails when that line is not found once, and sky130A_mr.drc gets
       ``-rd thr=1``.
     - tests seam_no_threads, seam_two_threads, seam_no_thr, seam_mr_thr and
       seam_switch_on
   * - W10
     - For a cell w sites wide, two kit cells meet diagonally across VPWR at
       shifts 0 and 3 - w and at -w and w. The range -4 to 4 held the second
       diagonal only for cells up to 7 sites.
     - low
     - those shifts are added for each cell beside the range.
     - tests seam_shifts_wide and seam_shifts_narrow; the arrangement counts
       in reports/seam.md (39 for clkbuf_8 and clkdiff_4)

Review of the kit report as built
---------------------------------

These cases came from the first runs of qa/kit_report.tcl and
signoff/kit.toml on every macro of sky130_fd_sc_hd that is 2.72 um high.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - K1
     - Magic gives the two larger met5 resistors of the kit's probec_p_8 a
       different width on each extraction of the same GDS, sometimes below
       zero, so `signoff` lvs on that cell says that it cannot judge it in
       one run and reports a mismatch in the next.
     - low
     - none in the project; the kit report lists the cell in either case,
       as not judged with `signoff`'s text or as a failed item.
     - the tool row kit-all:lvs:sky130_fd_sc_hd__probec_p_8 in
       signoff/pending; test kit_report_not_judged
   * - K2
     - A value given with `-D` is one string, so a cell list set that way
       becomes one cell name, which `signoff` refuses.
     - low
     - the driver writes each run's cell list into build/kit/RUN/cells.toml,
       which signoff/kit.toml includes through its run variable.
     - `make kit-nearest` in CI

Fourth review of the plan
-------------------------

These cases come from a review of the plan's fast corner and dynamic stages,
which broke them with small ngspice decks of stand-in stages at tt, ss and
ff. X3 is covered now. The others wait for the parts named by their pending
keys.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - With inputs held through precharge, the pull-downs of Fig. 3.7 join
       VDD to ground through the precharge pfet whenever the top input of a
       path is high. A stand-in 12-input comparator ended precharge with its
       dynamic node at 54% of VDD at tt, so the pulse-width check would fail
       at 2 ns for every stage with the pull-downs.
     - high
     - each stage states one input convention. Held stages have no
       precharge-phase pull-down on a node that an input can join to the
       dynamic node, and their pulse check holds the top input of the
       longest path high through precharge. Domino stages see inputs low
       through precharge and keep the pull-downs.
     - brief:check:pulse_width and brief:stage:comparator_2 to
       brief:stage:bec_6 in signoff/pending
   * - X2
     - slow_foot cut the foot to a third of its width. From a foot of 1.12 um
       that is 0.37, below the 0.42 model bin, so ngspice stops. From 1.26 it
       is 0.42 and the four-high path only 27% slower (250 ps at ss), inside
       the 500 ps row.
     - high
     - slow_foot draws the foot 1.0 long with its width unchanged, and the
       length is raised if the row does not fail. A test gives
       stages/size.tcl a width of 0.41, which it must refuse.
     - brief:fault:slow_foot in signoff/pending
   * - X3
     - The ten cells already took 44 minutes on 2 cores, at the 45-minute
       tripwire, before resistance, the fast corner and the stages. A third
       corner adds half again to the characterisation, and one ngspice
       process for each pulse probe would add hundreds of model loads.
     - high
     - the budget is repaired before resistance is added, and each landing
       gives its 2-core stage times. Each pulse search stays in one ngspice
       process for each stage and corner, and the stage benches run only
       under `signoff`.
     - the stage table in the README's CI section
   * - X4
     - stages/size.tcl wrote the committed sizes in CI, so `signoff` rebuilt
       compared the file with itself.
     - medium
     - size.tcl writes build/stages/NAME.sizes.spice, which `signoff` rebuilt
       pairs with the committed copy.
     - brief:stage:comparator_2 in signoff/pending
   * - X5
     - The charge-sharing row gates the output rise, but the second
       simulation covered only the droop, and the evaluate delay had none, so
       a check that halved the rise would pass every gate.
     - medium
     - plain decks of the worst sequence and of the slowest evaluation give
       the output rise and the evaluate delay, each held within 5% by its own
       spec row.
     - brief:check:charge_sharing in signoff/pending

Review of the characterisation with resistance as built
-------------------------------------------------------

These cases came from profiling the characterisation and the cell tests
before resistance was added, and from the first runs on netlists with
resistance.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - Every table point was one transient of about 20 ns at a maximum step
       of 5 ps, although most points settle in a small part of that, and
       with resistance the central group took 6.4 s a point, about 310 s
       for its tables at each corner.
     - high
     - each point waits its own settling time after each ramp: the first
       row by its load's share of the largest load, the later rows by the
       first row's slowest need at that load, with margins. Every edge is
       held to its own point's time, so a short time is refused, never
       read.
     - tests settling_*, windows_*, first_windows_*, comparison_windows_*
       and comparison_settling_* in tests/char.test; the tightest edge that
       each characterisation prints
   * - C2
     - The kit cells sat idle in every table transient of their group, about
       half of the central group's transistors, and each circuit that the
       long deck loaded after the tables took about 30 s to load against 10 s
       in a fresh ngspice.
     - medium
     - the kit cells, the skew study and the fan-out study each have a deck
       and process of their own, which run beside the first deck.
     - the char stages of the CI table in the README
   * - C3
     - `signoff extract` through signoff/burnish.toml gives resistance only
       to the library's cells, so the side-by-side tables would compare
       netlists with resistance against kit netlists without it.
     - high
     - the kit cells are extracted through signoff/kit.toml, which sets
       `parasitics = "rc"`, on views cut from the kit's files.
     - test kit_second_simulation, which also asks for resistors in the kit
       cell's netlist
   * - C4
     - A transistor is named drain first or source first as Magic extracts
       it, so its gate-source voltage alone called half of inv_2's off
       pull-ups on, and the leakage split gave the off pfets half of the
       supply current with A high.
     - medium
     - a transistor is off when its gate lies within half the supply of
       either terminal, and only a transistor that touches a rail counts,
       so a stack of off transistors counts once.
     - tests leakage_split, leakage_half_supply, leakage_under_half and
       leakage_second_simulation
   * - C5
     - qa/seam ran the library batch and the kit batch of each broken copy
       of inv_2 one after the other, and the test files ran one after the
       other, so seam.test alone took 471 s of the cell tests on one core.
     - medium
     - qa/seam runs its batches two at a time in the tests and in `make
       seam`, and `make cell-tests` runs each test file as a process of its
       own with its own work folder.
     - the cell tests stage of the CI table in the README
   * - C6
     - The skew bench waited 3 ns between its edges and ran to 7 ns, and the
       fan-out bench started at 1 ns and ran to 3 ns, all at a 0.1 ps step,
       so each run of them took at least 70,000 and 30,000 steps, in the
       characterisation and in `signoff`'s skew, fan-out and agreement
       benches. With resistance a step of the three clkdiff_4 took about
       1.5 ms at tt.
     - both benches and both studies start their edges earlier and stop
       sooner: the skew edges at 0.1 and 0.9 ns to 1.4 ns, the clock at
       0.1 ns and the select edge at 0.3 ns to 0.7 ns. A trial at tt on the
       extracted clkdiff_4, clkbuf_8 and inv_2 gave the same equal-load skews
       (4.2573 and 0.2121 ps) and the same six-multiplexer delay (117.233 ps)
       with the old and the new times.
     - the skew, fan-out and agreement benches under `signoff`

Review of the 2-bit comparator and the pulse-width check as built
-----------------------------------------------------------------

These cases came from the first runs of stages/size.tcl, qa/pulse.tcl and
qa/stage_check.tcl on comparator_2 at tt and ss, and of the slow_foot patch.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The check read each output at the driver input's fall plus the
       clock's delay at 1 ns pulses. Near the shortest pulse the clock at
       the stage falls sooner, so the check read the outputs late, found
       136.7 ps at tt, and the plain deck failed 5% above it.
     - high
     - the outputs and dynamic nodes are read where the clock at the stage
       crosses half the supply, as in the plain deck, once the clock's
       extremes show that it crossed in every phase. A pulse that never
       reaches the stage fails.
     - tests pulse_clock_windows and pulse_clock_short; the bracket rows of
       the pulse bench
   * - D2
     - The clock's edges push a dynamic node to 1.88 V and an output a few
       mV under 0 V, so a check that read "within 10% of the rail" as a band
       refused a stage that works at 1 ns.
     - medium
     - each node is checked on one side: an output that must be high at 90%
       of the supply or more, one that must be low at 10% or less, a node
       beyond its rail counting as on it.
     - tests pulse_judge_at_limit, pulse_judge_past_limit and
       pulse_judge_beyond_rail
   * - D3
     - With its feet 1.0 um long the stage still evaluated in 248 ps at tt
       and 387 ps at ss, inside the 500 ps row, so `signoff` faults would
       not have seen slow_foot caught.
     - high
     - slow_foot draws the feet 2.0 um long.
     - the slow_foot entry of `signoff` faults
   * - D4
     - `signoff` ran the benches two at a time in an order of its own, so
       the stage_check bench cannot count on the pulse bench's figures of
       the same run.
     - medium
     - the stage_check bench searched the pulses again, in its own ngspice
       process, before it ran the plain deck, which cost a second search at
       each corner. Row Y1 replaced it with one bench for both.
     - row Y1
   * - D5
     - With a 0.42 um precharge pfet the stage needed 264 ps of precharge at
       tt, because the inputs of the next vector change halfway through the
       precharge and join internal nodes to the dynamic node.
     - low
     - the precharge pfets are 0.84 um wide.
     - the precharge row of the pulse bench at tt and ss

Review of the CI budget and the fast corner
-------------------------------------------

These cases came from a review of the plan's CI budget and its fast corner,
after a fresh-clone run on 2 cores showed the stage_check bench's plain decks
running 20 times slower than alone.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Y1
     - The fast corner, six more sized stages, slow_foot at three corners and
       21 stage-corners, each with a pulse search in the pulse bench and a
       second search in the stage_check bench, come to about 54 minutes on
       2 cores, over the 45-minute tripwire.
     - high
     - each check and its second simulation share one bench, so the pulses
       are searched once: the pulse bench prints the pulses, the delay, both
       brackets and the delay agreement, and the charge bench will print the
       rise and its agreement.
     - the stage times of the CI table in the README; the pulse bench's
       figures under `signoff run`
   * - Y2
     - Moving the stage rows' figures to another bench changes the locked
       limits, so `signoff run` fails its lock check as soon as it is made.
     - high
     - the lock changed first, naming the pulse and charge benches, and
       signoff/burnish.limits.toml is a copy of it.
     - `signoff run`'s lock check
   * - Y3
     - A fast corner written in signoff/burnish.toml like tt's, with a name
       and a Liberty file only, stops `signoff validate`, because the lock
       holds no ff process, supply or temperature.
     - medium
     - the fast corner goes into signoff/burnish.toml whole, with the work
       that characterises it.
     - pending row brief:corner:ff
   * - Y4
     - A .spiceinit of the project's in a bench folder hides `signoff`'s own
       (one thread, hsa mode, ten digits), and one without hsa mode moves a
       clkdiff_4 edge by about 2.9 ps.
     - medium
     - a bench command that `signoff` runs writes no .spiceinit, and
       elsewhere one procedure, session::write_init, writes hsa mode and one
       thread together for the sizing and pulse sessions, the characteriser's
       run folders and the tests' hand decks.
     - tests session_init_text, session_init_one_thread (one thread counted
       while ngspice runs) and session_init_hsa_only (two threads without
       the setting) in tests/session.test; pulse_init_alone,
       pulse_init_signoff, pulse_init_empty_folder and pulse_bench_folder
       in tests/pulse.test
   * - Y5
     - With CORNERS set, the flow scripts read each corner's Liberty from
       its own variable, ss is no flow corner, and the block's hold at tt
       is 0.907 ns or more, so a rule of hold at ff of 0 or more cannot bind
       through a flow repair.
     - medium
     - the block flow stays at tt, and OpenSTA times the routed block at
       tt, ss and ff for setup at tt and ss and hold at ff.
     - pending row brief:corner:ff
   * - Y6
     - A walk through all 16 input combinations of comparator_2, each of
       the 256 ordered transitions once, failed 35 of 257 cycles at tt and
       24 at ss at the reported precharge pulses (228.5 and 287.1 ps). The
       next vector's inputs were set halfway through the clock driver
       input's low time, so they finished changing before the clock at the
       stage fell, 148.5 ps after the driver's input, and the stage
       evaluated the next vector early. The ten vectors, grouped by output,
       rarely put a vector after one of another output, which hid it.
     - high
     - every input edge of the probes and of the plain deck is timed from
       the clock at the stage: held inputs change from a quarter to half of
       the stage's low phase, domino inputs rise just after the clock at
       the stage and fall in its low phase. A probe reads the clock's own
       crossings and runs again with their delays where an edge left its
       phase, and the plain deck measures the same and refuses such a run.
       The vectors run in an order in which every pair of outputs that the
       vectors can show follows at least once.
     - tests pulse_edges_after_fall, pulse_fits_just_shorter,
       pulse_fits_just_longer, pulse_fits_domino_high, pulse_edges_domino,
       pulse_timing_inside, pulse_timing_outside, pulse_vectors,
       pulse_vectors_three, pulse_pairs_unshown, pulse_vectors_one_output
       and check_bad_timing in tests/pulse.test; the pulse bench's
       brackets at tt and ss

Review of the access check's obstructions
-----------------------------------------

This case came from a random draw of twelve pin-access faults planted in
copies of the ten LEF files. The three faults that put li1 OBS squares over
every on-track point of a pin passed qa/access.tcl with the old counts.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Z1
     - qa/access.tcl read each OBS RECT for its syntax only and dropped it,
       so a point where an mcon would land in an li1 obstruction of the cell
       still counted. Li1 OBS squares of 0.17 um on the 13, 2 and 3 on-track
       points of clkbuf_16 X, clkdiff_4 CLK and clkbuf_4 X passed with those
       counts, and a pin's li1 drawn over li1 OBS of its own cell passed too.
       qa/pinaccess.tcl passed the same copies, because OpenROAD's pin access
       found the same access points with the squares as without them.
     - high
     - the reader keeps the li1 OBS rectangles in whole nm and refuses an OBS
       statement that it cannot parse on any layer. A point counts only where
       its square shares no area with them, an edge being no shared area. A
       pin li1 rectangle that shares area with one is a finding with the
       cell, pin and shared rectangle, which fails `check` and is counted
       without a pass mark in reports/access_kit.md and reports/kit_report.md.
     - tests access_obs_under, access_obs_off, access_obs_edge,
       access_obs_over, access_obs_pin_over and access_obs_garbled, with
       access_obs_garbled_met1, access_obs_polygon, access_obs_no_layer,
       access_obs_layer_spacing, kit_report_overlap and
       kit_report_access_no_overlap
   * - Z2
     - clkdiff_4 driven through clkbuf_4 and clkbuf_16 had a rise skew of
       -10.49 ps at ss. CLK's input stage pulled down through two series
       nfets and CLK_N's through one, so the slow top of a cell's edge delayed
       CLK alone.
     - high
     - CLK_N's input stage is a series stack too, and a cross-coupled pair of
       one-finger inverters joins CLK and CLK_N. The cell grew from 15 to 19
       sites.
     - rows clkdiff_driven_skew_rise and clkdiff_driven_skew_fall of the
       skew_driven bench, and tests/skew_driven.test

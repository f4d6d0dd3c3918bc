Template and device rules
=========================

Every burnish cell sits in the sky130_fd_sc_hd template, so it abuts the kit's
cells on both sides and across both rails. The generator in ``layout/`` draws
the template in ``layout/template.tcl`` and refuses any device that breaks a
rule in ``layout/rules.tcl``, naming the rule. This page gives the template as
built. Where it differs from the plan, the reason is a run on this machine,
named in the last section.

Template
--------

Coordinates are in um from the cell origin. W is the cell width, a whole
number of 0.46 um unithd sites. The height is 2.72 um.

.. list-table::
   :header-rows: 1

   * - item
     - layer
     - drawn as
   * - nwell
     - 64/20
     - x from -0.19 to W + 0.19, y from 1.305 to 2.91
   * - nsdm
     - 93/44
     - mask hint, x from 0 to W, y from -0.19 to 1.015
   * - psdm
     - 94/20
     - mask hint, x from 0 to W, y from 1.355 to 2.91
   * - npc
     - 95/20
     - mask hint, x from 0 to W, y from 0.975 to 1.345
   * - hvtp band
     - 78/44
     - mask hint, x from 0 to W, y from 2.53 to 2.91
   * - hvtp feet
     - 78/44
     - mask hint, x from 0 to 0.38 and from W - 0.38 to W, y from 2.34 to 2.53
   * - lvtn
     - 125/44
     - mask hint, each nfet_01v8_lvt gate grown by 0.18
   * - met1 rails
     - 68/20
     - y from -0.24 to 0.24 and from 2.48 to 2.96
   * - li1 rails
     - 67/20
     - y from -0.085 to 0.085 and from 2.635 to 2.805
   * - rail contacts
     - 67/44
     - at x = 0.23 + 0.46k on both rails
   * - pins
     - 67/20
     - li1, each holding a 0.17 um square centred on x = 0.23 + 0.46i, y = 0.17 + 0.34j

Magic writes areaid.standardc (81/4) and the boundary (235/4) from the fixed
bounding box. No cell has a tap; the row places sky130_fd_sc_hd__tapvpwrvgnd_1.

Device rules
------------

.. list-table::
   :header-rows: 1

   * - rule
     - limit
     - reason
   * - min_finger
     - W of 0.42 or more for every finger
     - the smallest model bin of both devices at L = 0.15
   * - lvtn_to_edge
     - lvtn 0.19 or more inside every cell edge
     - a mirrored or abutting burnish cell keeps its lvtn 0.38 away (lvtn.2)
   * - lvtn_to_hvtp
     - lvtn 0.38 or more, euclidean, from a neighbour's hvtp, which starts at y = 1.25 on the side boundary
     - lvtn.9 of the kit's sky130A.lydrc
   * - lvtn_top
     - lvtn no higher than 1.25
     - lvtn.3b against our own pfet source and drain
   * - ndiff_to_nwell
     - nfet gate no higher than 0.965
     - ndiff 0.34 from the nwell
   * - pdiff_in_nwell
     - pfet gate from y = 1.485
     - pdiff 0.18 inside the nwell
   * - pfet_to_edge
     - pfet gate 0.18 or more from every cell edge
     - hvtp.4 against a neighbour's hvtp, beside and across VPWR
   * - pfet_to_hvtp
     - pfet gate 0.18 or more from our own band and feet, so no higher than 2.35
     - hvtp.4; it also keeps the poly ends of two rows that share VPWR 0.48 apart (poly.2 needs 0.21)
   * - pin_on_track
     - each pin's access square on the li1 track grid
     - on-track access for the router

Rules the cells keep by their drawing
-------------------------------------

These hold in the two cell files and are left to `signoff` drc and abutment.

* A poly contact stays 0.19 from ndiff and 0.235 from pdiff (Magic's licon.9
  with psdm.5a). With the contact inside the npc band, an nfet therefore ends
  at y = 0.885, so an inner finger is 0.515 wide.
* Two fingers of different widths on one diffusion need 0.325 between their
  gates, so that the taller diffusion reaches 0.25 past its gate (poly.7) and
  stays 0.075 from the shorter finger's poly end (poly.4). Fingers 0.28 apart
  have equal widths.

Cells as built
--------------

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - fingers
     - nfet_01v8_lvt W
     - pfet_01v8 W
   * - burnish__inv_2
     - 4
     - 2
     - 0.515, 0.515
     - 0.865, 0.865
   * - burnish__buf_4
     - 6
     - 1 input, 3 output
     - 0.42; 3 x 0.515
     - 0.685; 3 x 0.865
   * - burnish__clkbuf_8
     - 11
     - 2 input, 7 output
     - 2 x 0.42; 7 x 0.515
     - 2 x 0.865; 7 x 0.70
   * - burnish__clkdiff_4
     - 19
     - 2 in series for CLK's input stage, 4 for CLK, 1 for the pair onto CLK, 1 for the pair onto CLK_N, 4 for CLK_N, 1 pre-driver, 2 in series for CLK_N's input stage
     - 2 x 0.48 in series; 4 x 0.515; 0.515; 0.515; 4 x 0.515; 0.515; 2 x 0.515 in series
     - 0.655; 4 x 0.865; 0.865; 0.845; 4 x 0.845; 0.865; 0.865
   * - burnish__inv_4
     - 6
     - 4
     - 4 x 0.515
     - 4 x 0.865
   * - burnish__inv_8
     - 9
     - 8
     - 8 x 0.48
     - 8 x 0.71
   * - burnish__buf_2
     - 5
     - 1 input, 2 output
     - 0.42; 2 x 0.515
     - 0.685; 2 x 0.865
   * - burnish__buf_8
     - 12
     - 3 input, 8 output
     - 0.42, 0.515, 0.515; 8 x 0.515
     - 0.685, 0.865, 0.865; 8 x 0.865
   * - burnish__clkbuf_4
     - 7
     - 1 input, 4 output
     - 0.42; 4 x 0.515
     - 0.865; 4 x 0.70
   * - burnish__clkbuf_16
     - 20
     - 4 input, two of them in series; 16 output
     - 4 x 0.42; 16 x 0.42
     - 3 x 0.865; 13 x 0.865

inv_2 needs 4 sites, because two contacted nfet fingers need 1.46 um under
the lvtn rules and 3 sites are 1.38 um. buf_4's input finger lies 0.44 from
the side, where lvtn.9 allows an nfet of 0.42 and the hvtp foot a pfet of
0.685. Its output fingers lie 0.325 past the input finger, far enough for
wider fingers on the same diffusion. buf_4's inner node runs on met1 from
the input stage's drains to the output gates, under no pin's access square.

Every pin of inv_2, buf_4, clkbuf_8 and clkdiff_4 holds two or more on-track
access squares. All but the outputs of buf_4, clkbuf_8 and clkdiff_4's CLK
hold theirs on the track row at y = 1.19, in the gap that the source columns
leave between the diffusions.

.. list-table::
   :header-rows: 1

   * - cell
     - pin
     - track x (um)
   * - burnish__inv_2
     - A
     - 0.23, 0.69
   * - burnish__inv_2
     - Y
     - 1.15, 1.61
   * - burnish__buf_4
     - A
     - 0.23, 0.69
   * - burnish__buf_4
     - X
     - 2.07, at six rows from y = 0.51 to 2.21
   * - burnish__clkbuf_8
     - A
     - 0.23, 0.69, 1.15
   * - burnish__clkbuf_8
     - X
     - 3.45, at five rows from y = 0.51 to 1.87
   * - burnish__clkdiff_4
     - A
     - 0.69, 1.15
   * - burnish__clkdiff_4
     - CLK
     - 1.61, at y = 1.19 and 1.53
   * - burnish__clkdiff_4
     - CLK_N
     - 4.37, 4.83, 5.29, 5.75

inv_2's fingers lie 0.70 and 1.13 from the left side, so that its output
crosses the gap right of the 0.69 track. The right pfet is then 0.18 from the
hvtp foot, its limit. buf_4's inner node runs on met1 from each drain of
the input stage across to the output gates' contact, one strap below the gap
and one above it, so that no met1 covers the input's square at x = 0.23.

clkbuf_8's inner node is joined the same way, its bottom drain by a strap
below the gap to the met1 column at the output gates' contact. Its input
then crosses the inner node's column in the gap up to the 1.15 track, and its
output's drain at the 3.45 track is widened over its full height. In
clkdiff_4 the input crosses the gap from the stack's poly contact to the 1.15
track, 0.17 above the source column below it, and one CLK drain is widened
over two rows only. Each widening adds to the load of CLK and so to its skew
against CLK_N.

Each input stage of clkdiff_4 has two nfets in series and one pfet, whose
column alone reaches the p diffusion; the outer nfet's poly ends in the middle
band. The input contact between a stack's two gates lies over its series
node, which holds both stacks' nfets to 0.515 or less under the 0.19 spacing
of a poly contact to diffusion. The cell has three diffusions. The first holds
CLK's input stage, the CLK driver and the pair's inverter onto CLK. The
second holds the pair's inverter onto CLK_N and the CLK_N driver. The third
holds the pre-driver and CLK_N's input stage, which share a source column.

The pair's inputs cross between the first two diffusions. CLK reaches the
inverter onto CLK_N through that inverter's own gate poly, which runs along
the middle band under the CLK_N drain beside it to a poly contact under the
last CLK drain. CLK_N reaches the inverter onto CLK on met1 over the middle
band, from a poly contact on that inverter's gate to the first CLK_N drain.
The input runs on met1 from CLK's stack to CLK_N's, and each stack's output
also runs on met1. The three CLK drains join on met1 above the stack's output,
so that the CLK sources between them keep their full pdc. An li1 join would
cross those source columns and leave them one contact cut.

inv_4 needs 6 sites, because four contacted fingers with their outer gates
0.44 from the sides need 2.32 um and 5 sites are 2.30 um. Its gates start
0.74 from the left side and end 0.58 from the right, so every finger takes its
full width, and the input pad left of the first drain covers two tracks.

inv_8's outer gates lie 0.49 from the sides, where lvtn.9 allows an nfet of
0.48 and the hvtp foot a pfet of 0.71. Fingers 0.28 apart have equal widths,
so all eight take those widths. The gate poly runs as one band across the
middle. Poly contacts at both ends and at each inner source put a contact
beside every gate, and a met1 strap on the track row at y = 1.19 joins their
li1 pads, so the input does not reach the inner gates along the band. A holds
five track points, at x = 0.23, 1.15, 2.07, 2.99 and 3.91. Each drain crosses the band between two
pads and is widened above it over its track at x = 0.69, 1.61, 2.53 or 3.45. A
second met1 strap at y = 2.21 joins the drains, and Y holds its track points
at y = 1.53, 1.87 and 2.21 on each of those four tracks.

buf_2 needs 5 sites, because three gates 0.44 from the sides at a contacted
pitch of 0.43 need 0.60 + 0.43 x 3 = 1.89 um and 4 sites are 1.84 um. buf_2
and buf_8 are drawn as buf_4 is, with the first input finger 0.44 from the
side. Their inner node runs on met1 below and above the middle band, from the
input stage's drains to the output gates' contact, where the two runs join.
The input's li1 therefore crosses the inner node's columns in the band and
holds two track points in buf_2 and three in buf_8, with no met1 over them.
In buf_8 the input gates' poly ends at the third input finger, too close to
the next source for a contact there, so the output gates are contacted at the
source between the second and third output fingers. Its last output finger
lies 0.585 from the right side, where a pfet of 0.865 clears the hvtp foot.

clkbuf_8's input fingers lie 0.56 from the side, where both devices may take
their full widths, and its output pfets are 0.70 wide. Narrower output pfets
and a stronger input pfet bring its rise and fall delays together, which the
clock buffers need. Its inner node also runs on met1.

clkbuf_4 is drawn as clkbuf_8 is, with its one input finger 0.56 from the
side, so that the input pfet takes its full 0.865, and its output fingers
0.325 past it. That needs 0.56 + 0.15 + 0.325 + 0.43 x 3 + 0.15 + 0.44 =
2.915 um, so the cell has 7 sites. Five gates at the contacted pitch would fit
in 6 sites, but the end gates would hold every pfet to 0.685, too weak for the
inner node to rise as fast as it falls. The inner node runs on met1 below and
above the input's two track points, as in buf_4, to the output gates' contact
at the middle source. The output drains join on the track row at y = 1.53,
where the sources' pfet contacts start higher to clear it.

clkbuf_16 fills its 20 sites with gates at the contacted pitch, 0.60 + 0.43 x
20 = 9.20 um. Its end gates hold nfets only, so that the pfets of the second to
the seventeenth gate clear the hvtp feet at their full 0.865. The
input stage has three pfets and four nfets, the first two nfets in series with
no contact between them, so that the inner node falls about as fast as it
rises. Thirteen output pfets balance the output's edges at 0.1 pF against
those at 0.02 pF. The inner node's nfet and pfet drains share the fourth
contact's column. met1 joins the first nfet drain below the input's three
track points and the first pfet drain above them, and runs along the bottom
to four contacts of the output gates, each in a source's gap in the middle
band. The output drains join on the track row at y = 1.53, as in clkbuf_4.

Where the template differs from the plan
----------------------------------------

* The plan had no hvtp in burnish cells. Two kit cells whose hvtp bands meet
  only at a corner across VPWR, with burnish cells in the other two corners,
  gave hvtp.1 and hvtp.2 in the kit's sky130A_mr.drc. A band from 2.53 to 2.91
  alone gave hvtp.1 wherever a kit cell stood beside a burnish cell, at a
  0.19 um neck between the band's lower edge and the kit band's upper edge.
  The feet widen that neck to 0.38. The corner rows of ``qa/seam.tcl`` and
  its tests in ``tests/seam.test`` show each of the three cases.
* The plan allowed pfet gates up to 2.54. The hvtp band limits them to 2.35.
  Before the band, `signoff` abutment reported poly.2 across VPWR for gates
  up to 2.54, whose poly ends came 0.1 apart.
* The plan gave no npc band. `signoff` abutment reported npc.2 where a burnish
  cell's own npc met the full-width band of a kit cell, so the template draws
  the kit's band.

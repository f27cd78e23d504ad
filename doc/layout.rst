Layout generators
=================

Each cell has a folder ``cells/NAME/`` with the hand-written schematic ``NAME.cdl``, the layout generator
``NAME.py`` and the Verilog model ``NAME.v``.

Generators are short Python on klayout.db over Furl's PCells in ``furl/pcells.py`` (fingered FET rows with
contacted diffusion, poly contacts, li1 and poly straps, rail stubs) and the row template in
``furl/template.py``. The template draws the outline on whole unithd sites, 0.48 um met1 rails on li1 with an
mcon a site, and the nwell, nsdm, psdm, hvtp and npc edges at the heights of the kit's hd cells, so that a Furl
cell abuts any hd cell in every flip.

Rule values live in ``furl/rules.py``, each named after the kit's rule, and a PCell refuses a size that breaks
one. Layer names are the kit's (``furl/layers.py``).

Drawn cells
-----------

furl_sync2_1 is drawn as the kit draws its flip-flops. Its generator places every device, contact and wire at
a position that the floorplan in its head comment gives, computed from the rules (a contact's reach to a gate, a
pad's enclosure, li.3 between two wires), and runs no solver. ``furl/pcells.py`` has the primitives for it:
stepped diffusion hung from the row's n and p edges, gates split into n and p halves, a poly contact at a
chosen place with licon.8a across either side and stretched to the gate beside it, and li1 paths with jogs. A
drawn cell's psdm and npc are computed from its shapes (``RowCell.drawn_implants``): psdm over every p
diffusion by psd.5a and along the top of the row, npc around every poly contact by licon.15, with gaps under
their spacing filled and pieces near a side run out to it so that they merge with a neighbour's.

The master-slave section
~~~~~~~~~~~~~~~~~~~~~~~~

``furl/section.py`` draws one master-slave stage as dfxtp_1's circuit has it: a transmission gate into the
master, its forward inverter, a clocked hold pair as its feedback, then the same for the slave. It starts at its
input column, which the cell shares with the device before it, and ends at its output column, so that two
sections abut with one contact column between them. It is 5.645 um long. Both diffusions run unbroken from
input to output, 0.42 um wide except under the forward inverters (n 0.65 um, p 0.75 um in the master and 1.0 um
in the slave), where they step.

Each latch's transmission gate and hold gate take the two clocks crossed. Both are split: the n half's contact
sits in the low row (0.93 um), the p half's in the high row (1.745 um), 0.17 um to either side of the gate. The
four clock contacts of a latch thus stand in four columns, each with its own li1 to an mcon on its clock's met1
track (clk_p at 1.38 um, clk_n at 1.84 um). The middle two take the same clock and share one mcon. A jog of the
poly between the two gates, as dfxtp_1 has, needs a low contact, the jog and a high contact stacked in one
column. With the 0.42 um nfets that Furl draws, where dfxtp_1 has 0.36 um special_nfet_01v8, the sum of the
rules for that stack (licon.14, two pads, the jog, poly.2 twice and licon.9 with psd.5a) is 0.025 um more than
the channel.

The storage nodes run in li1 only. master leaves its contacts along the n band, rises past the hold gate's
contacts, crosses at 1.325 um to its forward inverter's gate and rises again to the p band. master_n runs from
its contact column along the low row to the feedback gate, slave joins its contacts through one riser and runs
at 1.165 um to its forward inverter's gate, and slave_n runs along the high row to the slave's feedback gate.
met1 holds the two clock tracks and nothing else. The section has no place yet for the Razor flop's restore
multiplexer, which goes between master_n and the master's feedback gate. The Razor flop's redraw on this
section adds it.

furl_sync2_1
~~~~~~~~~~~~

The cell is a clock buffer (n 0.65 um, p 1.0 um, so that it drives both stages' 16 clock gates), the input
inverter, two sections and the output driver (0.65/1.0 um, as dfxtp_1's). Stage 2's transmission gate takes
stage1_slave_n, the output of stage 1's slave inverter, in place of an output driver and an input inverter
between the stages. stage1_master, stage1_master_n, stage1_slave and stage1_slave_n are labelled on li1 for the
benches. The clk_n output loops in li1 round the CLK pin, whose contact sits left of its gate. The cell is 32
sites (14.72 um), the locked area goal of two dfxtp_1, with 0.04 um to spare at the right edge.

``python -m furl.density furl`` (run on 2026-12-21) measures the drawn cells beside the kit's dfxtp_1. Width a
gate is the width over the count of poly-over-diffusion regions. Tracks are the met1 shapes off the rails over the
busiest x. Crossings count the li1, poly and met1 shapes that run at least 0.25 um to both sides of the busiest
x.

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - gates
     - um a gate
     - met1 tracks
     - crossings (li1, poly, met1)
   * - furl_sync2_1
     - 32
     - 40
     - 0.368
     - 2
     - 4 (2, 0, 2)
   * - sky130_fd_sc_hd__dfxtp_1
     - 16
     - 24
     - 0.307
     - 2
     - 4 (1, 1, 2)

furl_sync2_1 draws 20% more width a gate than dfxtp_1. Against dfxtp_1's floorplan, each latch's clock contacts
take four columns where dfxtp_1's jog takes fewer, master needs a second riser past them, and the output driver
stands after a diffusion break. The Furl architecture, section 4, counts five crossings for dfxtp_1, two of them li1. By the
definition in ``furl/density.py``, one of those li1 shapes runs only 0.53 um along one row and passes 0.25 um
to both sides of x for 0.025 um alone, so it is not counted. The plan's figure is met if a shape counts by its
whole extent in x.

signoff passes drc, abutment, lvs, pex, lef, original, logic and rebuilt for furl_sync2_1, and its area goal. In
the blocks stage of ``make test`` (run on 2026-12-21) it routes clean in both parts of the routed block: the
synthesised block's error toggle reaches the second clock domain through it, and the fixed placement holds it in
four orientations at 17 offsets. OpenROAD finds 5 access points on CLK spread over 0.155 um, 3 on D over 0.23 um
and 6 on Q at one x, short of the architecture's 0.46 um, as on every other Furl cell and on dfxtp_1
(``routed:access:furl_sync2_1`` on ``signoff/pending``).

The compactor
-------------

furl_rzdfxtp_1 is too large for hand-placed PCells, so its generator lists chains of columns for
``furl/compact.py``. A chain is a run of columns that share diffusion, such as an inverter, a clocked inverter
or one finger of a wide device, and the chains are laid side by side. A column is a gate (shared by the two
rows or on one row only) or a contact column, and VGND and VPWR contacts join the rails. A shared gate may
have two lengths, its poly stepping at its pad, as in the detector's Inv_n, whose long pfet is on one row. A
row may also be empty in a column, so that one row's diffusion ends while the other's goes on.

Two contact columns that meet are drawn as one where each row has one net or none, so chains that end and
begin on the same nets share a contact, and an n diffusion that ends may share its contact column with a p
diffusion that begins. Poly contacts sit in two rows between the diffusions (the template's ``pad_rows=2``
raises its psdm edge and widens its npc band for them). An n-only and a p-only gate may share an x, and either
may take its pad in the other's row, its poly then crossing the channel. Every net between columns gets one of
six met1 tracks 0.34 um apart, and each contact strap or pad reaches its track in li1.

Tracks and pads
---------------

The tracks, the pad rows and the pads' offsets from their gates (up to 0.2 um, in 0.025 um steps) are chosen
together by CP-SAT of OR-Tools (``furl/solve.py``). Its model holds the compactor's own shapes and spacing rules
between columns, and it minimises the width. At the sites found, a second solve keeps main_q and slave_n
short, the two nets between the slave's gate and Q, because CLK to Q grows with their capacitance.

``cells/furl_rzdfxtp_1/order.py solve`` runs it for the drawn order, on one worker with a fixed seed and a count
of conflicts, and writes ``choices.json`` beside the generator. The generator replays those choices through the
compactor, which places each column as far left as its neighbours' shapes let it, so a build runs no solver.
``choices.json`` also keeps the columns that it was solved for, and a build refuses a file whose order or
columns differ from the generator's in any place, since a change that keeps the chains' names and order (a
device's width, a net) keeps the wires and would replay stale pads.

Columns keep licon.11a, the kit's 0.05 um from a diffusion contact to a gate inside areaid.standardc, where
every Furl device is. The PCells of the two other cells keep licon.11's 0.055 um.

The order search
----------------

The order of the chains, the mirroring of each, the order of the n and the p gate of each split pair, and the
form of three chains that may end on a rail or on their output, come from ``order.py``:

- ``order.py anneal`` anneals on a quick estimate (each column at its least pitch, a cost for each column that
  a wire spans, and more where more wires cross than there are tracks).
- ``order.py rank`` places each of a list of orders by CP-SAT.
- ``order.py moves`` does so for every single move of an order (a chain mirrored, its split pairs swapped, its
  other form, or two neighbours swapped).

Where the width went
--------------------

The 63-site layout drew 96 columns with one met1 track for each net chosen first by a search and the pads
placed after, column by column, by a beam search. The table gives each change since, with the width it
measured. A width from CP-SAT is that of the last column plus its diffusion and the side keep-out. All runs
were on 2026-12-20, on this machine. The rows from the second to the eighth were measured with short scripts
over ``furl/solve.py`` and the compactor that were not kept; ``order.py rank`` and ``order.py moves`` place an
order the same way.

.. list-table::
   :header-rows: 1
   :widths: 36 10 8 46

   * - change
     - width um
     - sites
     - how it was measured
   * - the 63-site layout
     - 28.855
     - 63
     - its generator at commit 402bec9
   * - the same order, tracks and pads chosen by CP-SAT
     - 28.805
     - 63
     - ``furl/solve.py`` on that order with 8 workers, proven optimal, pads in the rows of that layout and
       offsets of 0, 0.125 and 0.2 um
   * - another order: the narrowest of 32 anneals
     - 27.69
     - 61
     - anneals of seeds 0 to 15 at wire costs of 0.003 and 0.006 um, 20,000 steps each, ranked by CP-SAT at
       3,000 conflicts a run, the narrowest placed again with 8 workers
   * - the detector's inverters as shared gates of two lengths
     - 27.44
     - 60
     - CP-SAT on that order with 8 workers, proven optimal
   * - pads in either row, offsets in 0.025 um steps
     - 27.305
     - 60
     - CP-SAT with 8 workers
   * - four single moves: select_in's split pair swapped, compare and error in their other forms, master_fb's
       pair swapped
     - 27.2
     - 60
     - ``order.py moves`` on that order (83 moves at 20,000 conflicts each), then the improving moves together
   * - licon.11a in place of licon.11
     - 27.08
     - 59
     - CP-SAT with 8 workers
   * - a track between the n and the p wire of one contact column
     - 27.22
     - 60
     - CP-SAT with 8 workers; signoff's DRC had found ct.2 and m1.2 broken where such wires took tracks side
       by side in one column
   * - detect_gate mirrored
     - 26.83
     - 59
     - ``order.py moves`` on that order (83 moves at 20,000 conflicts each)
   * - main_q and slave_n kept short within 59 sites
     - 27.12
     - 59
     - ``order.py solve``
   * - Inv_p's pull-down as two short nfets in series, its first nfet and its second pfet alone in their
       columns, so that the chain ends on rail columns
     - 27.0
     - 59
     - ``order.py solve`` on 2026-12-21, as the generator draws it; ``width.py 0`` gives the drawn width

No device was made narrower for the width. n FETs stay at 0.42 um and p FETs at 0.64 um or less to leave room
for the two pad rows. On the extracted netlists, measured as the wiring capacitance that Magic puts on each
net, main_q carries 4.56 fF and slave_n 3.13 fF, where the 63-site layout had 4.97 and 3.25 fF.

``cells/furl_rzdfxtp_1/width.py`` prints where the width of the drawn layout goes (``width.py 6``, run on
2026-12-20). Its 91 columns (50 of them gates, and 6 diffusion breaks of 0.52 um) would need 20.76 um if each
stood at the least pitch that its gate and contact rules allow, and the drawn columns span 27.12 um. The rest
is spacing between shapes in the channel between the diffusions. Solved again by CP-SAT with one rule left out
between columns, the same order would take 24.16 um without li.3, 25.015 um without poly.2 and 26.24 um
without m1.2 and ct.2. These are bounds from the model with a rule left out, not drawable cells.

``width.py 0`` prints the same figures of the drawn layout without the three solves, and the most met1 tracks
that its wires take at one x: 6 of the 6 (run on 2026-12-20), where the Furl architecture, section 4, allows
two.

li1 still holds the most. Each pad needs 0.34 um of li1 to a strap or pad beside it in its row, and the straps
of the contact columns that join n and p diffusion cross both pad rows. The 48 sites that the Furl
architecture aims at would take a layout that routes most nets in li1 across the channel, as the kit's
flip-flops do, which this compactor does not.

Routing on li1
--------------

The Furl architecture, section 4, asks for a generator that routes as the kit's cells do: nets on li1 and poly
in both directions, met1 at most two tracks, and every pin reachable by OpenROAD's router. On 2026-12-20 we
tried it on furl_rzdfxtp_1's drawn order with a router by negotiated congestion on li1 and met1. It does not
draw the flop yet, so its code stays off main, on the branch ``li1-router`` (commit 65a3a7b), with the scripts
that made the figures below.

The router works on a board of the columns placed bare, with their gate and contact rules and room for one
poly contact each, stretched by a factor. Each gate's poly contact takes one of three rows in the channel
(0.93, 1.23 and 1.525 um for the drawn widths), li1 runs along seven rows and met1 along the six tracks, and
each input and output pin is a li1 bar over two of the platform's li1 tracks with met1 kept clear around it.
The routed columns are then compacted. No stretch routed within 150 rounds (``li1.py STRETCH 150``):

.. list-table::
   :header-rows: 1

   * - stretch of the bare placement
     - pieces of wire still sharing room
     - width after compaction, um
     - sites
   * - 1.0
     - 363
     - 29.935
     - 66
   * - 1.5
     - 256
     - 30.93
     - 68
   * - 2.0
     - 112
     - 32.375
     - 71

A wider board does not help much because the shortage is across the row, not along it. With the poly contacts
of 0.42 um n FETs and 0.64 um p FETs in the channel, their li1 leaves room for one more li1 row between the p
contacts and the highest pad row, and none between the pad rows. The drawn order has up to six nets crossing
one x, so most nets need met1 whatever the width.

The same branch also asks CP-SAT, on the compactor, to keep met1 clear over one pad of each input pin, so that
OpenROAD's via can land on it (``pins.py drawn PINS 1``: the track over the pad free within one column either
side, and no wire landing on the tracks beside it there). D alone still fits 27.13 um (59 sites). RESTORE
alone finds no choice, because all six tracks cross its only pad in select_in, and so neither do the four
inputs together. Placed at each of the 27 places in the order (its own among them), mirrored or not and with
its split pairs swapped or not (108 orders, ``pins.py move RESTORE 1 select_in 8``), select_in keeps RESTORE's
pad clear in 5 orders, the narrowest at 28.03 um (61 sites), past the platform's 59-site gap.

What 55 sites asks of this circuit
----------------------------------

furl_rzdfxtp_1 has 74 FETs, drawn as 78 gates because four of them are two fingers each. ``width.py kit``
(run on 2026-12-21) divides each cell's width (from its LEF) by its gates (poly over diffusion, in its GDS), for
the drawn flop and for the kit's flip-flops and latch. A test holds the gate count of the kit's dfxtp_1 to the 24
FETs of its schematic in the kit's CDL.

.. list-table::
   :header-rows: 1

   * - cell
     - width um
     - gates
     - um a gate
   * - furl_rzdfxtp_1 (59 sites)
     - 27.14
     - 78
     - 0.348
   * - sky130_fd_sc_hd__dfxtp_1
     - 7.36
     - 24
     - 0.307
   * - sky130_fd_sc_hd__dfrtp_1
     - 9.20
     - 28
     - 0.329
   * - sky130_fd_sc_hd__sdfxtp_1
     - 9.66
     - 32
     - 0.302
   * - sky130_fd_sc_hd__dfbbp_1
     - 11.96
     - 40
     - 0.299
   * - sky130_fd_sc_hd__edfxtp_1
     - 11.04
     - 34
     - 0.325
   * - sky130_fd_sc_hd__sdfbbp_1
     - 14.26
     - 48
     - 0.297
   * - sky130_fd_sc_hd__dlxtp_1
     - 5.52
     - 18
     - 0.307

At the kit's figures the 78 gates would take 23.2 to 25.7 um, 51 to 56 sites. The limit of 55 sites (25.3 um)
thus asks for more than the density of dfrtp_1, the least dense flip-flop here, and the aim of 48 sites (22.08
um) for 0.283 um a gate, denser than any of them. The compactor draws 13% more width a gate than dfxtp_1.

The kit's flip-flops do it with two to four short met1 straps (counted in their GDS on 2026-12-20). This circuit
needs more met1 than that, whatever the order. A cut is a contact column whose n and p diffusion hold one net, the
output of an inverter, a gate or a transmission gate: its li1 joins the two diffusions across the channel, so no
other net's li1 can pass it, and poly can pass it only between two neighbouring gates. Every net with terminals on
both sides of a cut takes met1 there. ``order.py cuts SEED 40000`` anneals the order of the chains, with the moves
of ``order.py anneal``, for the fewest nets across the busiest cut. From the drawn order, seeds 0 to 7 all ended at
5 nets across the busiest cut and 6 across the busiest column, which are the drawn order's own figures (run on
2026-12-20, on the chains before Inv_p's pull-down became two nfets; the drawn order gives the same 5 and 6 with
the new chains, ``order.py cuts 0 200`` on 2026-12-21). Six further anneals of 80,000 moves from shuffled orders (seeds 11 to 16, from a script that was not
kept) ended at 5 four times, and at 6 and 7, where shuffled orders start at 14 to 19. No run found an order with
fewer than 5 nets across one cut, so the fewest met1 tracks found for any one-row drawing of these chains is five
at one x, where section 4 allows two.

Two ways round the pins were tried on 2026-12-20 and not kept:

- Pins on their met1. The kit's LEF puts a pin's met1 into its port where the pin's net runs on a met1 strap
  (dfrtp_1's RESET_B is met1 only). With the LEF writer patched to do so, OpenROAD's pin access reached CLK at 6
  points spread over 5.06 um and D at 3 over 5.75 um, in every orientation. RESTORE, the one input with no met1
  wire, still had none. The fixed placement then failed global routing with congestion (GRT-0116), and the
  synthesised block did not finish detailed routing within the test's 900 s, where it takes about 100 s with the
  committed abstracts.
- RESTORE's chain at an end. With select_in last in the order (mirrored or not, split pairs swapped or not),
  ``order.py rank 8`` placed the four orders at 28.07 to 28.14 um (62 sites). With select_in first, none routed.

The width study
---------------

The Furl architecture, section 4, asks for the circuit with its main path at dfxtp_1's widths and CLK buffered by
two inverters as dfxtp_1's, drawn by the same generator (review R25). ``cells/furl_rzdfxtp_1/pace_width.py``
holds its chains: the master's forward inverter (dfxtp_1 0.64/0.75 um) as two fingers of 0.42/0.42 um, the
slave's (0.65/1.0 um) as two of 0.42/0.5 um, the output driver as drawn (0.84/1.0 um, where dfxtp_1 has 0.65/1.0
um), and a second clock inverter (0.42/0.64 um), whose output clk_p takes CLK's place at the latches' gates. The
compactor cannot draw an n FET wider than 0.42 um or a p FET wider than 0.64 um in one finger, so the fingers add
up to at least dfxtp_1's widths, and the n side of both forward inverters is wider than dfxtp_1's. That was 83
gates against the 77 that the flop had before Inv_p's pull-down became two nfets.

``pace_width.py anneal SEED 20000`` for seeds 0 to 7 started from the drawn order with the second clock inverter
beside the first and ended at 5 distinct orders, the start among them. ``pace_width.py place 8`` placed those and
the 86 single moves of the start, 90 orders in all, by CP-SAT at 20,000 conflicts on one worker each (run on
2026-12-20). 85 of them route. The narrowest is 29.0 um, 64 sites: the drawn order with clk_inv not mirrored.
``pace_width.py draw`` draws it into a GDS of 64 sites, in which the kit's KLayout deck finds no violation. That
deck's front-end checks are off as installed, and Magic's rules and LVS were not run on it. The study is nine sites
over the limit of 55 and five over the drawn flop, so the circuit at the kit's pace cannot meet section 4 with this
generator.

LEF abstracts
-------------

``furl/lef.py`` writes each LEF abstract from the layout's labels and the schematic's pin directions. A pin's
port is every li1 shape that carries one of its labels, and furl_rzdfxtp_1 labels each pad and contact strap
of an input or output, so a pin whose pieces join only through met1 offers the router all of them. As in the
kit's LEF, an input's ANTENNAGATEAREA counts every gate on the pin's net and an output's ANTENNADIFFAREA every
source and drain on it, traced through poly, li1, mcon and met1 with KLayout's LayoutToNetlist. A test holds
each figure to the gate or diffusion area on the same net in the extracted netlist.

For CLK of furl_rzdfxtp_1 the schematic has six gates of 0.15 um length on the net: the clk_n inverter's nfet
(0.42 um) and pfet (0.64 um), the master's input pfet, the master's feedback nfet, the slave's
transmission-gate nfet and the slave's feedback pfet (0.42 um each). That is 2.74 um x 0.15 um = 0.411 um2,
the figure in the LEF.

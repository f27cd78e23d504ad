# Furl

Furl is an add-on library of Razor timing-speculation flip-flops and synchronisers for the SkyWater sky130
kit's high-density cells (sky130_fd_sc_hd). It is built for shuttle teams that run an aggressive supply or
clock. A Razor flop double-samples a late path and flags the error, and a synchroniser resolves an asynchronous
input with a known margin. Every cell sits on the kit's 2.72 um unithd rows, so it abuts hd cells, routes in
OpenROAD and times in OpenSTA.

The scheme is the one of "Razor: A Low-Power Pipeline Based on Circuit-Level Timing Speculation" (sections 2
and 2.1). The plan is the Furl architecture, and its known faults are in the Design review of the Furl plan.

Three cells are drawn today, and all three pass every drawn check and meet their area goals. The Razor
flip-flop furl_rzdfxtp_1 is 63 sites wide, four sites more than a gap between the taps of an OpenROAD block on
the kit's rows, so a block cannot place it yet. The other Razor flip-flops, the synchronisers, Liberty and the
blocks are still to come, and `signoff/pending` lists them.

## Cells

| cell | release | function | sites | area um2 | status |
|---|---|---|---|---|---|
| furl_clkdel_1 | 0.1 | CLK_DEL = !CLK, the Razor flops' local delayed clock | 3 | 3.75 | drawn, DRC, abutment, LVS, extraction, LEF, logic pass |
| furl_errcmb4_1 | 0.1 | ERROR_L = E0_L & E1_L & E2_L & E3_L (active-low OR of errors) | 7 | 8.76 | drawn, DRC, abutment, LVS, extraction, LEF, logic pass |
| furl_rzdfxtp_1 | 0.1 | Razor flip-flop, drive 1 | 63 | 78.83 | drawn, DRC, abutment, LVS, extraction, LEF, logic pass; four sites too wide to place between the platform's taps |
| furl_rzdfxtp_2 | 0.1 | Razor flip-flop, drive 2 | | | not built |
| furl_sync2_1 | 0.1 | two-stage synchroniser | | | not built |
| furl_rzdfrtp_1 | 0.2 | Razor flip-flop with asynchronous reset | | | not built |
| furl_rzdfxtp_4 | 0.2 | Razor flip-flop, drive 4 | | | not built |
| furl_sync3_1 | 0.2 | three-stage synchroniser | | | not built |
| furl_sync2r_1 | 0.2 | two-stage synchroniser with reset | | | not built |
| furl_hdfxtp_1 | 0.2 | resolution flip-flop | | | not built |

Areas are signoff's placement outlines, in whole sites of 0.46 x 2.72 um. furl_clkdel_1 and furl_errcmb4_1
meet their locked area goals of 5.0 um2 (the kit's clkinv_2) and 8.76 um2 (the kit's and4_1), and
furl_rzdfxtp_1 meets its goal of 80.0 um2 at 63 sites.

Every cell has VPWR VGND VPB VNB, named and ordered as the kit's. Cells are tapless, and the flow places the
kit's sky130_fd_sc_hd__tapvpwrvgnd_1.

**furl_clkdel_1** is a clock inverter with balanced edges. Two sky130_fd_pr__pfet_01v8_hvt pull-ups of 1.0 um
work against one sky130_fd_pr__nfet_01v8 pull-down of 0.60 um. It is sized for the CLK_DEL pins of four Razor
flops and their local wire, taken as 20 fF until furl_rzdfxtp_1's CLK_DEL pin is characterised (pending row
`cell:clkdel_load`).

**furl_errcmb4_1** is a NAND4 and an inverter. The pull-ups are 0.74 um hvt devices, the pull-down stack has
four 0.65 um devices with E0_L nearest the NAND node, and the output inverter is 0.74/0.65 um. Its fast edge is
ERROR_L falling, the one that a Razor error sends through the tree.

**furl_rzdfxtp_1** holds 73 devices. The main flip-flop is a clocked-inverter master with the restore
multiplexer in its feedback, and a transmission-gate slave fed by the master's own forward inverter. One
inverter makes clk_n, and CLK itself is the other clock phase. (A second inverter there kept main_q from
following a hanging master, and the detector case of the check before layout failed.) The restore-select latch
is a clocked inverter on RESTORE, open while CLK_DEL is high. The shadow latch's input inverter has CLK_DEL and
the select in series on its p side and clk_del_n and select_n on its n side, so it is open only while CLK_DEL is
low and the select is clear. Both latches hold with a keeper whose pull-down is cut while the latch is open,
because the input's hvt pull-ups cannot overdrive a full keeper, and whose 0.3 um long pull-up loses easily to
the input's nfets. An AOI22 compares main_q with the shadow, and a NOR of that mismatch and the detector's
output drives ERROR_L. The detector is a strong-nfet and a strong-pfet inverter on main_q. The inner nets
main_q, shadow, detect, detect_lo and detect_hi are labelled on li1 without a pin, so the extracted netlist
keeps their names for probes.

The layout is 63 sites (28.98 um) wide. Its middle lies within the 15 um of the latch-up rules LU.2 and LU.3
from the taps that signoff places beside it. The sky130hd platform of OpenROAD-flow-scripts runs `tapcell
-distance 14`, which leaves gaps of at most 59 sites (27.14 um) between the taps of a row, so a block on the
platform's own tap script cannot place this cell yet. The placement test (`tests/test_placement.py`) runs
OpenROAD on the platform's rows and tap script with eight furl_rzdfxtp_1 and a furl_clkdel_1 among kit cells,
and reads the widest gap from that run. Its case for the committed flop is a listed miss until the cell is 59
sites or fewer (pending row `cell:rzdfxtp_tap_gap`). A copy of the abstract widened to one site past the
widest gap fails there, as it must.

The Razor flip-flop check on schematic and layout (in doc/) runs the early, late, restore and detector cases
in ngspice on the schematic and on the extracted layout, with CLK_DEL from a furl_clkdel_1.

Furl draws no nfet narrower than 0.42 um. The kit's rules allow 0.36 um under areaid.standardc, but the kit's
ngspice models have no sky130_fd_pr__nfet_01v8 bin under 0.42 um ("could not find a valid modelname"), so
Furl's PCells refuse a narrower FET.

## Against the kit

`benches/kit_compare.sp` puts each cell beside the kit's nearest cell, with 50 ps input edges and delays taken
at 50% of the supply. signoff runs it on the extracted netlists at all five corners. The figures below are
tt_025C_1v80, from `signoff run signoff/furl.toml` in `make test` on 2026-12-19. That run's ngspice logs are in
build/signoff/furl/spec/kit_compare/, one folder a corner.

| figure | Furl | kit | Furl / kit |
|---|---|---|---|
| furl_clkdel_1 vs clkinv_2 at 20 fF, CLK rise to output fall | 94.6 ps | 77.4 ps | 1.22 |
| the same, CLK fall to output rise | 98.8 ps | 75.2 ps | 1.31 |
| the same, energy per cycle | 73.1 fJ | 78.2 fJ | 0.93 |
| furl_errcmb4_1 vs and4_1 at 5 fF, E0_L (A) fall to output fall | 117.5 ps | 163.2 ps | 0.72 |
| the same, input rise to output rise | 173.0 ps | 192.8 ps | 0.90 |
| the same, energy per cycle | 39.0 fJ | 37.8 fJ | 1.03 |

furl_clkdel_1 is a site smaller than clkinv_2 and about 20 ps slower at 20 fF. Its rise over fall delay is 1.04
at tt and 0.95 at ss, but 1.30 at ff, 1.38 at sf and 0.79 at fs. The hvt pull-up and the pull-down do not
track each other across the corners. Furl's own target of 0.75 to 1.33 is missed at sf. That row is a stretch
row and gates nothing, since the specification sets no delay or energy limit for these two cells.

Two figures were compared with a second source. For energy, the 20 fF load alone takes C V^2 = 20 fF x (1.8
V)^2 = 64.8 fJ a cycle, and the 73.1 fJ measured adds the cell's own drain and wiring capacitance (1.6 fF of
wiring by pex) and the crowbar current of 50 ps edges. For delay, the kit's own tt Liberty, read at the bench's
edge (30 ps from 20% to 80%) and load, gives clkinv_2 73.4 ps rising and 82.4 ps falling (bench 75.2 and 77.4
ps) and and4_1 172.0 ps rising and 147.7 ps falling (bench 192.8 and 163.2 ps). The two agree within 13%, with
the same edge the slower.

## Set-up and the two commands

Furl needs the sky130A kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` (the placement test
reads its sky130hd platform) and, on PATH, `signoff`, Magic, Netgen, ngspice, KLayout, OpenROAD, GNU make and
Python 3.11. Then two commands do everything:

    make          # every view from source into build/: venv, layouts, extracted netlists, LEF
    make test     # pytest, then signoff run on each configuration, then signoff/pending

`make` creates build/venv with the packages of `requirements.txt` when it is missing or older than that file.
`PYTHON=...` on the command line uses another interpreter instead, which must have those packages.
`make update-views` copies the rebuilt LEF into `lef/`, and signoff's check rebuilt holds the committed views
equal to the rebuilt ones. `.ci/run` checks that the tools and the kit are there, then runs the same two
commands, so the Python packages are installed by `make`.

## Sign-off

`signoff` is a tool the project needs. It judges what Furl builds and builds nothing itself. Its last line is
the verdict, and only **SIGNOFF PASS** is signed off.

Today `signoff run signoff/furl.toml` ends in SIGNOFF OPEN. drc, abutment, lvs, pex, lef, original, logic,
rebuilt and lock pass for the three cells, and so do their area goals. Every item that fails (Liberty, arcs,
the routed block, the area goals of the cells not drawn yet) is on `signoff/pending`.

`signoff/pending` is the one list of what is not met or not built yet. Keys of the form furl:CHECK:ITEM are
signoff's own items. Every other key names a part of the specification that is not built or not covered yet,
by its kind (cell, view, check, bench, fault, block, review finding or second review case). A row whose cause
is signoff itself has a reason that starts with 'tool:' and names the check of ours that stands in. A row under
which nothing fails is removed.

The Design review table in doc/ holds every finding of the Design review of the Furl plan, with its severity,
its fix and the test or run that covers it, or the pending row that says it is not covered yet.

## Layout

Each cell has a folder `cells/NAME/` with the hand-written schematic `NAME.cdl`, the layout generator `NAME.py`
and the Verilog model `NAME.v`.

Generators are short Python on klayout.db over Furl's PCells in `furl/pcells.py` (fingered FET rows with
contacted diffusion, poly contacts, li1 and poly straps, rail stubs) and the row template in
`furl/template.py`. The template draws the outline on whole unithd sites, 0.48 um met1 rails on li1 with an mcon
a site, and the nwell, nsdm, psdm, hvtp and npc edges at the heights of the kit's hd cells, so that a Furl cell
abuts any hd cell in every flip.

furl_rzdfxtp_1 is too large for hand-placed PCells, so its generator lists chains of columns for
`furl/compact.py`. A chain is a run of columns that share diffusion, such as an inverter, a clocked inverter
or one finger of a wide device, and the chains are laid side by side. A column is a gate (shared by the two
rows or on one row only) or a contact column, and VGND and VPWR contacts join the rails. A row may also be
empty in a column, so that one row's diffusion ends while the other's goes on. Two contact columns that meet
are drawn as one where each row has one net or none, so chains that end and begin on the same nets share a
contact, and an n diffusion that ends may share its contact column with a p diffusion that begins. Poly
contacts sit in two rows between the diffusions (the template's `pad_rows=2` raises its psdm edge and widens
its npc band for them), so an n-only and a p-only gate may share an x. Every net between columns gets one of
six met1 tracks 0.34 um apart, and each contact strap or pad reaches its track in li1. Columns are then placed
from the left by a beam search that keeps 30 partial placements. Each column lands as close as the kit's
spacing rules between its shapes and its neighbours' allow, with each pad moved up to 0.2 um off its gate
where that helps.

The order of the chains, the mirroring of each and the order of the n and the p gate of each split pair come
from `cells/furl_rzdfxtp_1/order.py`. It ranks an order by its sites and then by the met1 span of main_q and
slave_n, the two nets between the slave's gate and Q, because a longer wire there slows CLK to Q. `order.py
SEED RESTARTS STEPS BEAM` is a seeded random search of a fixed count of trials, and `order.py sweep WORKERS`
tries every run of one to three chains of the drawn order at every other place, as it is or turned round.

### Where the width went

The 64-site layout of 2026-12-20 drew the cell as ten stages in the order that a search found on 2026-12-19.
The table gives each change of this layout, with the width that the compactor placed at the drawn beam of 30.

| change | width um | sites | how it was measured |
|---|---|---|---|
| the 64-site layout | 29.415 | 64 | its generator at commit 7dd1907 |
| the ten stages split into 27 chains, contact columns joined where each row has one net or none, same order | 29.475 | 65 | the generator, with the chains in the 64-site order |
| chain order by the search, ranked by width alone | 28.85 | 63 | an earlier order.py, seeds 1 to 6, 4 restarts of 800 steps at a beam of one |
| the same sites, main_q and slave_n shorter | 28.855 | 63 | order.py, block moves and `order.py sweep 5`, as below |

The last row took three steps on 2026-12-20. order.py at a beam of 30 (seeds 41 to 46, one restart of 150
steps) ranked orders by the spans of master, main_q, slave_n, CLK and clk_n. Block moves of the best of those
were then ranked by master, main_q, slave_n and clk_n, and block moves of that result by main_q and slave_n
alone, which is what `order.py sweep 5` does. From the drawn order, `order.py sweep 5` finds no order of 63
sites with a shorter main_q and slave_n (3982 moves). The drawn order's extracted netlist puts 4.97 fF on
main_q and 3.25 fF on slave_n, where the 64-site layout had 5.15 and 3.56 fF, and the Razor flip-flop check
gives a CLK to Q of 701.3 ps for Q rising, against 713.9 ps on the 64-site layout.

`cells/furl_rzdfxtp_1/width.py` prints where the width of the drawn order goes. The 96 columns (52 of them
gates, and 9 diffusion breaks of 0.52 um) would need 22.21 um if each stood at the least pitch that its gate
and contact rules allow. The compactor places them in 28.855 um. The rest is the spacing between the shapes in
the channel between the diffusions, and li1 holds the most of it: with li.3 left out between columns the same
order would place in 26.435 um (58 sites), with poly.2 left out in 28.325 um and with m1.2 and ct.2 left out
in 28.21 um. Each pad needs 0.34 um of li1 to any strap or pad beside it in its row, and the straps of the
contact columns that join n and p diffusion cross both pad rows. These figures are bounds from the compactor
with a rule left out, not drawable cells.

So this style of layout stops short of 59 sites. Every net between columns rides on one of six met1 tracks
and every contact strap crosses the channel, whereas the kit's flip-flops route most nets in li1 across the
channel and keep met1 for a few. A layout of that kind is what the cell needs to reach 59 sites and the 48 that
the Furl architecture aims at, and the pending row `cell:rzdfxtp_tap_gap` stands until it does. No device was
made narrower for the width. n FETs stay at 0.42 um and p FETs at 0.64 um or less to leave room for the two
pad rows.

Rule values live in `furl/rules.py`, each named after the kit's rule, and a PCell refuses a size that breaks
one. Layer names are the kit's (`furl/layers.py`).

`furl/lef.py` writes each LEF abstract from the layout's labels and the schematic's pin directions. As in the
kit's LEF, an input's ANTENNAGATEAREA counts every gate on the pin's net and an output's ANTENNADIFFAREA every
source and drain on it, traced through poly, li1, mcon and met1 with KLayout's LayoutToNetlist. A test holds
each figure to the gate or diffusion area on the same net in the extracted netlist. For CLK of furl_rzdfxtp_1
the schematic has six gates of 0.15 um length on the net: the clk_n inverter's nfet (0.42 um) and pfet
(0.64 um), the master's input pfet, the master's feedback nfet, the slave's transmission-gate nfet and the
slave's feedback pfet (0.42 um each). That is 2.74 um x 0.15 um = 0.411 um2, the figure in the LEF.

## Budget

The times below were measured by `.ci/run` on a clean clone with an empty HOME, on the 8-core development
machine on 2026-12-20, at the commit that drew furl_rzdfxtp_1 at 63 sites. The layout row is make's stage time
less the set-up it prints. Timed alone on the same clone, furl_rzdfxtp_1's generator took 5.8 s and its
extraction 2.5 s. pytest builds furl_rzdfxtp_1 again and runs the placement test, which took 6.6 s
alone with all of its OpenROAD runs. The signoff row holds the drawn checks, logic and the kit comparison bench for the three cells.
The budgets are the Furl architecture's section 10, for the 8-core CI machine. Stages not built yet show no
figure. The Razor flip-flop check is not part of CI, and its run on the extracted layout took 8 minutes.

| stage | budget | measured |
|---|---|---|
| set-up (venv, pip) | 2 min | 15 s |
| layouts, extraction, LEF (three cells) | 2 min | 15 s |
| characterisation, four corners | 16 min | not built |
| blocks (OpenROAD-flow-scripts) | 8 min | not built |
| pytest | 4 min | 17 s |
| signoff run signoff/furl.toml (three cells) | 20 min | 35 s |
| signoff run signoff/ks16.toml | 10 min | not built |

# Furl

Furl is an add-on library of Razor timing-speculation flip-flops and synchronisers for the SkyWater sky130
kit's high-density cells (sky130_fd_sc_hd). It is built for shuttle teams that run an aggressive supply or
clock. A Razor flop double-samples a late path and flags the error, and a synchroniser resolves an asynchronous
input with a known margin. Every cell sits on the kit's 2.72 um unithd rows, so it abuts hd cells, routes in
OpenROAD and times in OpenSTA.

The scheme is the one of "Razor: A Low-Power Pipeline Based on Circuit-Level Timing Speculation" (sections 2
and 2.1). The plan is the Furl architecture, and its known faults are in the Design review of the Furl plan.

Four cells are drawn today, and all four pass every drawn check and meet their area goals. No Furl cell may be
wider than 55 sites, the widest gap between taps that the kit's own OpenLane set-up leaves (see In a block).
furl_clkdel_1, furl_errcmb4_1 and the two-stage synchroniser furl_sync2_1 place on both tap grids and route clean
in a block. The Razor flip-flop furl_rzdfxtp_1 is 59 sites wide and OpenROAD's router cannot reach three of its
pins, so it is not yet usable in a block. The other Razor flip-flops, the other synchronisers, Liberty and the
blocks are still to come, and `signoff/pending` lists them.

## Cells

| cell | release | function | sites | area um2 | status |
|---|---|---|---|---|---|
| furl_clkdel_1 | 0.1 | CLK_DEL = !CLK, the Razor flops' local delayed clock | 3 | 3.75 | drawn, DRC, abutment, LVS, extraction, LEF, logic pass |
| furl_errcmb4_1 | 0.1 | ERROR_L = E0_L & E1_L & E2_L & E3_L (active-low OR of errors) | 7 | 8.76 | drawn, DRC, abutment, LVS, extraction, LEF, logic pass |
| furl_rzdfxtp_1 | 0.1 | Razor flip-flop, drive 1 | 59 | 73.82 | drawn, DRC, abutment, LVS, extraction, LEF, logic pass; places on the platform's tap grid only, and the router reaches CLK_DEL, Q and ERROR_L only |
| furl_rzdfxtp_2 | 0.1 | Razor flip-flop, drive 2 | | | not built |
| furl_sync2_1 | 0.1 | two-stage synchroniser, Q = D after two CLK rises | 32 | 40.04 | drawn, DRC, abutment, LVS, extraction, LEF, logic pass; routes clean in a block |
| furl_rzdfrtp_1 | 0.2 | Razor flip-flop with asynchronous reset | | | not built |
| furl_rzdfxtp_4 | 0.2 | Razor flip-flop, drive 4 | | | not built |
| furl_sync3_1 | 0.2 | three-stage synchroniser | | | not built |
| furl_sync2r_1 | 0.2 | two-stage synchroniser with reset | | | not built |
| furl_hdfxtp_1 | 0.2 | resolution flip-flop | | | not built |

Areas are signoff's placement outlines, in whole sites of 0.46 x 2.72 um. furl_clkdel_1 and furl_errcmb4_1
meet their locked area goals of 5.0 um2 (the kit's clkinv_2) and 8.76 um2 (the kit's and4_1), and
furl_rzdfxtp_1 meets its goal of 80.0 um2 at 59 sites (73.82 um2). furl_sync2_1 meets its goal of 40.04 um2, the
area of two dfxtp_1, at 32 sites (40.038 um2).

Every cell has VPWR VGND VPB VNB, named and ordered as the kit's. Cells are tapless, and the flow places the
kit's sky130_fd_sc_hd__tapvpwrvgnd_1.

**furl_clkdel_1** is a clock inverter with balanced edges. Two sky130_fd_pr__pfet_01v8_hvt pull-ups of 1.0 um
work against one sky130_fd_pr__nfet_01v8 pull-down of 0.60 um. It is sized for the CLK_DEL pins of four Razor
flops and their local wire, taken as 20 fF until furl_rzdfxtp_1's CLK_DEL pin is characterised (pending row
`cell:clkdel_load`).

**furl_errcmb4_1** is a NAND4 and an inverter. The pull-ups are 0.74 um hvt devices, the pull-down stack has
four 0.65 um devices with E0_L nearest the NAND node, and the output inverter is 0.74/0.65 um. Its fast edge is
ERROR_L falling, the one that a Razor error sends through the tree.

**furl_sync2_1** is two master-slave stages on one CLK, 40 devices. One clock buffer (n 0.65 um, p 1.0 um)
makes clk_n and clk_p for both stages, as dfxtp_1's two clock inverters do for its one. Each stage has dfxtp_1's
circuit at dfxtp_1's widths or wider: a transmission gate into the master, a forward inverter (0.65/0.75 um), a
clocked hold pair as feedback, and the same for the slave (forward inverter 0.65/1.0 um). The nfets are 0.42 um
where dfxtp_1 has 0.36 um special_nfet_01v8. Stage 2 takes stage 1's slave inverter output directly, and the
output driver is dfxtp_1's (0.65/1.0 um). The nodes stage1_master, stage1_master_n, stage1_slave and
stage1_slave_n are labelled on li1, so that benches probe stage 1 after extraction (review R7).

The cell is drawn from a floorplan, as the kit's flip-flops are (Layout generators, drawn cells). It is 32
sites (14.72 um) wide and draws 0.368 um of width a gate against dfxtp_1's 0.307 um, and its met1 holds two
tracks at the busiest x, the two clock phases, as dfxtp_1's does (`python -m furl.density furl`, run on
2026-12-21).

**furl_rzdfxtp_1** holds 74 devices. The main flip-flop is a clocked-inverter master with the restore
multiplexer in its feedback, and a transmission-gate slave fed by the master's own forward inverter. One
inverter makes clk_n, and CLK itself is the other clock phase. (A second inverter there kept main_q from
following a hanging master, and the detector case of the check before layout failed.) The restore-select latch
is a clocked inverter on RESTORE, open while CLK_DEL is high. The shadow latch's input inverter has CLK_DEL and
the select in series on its p side and clk_del_n and select_n on its n side, so it is open only while CLK_DEL is
low and the select is clear. Both latches hold with a keeper whose pull-down is cut while the latch is open,
because the input's hvt pull-ups cannot overdrive a full keeper, and whose 0.3 um long pull-up loses easily to
the input's nfets. An AOI22 compares main_q with the shadow, and a NOR of that mismatch and the detector's
output drives ERROR_L. The detector is two skewed inverters on main_q. Inv_n has two 0.42 um nfets against one
0.42/0.6 um hvt pfet, and Inv_p has two 0.64 um hvt pfets against two 0.42 um nfets in series. Inv_p's pull-down
is a stack of short devices, because a single long nfet does not follow the latches' short devices over
temperature, and at ss, 1.6 V and -40 C it put Inv_p's threshold below the master's balance level. In the NOR
that makes detect, detect_lo's pfet is the one next to the output, since detect_lo falls last in a hang entered
from below. The inner nets main_q, shadow, detect, detect_lo and detect_hi are labelled on li1 without a pin, so
the extracted netlist keeps their names for probes.

The layout is 59 sites (27.14 um) wide, over the 55-site limit (see In a block). Its middle lies within the 15 um
of the latch-up rules LU.2 and LU.3 from the taps that signoff places beside it. The Furl architecture's aim of
48 sites for the Razor flops is not reached. Its 74 FETs are 78 gates, drawn at 0.348 um of width a gate, where
the kit's flip-flops take 0.297 to 0.329 um, at which the flop would be 51 to 56 sites. Its wires take all 6 met1
tracks at the widest x, where the architecture allows two, and no order of its chains found so far has fewer than
5 nets across one output's li1. The width study, this circuit with its main path at dfxtp_1's widths and CLK
buffered by two inverters, is 64 sites with the same generator. Layout generators (in doc/) gives the runs behind
these figures.

The Razor flip-flop check on schematic and layout (in doc/) runs the early, late, restore and detector cases in
ngspice on the schematic and on the extracted layout, with CLK_DEL from a furl_clkdel_1. On the 59-site layout at
tt all four pass, the detector by 144 ps, and CLK to Q is 666.0 ps for Q rising and 450.2 ps at the restore edge,
Q falling (run of 2026-12-21, named there). The restore figure is taken with D already equal to the shadow's value
at that edge, so a restore against a changed D is not covered. At the other four corners the early, late and
restore cases pass, and the detector case passes at ff_n40C_1v95 and sf_025C_1v80. At ss_100C_1v60 and
fs_025C_1v80 detect rises after main_q has left the band. t_det runs from 464 ps (ff_n40C_1v95) to 1099 ps
(fs_025C_1v80), against the Furl architecture's 0.4 ns.

A hung latch holds main_q at its balance level, so the specification's "a mid-rail main output trips the detector"
asks that ERROR_L be low there. The detector_balance bench (`benches/detector_balance.sp`) holds one flop with
CLK_DEL high, forces the master, main_q and the shadow from sources, and sweeps them in DC. With CLK high the
master's balance level is where no current flows into it, and with CLK low the slave's is where none flows into
main_q. `benches/detector_margin.py` then takes the distance from each balance level to the nearer edge of
ERROR_L's low region, with the shadow at 0 and at 1, and keeps the least. signoff holds both margins at 0 mV or
more at the five corners, at ss, 1.6 V and -40 C, and in 20 mismatch samples at tt and at ss, 1.6 V and -40 C.

The error of a cycle is read before the next CLK rise, so ERROR_L must also fall within one period of a hang.
The detector_answer bench (`benches/detector_answer.sp`) finds the holding latch's balance level by the same DC
sweep, then steps main_q in 50 ps from a rail to that level with the shadow at the same rail, so that the
comparator sees no difference at first. It holds main_q there and prints the time from the end of the step to
ERROR_L at vdd/2, with 5 fF on Q and on ERROR_L. signoff holds it to the documented period of 4 ns for both
latches, from 0 and from vdd. The figures below are from `signoff sim signoff/furl.toml detector_balance` and
`signoff sim signoff/furl.toml detector_answer` on 2026-12-21 on the 59-site layout. The last column gives
the later of the two latches.

| corner | Inv_n, Inv_p thresholds | master, slave balance | master, slave margin | ERROR_L low, from 0 and from vdd |
|---|---|---|---|---|
| tt_025C_1v80 | 0.654, 0.884 V | 0.775, 0.784 V | 111.7, 103.1 mV | 0.85, 0.59 ns |
| ss_100C_1v60 | 0.616, 0.824 V | 0.715, 0.720 V | 98.5, 102.5 mV | 2.53, 1.27 ns |
| ff_n40C_1v95 | 0.679, 0.938 V | 0.812, 0.824 V | 126.7, 120.8 mV | 0.40, 0.32 ns |
| sf_025C_1v80 | 0.555, 0.770 V | 0.655, 0.666 V | 94.2, 105.0 mV | 0.96, 0.55 ns |
| fs_025C_1v80 | 0.757, 1.006 V | 0.901, 0.907 V | 104.3, 98.2 mV | 0.74, 0.64 ns |
| ss, 1.6 V, -40 C | 0.613, 0.738 V | 0.682, 0.683 V | 58.6, 58.5 mV | does not answer within a cycle: 59.8, 30.4 ns |
| 20 mismatch samples at tt | | | least 38.7, 2.0 mV | |
| 20 mismatch samples at ss, 1.6 V, -40 C | | | least -1.2, -44.1 mV, outside in 1 and 2 samples | |

The master's balance level was compared once with a second method on the extracted netlist at tt. Its loop was
opened in two DC sweeps, master forced with master_n read and master_n forced with master read, and the two
curves cross at 0.7752 V, against the bench's 0.7753 V (a scratch ngspice run on 2026-12-21, not kept).

The detector does not work with slow devices at 1.6 V and -40 C, and the three rows that fail there stand on
signoff/pending. Held at a balance level of 0.682 V, it brings ERROR_L low only after 30 ns from vdd and 60 ns
from 0, several periods late. At that level the detector's inverters barely conduct. One 0.42 um nfet of Inv_n
carries about 15 nA with 0.8 V across it, and one 0.64 um hvt pfet of Inv_p about 34 nA (a scratch ngspice run
of single devices, not kept). Their outputs therefore take tens of ns to cross the next gates' thresholds. The
band there is also narrow, 0.613 to 0.738 V. In 20 mismatch samples at that corner the master's balance level
spreads by 29.8 mV (one standard deviation) and the slave's by 45.5 mV, so one master sample and two slave
samples fall outside the band. At tt the two spread by 31.9 and 48.2 mV. The least slave sample there lies only
2.0 mV inside ERROR_L's low region, so the slave's margin holds the tt samples with almost no room.

Furl draws no nfet narrower than 0.42 um. The kit's rules allow 0.36 um under areaid.standardc, but the kit's
ngspice models have no sky130_fd_pr__nfet_01v8 bin under 0.42 um ("could not find a valid modelname"), so
Furl's PCells refuse a narrower FET.

## Using Furl in a design

Each drawn cell has three views today:

| view | where | made by |
|---|---|---|
| LEF abstract | `lef/NAME.lef` | committed, and rebuilt by `make` into build/lef/ |
| GDS | `build/gds/NAME.gds` | `make`, not committed |
| Verilog model | `cells/NAME/NAME.v` | hand-written, logic only, supplies under `USE_POWER_PINS` |

There is no Liberty yet (`view:liberty` on `signoff/pending`), so a design that uses Furl cells cannot be
timed yet. Until then a synthesis script can read the models as black boxes and keep the cells instantiated by
name, as the routed block's does (`tests/routed/synth.tcl`).

Every cell must fit between the tap cells of the design's rows, within the 55-site limit of In a block.
furl_clkdel_1 (3 sites), furl_errcmb4_1 (7 sites) and furl_sync2_1 (32 sites) place on both tap grids and route
clean. furl_rzdfxtp_1
(59 sites) places on the platform's grid of OpenROAD-flow-scripts only, and the router cannot reach CLK, D
and RESTORE, so it cannot be used in a design yet.

In OpenROAD-flow-scripts a design's `config.mk` adds extra views with `ADDITIONAL_LEFS` and `ADDITIONAL_GDS`,
and will add Liberty with `ADDITIONAL_LIBS` once it exists. After `make` in the Furl checkout, with `FURL` set
to that checkout in the environment:

    export ADDITIONAL_LEFS = $(FURL)/lef/furl_clkdel_1.lef $(FURL)/lef/furl_errcmb4_1.lef \
                             $(FURL)/lef/furl_sync2_1.lef
    export ADDITIONAL_GDS = $(FURL)/build/gds/furl_clkdel_1.gds $(FURL)/build/gds/furl_errcmb4_1.gds \
                            $(FURL)/build/gds/furl_sync2_1.gds

Furl's own tests run OpenROAD with their own scripts on the sky130hd platform, not through a design's
`config.mk`, so no test runs this fragment.

OpenLane takes extra LEF and GDS files in its design configuration. A cell must also fit the tap grid of the
kit's own OpenLane set-up, whose 55-site gaps set the limit above.

## In a block

A cell is worth using only when a block can place it and route to it. Two tests ask that of every committed
abstract, with OpenROAD 26Q2 on the sky130hd platform of OpenROAD-flow-scripts. Both run in `make test`, in the
blocks stage, which also prints each cell's result (build/routed/summary.txt). The figures in this section are
from the blocks stage of `.ci/run` on a clean clone at commit 82826ea on 2026-12-21, and the gaps from the
placement test's own OpenROAD runs in that stage.

### Width

No Furl cell may be wider than 55 sites (25.3 um). A cell cannot straddle a tap, so its width is bounded by the
widest free span between taps. Most shuttle teams build with OpenLane, and the kit's own OpenLane set-up under
`$PDK_ROOT/sky130A/libs.tech/openlane` (FP_TAPCELL_DIST 13, sky130_fd_sc_hd__tapvpwrvgnd_1 taps,
sky130_fd_sc_hd__decap_3 endcaps) leaves at most 55 sites in the inner rows and 27 in the first and last rows.
The platform's own `tapcell -distance 14` leaves 59 and 29, so the OpenLane grid sets the limit.

The placement test (`tests/test_placement.py`) runs OpenROAD's tapcell with each grid on seven rows of 240 sites,
reads the widest gaps from that run, holds every committed abstract to them, and places eight furl_rzdfxtp_1,
two furl_errcmb4_1, a furl_clkdel_1 and a furl_sync2_1 among kit cells. A copy of the flop's abstract one site wider than each
grid's widest gap (60 sites on the platform's grid, 56 on OpenLane's) must fail placement, and a 55-site copy must
place on OpenLane's grid.

| cell | sites | platform grid, gap 59 | OpenLane grid, gap 55 |
|---|---|---|---|
| furl_clkdel_1 | 3 | places | places |
| furl_errcmb4_1 | 7 | places | places |
| furl_sync2_1 | 32 | places | places |
| furl_rzdfxtp_1 | 59 | places | fails at DPL-0036 (pending `taps:openlane:furl_rzdfxtp_1`) |

### The routed block

`tests/test_routed_block.py` routes in two parts, each with the platform's tracks, PDN and `fastroute.tcl`:

- a block synthesised by Yosys onto the kit's tt Liberty: an eight-bit Razor accumulator
  (`tests/cases/routed_block.v`) whose sum is held in eight furl_rzdfxtp_1 on two furl_clkdel_1, with their
  errors combined by two furl_errcmb4_1. A kit flop toggles on each error, and a furl_sync2_1 on a second clock,
  CLK2, carries the toggle into that domain as a level. It is floorplanned at 30% utilisation with the platform's
  taps and PDN, placed at the platform's PLACE_DENSITY of 0.60, and routed globally and in detail, with an SDC
  (`tests/cases/routed_block.sdc`) that declares CLK, the generated clock at each furl_clkdel_1's output and CLK2,
  asynchronous to both;
- a fixed placement of each cell in a run of its own (`tests/routed/fixed.tcl`): the cell in the orientations
  N, FN, FS and S at each of the 17 offsets of the 0.46 um site against met1's 0.34 um track pitch, a kit driver
  abutting on its left for each data input and a kit load abutting on its right for each output, and one more
  instance for each pin with a met4 strap of the PDN over that pin. The clock inputs are driven from the end of
  the row, so that their nets leave the cell.

A cell passes a part when the detailed router finishes with no violation on it. OpenROAD's pin access stops a
whole run at a pin with no access point (DRT-0073). The test then reports the pin, leaves it unconnected on every
instance of that cell and runs pin access again, so the other cells are still judged in the same block. A copy of
furl_clkdel_1's abstract with a met1 obstruction over CLK (the deliberate test bug
`tests/cases/furl_clkdel_1_met1_over_pin.patch`) must fail, and fails at DRT-0073 on CLK. An unreadable abstract,
an OpenROAD error, a crash or a time-out fails the test.

| cell | synthesised block | fixed placement |
|---|---|---|
| furl_clkdel_1 | no violation | no violation |
| furl_errcmb4_1 | no violation | no violation |
| furl_sync2_1 | no violation | no violation |
| furl_rzdfxtp_1 | DRT-0073 on CLK, D and RESTORE | DRT-0073 on CLK, D and RESTORE in every orientation |

Every pad of CLK, D and RESTORE lies under the compactor's met1 tracks. CLK_DEL is reached at one of its four
pads, since each pad of a pin is part of its port. With the three unconnected, both runs route the rest with no
violation, CLK_DEL, Q and ERROR_L included. The flop's results stand on `signoff/pending` as listed misses
(`routed:block:furl_rzdfxtp_1`, `routed:fixed:furl_rzdfxtp_1`).

### Access points

A third run places one instance of each cell, and of the kit's dfxtp_1 for comparison, in each orientation at
each offset, and reports the access points that OpenROAD's pin access finds on each pin. The Furl architecture
asks for at least two on every pin, at least 0.46 um apart in x. OpenROAD gave every pin the same points at all
17 offsets of an orientation, and the same figures in all four orientations:

| cell | access points on each pin, and their spread in x |
|---|---|
| furl_clkdel_1 | CLK 5 over 0.14 um, CLK_DEL 6 at one x |
| furl_errcmb4_1 | E0_L 4 at one x, E1_L 6 over 0.07 um, E2_L 6 over 0.05 um, E3_L 8 over 0.03 um, ERROR_L 6 at one x |
| furl_sync2_1 | CLK 5 over 0.155 um, D 3 over 0.23 um, Q 6 at one x |
| furl_rzdfxtp_1 | none on CLK, D and RESTORE, CLK_DEL 2 over 0.07 um, ERROR_L 3 over 0.03 um, Q 4 over 0.06 um |
| sky130_fd_sc_hd__dfxtp_1 (kit) | CLK 7 over 0.18 um, D 5 over 0.11 um, Q 3 at one x |

No Furl pin meets the 0.46 um spread, and neither does any pin of the kit's own flop, whose pins are, like
Furl's, vertical li1 strips narrower than a met2 pitch. Each cell's row stands on `signoff/pending`
(`routed:access:CELL`).

The platform's `fastroute.tcl` asks for clock nets on met3 to met5, but the global router did not keep all of
these runs' clock nets there. In the block one of its four clock nets (CLK) has no guide on met3 or above, and in
the fixed placements of furl_clkdel_1 and furl_sync2_1 24 of 70 and 6 of 71 clock nets were routed on met1 alone
(build/routed/summary.txt).
No run yet checks that the router lands on CLK or CLK_DEL through via2 (review R27, pending).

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

### furl_rzdfxtp_1 against dfxtp_1

`benches/rz_compare.sp` holds four furl_rzdfxtp_1 on one furl_clkdel_1 beside sky130_fd_sc_hd__dfxtp_1, with 50 ps
clock edges, a 4 ns period and 5 fF on Q and on ERROR_L, in two groups: D toggling 1 ns before every CLK rise, and
D still. Each group and each dfxtp_1 has its own supply and CLK source. A Razor flop's share is a quarter of its
group with the furl_clkdel_1. Energy a cycle is the supply's charge over two periods, halved, plus the charge into
the clock pins on CLK's rise, times vdd, since an ideal clock source spends nothing that a real clock driver
would. A fifth flop takes a late D and RESTORE, so that Q takes the shadow's value at the third CLK rise. Its D
stays at the late value through that edge, so D already equals the shadow's value there and the master's input
agrees with what the restore selects. The restore-edge figure holds for that condition only, and a restore against
a changed D is not covered by it. signoff runs the bench at the five corners, and its rows hold Furl's design
targets of the Furl architecture, section 2.1, which the specification does not set. The figures below are
tt_025C_1v80, from `signoff run signoff/furl.toml` in `make test` on 2026-12-21.

| figure | furl_rzdfxtp_1 | dfxtp_1 | ratio | target |
|---|---|---|---|---|
| CLK rise to Q rise | 665.8 ps | 315.5 ps | 2.11 | 1.25 |
| CLK rise to Q fall | 435.6 ps | 317.5 ps | 1.37 | 1.25 |
| CLK rise to Q rise at a restore edge, with D held at the shadow's value | 694.3 ps | 315.5 ps | 2.20 | 1.5 |
| charge into CLK on its rise, over vdd | 7.26 fF | 2.03 fF | 3.57 | 1.5 |
| energy a cycle, D toggling | 266.7 fJ | 94.0 fJ | 2.84 | 1.8 |
| energy a cycle, D still | 76.0 fJ | 48.8 fJ | 1.56 | 1.5 |
| least ERROR_L in cycles without an error | -0.052 V | | -0.03 vdd | 0.8 vdd |

Every row misses at every corner, and each stands on `signoff/pending` with its figures at the five corners;
the pace issue reworks the circuit for them. Two figures were compared with a hand calculation from
dfxtp_1's extracted netlist, with the kit models' oxide (toxe of 4.148 nm for nfet_01v8 and 4.23 nm for
pfet_01v8_hvt, 8.32 and 8.16 fF/um2, the nfet's figures also for the 0.36 um special_nfet_01v8 devices),
their gate overlap (cgso plus cgdo, 0.49 and 0.12 fF/um), and the extracted wiring capacitance, a coupling
between two clock nets counted on both:

- CLK pin: 1.59 fF of gate on the two devices of CLK's inverter and 0.49 fF of wiring give 2.08 fF, against the
  2.03 fF measured.
- Energy with D still: the clock nets CLK, a_27_47 and a_193_47 hold 7.94 fF of gate and 5.87 fF of wiring.
  Each charges once a cycle, so 13.81 fF x (1.8 V)^2 = 44.7 fJ, against the 48.8 fJ measured, which adds the
  drain junctions and the crowbar current that the calculation leaves out.

### furl_sync2_1 against two dfxtp_1

`benches/sync2_compare.sp` sets furl_sync2_1 beside two sky130_fd_sc_hd__dfxtp_1 in series, the kit cells it
replaces, each with its own supply and CLK source, with 50 ps clock edges, a 4 ns period, D toggling 1 ns before
every CLK rise and 5 fF on Q. CLK to Q is taken at the second stage's edge. Energy a cycle is counted as for
the Razor flop. signoff runs it at the five corners in stretch rows, since the specification sets no such
limit for the synchroniser, each held to Furl's own target of no worse than the kit pair. The figures below are
tt_025C_1v80, from `signoff sim signoff/furl.toml sync2_compare` on 2026-12-21 on the 32-site layout of commit
924dd98.

| figure | furl_sync2_1 | two dfxtp_1 | ratio |
|---|---|---|---|
| CLK rise to Q rise | 332.0 ps | 315.6 ps | 1.05 |
| CLK rise to Q fall | 337.5 ps | 317.6 ps | 1.06 |
| charge into CLK on its rise, over vdd | 2.57 fF | 4.07 fF | 0.63 |
| energy a cycle, D toggling | 163.6 fJ | 184.4 fJ | 0.89 |

The one clock buffer for both stages saves a third of the clock load and a tenth of the energy, and costs 5 to
6% of CLK to Q. A buffer of 0.55/0.84 um, the layout's first, gave 1.09 and 1.16. The CLK pin was compared with a
hand calculation from the extracted netlist, with the kit models' oxide and overlap figures given above: the
clk_n inverter's two gates (0.65 and 1.0 um) hold 2.47 fF and CLK's wiring 0.37 fF, 2.84 fF against the 2.57 fF
measured.

### Regeneration time constant

The tau bench (`benches/tau.mk`, doc/tau.rst) bisects D's step against CLK's rise for furl_rzdfxtp_1 and the
kit's dfxtp_1, each flop, latch and data edge in a ngspice run of its own, and `benches/tau_fit.py` fits tau
on the bisection's own transients. The master is measured with CLK held high, the slave after a short high
phase. A second method starts each master at its balance by .ic and fits the growth of its node difference.
signoff runs the bench at the five corners with the rows `tau_master_ratio` and `tau_slave_ratio`, each held to
the Furl architecture's target of 1.0, and `tau_methods_ratio`, the 20% agreement of the two methods at tt.

In `signoff run signoff/furl.toml` in `make test` on 2026-12-21 the 59-site flop's master tau is 157.3 ps
against dfxtp_1's 70.1 ps at tt (2.24 times), and its slave's 181.3 ps against 62.1 ps (2.92 times). Over the
five corners the master's ratio runs from 2.15 (ff_n40C_1v95) to 2.90 (ss_100C_1v60) and the slave's from 2.60
(fs_025C_1v80) to 3.37 (ss_100C_1v60). Every corner misses in both latches, and both rows stand on
`signoff/pending`; the pace issue reworks the circuit for them. The second method gives 144.0 ps for the
Razor master at tt, 0.92 times the bisection's, and agrees within 13% at every corner. Mismatch is still
pending (`bench:tau`).

A second bench, `tau_sync2`, bisects stage 1 of furl_sync2_1 at its labelled nodes, stage1_master_n and
stage1_slave_n, since its Q moves only after the next edge (review R7). In `.ci/run` on a clean clone of commit
82826ea on 2026-12-21, stage 1's master tau is 74.8 ps against dfxtp_1's 70.1 ps at tt (1.07 times) and its
slave's 73.7 ps against 62.1 ps (1.19 times). Over the five corners the master's ratio runs from 1.03
(ff_n40C_1v95) to 1.14 (ss_100C_1v60) and the slave's from 1.01 (fs_025C_1v80) to 1.30 (ff_n40C_1v95), so both
rows stand on `signoff/pending`. On the schematic the ratios are 0.63 to 0.82, and the drawn wiring adds about
60% to stage 1's tau. The margin of the Furl architecture, section 3, at T = 10 ns with CLK high for 5 ns is
133.0 time constants for stage 1 against dfxtp_1's 149.8 at tt, and 86 to 95% of dfxtp_1's over the corners (doc/tau.rst).

## Set-up and the two commands

Furl needs the sky130A kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` (the placement test and
the routed block read its sky130hd platform) and, on PATH, `signoff`, Magic, Netgen, ngspice, KLayout, OpenROAD,
Yosys, GNU make, patch and Python 3.11. Then two commands do everything:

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
rebuilt and lock pass for the four cells, and so do their area goals. Every item that fails (Liberty, arcs,
the routed block, the area goals of the cells not drawn yet) is on `signoff/pending`.

`signoff/pending` is the one list of what is not met or not built yet. Keys of the form furl:CHECK:ITEM are
signoff's own items. Every other key names a part of the specification that is not built or not covered yet,
by its kind (cell, view, check, bench, fault, block, review finding or second review case), or names a listed
miss of the routed block (routed:PART:CELL) or of a tap grid (taps:GRID:CELL), or a layout target of the Furl
architecture, section 4, not met yet (layout:TARGET:CELL). A row whose cause
is signoff itself has a reason that starts with 'tool:' and names the check of ours that stands in. A row under
which nothing fails is removed.

The Design review table in doc/ holds every finding of the Design review of the Furl plan, with its severity,
its fix and the test or run that covers it, or the pending row that says it is not covered yet.

## Layout

Each cell's folder `cells/NAME/` holds the hand-written schematic `NAME.cdl`, the layout generator `NAME.py`
and the Verilog model `NAME.v`. How the layouts are generated, and where furl_rzdfxtp_1's width goes, is
described in Layout generators (in doc/).

## Budget

The times below were measured by `.ci/run` on a clean clone with an empty HOME, on the 8-core development
machine on 2026-12-21, at commit 697691b, with the detector_answer bench and the cold mismatch rows. The whole
run took 590 s. The layout row is make's stage time less the set-up it prints, and includes signoff's extraction
of dfxtp_1 for the tau benches. The blocks stage runs the routed block and the placement test: Yosys, the
synthesised block, a fixed placement for each cell, the planted abstract and 68 pin-access runs, side by side on
the machine's cores, then the placement test's runs on both tap grids. The pin-access runs take most of it. The
signoff row holds the drawn checks, logic and seven benches for the four cells: the kit comparison, rz_compare,
sync2_compare, the two tau benches, detector_balance with 46 runs (five corners, the cold corner and 20
mismatch samples each at tt and at the cold corner) and detector_answer with 24 runs. They run beside the
others, and signoff's spec check took 352 s of the 353 s. Stage times vary from run to run on this machine. A
clean clone of commit 432180d, with 26 detector_balance runs and no detector_answer, took 975 s in all, with
427 s for the blocks and 476 s for the spec check. The budgets are the Furl architecture's section 10, for the
8-core CI machine. Stages not built yet show no figure. The Razor flip-flop check and `order.py` are not part of
CI. The check's runs on the extracted layout took 10 minutes for the five corners side by side, and `order.py
solve` 4 to 6 minutes on one core.

| stage | budget | measured |
|---|---|---|
| set-up (venv, pip) | 2 min | 16 s |
| layouts, extraction, LEF (four cells and dfxtp_1) | 2 min | 6 s |
| characterisation, four corners | 16 min | not built |
| blocks (OpenROAD-flow-scripts): the routed block and the placement test, OpenROAD on the platform's scripts | 8 min | 203 s; blocks/slice and ks16 not built |
| pytest | 4 min | 12 s |
| signoff run signoff/furl.toml (four cells) | 20 min | 5.9 min, the seven benches' runs beside the other checks |
| signoff run signoff/ks16.toml | 10 min | not built |

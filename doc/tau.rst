Regeneration time constants
===========================

The Furl architecture, section 7.3, holds the tau of each latch of every sequential cell no worse than the
same latch of the kit's sky130_fd_sc_hd__dfxtp_1 at each corner, and section 3 counts a stage's resolution
margin in each latch's own time constants. The tau bench measures the master and the slave of
furl_rzdfxtp_1 (the 59-site layout) and of dfxtp_1, both extracted by signoff, for both data edges, at the five
corners, with a second method for the master. A second bench, ``tau_sync2``, measures stage 1 of furl_sync2_1
beside dfxtp_1 in the same way. Mismatch is not run yet (``bench:tau`` on ``signoff/pending``).

The bench
---------

signoff runs ``benches/tau.mk`` once a corner. It writes ten plain ngspice decks, one folder each, and runs
them two at a time, one thread each:

- eight bisections, one for each cell, latch and data edge (``benches/tau.sp`` with ``benches/tau_rz.sp`` or
  ``benches/tau_kit.sp``)
- two second-method runs, one for each cell (``benches/tau_ic.sp`` with ``benches/tau_ic_rz.sp`` or
  ``benches/tau_ic_kit.sp``)

``benches/tau_fit.py`` then reads the folders and prints the figures.

Each flop has a run of its own because a shared transient couples the flops through their common time
steps. In a first version, ten flops bisected side by side in one transient, the steps of the other flops
moved each flop's time points. The bisections stopped converging about 0.1 ps from the metastable offset, and
dfxtp_1's falling edge kept three points in the fit window at tt. The same flop bisected alone went on
converging to the end of the bisection, with CLK to Q still growing at step 27 of 30.

**Bisection.** A first CLK pulse, 1.5 ns high, loads D's starting value. CLK rises again at 3 ns. Each of the 32
steps halves the bracket of D's step time, from 800 ps before CLK starts to rise to 200 ps after. A step that
leaves Q at the new value is an early end, and its CLK to Q (vdd/2 to vdd/2) is recorded. The time step is
at most 5 ps. Each transient stops once Q and the latches' nodes have settled within 10% of their rails and
agree, which a hanging or moving latch never does, and otherwise runs to 15 ns.

- For the master, CLK stays high to the end, so Q follows the master through the open slave.
- For the slave, CLK falls again after a short high time, so that the master is still near its balance when
  the slave takes over. The high time is the CLK to Q of the flop's earliest capture at that corner and edge,
  measured by the same deck first, so that an early D passes the slave before CLK falls.

The fit replays each bisection from its recorded ends, so that every offset is known to double precision.
tau is the slope of CLK to Q against -ln|offset - metastable offset| over the early ends whose CLK to Q lies
between 1.5 times the first capture's and 90% of the deepest one's. The window leaves out the runs near the
solver's floor, and a fit needs at least four points and a tau of at least 0.1 ps. The larger of the two data
edges is the latch's tau.

**Second method.** The flop holds with CLK (and CLK_DEL) high from the start. An .ic sets the master's two nodes
(master_n and master in furl_rzdfxtp_1, a_466_413 and a_634_159 in signoff's extraction of dfxtp_1), the first
to a code times 10 uV and the second to vdd/2. Twenty steps bisect the code to the balance between ending high
and ending low. tau is the inverse slope of ln(d) against time, where d is the difference between the node
differences of the last run that ended high and the last that ended low, over the samples where d grows from
1 mV to 30 mV.

**Margin.** The margin of section 3, t_high / tau_master + (T - t_high - setup) / tau_slave, is printed at
T = 10 ns with t_high = 5 ns. setup is the later of the flop's two master metastable offsets before CLK.

**furl_sync2_1.** The bench ``tau_sync2`` runs ``benches/tau.mk`` with the goal ``sync2``. It bisects stage 1's
master and slave for both data edges (``benches/tau.sp`` with ``benches/tau_sync2.sp``) and dfxtp_1's four
cases, and runs no second method. Q moves only after the next edge, so stage 1 is judged at its labelled nodes
(review R7). Each flop's file drives the node ``out`` that the bisection judges. For dfxtp_1 and furl_rzdfxtp_1
it is Q, and for stage 1 it is set as follows.

- The master is judged at stage1_master_n with CLK high to the end. This node follows D while CLK is low, so
  the earliest capture moves before CLK rises, and the window starts at 1.5 times that capture's delay from
  D's mid-step instead.
- The slave is judged at stage1_slave_n, stage 1's output, after the short high time.
- The crossing is taken where the node has gone 80% of its swing. At tt both latches hang with the judged node
  below vdd/2 (stage1_master_n at 0.78 V on the schematic), so a node falling towards the balance crossed
  vdd/2 before the latch hung, and CLK to vdd/2 stopped growing.
- D reaches the cell through 1 kOhm and 2 fF. Without them the master's falling edge at ff and fs on the
  schematic read 9.1 and 16.9 ps against 25.1 and 37.7 ps for the rising edge. In those cases the end of D's
  ramp lay within 3 ps of CLK's start, and CLK to out scattered by tens of ps from one step to the next.

dfxtp_1's runs are the tau bench's own, and give the same figures.

Results
-------

The Razor flop's figures come from ``signoff run signoff/furl.toml`` in ``make test`` on 2026-12-21, on the
layout with Inv_p's pull-down as two nfets, and dfxtp_1's from the same run. The ratio rows hold each latch to at most 1.0, the specification's target.

.. list-table:: Master tau
   :header-rows: 1
   :widths: 22 26 26 14

   * - corner
     - furl_rzdfxtp_1 D rising / falling
     - dfxtp_1 D rising / falling
     - ratio
   * - tt_025C_1v80
     - 157.3 / 124.7 ps
     - 70.1 / 64.0 ps
     - 2.24
   * - ss_100C_1v60
     - 478.7 / 426.2 ps
     - 165.0 / 162.0 ps
     - 2.90
   * - ff_n40C_1v95
     - 77.1 / 62.7 ps
     - 35.9 / 30.4 ps
     - 2.15
   * - sf_025C_1v80
     - 179.8 / 142.5 ps
     - 82.5 / 59.8 ps
     - 2.18
   * - fs_025C_1v80
     - 150.1 / 147.1 ps
     - 53.1 / 55.3 ps
     - 2.71

.. list-table:: Slave tau
   :header-rows: 1
   :widths: 22 26 26 14

   * - corner
     - furl_rzdfxtp_1 D rising / falling
     - dfxtp_1 D rising / falling
     - ratio
   * - tt_025C_1v80
     - 135.1 / 181.3 ps
     - 59.7 / 62.1 ps
     - 2.92
   * - ss_100C_1v60
     - 393.4 / 551.8 ps
     - 156.8 / 164.0 ps
     - 3.37
   * - ff_n40C_1v95
     - 66.2 / 94.1 ps
     - 28.1 / 30.7 ps
     - 3.06
   * - sf_025C_1v80
     - 142.4 / 200.2 ps
     - 54.9 / 69.1 ps
     - 2.90
   * - fs_025C_1v80
     - 127.4 / 159.8 ps
     - 61.5 / 51.7 ps
     - 2.60

.. list-table:: Margin at T = 10 ns, and the second method against the bisection
   :header-rows: 1
   :widths: 22 20 20 19 19

   * - corner
     - margin, furl_rzdfxtp_1 / dfxtp_1
     - setup, furl_rzdfxtp_1 / dfxtp_1
     - second method, furl_rzdfxtp_1 (ratio)
     - second method, dfxtp_1 (ratio)
   * - tt_025C_1v80
     - 57.5 / 149.8
     - 337.7 / 124.0 ps
     - 144.0 ps (0.92)
     - 71.7 ps (1.02)
   * - ss_100C_1v60
     - 18.5 / 59.6
     - 578.4 / 201.8 ps
     - 451.8 ps (0.94)
     - 168.4 ps (1.02)
   * - ff_n40C_1v95
     - 115.5 / 298.7
     - 234.9 / 95.3 ps
     - 73.4 ps (0.95)
     - 37.5 ps (1.04)
   * - sf_025C_1v80
     - 50.8 / 130.5
     - 400.1 / 168.1 ps
     - 156.5 ps (0.87)
     - 81.8 ps (0.99)
   * - fs_025C_1v80
     - 62.8 / 170.2
     - 293.9 / 93.5 ps
     - 160.1 ps (1.07)
     - 56.1 ps (1.01)

furl_rzdfxtp_1 misses the target in both latches at every corner. The master resolves at 2.15 (ff) to 2.90
(ss_100C_1v60) times dfxtp_1's tau, as the fourth review's M4 found, and the slave is worse, at 2.60 (fs) to
3.37 (ss_100C_1v60) times. While CLK is high the master's loop drives main_q through the open slave gate, and
once CLK falls the slave's own loop carries main_q with the detector, the comparator and the slave's inverter
on it, so both loops work against a large load. Counted for each latch's phase, the Razor flop's margin at
10 ns is 31% to 39% of dfxtp_1's, and at ss_100C_1v60 it is 18 time constants against 60.

The second method agrees with the bisection within 13% for furl_rzdfxtp_1 and within 4% for dfxtp_1 at every
corner, inside the 20% of section 7.3 (row ``tau_methods_ratio``, held at tt). The bisection's two data edges
of the Razor master differ by up to 26% (tt and sf), although one loop regenerates in both, and the second
method lies between them at four corners and above both at fs. The fit window does not reach far enough into
the asymptotic part of the curve to remove the edge's own start, so the larger edge reads from 6% below (fs)
to 15% above (sf) the second method.

On the layout before Inv_p's pull-down became two nfets, the master figures lay within 2.7% of those that a
four-flop, shared-transient version of the bench gave on that layout with a 2 ps step at the five corners
(158.3 and 70.5 ps at tt, 476.5 and 165.4 ps at ss_100C_1v60), a third source that was not run again.

.. list-table:: furl_sync2_1 stage 1 against dfxtp_1, and the margin at T = 10 ns
   :header-rows: 1
   :widths: 18 20 10 20 10 22

   * - corner
     - master, D rising / falling
     - ratio
     - slave, D rising / falling
     - ratio
     - margin, furl_sync2_1 / dfxtp_1
   * - tt_025C_1v80
     - 74.8 / 66.9 ps
     - 1.07
     - 65.9 / 73.7 ps
     - 1.19
     - 133.0 / 149.8
   * - ss_100C_1v60
     - 188.3 / 186.7 ps
     - 1.14
     - 171.9 / 178.6 ps
     - 1.09
     - 53.4 / 59.6
   * - ff_n40C_1v95
     - 31.4 / 37.1 ps
     - 1.03
     - 33.2 / 40.1 ps
     - 1.30
     - 257.2 / 298.7
   * - sf_025C_1v80
     - 86.4 / 83.8 ps
     - 1.05
     - 68.1 / 83.0 ps
     - 1.20
     - 116.2 / 130.5
   * - fs_025C_1v80
     - 60.9 / 58.5 ps
     - 1.10
     - 56.4 / 61.9 ps
     - 1.01
     - 161.3 / 170.2

The stage 1 figures come from the signoff run in ``.ci/run`` on a clean clone of commit 82826ea on
2026-12-21 (``benches/tau_fit.py --cell sync2`` prints them again from each corner's folder), on the 32-site
layout with its clock buffer at 0.65/1.0 um. dfxtp_1's figures in the same run equal those of the tables above.
Stage 1 misses the target in both latches at every corner, by 3% (ff) to 14% (ss_100C_1v60) in the master and by
1% (fs) to 30% (ff) in the slave. Its margin at 10 ns is 86% (ff) to 95% (fs) of dfxtp_1's. An earlier run of
the same bench on the layout of commit d618a66, whose clock buffer was 0.55/0.84 um, gave ratios within 0.04 of
these. Stage 1's metastable offset lies 10 to 24 ps closer to CLK than dfxtp_1's (setup 106.2 against 124.0 ps
at tt in that earlier run), which gives back a little of the margin.

The same goal run on the CDL alone (``SIGNOFF_NETLIST`` set to the schematic) read 47.2 and 46.9 ps at tt, ratios
of 0.67 and 0.75, and 0.63 to 0.82 over the five corners. The layout's parasitics add about 60% to stage 1's tau.
The master was checked once by the second method at tt on the extracted netlist of commit d618a66
(``benches/tau_ic.sp`` with the .ic on stage1_master and stage1_master_n, one run outside the bench), which gave
74.6 ps against that layout's bisection, 75.0 ps.

Where stage 1 loses to dfxtp_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Stage 1's storage nodes carry about the wiring that dfxtp_1's do (stage1_master 1.08 fF, stage1_master_n 0.87
fF, stage1_slave 1.07 fF and stage1_slave_n 0.91 fF of Magic's capacitance, against 1.10, 0.96, 1.04 and 1.21 fF
on dfxtp_1's four nodes). The difference lies in the devices. Furl's transmission-gate and hold nfets are 0.42
um where dfxtp_1's are 0.36 um special_nfet_01v8, and stage1_slave_n also drives stage 2's open transmission
gate and master node while the slave resolves, where dfxtp_1's drives its output inverter alone.

Sizing trials at tt on copies of the extracted netlist of commit 82826ea, with the widths of some devices changed
and their junctions and wiring left as drawn, and the master or slave cases of ``tau_sync2`` rerun on them:

.. list-table::
   :header-rows: 1

   * - change
     - master ratio
     - slave ratio
   * - none (the run above)
     - 1.07
     - 1.19
   * - master's forward inverter 0.80/0.84 um
     - 1.03
     -
   * - master's hold pair, all four devices 0.65 um
     - 0.92
     -
   * - master's feedback pfet and nfet (the ones gated by stage1_master_n) 0.65 um
     - 0.90
     -
   * - the same pfet alone 0.65 um
     - 0.94
     -
   * - the same nfet alone 0.65 um
     - 1.01
     -
   * - slave's feedback nfet 0.65 um
     -
     - 1.13
   * - slave's feedback pfet and nfet 0.65 um
     -
     - 1.01

The master meets the target with its feedback pfet at 0.65 um. In the drawn section that device's wider
diffusion would bring psdm within licon.9 of the high contact of the hold gate beside it, unless the section
grew by about 0.2 um, which the 32 sites of the area goal do not leave. The slave misses even with both feedback
devices widened, because of the load of stage 2.

The runs
--------

The five corners ran side by side in 3 minutes 14 seconds of wall time (the first deck written to the last file
in the run folders), ten ngspice runs at a time on the 8-core development machine. Each corner's folders are
under ``build/signoff/furl.sim.tau/spec/tau/CORNER/`` with each run's deck, log and points, and
``benches/tau_fit.py FOLDER`` prints that corner's figures again.

``tau_sync2`` runs eight ngspice runs a corner, two at a time. In the runs on the layout of commit d618a66 the
five corners took 56.7 s (tt), 59.6 s (ss), 51.4 s (ff), 62.9 s (sf) and 53.1 s (fs) of wall time for the whole
``signoff sim`` command, one corner at a time. Its folders are under
``build/signoff/furl.sim.tau_sync2/spec/tau_sync2/CORNER/``, and ``benches/tau_fit.py --cell sync2 FOLDER``
prints a corner's figures again.

Not checked
-----------

- Mismatch, with K copies of each flop, is not run.
- The fit window is the one stated above, and no other window was tried on these runs. dfxtp_1's falling edge
  kept 4 points in the master's window at sf_025C_1v80, the least that a fit accepts, and the Razor slave's
  rising edge 4 at ss_100C_1v60. How many early ends fall in the window depends on the bisection's path. On a
  trial drawing with the NOR that makes detect in its earlier input order (not kept), the Razor master's
  falling edge kept 1 point at tt and the slave's rising edge 3 at ss_100C_1v60, and the bench gave no tau
  there.
- setup in the margin is the metastable offset, not a setup time with a CLK to Q push-out limit, and the margin
  is printed at one period only.
- The second method starts the master's second node at vdd/2 and bisects the first, so each run first settles
  onto the balance along the fast mode. Only the growth between 1 and 30 mV is fitted.
- The 80% crossing and the RC on D serve furl_sync2_1 only. In the exponential part the crossing level moves
  CLK to out by a constant, but the window's start moves with it.
- The judged node can tilt the slope. On the schematic at tt with D rising, stage 1's master judged through the
  open slave at stage1_slave_n read 43.0 ps against 47.1 ps at stage1_master_n, and the second method gave
  47.0 ps.
  dfxtp_1 and furl_rzdfxtp_1 are judged at Q.

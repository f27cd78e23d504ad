Regeneration time constant of the master latch
==============================================

The Furl architecture, section 7.3, holds every sequential cell's tau no worse than the same latch of the kit's
sky130_fd_sc_hd__dfxtp_1 at each corner. This first part of the tau bench measures the master latch of
furl_rzdfxtp_1 (the 59-site layout) and of dfxtp_1, both extracted by signoff, for both data edges, at the five corners, with
the row ``tau_master_ratio`` in ``signoff/furl.toml``. The slave latch, the margin of section 3, the second
method and mismatch are not built yet, and ``signoff/pending`` says so under ``bench:tau``.

The bench
---------

``benches/tau.sp`` holds four flops on one CLK: furl_rzdfxtp_1 with D rising and with D falling, each with
its own furl_clkdel_1 at 20 fF, and dfxtp_1 with D rising and falling. Q and ERROR_L carry 5 fF. A first CLK
pulse, 1.5 ns high, loads each flop with D's starting value. CLK rises again at 3 ns and stays high to the end
of the 12 ns transient, so the master holds what it took and Q follows it through the open slave.

Each of the 40 steps of the bisection halves every flop's bracket of D's step time, from 800 ps before CLK
starts to rise to 200 ps after. A step that leaves Q at the new value at the end of the transient is an early
end, and its CLK to Q (vdd/2 to vdd/2) is recorded; any other step is a late end. The four flops are bisected
side by side, one transient a step, with a fixed step count and a 2 ps step limit.

``benches/tau_fit.py`` replays each bisection from its recorded ends, so that every offset is known to double
precision (ngspice's echo prints six digits), and takes the last bracket's middle as the metastable offset. tau
is the slope of CLK to Q against -ln|offset - metastable offset| over the early ends whose CLK to Q lies
between 1.5 times the earliest capture's and 90% of the deepest one's, a window that leaves out the runs ending
at the solver's floor or at the end of the transient. The larger of the two edges is the flop's master tau.

Results
-------

.. list-table:: Master tau, from ``signoff run signoff/furl.toml`` on 2026-12-20
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - corner
     - furl_rzdfxtp_1 D rising / falling
     - dfxtp_1 D rising / falling
     - master tau, furl / kit
     - ratio (at most 1.0, the target)
   * - tt_025C_1v80
     - 158.3 / 130.6 ps
     - 70.5 / 64.7 ps
     - 158.3 / 70.5 ps
     - 2.25
   * - ss_100C_1v60
     - 476.5 / 422.3 ps
     - 165.4 / 162.8 ps
     - 476.5 / 165.4 ps
     - 2.88
   * - ff_n40C_1v95
     - 76.7 / 62.2 ps
     - 36.9 / 30.9 ps
     - 76.7 / 36.9 ps
     - 2.08
   * - sf_025C_1v80
     - 181.3 / 138.6 ps
     - 82.9 / 60.0 ps
     - 181.3 / 82.9 ps
     - 2.19
   * - fs_025C_1v80
     - 150.3 / 148.4 ps
     - 54.7 / 55.3 ps
     - 150.3 / 55.3 ps
     - 2.72

The fits used from 5 to 18 points; the fewest, 5, were dfxtp_1's falling edge at ff and at sf. At fs the
kit's falling edge is the larger, so its master tau is that edge's. The
metastable offsets at tt, from CLK's crossing of vdd/2, are -122.8 ps (rising) and -325.8 ps (falling) for
furl_rzdfxtp_1, against -66.8 and -124.0 ps for dfxtp_1: the Razor flop needs D 123 ps and 326 ps before the
clock where the kit's flop needs 67 and 124 ps.

furl_rzdfxtp_1's master resolves at 2.08 (ff) to 2.88 (ss_100C_1v60) times dfxtp_1's tau, so it misses the
target at every corner by a wide margin, as the fourth review's M4 found on the 64-site layout (191.3 against
68.5 ps at tt and 525.1 against 163.6 ps at ss, by a bisection of D's rise with CLK held high and the same fit
window). That earlier run stands as the second source for dfxtp_1, whose figures here lie within 3% (tt) and
1.1% (ss) of it; the 59-site layout's lighter main_q accounts for the Razor flop's lower figures.
The cause is in the pace issue: while CLK is high, the master's loop drives main_q through the open slave gate,
with the detector, the comparator and the slave's inverter on it, so its gain works against a large load.

The runs
--------

::

   signoff run signoff/furl.toml

run on 2026-12-20 from the commit that added the bench's row, gave the table; its tau bench took 13 minutes of
wall time for the five corners side by side, one ngspice thread each, and each corner's points are in
``build/signoff/furl/spec/tau/CORNER/tau_points.txt`` with the fit's figures in ``post.log`` beside them.
Earlier that day the same deck and post script, in a configuration of their own, ran at tt and
ss_100C_1v60 by ``signoff sim ... tau --corner CORNER`` and printed the same figures at those two corners.

Not checked
-----------

- The slave latch's tau and its row, the margin t_high / tau_master + (T - t_high - setup) / tau_slave of
  section 3, mismatch, and the second method (the master started at its balance by .ic) are not run.
- One bracket and one step count serve every flop and corner; the fit window is the one stated above, and
  no other window was tried on these runs.

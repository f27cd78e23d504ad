Regeneration time constant of the master latch
==============================================

The Furl architecture, section 7.3, holds every sequential cell's tau no worse than the same latch of the kit's
sky130_fd_sc_hd__dfxtp_1 at each corner. This first part of the tau bench measures the master latch of
furl_rzdfxtp_1 (the 59-site layout) and of dfxtp_1, both extracted by signoff, for both data edges, at tt and
ss_100C_1v60. The slave latch, the other three corners, the second method, mismatch and the bench's rows in
``signoff/furl.toml`` are not built yet, and ``signoff/pending`` says so under ``bench:tau``.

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

.. list-table:: Master tau, from ``signoff sim signoff/tau.toml tau`` on 2026-12-20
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

The fits used 7 and 12 points for furl_rzdfxtp_1 at tt (rising, falling) and 16 and 12 for dfxtp_1, and 10
and 10, 13 and 16 at ss_100C_1v60. The
metastable offsets at tt, from CLK's crossing of vdd/2, are -122.8 ps (rising) and -325.8 ps (falling) for
furl_rzdfxtp_1, against -66.8 and -124.0 ps for dfxtp_1: the Razor flop needs D 123 ps and 326 ps before the
clock where the kit's flop needs 67 and 124 ps.

furl_rzdfxtp_1's master resolves at 2.25 times dfxtp_1's tau at tt and 2.88 times at ss_100C_1v60, so it
misses the target by a wide margin, as the fourth review's M4 found on the 64-site layout (191.3 against
68.5 ps at tt and 525.1 against 163.6 ps at ss, by a bisection of D's rise with CLK held high and the same fit
window). That earlier run stands as the second source for dfxtp_1, whose figures here lie within 3% (tt) and
1.1% (ss) of it; the 59-site layout's lighter main_q accounts for the Razor flop's lower figures.
The cause is in the pace issue: while CLK is high, the master's loop drives main_q through the open slave gate,
with the detector, the comparator and the slave's inverter on it, so its gain works against a large load.

The runs
--------

::

   signoff sim signoff/tau.toml tau --corner tt_025C_1v80 --out build/signoff/tau_tt
   signoff sim signoff/tau.toml tau --corner ss_100C_1v60 --out build/signoff/tau_ss

Each took about 10 minutes of wall time on one ngspice thread, the two side by side, on 2026-12-20.
``signoff/tau.toml`` includes ``signoff/furl.toml`` and adds the bench with ``benches/tau_fit.py`` as its post
script. Each run's points are in its ``tau_points.txt`` and the fit's figures in its ``post.log``.

Not checked
-----------

- The slave latch's tau, the margin t_high / tau_master + (T - t_high - setup) / tau_slave of section 3, the
  corners ff, sf and fs, mismatch, and the second method (the master started at its balance by .ic) are not
  run.
- The rows that hold each ratio to 1.0 in ``signoff/furl.toml`` are not written, so CI does not run this bench.
- One bracket and one step count serve every flop and corner; the fit window is the one stated above, and
  no other window was tried on these runs.

* furl_rzdfxtp_1 with its own furl_clkdel_1 at that cell's design load, RESTORE low
Xdel clk 0 0 vdd_net vdd_net clk_del furl_clkdel_1
Xdut clk clk_del d 0 0 0 vdd_net vdd_net error_l q furl_rzdfxtp_1
Cdel clk_del 0 20f
Cq q 0 5f
Cerror error_l 0 5f

* the bisection judges Q
Eout out 0 q 0 1

* settled: Q and both latches' nodes within 10% of their rails and in agreement, the master's only where it is
* measured (slave = 0). A hanging or moving latch holds a node away from its rail. The transient's stop waits
* on this node, which must not pass a latch whose Q has not moved yet.
Bsettled settled 0 V = (time > {tsettled}) * (abs(v(q) - {vdd/2}) > {0.4*vdd})
+ * (abs(v(xdut.main_q) - {vdd/2}) > {0.4*vdd}) * (abs(v(xdut.slave_n) - {vdd/2}) > {0.4*vdd})
+ * (abs(v(q) - v(xdut.main_q)) < {0.5*vdd}) * (abs(v(xdut.main_q) + v(xdut.slave_n) - {vdd}) < {0.5*vdd})
+ * ({slave} + (1 - {slave})
+ * (abs(v(xdut.master) - {vdd/2}) > {0.4*vdd}) * (abs(v(xdut.master_n) - {vdd/2}) > {0.4*vdd})
+ * (abs(v(xdut.master) - v(xdut.main_q)) < {0.5*vdd}) * (abs(v(xdut.master) + v(xdut.master_n) - {vdd}) < {0.5*vdd}))

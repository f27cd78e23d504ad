* furl_sync2_1, judged at stage 1
Xdut clk d_cell 0 0 vdd_net vdd_net q furl_sync2_1
Cq q 0 5f

* D reaches the cell through 2 ps of RC. Without it, where the metastable offset put the end of D's ramp within
* a few ps of CLK's start (the master at ff and fs, D falling, on the schematic), CLK to out scattered by tens
* of ps from one step of the bisection to the next, and the fit read 9.1 and 16.9 ps against 25.1 and 37.7 ps
* for D rising. Through the RC the same cases read 24.3 and 36.1 ps.
Rd d d_cell 1k
Cd d_cell 0 2f

* The bisection judges the master at stage1_master_n, which has D's polarity, and the slave at stage 1's output
* stage1_slave_n, inverted here so that out has D's polarity too. Q moves only after the next edge.
* out is shifted by 0.3 vdd away from the new value, so that it crosses vdd/2 where the node has gone 80% of the
* way. At tt both latches hang with the judged node below vdd/2 (stage1_master_n at 0.78 V), so a node that
* falls towards the balance crosses vdd/2 before the latch hangs, and CLK to vdd/2 stopped growing after a few
* steps of the bisection.
Bout out 0 V = (1 - {slave}) * v(xdut.stage1_master_n) + {slave} * ({vdd} - v(xdut.stage1_slave_n))
+ - {0.3 * vdd * (2 * rises - 1)}

* settled: stage 1's nodes within 10% of their rails and in agreement, the master's only where it is measured
* (slave = 0). A hanging or moving latch holds a node away from its rail. The transient's stop waits on this node,
* which must not pass a latch whose node has not moved yet.
Bsettled settled 0 V = (time > {tsettled})
+ * (abs(v(xdut.stage1_slave) - {vdd/2}) > {0.4*vdd}) * (abs(v(xdut.stage1_slave_n) - {vdd/2}) > {0.4*vdd})
+ * (abs(v(xdut.stage1_slave) + v(xdut.stage1_slave_n) - {vdd}) < {0.5*vdd})
+ * ({slave} + (1 - {slave})
+ * (abs(v(xdut.stage1_master) - {vdd/2}) > {0.4*vdd}) * (abs(v(xdut.stage1_master_n) - {vdd/2}) > {0.4*vdd})
+ * (abs(v(xdut.stage1_master_n) - v(xdut.stage1_slave)) < {0.5*vdd})
+ * (abs(v(xdut.stage1_master) + v(xdut.stage1_master_n) - {vdd}) < {0.5*vdd}))

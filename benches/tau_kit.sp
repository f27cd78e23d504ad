* sky130_fd_sc_hd__dfxtp_1
Xdut clk d 0 0 vdd_net vdd_net q sky130_fd_sc_hd__dfxtp_1
Cq q 0 5f

* the bisection judges Q
Eout out 0 q 0 1

* settled: Q and both latches' nodes within 10% of their rails and in agreement, the master's only where it is
* measured (slave = 0). A hanging or moving latch holds a node away from its rail. The transient's stop waits
* on this node, which must not pass a latch whose Q has not moved yet. In signoff's extraction the master's
* nodes are a_466_413 and its inverse a_634_159, the slave's a_891_413, which Q follows, and a_1059_315.
Bsettled settled 0 V = (time > {tsettled}) * (abs(v(q) - {vdd/2}) > {0.4*vdd})
+ * (abs(v(xdut.a_891_413) - {vdd/2}) > {0.4*vdd}) * (abs(v(xdut.a_1059_315) - {vdd/2}) > {0.4*vdd})
+ * (abs(v(q) - v(xdut.a_891_413)) < {0.5*vdd}) * (abs(v(xdut.a_891_413) + v(xdut.a_1059_315) - {vdd}) < {0.5*vdd})
+ * ({slave} + (1 - {slave})
+ * (abs(v(xdut.a_634_159) - {vdd/2}) > {0.4*vdd}) * (abs(v(xdut.a_466_413) - {vdd/2}) > {0.4*vdd})
+ * (abs(v(xdut.a_634_159) - v(xdut.a_891_413)) < {0.5*vdd}) * (abs(v(xdut.a_634_159) + v(xdut.a_466_413) - {vdd}) < {0.5*vdd}))

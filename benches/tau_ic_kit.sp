* sky130_fd_sc_hd__dfxtp_1 holding in its master: CLK high, D low
Xdut vdd_net 0 0 0 vdd_net vdd_net q sky130_fd_sc_hd__dfxtp_1
Cq q 0 5f

* master's two nodes in signoff's extraction: a_466_413, written by the input gate, and a_634_159, its inverse
.ic v(xdut.a_466_413)={code*10u} v(xdut.a_634_159)={vdd/2}
Bdiff diff 0 V = v(xdut.a_466_413) - v(xdut.a_634_159)

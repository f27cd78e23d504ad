* furl_rzdfxtp_1 holding in its master: CLK and CLK_DEL high, D and RESTORE low
Xdut vdd_net vdd_net 0 0 0 0 vdd_net vdd_net error_l q furl_rzdfxtp_1
Cq q 0 5f
Cerror error_l 0 5f

* master's two nodes
.ic v(xdut.master_n)={code*10u} v(xdut.master)={vdd/2}
Bdiff diff 0 V = v(xdut.master_n) - v(xdut.master)

Furl against the kit: furl_clkdel_1 beside sky130_fd_sc_hd__clkinv_2, furl_errcmb4_1 beside sky130_fd_sc_hd__and4_1
* signoff supplies the models, the extracted netlists and the parameter vdd

.param tedge=50p period=4n
Vclk clk 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {period/2-tedge} {period})
Ve0  e0  0 pulse(0 {vdd} 0.5n {tedge} {tedge} {period/2-tedge} {period})
Vtie tie 0 {vdd}

* clock inverters, each on its own supply, at furl_clkdel_1's design load
Vdel vdel 0 {vdd}
Vinv vinv 0 {vdd}
Xdel clk 0 0 vdel vdel clk_del furl_clkdel_1
Xinv clk 0 0 vinv vinv clk_inv sky130_fd_sc_hd__clkinv_2
Cdel clk_del 0 20f
Cinv clk_inv 0 20f

* AND4s: E0_L (A) toggles, the other three inputs held high
Vcmb vcmb 0 {vdd}
Vand vand 0 {vdd}
Xcmb e0 tie tie tie 0 0 vcmb vcmb err_l furl_errcmb4_1
Xand e0 tie tie tie 0 0 vand vand and_x sky130_fd_sc_hd__and4_1
Ccmb err_l 0 5f
Cand and_x 0 5f

.tran 1p 9n

* delays at 50% of vdd, second period (the first settles the internal nodes)
.meas tran clkdel_fall  trig v(clk) val={vdd/2} rise=2 targ v(clk_del) val={vdd/2} fall=2
.meas tran clkdel_rise  trig v(clk) val={vdd/2} fall=2 targ v(clk_del) val={vdd/2} rise=2
.meas tran clkinv_fall  trig v(clk) val={vdd/2} rise=2 targ v(clk_inv) val={vdd/2} fall=2
.meas tran clkinv_rise  trig v(clk) val={vdd/2} fall=2 targ v(clk_inv) val={vdd/2} rise=2
.meas tran errcmb_fall  trig v(e0) val={vdd/2} fall=2 targ v(err_l) val={vdd/2} fall=2
.meas tran errcmb_rise  trig v(e0) val={vdd/2} rise=2 targ v(err_l) val={vdd/2} rise=2
.meas tran and4_fall    trig v(e0) val={vdd/2} fall=2 targ v(and_x) val={vdd/2} fall=2
.meas tran and4_rise    trig v(e0) val={vdd/2} rise=2 targ v(and_x) val={vdd/2} rise=2
* energy drawn from each supply over the second period
.meas tran q_del integ i(vdel) from={0.5n+period} to={0.5n+2*period}
.meas tran q_inv integ i(vinv) from={0.5n+period} to={0.5n+2*period}
.meas tran q_cmb integ i(vcmb) from={0.5n+period} to={0.5n+2*period}
.meas tran q_and integ i(vand) from={0.5n+period} to={0.5n+2*period}

.meas tran clkdel_fall_ps    param='clkdel_fall*1e12'
.meas tran clkdel_rise_ps    param='clkdel_rise*1e12'
.meas tran clkdel_balance    param='clkdel_rise/clkdel_fall'
.meas tran clkinv_fall_ps    param='clkinv_fall*1e12'
.meas tran clkinv_rise_ps    param='clkinv_rise*1e12'
.meas tran errcmb_fall_ps    param='errcmb_fall*1e12'
.meas tran errcmb_rise_ps    param='errcmb_rise*1e12'
.meas tran and4_fall_ps      param='and4_fall*1e12'
.meas tran and4_rise_ps      param='and4_rise*1e12'
.meas tran clkdel_energy_fj  param='-q_del*vdd*1e15'
.meas tran clkinv_energy_fj  param='-q_inv*vdd*1e15'
.meas tran errcmb_energy_fj  param='-q_cmb*vdd*1e15'
.meas tran and4_energy_fj    param='-q_and*vdd*1e15'
* ratios to the kit: the error edge is ERROR_L falling, the one a Razor error drives through the tree
.meas tran errcmb_error_edge_ratio param='errcmb_fall/and4_fall'
.meas tran clkdel_energy_ratio     param='q_del/q_inv'
.meas tran errcmb_energy_ratio     param='q_cmb/q_and'
.end

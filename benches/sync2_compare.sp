furl_sync2_1 against two sky130_fd_sc_hd__dfxtp_1 in series: CLK to Q, CLK pin load and energy

.param tedge=50p period=4n
.csparam vdd={vdd}

* CLK rises at 0.5, 4.5, 8.5, 12.5 and 16.5 ns; the synchroniser and the kit pair each have their own CLK source
* and supply, so that the charge into their clock pins and from their supply can be integrated
Vclk_sync clk_sync 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {period/2-tedge} {period})
Vclk_kit clk_kit 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {period/2-tedge} {period})
Vsync vsync 0 {vdd}
Vkit vkit 0 {vdd}

* D toggles 1 ns before every CLK rise from 4.5 ns: Q rises after the rise at 8.5 ns and falls after 12.5 ns
Vd d 0 pulse(0 {vdd} {0.5n+period-1n} {tedge} {tedge} {period-tedge} {2*period})

* DEVICES
Xsync clk_sync d 0 0 vsync vsync q_sync furl_sync2_1
Xkit1 clk_kit d 0 0 vkit vkit q_kit1 sky130_fd_sc_hd__dfxtp_1
Xkit2 clk_kit q_kit1 0 0 vkit vkit q_kit sky130_fd_sc_hd__dfxtp_1
Cq_sync q_sync 0 5f
Cq_kit q_kit 0 5f

.tran 5p 17n

* CLK TO Q at the second stage's edge, from CLK and to Q at 50% of vdd
.meas tran sync_rise trig v(clk_sync) val={vdd/2} rise=3 targ v(q_sync) val={vdd/2} td=8.5n rise=1
.meas tran sync_fall trig v(clk_sync) val={vdd/2} rise=4 targ v(q_sync) val={vdd/2} td=12.5n fall=1
.meas tran kit_rise trig v(clk_kit) val={vdd/2} rise=3 targ v(q_kit) val={vdd/2} td=8.5n rise=1
.meas tran kit_fall trig v(clk_kit) val={vdd/2} rise=4 targ v(q_kit) val={vdd/2} td=12.5n fall=1

* CLOCK PIN CHARGE on the rise at 8.5 ns, and supply charge over two periods, 8 to 16 ns
.meas tran q_clk_sync integ i(vclk_sync) from=8.4n to=8.8n
.meas tran q_clk_kit integ i(vclk_kit) from=8.4n to=8.8n
.meas tran q_sync integ i(vsync) from=8n to=16n
.meas tran q_kit integ i(vkit) from=8n to=16n

* figures: energy a cycle is the supply's charge over two periods, halved, plus the clock pins' charge, times vdd
.meas tran sync_clk_to_q_rise_ps param='sync_rise*1e12'
.meas tran sync_clk_to_q_fall_ps param='sync_fall*1e12'
.meas tran kit_clk_to_q_rise_ps param='kit_rise*1e12'
.meas tran kit_clk_to_q_fall_ps param='kit_fall*1e12'
.meas tran sync_clk_pin_ff param='-q_clk_sync/vdd*1e15'
.meas tran kit_clk_pin_ff param='-q_clk_kit/vdd*1e15'
.meas tran sync_energy_fj param='-(q_sync/2 + q_clk_sync)*vdd*1e15'
.meas tran kit_energy_fj param='-(q_kit/2 + q_clk_kit)*vdd*1e15'

* ratios to the kit pair
.meas tran sync_clk_to_q_rise_ratio param='sync_rise/kit_rise'
.meas tran sync_clk_to_q_fall_ratio param='sync_fall/kit_fall'
.meas tran sync_clk_pin_ratio param='q_clk_sync/q_clk_kit'
.meas tran sync_energy_ratio param='(q_sync/2 + q_clk_sync)/(q_kit/2 + q_clk_kit)'
.end

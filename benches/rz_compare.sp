furl_rzdfxtp_1 against sky130_fd_sc_hd__dfxtp_1: CLK to Q, restore edge, CLK pin load, energy and ERROR_L

.param tedge=50p period=4n
.csparam vdd={vdd}

* CLK rises at 0.5, 4.5, 8.5 and 12.5 ns; each group has its own CLK source and supply, so that the charge into
* its clock pins and from its supply can be integrated
Vclk_rz_toggle clk_rz_toggle 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {period/2-tedge} {period})
Vclk_kit_toggle clk_kit_toggle 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {period/2-tedge} {period})
Vclk_rz_still clk_rz_still 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {period/2-tedge} {period})
Vclk_kit_still clk_kit_still 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {period/2-tedge} {period})
Vrz_toggle vrz_toggle 0 {vdd}
Vkit_toggle vkit_toggle 0 {vdd}
Vrz_still vrz_still 0 {vdd}
Vkit_still vkit_still 0 {vdd}
Vdd vdd_net 0 {vdd}

* D toggles 1 ns before every CLK rise: Q rises at 4.5 ns and falls at 8.5 ns
Vd d_toggle 0 pulse(0 {vdd} {0.5n+period-1n} {tedge} {tedge} {period-tedge} {2*period})

* TOGGLING GROUP
* four Razor flops on one furl_clkdel_1, and dfxtp_1
Xdel_toggle clk_rz_toggle 0 0 vrz_toggle vrz_toggle del_toggle furl_clkdel_1
Xrz_toggle1 clk_rz_toggle del_toggle d_toggle 0 0 0 vrz_toggle vrz_toggle error_toggle1 q_toggle1 furl_rzdfxtp_1
Xrz_toggle2 clk_rz_toggle del_toggle d_toggle 0 0 0 vrz_toggle vrz_toggle error_toggle2 q_toggle2 furl_rzdfxtp_1
Xrz_toggle3 clk_rz_toggle del_toggle d_toggle 0 0 0 vrz_toggle vrz_toggle error_toggle3 q_toggle3 furl_rzdfxtp_1
Xrz_toggle4 clk_rz_toggle del_toggle d_toggle 0 0 0 vrz_toggle vrz_toggle error_toggle4 q_toggle4 furl_rzdfxtp_1
Xkit_toggle clk_kit_toggle d_toggle 0 0 vkit_toggle vkit_toggle q_kit_toggle sky130_fd_sc_hd__dfxtp_1
Cq_toggle1 q_toggle1 0 5f
Cq_toggle2 q_toggle2 0 5f
Cq_toggle3 q_toggle3 0 5f
Cq_toggle4 q_toggle4 0 5f
Cerror_toggle1 error_toggle1 0 5f
Cerror_toggle2 error_toggle2 0 5f
Cerror_toggle3 error_toggle3 0 5f
Cerror_toggle4 error_toggle4 0 5f
Cq_kit_toggle q_kit_toggle 0 5f

* STILL GROUP
* D low throughout
Xdel_still clk_rz_still 0 0 vrz_still vrz_still del_still furl_clkdel_1
Xrz_still1 clk_rz_still del_still 0 0 0 0 vrz_still vrz_still error_still1 q_still1 furl_rzdfxtp_1
Xrz_still2 clk_rz_still del_still 0 0 0 0 vrz_still vrz_still error_still2 q_still2 furl_rzdfxtp_1
Xrz_still3 clk_rz_still del_still 0 0 0 0 vrz_still vrz_still error_still3 q_still3 furl_rzdfxtp_1
Xrz_still4 clk_rz_still del_still 0 0 0 0 vrz_still vrz_still error_still4 q_still4 furl_rzdfxtp_1
Xkit_still clk_kit_still 0 0 0 vkit_still vkit_still q_kit_still sky130_fd_sc_hd__dfxtp_1
Cq_still1 q_still1 0 5f
Cq_still2 q_still2 0 5f
Cq_still3 q_still3 0 5f
Cq_still4 q_still4 0 5f
Cerror_still1 error_still1 0 5f
Cerror_still2 error_still2 0 5f
Cerror_still3 error_still3 0 5f
Cerror_still4 error_still4 0 5f
Cq_kit_still q_kit_still 0 5f

* RESTORE EDGE
* D rises 0.5 ns after the CLK rise at 4.5 ns, late for the main flop and early for the shadow; RESTORE is high
* across the CLK rise at 8.5 ns, where Q takes the shadow's value
Vd_restore d_restore 0 pwl(0 0 5n 0 {5n+tedge} {vdd})
Vrestore restore 0 pwl(0 0 7n 0 {7n+tedge} {vdd} 9n {vdd} {9n+tedge} 0)
Xdel_restore clk_rz_toggle 0 0 vdd_net vdd_net del_restore furl_clkdel_1
Xrz_restore clk_rz_toggle del_restore d_restore restore 0 0 vdd_net vdd_net error_restore q_restore furl_rzdfxtp_1
Cdel_restore del_restore 0 20f
Cq_restore q_restore 0 5f
Cerror_restore error_restore 0 5f

.tran 5p 13n

* CLK TO Q, from CLK and to Q at 50% of vdd
.meas tran rz_rise trig v(clk_rz_toggle) val={vdd/2} rise=2 targ v(q_toggle1) val={vdd/2} td=4.5n rise=1
.meas tran rz_fall trig v(clk_rz_toggle) val={vdd/2} rise=3 targ v(q_toggle1) val={vdd/2} td=8.5n fall=1
.meas tran kit_rise trig v(clk_kit_toggle) val={vdd/2} rise=2 targ v(q_kit_toggle) val={vdd/2} td=4.5n rise=1
.meas tran kit_fall trig v(clk_kit_toggle) val={vdd/2} rise=3 targ v(q_kit_toggle) val={vdd/2} td=8.5n fall=1
.meas tran rz_restore trig v(clk_rz_toggle) val={vdd/2} rise=3 targ v(q_restore) val={vdd/2} td=8.5n rise=1

* CLOCK PIN CHARGE on the rise at 4.5 ns, and supply charge over two periods, 4 to 12 ns
.meas tran q_clk_rz integ i(vclk_rz_still) from=4.4n to=4.8n
.meas tran q_clk_kit integ i(vclk_kit_still) from=4.4n to=4.8n
.meas tran q_clk_rz_toggle integ i(vclk_rz_toggle) from=4.4n to=4.8n
.meas tran q_clk_kit_toggle integ i(vclk_kit_toggle) from=4.4n to=4.8n
.meas tran q_rz_toggle integ i(vrz_toggle) from=4n to=12n
.meas tran q_kit_toggle integ i(vkit_toggle) from=4n to=12n
.meas tran q_rz_still integ i(vrz_still) from=4n to=12n
.meas tran q_kit_still integ i(vkit_still) from=4n to=12n

* ERROR_L in the toggling cycles, none of which is an error
.meas tran error_least min v(error_toggle1) from=4n to=12.5n

* figures: a Razor flop's share is a quarter of its group, furl_clkdel_1 included
.meas tran rz_clk_to_q_rise_ps param='rz_rise*1e12'
.meas tran rz_clk_to_q_fall_ps param='rz_fall*1e12'
.meas tran kit_clk_to_q_rise_ps param='kit_rise*1e12'
.meas tran kit_clk_to_q_fall_ps param='kit_fall*1e12'
.meas tran rz_restore_clk_to_q_ps param='rz_restore*1e12'
.meas tran rz_clk_pin_ff param='-q_clk_rz/4/vdd*1e15'
.meas tran kit_clk_pin_ff param='-q_clk_kit/vdd*1e15'
.meas tran rz_energy_toggle_fj param='-(q_rz_toggle/2 + q_clk_rz_toggle)/4*vdd*1e15'
.meas tran kit_energy_toggle_fj param='-(q_kit_toggle/2 + q_clk_kit_toggle)*vdd*1e15'
.meas tran rz_energy_still_fj param='-(q_rz_still/2 + q_clk_rz)/4*vdd*1e15'
.meas tran kit_energy_still_fj param='-(q_kit_still/2 + q_clk_kit)*vdd*1e15'
.meas tran rz_error_l_least_v param='error_least'

* ratios to dfxtp_1; the restore edge is a Q rise, held to dfxtp_1's CLK to Q rise
.meas tran rz_clk_to_q_rise_ratio param='rz_rise/kit_rise'
.meas tran rz_clk_to_q_fall_ratio param='rz_fall/kit_fall'
.meas tran rz_restore_ratio param='rz_restore/kit_rise'
.meas tran rz_clk_pin_ratio param='q_clk_rz/4/q_clk_kit'
.meas tran rz_energy_toggle_ratio param='(q_rz_toggle/2 + q_clk_rz_toggle)/4/(q_kit_toggle/2 + q_clk_kit_toggle)'
.meas tran rz_energy_still_ratio param='(q_rz_still/2 + q_clk_rz)/4/(q_kit_still/2 + q_clk_kit)'
.meas tran rz_error_l_least_share param='error_least/vdd'
.end

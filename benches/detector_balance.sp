furl_rzdfxtp_1 detector: the skewed inverters' band against the balance levels of the master and the slave

.csparam vtop={vdd}
.csparam half={vdd/2}
.csparam low_end={0.2*vdd}
.csparam high_end={0.8*vdd}

* One flop, so that its band and its balance levels come from one mismatch draw. CLK_DEL high keeps the select
* clear and the shadow closed.
Vdd vdd_net 0 {vdd}
Vclk clk 0 {vdd}
Vclk_del clk_del 0 {vdd}
Xdut clk clk_del 0 0 0 0 vdd_net vdd_net error_l q furl_rzdfxtp_1

* master, main_q and shadow forced
* With CLK high the master holds, main_q follows it through the slave's open gate, and the master balances
* where no current flows into it. With CLK low the slave holds and balances where none flows into main_q.
Vsweep main 0 0
Vmaster main xdut.master 0
Vmain_q main xdut.main_q 0
Vshadow xdut.shadow 0 0

.control
* MASTER HOLDING
dc vsweep 0 $&vtop 2m
meas dc balance_master when i(vmaster)=0 from=$&low_end to=$&high_end
meas dc detect_lo_threshold when v(xdut.detect_lo)=$&half
meas dc detect_hi_threshold when v(xdut.detect_hi)=$&half
meas dc band_low when v(xdut.detect)=$&half rise=1
meas dc band_high when v(xdut.detect)=$&half fall=1
wrdata master_shadow0.txt v(error_l)
alter vshadow dc=$&vtop
dc vsweep 0 $&vtop 2m
wrdata master_shadow1.txt v(error_l)

* SLAVE HOLDING
alter vclk dc=0
dc vsweep 0 $&vtop 2m
meas dc balance_slave when i(vmain_q)=0 from=$&low_end to=$&high_end
wrdata slave_shadow1.txt v(error_l)
alter vshadow dc=0
dc vsweep 0 $&vtop 2m
wrdata slave_shadow0.txt v(error_l)
.endc
.end

furl_rzdfxtp_1 detector: time from main_q held at a latch's balance level to ERROR_L low

* start_high: main_q and the shadow start at vdd (1) or at 0 (0); master: the master's balance level (1) or
* the slave's (0)
.param start_high=0 master=1 level=0
.csparam vtop={vdd}
.csparam half={vdd/2}
.csparam low_end={0.2*vdd}
.csparam high_end={0.8*vdd}
.csparam pick_master={master}

* One flop with CLK_DEL high, so that the select stays clear and the shadow closed. CLK high lets the master
* hold, CLK low the slave.
Vdd vdd_net 0 {vdd}
Vclk clk 0 {master*vdd}
Vclk_del clk_del 0 {vdd}
Xdut clk clk_del 0 0 0 0 vdd_net vdd_net error_l q furl_rzdfxtp_1

* loads
Cq q 0 5f
Cerror error_l 0 5f

* master, main_q and shadow forced
* The DC sweep finds the holding latch's balance level as detector_balance does. The transient then steps
* master and main_q from the shadow's rail to that level in 50 ps and holds them there.
Vsweep main 0 dc 0 pwl(0 {start_high*vdd} 1n {start_high*vdd} 1.05n {level})
Vmaster main xdut.master 0
Vmain_q main xdut.main_q 0
Vshadow xdut.shadow 0 {start_high*vdd}

.control
* BALANCE LEVEL
dc vsweep 0 $&vtop 2m
if $&pick_master > 0.5
  meas dc balance_level when i(vmaster)=0 from=$&low_end to=$&high_end
else
  meas dc balance_level when i(vmain_q)=0 from=$&low_end to=$&high_end
end
alterparam level = $&balance_level
reset

* HELD AT THE LEVEL
tran 10p 200n
meas tran error_low when v(error_l)=$&half fall=1 from=1.05n
let answer_ns = (error_low - 1.05e-9) * 1e9
print answer_ns
.endc
.end

Regeneration time constant of the master latch: furl_rzdfxtp_1 beside sky130_fd_sc_hd__dfxtp_1, both data edges
* signoff supplies the models, the cells and the parameter vdd; benches/tau_fit.py fits tau on the points

.param tedge=50p tclk=3n tstop=12n
.csparam half={vdd/2}
.csparam tclk={tclk}
.csparam tedge={tedge}
.csparam tstop={tstop}

* CLK: a first pulse, 1.5 ns high so that furl_rzdfxtp_1's slow slave write completes, loads each flop with D's
* starting value; then the edge at tclk, held high to the end
Vdd vdd_net 0 {vdd}
Vclk clk 0 pwl(0 0 0.2n 0 {0.2n+tedge} {vdd} 1.7n {vdd} {1.7n+tedge} 0 {tclk} 0 {tclk+tedge} {vdd})

* data: each source steps once near the edge; the bisection moves the step
Vd_rz_rise d_rz_rise 0 pulse(0 {vdd} {tclk} {tedge} {tedge} 20n 40n)
Vd_rz_fall d_rz_fall 0 pulse({vdd} 0 {tclk} {tedge} {tedge} 20n 40n)
Vd_kit_rise d_kit_rise 0 pulse(0 {vdd} {tclk} {tedge} {tedge} 20n 40n)
Vd_kit_fall d_kit_fall 0 pulse({vdd} 0 {tclk} {tedge} {tedge} 20n 40n)

* four flops, bisected side by side in one transient a step; each Razor flop has its own furl_clkdel_1
Xdel_rise clk 0 0 vdd_net vdd_net clk_del_rise furl_clkdel_1
Xdel_fall clk 0 0 vdd_net vdd_net clk_del_fall furl_clkdel_1
Xrz_rise clk clk_del_rise d_rz_rise 0 0 0 vdd_net vdd_net error_l_rise q_rz_rise furl_rzdfxtp_1
Xrz_fall clk clk_del_fall d_rz_fall 0 0 0 vdd_net vdd_net error_l_fall q_rz_fall furl_rzdfxtp_1
Xkit_rise clk d_kit_rise 0 0 vdd_net vdd_net q_kit_rise sky130_fd_sc_hd__dfxtp_1
Xkit_fall clk d_kit_fall 0 0 vdd_net vdd_net q_kit_fall sky130_fd_sc_hd__dfxtp_1

* loads: furl_clkdel_1 at its design load, 5 fF on every Q and ERROR_L
Cdel_rise clk_del_rise 0 20f
Cdel_fall clk_del_fall 0 20f
Cq_rz_rise q_rz_rise 0 5f
Cq_rz_fall q_rz_fall 0 5f
Cq_kit_rise q_kit_rise 0 5f
Cq_kit_fall q_kit_fall 0 5f
Cerror_rise error_l_rise 0 5f
Cerror_fall error_l_fall 0 5f

.control
* STEPS is the bisection's count: each step halves the bracket of every flop's data step, from 800 ps before
* CLK starts to rise to 200 ps after. A step that leaves Q at the new value at the end is an early end, any other
* a late end. Each step's ends go to tau_points.txt, with CLK to Q for an early end; echo prints six digits,
* so benches/tau_fit.py replays the bisection from the ends to find each offset exactly.
let steps = 40
let bracket_lo = -800p
let bracket_hi = 200p
let pulse_rise = vector(7)
let pulse_rise[1] = 2*half
let pulse_rise[3] = tedge
let pulse_rise[4] = tedge
let pulse_rise[5] = 20n
let pulse_rise[6] = 40n
let pulse_fall = pulse_rise
let pulse_fall[0] = 2*half
let pulse_fall[1] = 0
* vector(4) counts 0 to 3, so each bracket starts from it times 0
let early = vector(4)*0 + bracket_lo
let late = vector(4)*0 + bracket_hi
let offset = vector(4)
let clk_mid = tedge/2
echo "steps $&steps" > tau_points.txt
echo "bracket $&bracket_lo $&bracket_hi" >> tau_points.txt
echo "clk $&clk_mid" >> tau_points.txt
let step = 0
while step lt steps
  let offset = (early + late)/2
  let pulse_rise[2] = tclk + offset[0]
  alter @vd_rz_rise[pulse] = pulse_rise
  let pulse_fall[2] = tclk + offset[1]
  alter @vd_rz_fall[pulse] = pulse_fall
  let pulse_rise[2] = tclk + offset[2]
  alter @vd_kit_rise[pulse] = pulse_rise
  let pulse_fall[2] = tclk + offset[3]
  alter @vd_kit_fall[pulse] = pulse_fall
  tran 2p $&tstop
  let last = length(time) - 1

  * furl_rzdfxtp_1, D rising
  if v(q_rz_rise)[last] gt half
    meas tran tcq trig v(clk) val=$&half rise=2 targ v(q_rz_rise) val=$&half rise=LAST
    echo "step $&step rz rise early $&tcq" >> tau_points.txt
    let early[0] = offset[0]
  else
    echo "step $&step rz rise late" >> tau_points.txt
    let late[0] = offset[0]
  end
  * furl_rzdfxtp_1, D falling
  if v(q_rz_fall)[last] lt half
    meas tran tcq trig v(clk) val=$&half rise=2 targ v(q_rz_fall) val=$&half fall=LAST
    echo "step $&step rz fall early $&tcq" >> tau_points.txt
    let early[1] = offset[1]
  else
    echo "step $&step rz fall late" >> tau_points.txt
    let late[1] = offset[1]
  end
  * dfxtp_1, D rising
  if v(q_kit_rise)[last] gt half
    meas tran tcq trig v(clk) val=$&half rise=2 targ v(q_kit_rise) val=$&half rise=LAST
    echo "step $&step kit rise early $&tcq" >> tau_points.txt
    let early[2] = offset[2]
  else
    echo "step $&step kit rise late" >> tau_points.txt
    let late[2] = offset[2]
  end
  * dfxtp_1, D falling
  if v(q_kit_fall)[last] lt half
    meas tran tcq trig v(clk) val=$&half rise=2 targ v(q_kit_fall) val=$&half fall=LAST
    echo "step $&step kit fall early $&tcq" >> tau_points.txt
    let early[3] = offset[3]
  else
    echo "step $&step kit fall late" >> tau_points.txt
    let late[3] = offset[3]
  end
  let step = step + 1
end
echo "end" >> tau_points.txt
.endc
.end

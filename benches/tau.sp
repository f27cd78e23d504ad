* bisection of one flop and data edge; benches/tau.mk puts the title, netlists, rises, slave and the flop first.
* The flop's file drives the node out, which the bisection judges, with the new value in D's polarity.

.param tedge=50p tclk=3n tstop=15n thigh=100n tsettled=15n
.csparam half={vdd/2}
.csparam tclk={tclk}
.csparam tedge={tedge}
.csparam tstop={tstop}
.csparam rises={rises}
.csparam slave={slave}

* CLK: a 1.5 ns load pulse, long enough for furl_rzdfxtp_1's slow slave write, then the edge at tclk. thigh lies
* past the end for the master, so that out follows the master (through the open slave where out is Q), and is
* set short for the slave, so that the master is still near its balance when the slave takes over.
Vdd vdd_net 0 {vdd}
Vclk clk 0 pwl(0 0 0.2n 0 {0.2n+tedge} {vdd} 1.7n {vdd} {1.7n+tedge} 0 {tclk} 0 {tclk+tedge} {vdd}
+ {tclk+thigh} {vdd} {tclk+thigh+tedge} 0)

* data step, moved by the bisection
Vd d 0 pulse({vdd*(1-rises)} {vdd*rises} {tclk} {tedge} {tedge} 20n 40n)

.control
let steps = 32
let bracket_lo = -800p
let bracket_hi = 200p
let early = bracket_lo
let late = bracket_hi
let new = 2*half*rises
let data_pulse = vector(7)
let data_pulse[0] = 2*half*(1 - rises)
let data_pulse[1] = new
let data_pulse[3] = tedge
let data_pulse[4] = tedge
let data_pulse[5] = 20n
let data_pulse[6] = 40n
let clk_mid = tedge/2
let step = 0
let offset = 0
let last = 0
let high = 0
let settled_after = tclk + bracket_hi + tedge + 1n
echo "steps $&steps" > points.txt
echo "bracket $&bracket_lo $&bracket_hi" >> points.txt
echo "clk $&clk_mid" >> points.txt

* slave's high time: CLK to out of the earliest capture, so that an early D passes the slave before CLK falls
if slave gt 0
  let data_pulse[2] = tclk + bracket_lo
  alter @vd[pulse] = data_pulse
  tran 20p $&tstop
  meas tran tcq_first trig v(clk) val=$&half rise=2 targ v(out) val=$&half cross=LAST
  let high = tcq_first
  alterparam thigh = $&high
  let settled_after = tclk + high + tedge + 1n
  echo "high $&high" >> points.txt
end
alterparam tsettled = $&settled_after
reset

* bisection
* A step that leaves out at the new value is an early end, with its CLK to out. echo prints six digits, so
* benches/tau_fit.py replays the bisection from the ends to find each offset exactly. A transient stops once
* the flop has settled, and runs to tstop only while a latch hangs.
stop when v(settled) gt 0.5
while step lt steps
  let offset = (early + late)/2
  let data_pulse[2] = tclk + offset
  alter @vd[pulse] = data_pulse
  tran 5p $&tstop
  let last = length(time) - 1
  if abs(v(out)[last] - new) lt half
    meas tran tcq trig v(clk) val=$&half rise=2 targ v(out) val=$&half cross=LAST
    echo "step $&step early $&tcq" >> points.txt
    let early = offset
  else
    echo "step $&step late" >> points.txt
    let late = offset
  end
  let step = step + 1
end
echo "end" >> points.txt
.endc
.end

* second method for one flop; benches/tau.mk puts the title, netlists and the flop with its .ic and diff first

.param code=0 tstop=15n
.csparam half={vdd/2}
.csparam tstop={tstop}
Vdd vdd_net 0 {vdd}
Bsettled settled 0 V = abs(v(diff)) > {0.8*vdd}

.control
* bisection of the start code, in units of 10 uV: low ends with diff negative, high with diff positive. The
* last run of each sign goes to high.txt or low.txt, for benches/tau_fit.py to fit the growth of their
* difference.
let steps = 20
let low = 0
let high = floor(2*half/10u)
let mid = 0
let step = 0
let last = 0
set wr_singlescale
set wr_vecnames
echo "steps $&steps" > points.txt
while step lt steps
  let mid = floor((low + high)/2)
  alterparam code = $&mid
  reset
  delete all
  stop when v(settled) gt 0.5
  tran 5p $&tstop
  let last = length(time) - 1
  if v(diff)[last] gt 0
    echo "ic $&step high $&mid" >> points.txt
    wrdata high.txt v(diff)
    let high = mid
  else
    echo "ic $&step low $&mid" >> points.txt
    wrdata low.txt v(diff)
    let low = mid
  end
  let step = step + 1
end
echo "end" >> points.txt
.endc
.end

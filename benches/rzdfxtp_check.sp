Razor flip-flop furl_rzdfxtp_1: early and late data, restore, metastability detector
* signoff supplies the models, the cells and the parameter vdd

.param tfirst=1n period=4n thigh=2n tedge=50p
.csparam half={vdd/2}
.csparam tfirst={tfirst}
.csparam tedge={tedge}
.csparam edge2={tfirst+tedge/2+period}
.csparam edge3={tfirst+tedge/2+2*period}
.csparam edge4={tfirst+tedge/2+3*period}
.csparam edge5={tfirst+tedge/2+4*period}

* 50% clock, rising at 1, 5, 9, 13 and 17 ns
Vdd vdd_net 0 {vdd}
Vclk clk 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {thigh-tedge} {period})

* window and restore data: early rise, late fall, RESTORE, then D moves in the restore cycle
Vd d 0 pwl(0 0 4n 0 4.05n {vdd} 9.5n {vdd} 9.55n 0 13.5n 0 13.55n {vdd} 15.5n {vdd} 15.55n 0)
Vrestore restore 0 pwl(0 0 11.5n 0 11.55n {vdd} 13.5n {vdd} 13.55n 0)

* detector data: one rise near the first CLK rise, its delay set by the bisection
Vd_meta d_meta 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} 20n 40n)

* devices under test, each with its own furl_clkdel_1
Xdel clk 0 0 vdd_net vdd_net clk_del furl_clkdel_1
Xdut clk clk_del d restore 0 0 vdd_net vdd_net error_l q furl_rzdfxtp_1
Xdel_meta clk 0 0 vdd_net vdd_net clk_del_meta furl_clkdel_1
Xmeta clk clk_del_meta d_meta 0 0 0 vdd_net vdd_net error_l_meta q_meta furl_rzdfxtp_1

* threshold copy: slave open, main_q driven from a source that is swept, then stepped to fixed levels
Xforce vdd_net 0 0 0 0 0 vdd_net vdd_net error_l_force q_force furl_rzdfxtp_1
Vforce xforce.main_q 0 dc 0 pulse(0 0 {tfirst} {tedge} {tedge} 20n 40n)

* loads: furl_clkdel_1 at its design load, a small fan-out on Q and ERROR_L
Cdel clk_del 0 20f
Cdel_meta clk_del_meta 0 20f
Cq q 0 5f
Cq_meta q_meta 0 5f
Cerror error_l 0 5f
Cerror_meta error_l_meta 0 5f

* The detector flop starts with its old value 0 in the main and shadow latches, since its first CLK rise is
* the one it hangs on.
.ic v(xmeta.main_q)=0 v(xmeta.shadow)=0

.control
* bisection and held-level state, made before any analysis so that it lives in the constant plot
let threshold_lo = 0
let threshold_hi = 0
let edge_early = tfirst - 300p
let edge_late = tfirst + 200p
let pulse_d = vector(7)
let pulse_d[1] = 2*half
let pulse_d[3] = tedge
let pulse_d[4] = tedge
let pulse_d[5] = 20n
let pulse_d[6] = 40n
let vtop = 2*half
let step = 0

let pulse_force = vector(7)
let pulse_force[2] = tfirst
let pulse_force[3] = tedge
let pulse_force[4] = tedge
let pulse_force[5] = 20n
let pulse_force[6] = 40n
let held_levels = vector(4)
let held_levels[0] = 0.70
let held_levels[1] = 0.75
let held_levels[2] = 0.77
let held_levels[3] = 0.80
let held_ramp_end = tfirst + tedge
let held_index = 0

* DETECTOR THRESHOLDS
dc vforce 0 $&vtop 1m
meas dc detect_lo_threshold when v(xforce.detect_lo)=$&half
meas dc detect_hi_threshold when v(xforce.detect_hi)=$&half
meas dc detect_window_lo when v(xforce.detect)=$&half rise=1
meas dc detect_window_hi when v(xforce.detect)=$&half fall=1
let threshold_lo = detect_lo_threshold
let threshold_hi = detect_hi_threshold

* WINDOW AND RESTORE
tran 1p 17.5n
meas tran clk_del_rise2 when v(clk_del)=$&half rise=2
meas tran clk_del_rise3 when v(clk_del)=$&half rise=3

* early: D rises 1 ns before the second CLK rise
meas tran early_clk_to_q trig v(clk) val=$&half rise=2 targ v(q) val=$&half td=$&edge2 rise=1
meas tran early_q find v(q) at=$&edge3
meas tran early_error_min min v(error_l) from=$&clk_del_rise2 to=$&edge3
meas tran early_error_min_cycle min v(error_l) from=$&edge2 to=$&edge3
let early_clk_to_q_ps = early_clk_to_q*1e12
let early = (early_q gt half) and (early_error_min gt half)
print early_clk_to_q_ps early

* late: D falls 0.5 ns after the third CLK rise, ERROR_L judged from CLK_DEL's rise to the next CLK rise
meas tran late_d_to_error trig v(d) val=$&half fall=1 targ v(error_l) val=$&half td=9.5n fall=1
meas tran late_error_max max v(error_l) from=$&clk_del_rise3 to=$&edge4
meas tran late_shadow find v(xdut.shadow) at=$&edge4
meas tran late_q_min min v(q) from=$&edge3 to=$&edge4
let late_d_to_error_ps = late_d_to_error*1e12
let late = (late_error_max lt half) and (late_shadow lt half) and (late_q_min gt half)
print late_d_to_error_ps late

* restore: RESTORE high at the fourth CLK rise, D moves at 13.5 ns and 15.5 ns
meas tran restore_clk_to_q trig v(clk) val=$&half rise=4 targ v(q) val=$&half td=$&edge4 fall=1
meas tran restore_clk_to_error trig v(clk) val=$&half rise=4 targ v(error_l) val=$&half td=$&edge4 rise=1
let restore_settled = edge4 + restore_clk_to_error + 20p
meas tran restore_error_min min v(error_l) from=$&restore_settled to=$&edge5
meas tran restore_q find v(q) at=$&edge5
meas tran restore_shadow find v(xdut.shadow) at=$&edge5
let restore_clk_to_q_ps = restore_clk_to_q*1e12
let restore_clk_to_error_ps = restore_clk_to_error*1e12
let restore = (restore_q lt half) and (restore_shadow lt half) and (restore_error_min gt half)
print restore_clk_to_q_ps restore_clk_to_error_ps restore

* METASTABILITY DETECTOR
* Each step halves the bracket of the D edge. An edge after which main_q reads above vdd/2 1.5 ns after the
* CLK rise becomes the early end, any other the late end. The count is fixed, so every run takes one path.
* The steps and the last run share a 2 ps step, so that the last run repeats the numerics the steps saw.
while step lt 30
  let pulse_d[2] = (edge_early + edge_late)/2
  alter @vd_meta[pulse] = pulse_d
  tran 2p 2.5n
  let last = length(time) - 1
  if v(xmeta.main_q)[last] gt half
    let edge_early = pulse_d[2]
  else
    let edge_late = pulse_d[2]
  end
  let step = step + 1
end

* early end: main_q hangs, then takes the new value, as the shadow does
let pulse_d[2] = edge_early
alter @vd_meta[pulse] = pulse_d
tran 2p 5.1n
meas tran clk_del_meta_rise when v(clk_del_meta)=$&half rise=1
let mid_hang = tfirst + 1n
meas tran detector_level find v(xmeta.main_q) at=$&mid_hang
meas tran detector_enter when v(xmeta.main_q)=$&threshold_lo rise=1 td=$&tfirst
meas tran detector_leave when v(xmeta.main_q)=$&threshold_hi rise=1 td=$&tfirst
meas tran detector_on when v(xmeta.detect)=$&half rise=1 td=$&tfirst
meas tran detector_off when v(xmeta.detect)=$&half fall=1 td=$&tfirst
meas tran detector_error_fall when v(error_l_meta)=$&half fall=1 td=$&tfirst
meas tran detector_error_min min v(error_l_meta) from=$&detector_on to=$&detector_off
meas tran detector_main_q_end find v(xmeta.main_q) at=$&clk_del_meta_rise
meas tran detector_shadow_end find v(xmeta.shadow) at=$&clk_del_meta_rise
meas tran detector_error_window_min min v(error_l_meta) from=$&clk_del_meta_rise to=$&edge2
let detector_offset_ps = (edge_early - tfirst)*1e12
let detector_hang_ps = (detector_leave - detector_enter)*1e12
let detector_delay_ps = (detector_on - detector_enter)*1e12
let detector_high_ps = (detector_off - detector_on)*1e12
let detector_brackets = (detector_level gt threshold_lo) and (detector_level lt threshold_hi)
let detector_asserts = (detector_on lt detector_leave) and (detector_error_min lt half)
let detector_ends_equal = (detector_main_q_end gt half) and (detector_shadow_end gt half) and (detector_error_window_min gt half)
let detector = detector_brackets and detector_asserts and detector_ends_equal
print detector_offset_ps detector_hang_ps detector_delay_ps detector_high_ps detector

* HELD LEVELS
* main_q on xforce ramps from 0 to each level in 50 ps, ending at 1.05 ns, and stays there
while held_index lt 4
  let pulse_force[1] = held_levels[held_index]
  alter @vforce[pulse] = pulse_force
  tran 2p 6n
  meas tran held_detect_rise when v(xforce.detect)=$&half rise=1 td=$&tfirst
  let held_level = pulse_force[1]
  let held_delay_ps = (held_detect_rise - held_ramp_end)*1e12
  print held_level held_delay_ps
  let held_index = held_index + 1
end
.endc
.end

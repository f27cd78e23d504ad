Design review table
===================

The six reviews in the Design review of the Furl plan made 46 findings: R1 to R15 in the first, five cases
in the second, R16 to R19 in the third, M1 to M6 with R20 to R24 in the fourth, M7, M8 with R25 to R29 in
the fifth, and M9 with R30 to R32 in the sixth. 23 of them are rated high, 22 medium and one low. The plan was corrected for each of them, and the fix column gives the correction in
short. Figures in the case column are the review's own, from the probes and measurements that it names.

A finding is covered by a test or a run that fails when the fault comes back. R6, R13, M1, M5 and the second
review's case 4 are covered today, and R5, R9 and R14 in part. M7, M8 and R28 are covered by the routed block
and the placement test, which furl_rzdfxtp_1 fails as listed misses. The parts that carry the other fixes are
not built yet. Until then the rows
of ``signoff/pending`` named in the last column stand for each open finding, and the table changes as each
part lands.

Severity is one of three levels:

- high, a wrong result on silicon or a check that cannot fail
- medium, a wrong figure or a missed requirement
- low, anything else

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - case
     - severity
     - fix
     - covered by
   * - review R1. The shadow's setup is timed at CLK_DEL's next rise and its hold at the one before, so no
       short path ever fails hold and hold repair adds no buffer
     - high
     - a generated clock at furl_clkdel_1's output and ``set_multicycle_path -setup 2 -end -rise_to`` that
       clock, so hold falls at t_high + hold
     - pending ``review:R1``, ``block:slice``, ``fault:multicycle_drop``
   * - review R2. OpenSTA refuses an ff whose next state reads the shadow latch (Warning 1130)
     - medium
     - one statetable over the main, select and shadow nodes, accepted only once a bare ``sta read_liberty``
       prints nothing, and the cell's own Verilog in the blocks' [sim] models
     - pending ``review:R2``, ``view:liberty``
   * - review R3. D -> ERROR_L joins the late path, the XOR and the tree into one false path, and the error
       budget of the tree is never checked
     - high
     - ERROR_L gated by the clocks, so the cell has no D -> ERROR_L arc and the error path starts at CLK_DEL's
       rise, and an own tested STA check of the error budget
     - pending ``review:R3``, ``check:error_budget``
   * - review R4. The hold arc of D to CLK_DEL can be deleted and signoff's liberty check still passes, since
       D keeps a hold to CLK
     - high
     - a fault in lib/ that must fail rebuilt, a fault in the characteriser that must fail an own check of
       hold_rising to CLK_DEL, and a 'tool:' row
     - pending ``fault:lib_hold_deleted``, ``fault:char_hold_deleted``, ``check:hold_to_clk_del``,
       ``check:liberty_hold_pin``
   * - review R5. Leaving the restore cycle, the select latch clears at CLK's fall before CLK_DEL rises. The
       shadow opens for that gap and raises a false error
     - high
     - the select latch is open only while CLK_DEL is high, and RESTORE holds to CLK_DEL's fall. The restore
       bench drives CLK_DEL from furl_clkdel_1 at its largest load and moves D in the restore cycle
     - the restore case of the Razor flop check (tt, schematic and extracted layout, furl_clkdel_1 at 20 fF),
       which passes; then pending ``review:R5``, ``bench:window``
   * - review R6. With CLK and CLK_DEL as free pins the logic exploration reaches both-high and both-low states
       and finds arcs that never occur in use
     - medium
     - ``legal = "CLK ^ CLK_DEL"`` for furl_rzdfxtp_1 in the configuration, with its reason
     - signoff's logic check, which passes for furl_rzdfxtp_1 at all five corners under that ``legal``
   * - review R7. A synchroniser's tau read at Q is flat, since Q moves only after the second edge, and reads
       better than dfxtp_1
     - high
     - tau measured at stage 1's output, a node labelled in the top cell, with the resolution margin beside it
     - the bench tau_sync2 (benches/tau.mk, benches/tau_sync2.sp) bisects furl_sync2_1 at stage 1's labelled
       nodes, stage1_master_n for the master and stage1_slave_n for the slave, never at Q, beside dfxtp_1 at
       the five corners, and prints the margin of the Furl architecture, section 3, for both. Stage 1's tau
       misses dfxtp_1's in both latches, pending ``furl:spec:tau_sync2_master_ratio``,
       ``furl:spec:tau_sync2_slave_ratio``
   * - review R8. Icarus has no timing checks, so a definite Q inside the setup window fails the cross-check at
       every window edge
     - medium
     - setup and hold bands taken from Liberty, no wider than setup plus hold, inside which alone ngspice may
       change its outcome, with a test just past each band edge
     - pending ``review:R8``, ``bench:icarus``
   * - review R9. A bench that watches only ERROR_L passes a cut detector, because the XOR pulls ERROR_L low
       while Q is mid-rail
     - high
     - the detector's output node is labelled and judged in a case where the XOR alone does not flag
     - the detector case of the Razor flop check judges the labelled node, and on the 59-site extracted
       layout passes at tt by 144 ps, at ff_n40C_1v95 and at sf_025C_1v80, and fails at ss_100C_1v60 and
       fs_025C_1v80. The detector_balance bench holds ERROR_L low at both latches' balance levels at six
       corners and in 20 mismatch samples at tt. At ss, 1.6 V and -40 C three balance levels of 20 samples lie
       outside the band, and the detector_answer bench finds ERROR_L 30 to 60 ns late, over a 4 ns period
       (``furl:spec:detector_answer_cold``); pending ``review:R9``, ``bench:detector``, ``fault:detector_cut``
   * - review R10. With a new ngspice process for each measurement, a Razor flop takes about 4,800 CPU-s a
       corner
     - medium
     - one reused ngspice session per worker and corner, 5x5 delay and 3x3 constraint grids and searches of a
       fixed count, with the cost measured
     - pending ``review:R10``, ``view:liberty``
   * - review R11. The tau study with mismatch needs about 40 transients per edge, cell, corner and sample
     - medium
     - tau fitted on the bisection's own transients, K copies of the cell and of dfxtp_1 in one deck
     - pending ``review:R11``, ``bench:tau``
   * - review R12. A signoff run re-simulates about 160 trials per Razor cell and corner, about five times
       its CI slot
     - medium
     - one window deck for each corner and supply, scaled supplies at tt and ss only, and faults that name
       single items
     - pending ``review:R12``, ``bench:window``
   * - review R13. Template, PCells, an 80-transistor cell, a LEF writer and CI do not fit one issue
     - low
     - the work split into issues of about three hours, each stating its CI minutes
     - the stage times that ``.ci/run`` prints, entered in the README's budget table by each issue
   * - review R14. Nothing fails if a Razor flop comes out five times the area of dfxtp_1
     - medium
     - locked area goals from the same function in kit cells, and an energy bench against dfxtp_1
     - check goals of ``signoff run signoff/furl.toml`` for furl_clkdel_1, furl_errcmb4_1 and furl_rzdfxtp_1,
       with pending ``furl:goals:*`` for each cell that is not drawn yet, and benches/rz_compare.sp, whose
       energy rows against dfxtp_1 miss (pending ``furl:spec:rz_energy_toggle_ratio``,
       ``furl:spec:rz_energy_still_ratio``)
   * - review R15. The crossings check of signoff takes a one-cell synchroniser for a macro, and the raw
       ERROR_L tree glitches ahead of the first stage
     - high
     - the flag registered by a kit flop before it crosses, a 'tool:' row and an own check of the flag's path
     - pending ``review:R15``, ``check:sync_crossing``
   * - second review, case 1. The register that reads Q stores the wrong Q at the restore edge, and the source's
       word at that edge is lost
     - high
     - the error stalls every endpoint at the same edge: RESTORE, the input enables and a ``stall`` output to
       source and sink
     - pending ``case2:recovery_stall``
   * - second review, case 2. With CLK_DEL = !CLK the window is T/2, so a slower clock lets the next word
       overwrite a correct Q on restore
     - high
     - CLK's high time fixed in ns in the block SDC, bounded on both sides, and stated to users
     - pending ``case2:window_fixed_ns``
   * - second review, case 3. RESTORE meets its error budget, but the input enables miss it because they
       sit behind more fan-out
     - high
     - the own STA check runs to every endpoint of the tree, tested with a late enable
     - pending ``case2:enable_budget``
   * - second review, case 4. The synchroniser's margin counts the master's tau only, and the failure rate
       comes out e^16.7 times too low in the review's example
     - medium
     - both latches' taus measured, each counted for its own phase
     - the tau bench (benches/tau.mk) measures the slave of furl_rzdfxtp_1 and dfxtp_1 after a short high
       phase and prints the margin with each latch's tau, in signoff/furl.toml with the row tau_slave_ratio
       at the five corners (doc/tau.rst), and the bench tau_sync2 prints furl_sync2_1 stage 1's margin with
       its master's and slave's tau beside dfxtp_1's (rows tau_sync2_margin and tau_sync2_margin_kit)
   * - second review, case 5. A hanging main flop lets ERROR_L change inside the endpoints' setup, so the Razor
       flops restore while the input registers load the next word
     - high
     - a panic pair bracketing the endpoints' windows, each through a furl_sync2_1, and the remaining rate stated
     - pending ``case2:panic_flag``
   * - review R16. A multicycle ``-to`` the CLK_DEL clock also moves RESTORE's hold to CLK_DEL's fall one
       period later, to about -9.6 ns at T = 10 ns
     - medium
     - the multicycle names the rising edge only (``-rise_to``), and a planted ``-to`` form must fail the
       slice's STA test
     - pending ``review:R16``, ``fault:multicycle_to``
   * - review R17. The error budget is checked at the nominal period only, and a user at a shorter period gets
       the error after the next edge
     - high
     - each block states T_min = t_high + E, the own check runs at T_min, and the block bench must report the
       lost word just below it
     - pending ``review:R17``
   * - review R18. Padded short paths grow as long as the critical path, so nearly every word errors at an
       aggressive clock
     - medium
     - padded paths stay shorter than the critical path by the speculation depth, and the block reports both
     - pending ``review:R18``
   * - review R19. A one-period error pulse holds no receiving edge in a slower second domain
     - high
     - a toggle flop carries the error as a level through furl_sync2_1, and the second domain counts both edges
     - the routed block (tests/cases/routed_block.v) carries its error toggle into a second clock domain through
       furl_sync2_1 and routes clean; no bench counts the toggle's edges in a slower domain yet, pending
       ``review:R19``
   * - fourth review, M1. The platform's ``tapcell -distance 14`` leaves free gaps of at most 59 sites in a
       row, so the 64-site Razor flop cannot be placed in a block
     - medium
     - every Furl cell at most 59 sites wide, the Razor flops aiming at 48, so that a block keeps the
       platform's own tap script (55 sites since the fifth review, M8)
     - tests/test_placement.py, an OpenROAD placement of eight furl_rzdfxtp_1, two furl_errcmb4_1, a
       furl_clkdel_1 and a furl_sync2_1 among kit cells on the sky130hd platform's own tap script, and on the kit's OpenLane grid
       for M8. The committed flop, 59 sites since its tracks and pads are chosen by CP-SAT, places on the
       platform's grid; a copy of the abstract widened to one site past the widest tap gap fails, as it must.
       The 48 sites that the Razor flops aim at are not reached
   * - fourth review, M2. The main flop's CLK to Q is up to 2.3 times dfxtp_1's and its energy 2.9 times at
       tt, because the master's minimum inverter drives main_q, which also carries the detector, the comparator
       and the slave
     - medium
     - the targets of the Furl architecture, section 2.1, against dfxtp_1 at every corner, with the detector
       and the comparator off the master's drive path
     - benches/rz_compare.sp at the five corners, whose CLK to Q, restore-edge and energy rows miss; pending
       ``review:M2``, ``furl:spec:rz_*``
   * - fourth review, M3. ERROR_L falls to about 0 V after every normal change of Q, from the detector, so the
       whole error tree toggles in error-free cycles
     - high
     - ERROR_L gated by both clocks (review R20), and ERROR_L never below 0.8 vdd in an error-free cycle at
       any corner
     - the row rz_error_l_least_share of benches/rz_compare.sp, which misses at every corner; pending
       ``review:M3``, ``furl:spec:rz_error_l_least_share``, ``bench:window``
   * - review R20. A gate on CLK_DEL alone stays open for furl_clkdel_1's delay after CLK rises, while the main
       flop takes the new word and the shadow still holds the old, so the select latch takes a false error and
       the next edge restores a stale Q
     - high
     - ``ERROR_L = !(CLK_DEL & !CLK & (mismatch | detect))``, the same function under the legal pair, with a
       CLK rise -> ERROR_L rise arc, and RESTORE's hold to CLK_DEL's fall kept as an STA check
     - pending ``review:R20``, ``review:M3``, ``bench:window``, ``view:liberty``
   * - review R21. T_min at 1.4 V cannot be timed from Liberty at 1.6 V and above, and scaling is unsafe
       because between the two ss corners dfxtp_1 slows 1.5 times and inv_1 1.7 times
     - medium
     - Liberty at ss_100C_1v40 for every cell on the error path, within the characterisation budget, and the
       T_min check at that corner
     - pending ``review:R21``, ``view:liberty``, ``check:error_budget``
   * - review R22. Near the metastable level the detector takes 0.65 to 2.6 ns to switch on the layout, against
       a t_high of about 1.2 ns in ks16, so a hang that starts at CLK's rise is flagged later than the arc that
       T_min assumes
     - high
     - the detector bench prints t_det, the target is 0.4 ns at tt, and t_high is at least t_det
     - the Razor flop check prints t_det on the 59-site layout, 464 to 1099 ps over the five corners (880 ps
       at tt), all over the target (doc/rzdfxtp_check.rst); pending ``review:R22``, ``bench:detector``
   * - review R23. For D at t_high less its setup to CLK_DEL, the shadow is still settling when CLK_DEL rises,
       so ERROR_L falls later than the characterised CLK_DEL -> ERROR_L arc
     - high
     - the setup of D to CLK_DEL's rise characterised at a 10% push-out of that arc
     - pending ``review:R23``, ``view:liberty``
   * - review R24. Nothing bounds t_high by the flop's own settling. At ss_100C_1v40 CLK to Q grows to about
       2.2 ns while ks16's CLK_DEL rises at about 1.6 ns, so every toggling cycle raises a false error, and an
       unfinished restore edge raises a second
     - high
     - t_high + d_clkdel at least CLK to main_q settled plus the comparator and the detector's clearing, at a
       normal and at a restore edge, at the slowest corner the block states, and a restore-edge row in the
       targets
     - the row rz_restore_ratio of benches/rz_compare.sp holds the restore edge at the five corners, and misses.
       Its D is held at the shadow's value through the restore edge, so a restore against a changed D is not
       covered; pending ``review:R24``, ``review:M2``, ``furl:spec:rz_restore_ratio``, ``check:error_budget``
   * - fourth review, M4. The master's tau is about three times dfxtp_1's at tt and ss_100C_1v60, because while
       CLK is high its loop also drives main_q and everything on it through the open slave gate
     - medium
     - the master loop sized for the load it carries while it resolves, and its tau held to dfxtp_1's at every
       corner
     - the tau bench (benches/tau.mk with benches/tau_fit.py), in signoff/furl.toml at the five corners with
       the rows tau_master_ratio and tau_slave_ratio, measures the master on the 59-site layout at 2.15 to
       2.90 times dfxtp_1's and the slave at 2.60 to 3.37 times, with a second method for the master within
       13% (doc/tau.rst); pending ``review:M4``, ``furl:spec:tau_master_ratio``,
       ``furl:spec:tau_slave_ratio``
   * - fourth review, M5. The abstract's ANTENNAGATEAREA counts only the gates under each pin's own poly
       contacts, 0.063 um2 for CLK against 0.411 um2 on its net, while the kit's LEF counts the whole net
     - medium
     - the LEF writer counts every gate on the pin's net
     - the test in tests/test_lef.py that compares each pin's ANTENNAGATEAREA with the gate area on its net in
       the extracted netlist
   * - fourth review, M6. CLK drives six of the flop's gates directly, so the clock pins take 23.1 fJ a cycle
       against dfxtp_1's 6.6 fJ, and energy figures that leave out the clock source's charge hide it
     - medium
     - a CLK pin load of at most 1.5 times dfxtp_1's with a quarter of furl_clkdel_1's, and energy figures
       that count the clock pins' charge times vdd
     - the rows rz_clk_pin_ratio and rz_energy_*_ratio of benches/rz_compare.sp, which count the clock pins'
       charge and miss; pending ``review:M6``, ``furl:spec:rz_clk_pin_ratio``
   * - fifth review, M7. An 8-bit accumulator of eight furl_rzdfxtp_1 on the sky130hd platform stops OpenROAD's
       detailed router at DRT-0073, no access point for CLK, because the compactor routes every net that spans
       columns on six met1 tracks over the li1 pins
     - medium
     - the generator routes like the kit's, with li1 and poly in both directions, met1 at most two tracks and
       every pin reachable, and a routed block judges every cell
     - tests/test_routed_block.py, the synthesised block, in which furl_clkdel_1, furl_errcmb4_1 and
       furl_sync2_1 route with no violation and furl_rzdfxtp_1 stops at DRT-0073 on CLK, D and RESTORE
       (CLK_DEL is reached at one of its pads, each pad of a pin being part of its port), and ``width.py 0``,
       which finds the compactor's
       wires on all 6 met1 tracks at the widest x. A router on li1 and met1 tried on 2026-12-20 did not route
       the flop (Layout generators, routing on li1). ``order.py cuts`` found no order of the chains with fewer
       than 5 nets across one output's li1, so this circuit takes met1 for at least five nets at one x; with
       each pin's met1 in its port CLK and D were reached, but the fixed placement congested (Layout
       generators, what 55 sites asks); pending ``routed:block:furl_rzdfxtp_1``,
       ``layout:met1_tracks:furl_rzdfxtp_1``
   * - fifth review, M8. The kit's own OpenLane tap grid (FP_TAPCELL_DIST 13, decap_3 endcaps) leaves no gap
       wider than 55 sites, so the 59-site flop cannot be placed in an OpenLane block
     - medium
     - every Furl cell at most 55 sites wide, the Razor family budgeted as a whole
     - tests/test_placement.py on both tap grids: the widest gaps are 55 sites (OpenLane) and 59 (platform) in
       the inner rows, every cell is held to both, and copies one site past each gap fail. furl_rzdfxtp_1 at
       59 sites misses the OpenLane grid. ``width.py kit`` puts the compactor's 0.348 um of width a gate beside
       the kit's flip-flops' 0.297 to 0.329 um, at which the flop would take 51 to 56 sites; pending
       ``taps:openlane:furl_rzdfxtp_1``
   * - review R25. The kit's flops use 0.53 to 0.57 um of width per gate column, and the pace circuit with a
       buffered CLK and folded devices comes to 55 to 72 sites, so it may not fit the width at all
     - medium
     - devices up to the kit's one-finger widths, and the generator judged on the flop redrawn with its main
       path at dfxtp_1's widths and CLK buffered, within 55 sites
     - ``cells/furl_rzdfxtp_1/pace_width.py``, the width study, draws the circuit at dfxtp_1's widths with CLK
       buffered at 64 sites, its wider FETs as fingers of at most 0.42 um (n) and 0.64 um (p), the compactor's
       caps for its two pad rows (Layout generators, the width study); pending ``review:R25``,
       ``layout:pace_width:furl_rzdfxtp_1``
   * - review R26. 59 sites is the size of a gap, not a budget: the kit adds 1, 3 and 4 sites for dfxtp_2,
       dfxtp_4 and dfrtp_1, so with furl_rzdfxtp_1 at the limit no variant fits
     - medium
     - the Razor family budgeted within 55 sites, furl_rzdfxtp_1 aiming at 48
     - the placement test holds every committed abstract to both tap grids, so each variant is judged once
       drawn; pending ``review:R26``, ``taps:openlane:furl_rzdfxtp_1``
   * - review R27. The platform's fastroute.tcl routes clock nets on met3 to met5, so CLK and CLK_DEL need a
       via2 landing at the pin, while a test block without an SDC routes CLK on met1 and passes
     - high
     - access points counted for the whole stack at the clock pins, and the routed block read with an SDC whose
       clocks route on met3 and above
     - the routed block reads an SDC with CLK and the generated CLK_DEL clocks and the platform's
       fastroute.tcl, but the global router kept some clock nets on the signal layers (in the fixed placement
       of furl_clkdel_1, 24 of 70 clock nets on met1 alone), and no run yet checks a landing on a clock pin
       through via2; pending ``review:R27``
   * - review R28. OpenROAD computes pin access per orientation and per offset against the track grid, and a
       met4 strap crosses a 55-site cell at a place that moves from gap to gap, so one routed block meets few
       of the cases that can stop a user's block
     - high
     - a fixed placement of every cell in four orientations at 17 offsets, with kit cells abutting and a met4
       strap over each pin in turn, and the access points reported per cell and orientation
     - tests/test_routed_block.py, the fixed placement and the access-point run, in which OpenROAD gave every
       pin the same access points at all 17 offsets; furl_clkdel_1, furl_errcmb4_1 and furl_sync2_1 route clean, and
       furl_rzdfxtp_1 stops at DRT-0073 on CLK, D and RESTORE in every orientation. The strap goes over the
       largest piece of a pin whose port has several. No pin of any Furl cell, nor of the kit's
       dfxtp_1, has two access points 0.46 um apart in x; pending ``routed:fixed:furl_rzdfxtp_1``,
       ``routed:access:furl_rzdfxtp_1``, ``routed:access:furl_clkdel_1``, ``routed:access:furl_errcmb4_1``,
       ``routed:access:furl_sync2_1``
   * - review R29. signoff extracts capacitance only, while the Razor flop's clock and main_q runs on li1 and
       poly carry several kilohms, so CLK to Q, tau and clock skew look better than they are
     - medium
     - clock nets and main_q kept short or on met1 tracks, and an R and C extraction of each Razor layout run
       once through the kit comparison and the tau bench
     - pending ``review:R29``; the comparison waits for the pace issue
   * - sixth review, M9. The column compactor cannot draw the Razor flop within 55 sites with its pins
       reachable: its CP-SAT optimum is 59 sites at 0.352 um a device, no order found has fewer than five nets
       across one output's li1, and pins put on their met1 fail global routing
     - high
     - cells drawn from a floorplan as the kit's are, with li1 and poly in both directions and no solver; the
       restore-select latch moved to the block; the drawing proven first on furl_sync2_1
     - furl_sync2_1, drawn by ``cells/furl_sync2_1/furl_sync2_1.py`` on the section of ``furl/section.py`` at 32
       sites with two met1 tracks (``python -m furl.density furl``), passes signoff's drawn checks and routes
       clean in both parts of tests/test_routed_block.py and on both grids of tests/test_placement.py. The Razor
       flop is still the compactor's; pending ``layout:met1_tracks:furl_rzdfxtp_1``,
       ``taps:openlane:furl_rzdfxtp_1``, ``routed:block:furl_rzdfxtp_1``
   * - review R30. With the restore latch on CLK_DEL, ``set_multicycle_path -setup 2 -end -rise_to CLK_DEL``
       also moves RESTORE's hold to CLK_DEL's rise a period late (-9.74 ns at ff), and its setup path starts at
       the latch's gate and leaves out the error tree
     - high
     - the exception written ``-from [get_clocks CLK] -rise_to`` CLK_DEL, so that it covers only paths that CLK
       launches
     - the routed block's SDC (tests/cases/routed_block.sdc) is written in that form; the slice's STA test of
       RESTORE's hold and of every RESTORE path through the latch's D is not built, pending ``review:R30``,
       ``block:slice``
   * - review R31. The Razor flop has 72 devices, not 68, so at the kit's density it takes 50 to 53 sites, and
       its variants with 3 and 4 sites more pass 55
     - medium
     - the architecture states 72 devices (68 with two merges), and furl_rzdfxtp_1 is held to 51 sites, aiming
       at 48
     - the placement test holds every abstract to 55 sites; no test holds the Razor flop to 51 yet, and the flop
       on the section is not drawn, pending ``review:R31``
   * - review R32. The restore latch closes at CLK_DEL's fall, after the panic pair has sampled, so a hang that
       resolves between the two leaves RESTORE at 0 while the enables and both samplers saw an error, and a word
       is lost with no panic
     - high
     - the latch's D an endpoint of the error budget, the late sampler's instant after the latch's closing plus
       its hold, and T_min counting the latch's D to Q
     - pending ``review:R32``, ``check:error_budget``, ``case2:panic_flag``

# Review table

Each finding of the Design review of the Furl plan, cited as review R1 to R15, with the test or run that shows
it handled, or the row of `signoff/pending` that says it is not yet. Below it, the cases of the second review
of the plan. Kept true as each part lands.

| finding | what it asks | covered by | status |
|---|---|---|---|
| R1 | generated clock at furl_clkdel_1's output and a setup multicycle of 2, so hold falls at T/2 + hold; a fault dropping the multicycle must fail | the slice's STA test and its fault (not built) | pending `review:R1`, `block:slice` |
| R2 | the Razor flop as one statetable over IQ, IQR, IQS, read by a bare `sta read_liberty` with no output | Liberty (not built) | pending `review:R2`, `view:liberty` |
| R3 | D -> ERROR_L disabled in the block SDC with its reason; an own tested check of the half-period error budget | the slice's SDC and `check:error_budget` (not built) | pending `review:R3`, `check:error_budget` |
| R4 | the hold arc to CLK_DEL: deleted in lib/ must fail rebuilt; deleted by the characteriser must fail an own check; a 'tool:' row | faults and `check:hold_to_clk_del` (not built) | pending `fault:lib_hold_deleted`, `fault:char_hold_deleted`, `check:liberty_hold_pin` (tool) |
| R5 | restore-select latch open only while CLK_DEL is high; RESTORE holds to CLK_DEL's fall; the restore bench moves D in the restore cycle with CLK_DEL from a real furl_clkdel_1 at its largest load | furl_rzdfxtp_1 and the window bench (not built); furl_clkdel_1 exists and is sized for four flops | pending `review:R5`, `bench:window` |
| R6 | `legal` for the CLK/CLK_DEL pair in the configuration, with its reason | furl_rzdfxtp_1 in signoff/furl.toml (not built) | pending `review:R6` |
| R7 | a synchroniser's tau at stage 1's labelled output, with its margin | furl_sync2_1 and the tau bench (not built) | pending `review:R7`, `cell:furl_sync2_1`, `bench:tau` |
| R8 | the Icarus cross-check takes the setup and hold bands from Liberty | `bench:icarus` (not built) | pending `review:R8` |
| R9 | the detector bench judges the labelled detector node where the XOR alone would not flag | `bench:detector` (not built) | pending `review:R9` |
| R10 | characterisation in reused ngspice sessions, 5x5 and 3x3 grids, fixed-count searches, cost measured | the characteriser (not built) | pending `review:R10` |
| R11 | tau on the bisection's own transients, K copies of the cell and of dfxtp_1 side by side | `bench:tau` (not built) | pending `review:R11` |
| R12 | one window deck a corner and supply; scaled supplies at tt and ss only; faults name single items | `bench:window` (not built) | pending `review:R12` |
| R13 | the work split into issues of about three hours, each stating its CI minutes | this issue's stage times in the README's budget table, from `.ci/run` | handled for this issue |
| R14 | locked area goals; an energy bench against dfxtp_1 with a C V^2 hand calculation | `signoff run signoff/furl.toml`, check goals: furl_clkdel_1 3.75 um2 (at most 5.0) and furl_errcmb4_1 8.76 um2 (at most 8.76) pass; the other cells' goals and `bench:energy` are not built | partly: pending `furl:goals:*` rows, `bench:energy` |
| R15 | the error flag registered by a kit flop before furl_sync2_1; an own check of that path, with a 'tool:' row | release 0.2 (not built) | pending `review:R15`, `check:sync_crossing` (tool) |

## Second review of the plan

Cases found by reading the plan, entered here in short. None of the parts they touch is built yet, so none was
simulated; each stands as a rule for the part that will carry it and as a row of `signoff/pending`.

| case | what holds in the plan | rule for the part | status |
|---|---|---|---|
| 1. recovery loses a word | a restore stalls only the input registers; the register that reads Q at the restore edge stores a wrong result, and the source's word at that edge is lost | the error tree stalls, at the same edge, every register that reads Razor outputs and every source of the held registers; ks16 has stall and valid outputs | not built: pending `case2:recovery_stall` |
| 2. the shadow window grows with T | with CLK_DEL = !CLK the shadow closes at CLK's fall, so a 50% clock at 20 ns needs 10 ns of padding where 10 ns needed 5 ns; padding scales with the corner, T/2 does not | the block's SDC fixes CLK's high time in ns, whatever T is, chosen so that padding meets hold at ff and setup at ss; its maximum is stated to users | not built: pending `case2:window_fixed_ns` |
| 3. the error budget misses the enables | the own STA check ends at RESTORE, while the same flag reaches the input registers' enables later | the check runs to every endpoint of the tree (RESTORE, each enable, the flag flop), tested with a late enable | not built: pending `case2:enable_budget` |
| 4. the margin ignores the slave | tau is fitted while the master regenerates; the slave resolves what is left after CLK's fall | the tau bench measures the slave's tau too and computes the margin from each latch's own resolving time; both taus are held to dfxtp_1's | not built: pending `case2:slave_tau` |
| 5. ERROR_L resolving at the sampling edge | a metastable main output can let ERROR_L change inside the endpoints' setup, so the Razor flops and the input registers decide differently | a panic flag detects an undecided error at the sampling edge and resolves it through a synchroniser; users flush and replay on it; the remaining failure rate is stated | not built: pending `case2:panic_flag` |

# Review table

Each finding of the design review (doc/design_review.rst) with the test or run
that covers it and its result now. "CI" is the `signoff run` of
signoff/gulf.toml on the schematic, 2026-12-25, whose figures are in the
results table of the README.

| Finding | Covered by | Result now |
|---|---|---|
| DR1 write margins with the write port off | pytest curve shapes (tests/test_ncurve.py); row winm at every corner | pytest passes; winm met, worst 4.82 uA (mean - 3 sigma) at ss_cold; winm_ratio 0.38 against 0.2 (CI) |
| DR2 wordline end, precharge and WEN on one edge | macro bench gaps, rows interlock_precharge and interlock_write_enable | gaps positive where measured (least 0.81 ns to PRE_B and 0.42 ns to WEN, ss_cold 1.0 V); not measured at tt 1.0 V and the hot corners, where the macro run stops (pending) |
| DR3 read-current spread absorbed by the trim | window bench: trim on rows 0 and 15, window on rows 7 and 8; read stack 4.6 times minimum area | window at tt 0.8 V, 85 C: 147 to 182 mV high side, 635 to 671 mV low side per sample; 54 of 200 runs stop in ngspice, so the rows are not measured (pending) |
| DR4 one sense time in the model | row model_window | not built yet (the model comes in the second stage); pending |
| DR5 end crossings decided by sub-pA currents | ncurve sweep from -0.1 V to VDD + 0.1 V, both cold corners | rvnm and winm met at ss_cold and sf_cold (CI) |
| DR6 EN not captured | standby bench, row retention | retention met, 0 bits at every corner (CI) |
| DR7 trim midpoint a step off, gaps accepted | trim rule in gulf/column_slice.py with its pytest cases | the rule's cases pass; the FSM and its bench are not built yet (pending) |
| DR8 VREF settling, TG mux | standby bench, row wake | missed: 117 to 120 ns against 80 ns at every corner; the figure equals the time to the first read, so the bench's test is suspect (pending) |
| DR9 failed runs printing figures | pytest cases feeding each bench script a failed run (tests/test_benches.py, tests/test_ncurve.py) | pass |
| DR10 window never judged cold | rows window_high_cold and window_low_cold | 5 of 40 cold runs give no value (pending) |
| DR11 kickback left out | window bench: in-situ offset on the real RBL, VREF loaded by 16 sense amplifiers | in-situ offset per sample, -3.6 to +22 mV at tt 0.8 V, 85 C; rows as DR3 (pending) |
| DR12 CI time | the CI log's timings | 80 min on 8 cores for the whole CI run; a macro run takes 20 min and a window run 81 s, over their budgets of 15 min and 30 s |
| R2-1 trim search waits with EN low | trim FSM bench | not built yet; the rule stands in the trim_logic row of signoff/pending |
| R2-2 window bench without the wordline path | window and trim slices drive only CLK and the pins | built; window at tt 0.8 V, 85 C: 147 to 182 mV high side, 635 to 671 mV low side per sample; 54 of 200 runs stop in ngspice, so the rows are not measured (pending) |
| R2-3 reference on the clocked EN copy | REF_EN from the EN pin or a running access; the standby bench stops CLK before EN falls | standby leakage 49.0 nA at tt, 0.8 V, 27 C with CLK stopped before EN fell (CI) |
| R2-4 WINM near the end point | pytest case with a lower end-point current; row winm | pytest passes; winm met, worst 4.82 uA (mean - 3 sigma) at ss_cold; winm_ratio 0.38 against 0.2 (CI) |

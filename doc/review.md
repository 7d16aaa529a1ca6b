# Status of the review findings

Each finding of the design reviews (doc/design_review.rst) with the test or
run that covers it and its result. "CI" in the rows below is the `signoff
run` of signoff/gulf.toml in the fresh-clone `.ci/run` of 2026-12-26 at commit
a9638e8, on the circuit before the sense-time change and on the schematic
column; the results of later changes (RV11 to RV17, R5-1 to R5-6) are in
doc/design_review.rst with the runs that made them, and the README's results
table gives the CI run of commit 36d8002, on the extracted column.

## Findings

| Finding | Covered by | Result now |
|---|---|---|
| DR1 write margins with the write port off | pytest curve shapes; row winm at every corner | rvnm met, 315 mV at fs_hot; winm met, 4.82 uA at ss_cold; winm_ratio 0.38 (CI) |
| DR2 wordline end, precharge and WEN on one edge | rows interlock_precharge and interlock_write_enable | both rows met in all ten macro runs, least 0.41 ns to PRE_B and 0.35 ns to WEN at ff_hot, 1.0 V; the fs_hot, 1.0 V run, which had stopped in ngspice until CLK became a PWL, gave 0.57 and 0.50 ns (CI) |
| DR3 read-current spread absorbed by the trim | window bench: trim on rows 0 and 15, margins on rows 7 and 8 | every sample reads right; window_high met, 209 mV at sf_cold, 0.8 V; window_low met, 211 mV at ff_hot, 1.0 V (mean - 3 sigma of 20, CI) |
| DR4 one sense time in the model | row model_window | met with every parameter from block runs that hold no read of the compared slice: 4.13 mV at 0.8 V and 5.68 mV at 1.0 V, tt (CI 2004df3); 3.0 to 5.9 mV at every corner and supply (model sweep at commit 0f6bb89) |
| DR5 end crossings decided by sub-pA currents | N-curve sweep from -0.1 V to VDD + 0.1 V at both cold corners | rvnm met, 315 mV at fs_hot; winm met, 4.82 uA at ss_cold; winm_ratio 0.38 (CI) |
| DR6 EN not captured | standby bench, row retention | retention met, 0 bits at every corner, with a row written and read back to back in both words and WE high with new data on every EN-low edge (CI) |
| DR7 trim midpoint a step off, gaps accepted | trim rule in gulf/column_slice.py with its pytest cases; trim FSM bench | the cases pass; the FSM bench's 20 hand-typed cases pass (trim_bench_failures 0), and the planted midpoint_rounded_up fault gives 10 failures (trim bench, 2026-12-26) |
| DR8 VREF settling, TG mux | row wake | wake met at every corner, 24.0 to 28.9 ns (CI) |
| DR9 failed runs printing figures | pytest cases feeding each bench a failed run | pass |
| DR10 window never judged cold | rows window_high_cold and window_low_cold | window_high_cold met, 211 mV at sf_cold, 0.8 V; window_low_cold met, 134 mV at ss_cold, 0.8 V (mean - 3 sigma of 10, CI) |
| DR11 kickback left out | window bench: margin of the real read | every sample reads right; window_high met, 209 mV at sf_cold, 0.8 V; window_low met, 211 mV at ff_hot, 1.0 V (mean - 3 sigma of 20, CI) |
| DR12 CI time | the CI log | 114 min wall, 857 CPU-minutes on 8 cores with the extracted column (CI run of commit 36d8002, the third attempt; 143.7 min at commit daa4024): over the 60 and 40 min aims, not met (README; doc/failures.md, CI time) |
| R2-1 trim search waits with EN low | trim FSM bench | the FSM holds EN high through the search; the behavioural macro flags reads without a settle cycle or with EN low; 0 failures (trim bench, 2026-12-26) |
| R2-2 window bench without the wordline path | the slices drive only CLK and the pins | every sample reads right; window_high met, 209 mV at sf_cold, 0.8 V; window_low met, 211 mV at ff_hot, 1.0 V (mean - 3 sigma of 20, CI) |
| R2-3 reference on the clocked EN copy | standby bench stops CLK before EN falls | standby leakage 35.8 nA at tt, 0.8 V, 27 C (CI) |
| R2-4 WINM near the end point | pytest case; row winm | rvnm met, 315 mV at fs_hot; winm met, 4.82 uA at ss_cold; winm_ratio 0.38 (CI) |
| RV1 to RV10 | see the table of that review in doc/design_review.rst | |
| R4-1 to R4-4 | see the table of that review in doc/design_review.rst | |
| RV11 to RV17 | see the table of that review in doc/design_review.rst | |
| R5-1 to R5-6 | see the table of that review in doc/design_review.rst | |
| Planted circuit fault on the model: narrow_input_pair (the input pair typed w=0.3u for 3u) | own row model_offset, fed by the model bench | offset sigma of 16 amplifiers 7.293 mV without the fault and 17.454 mV with it (limit 8 mV), model bench at tt, 0.8 V, commit 1a6e9c0 and a patched copy of it, 2026-12-27 (the offset deck halving each copy's bracket); before the offset deck reached 120 mV the fault stopped the bench instead |
| Planted logic fault: midpoint_rounded_up | trim_bench_failures | 10 of 20 cases fail on the patched copy (trim bench, 2026-12-26) |
| Trim strobe of the FSM against the benches (R4-1, RV11) | trim strobe check, benches/strobe.toml | 0 disagreements in 80 reads at ss, 27 C, 0.8 V, codes 2 and 3, ten seeds, both load patterns (signoff sim, 2026-12-26, commit 4f191b4); trim_strobe has left signoff/pending |
| R3-1 '0' level drifting with sf and fs | replica read stack in gulf_sedelay; window rows at sf_cold | the '0' side is now decided at the amplifier's input range, which the trim reads through the amplifier; every sample reads right; window_high met, 209 mV at sf_cold, 0.8 V; window_low met, 211 mV at ff_hot, 1.0 V (mean - 3 sigma of 20, CI) |
| R3-2 PMOS pass near mid-rail | rail-switched string, fixed tap | VREF within 2 mV 22 to 26 ns after EN (standby bench, tt and ff_hot); wake met at every corner, 24.0 to 28.9 ns (CI) |
| R3-3 sample switch near mid-rail | no sample switch; VREF compared directly | window_high_cold met, 211 mV at sf_cold, 0.8 V; window_low_cold met, 134 mV at ss_cold, 0.8 V (mean - 3 sigma of 10, CI) |
| R3-4 CI budget | the CI log | 114 min wall, 857 CPU-minutes on 8 cores with the extracted column (CI run of commit 36d8002, the third attempt; 143.7 min at commit daa4024): over the 60 and 40 min aims, not met (README; doc/failures.md, CI time) |
| R3-5 replica of the write wordline only | write and read replicas | both rows met in all ten macro runs, least 0.41 ns to PRE_B and 0.35 ns to WEN at ff_hot, 1.0 V; the fs_hot, 1.0 V run, which had stopped in ngspice until CLK became a PWL, gave 0.57 and 0.50 ns (CI) |
| R3-6 runt access clock | access clock from the EN flop's master; WE high with new data across EN-low edges | retention met, 0 bits at every corner, with a row written and read back to back in both words and WE high with new data on every EN-low edge (CI) |
| R3-7 switch opening after the tail | no switch on an input | by construction |

## Extracted against schematic column

Both columns run with the same levels, which add only the wire outside the
columns; the schematic column carries the drawn column's extracted wire on
every net as capacitors to ground. Window and gap figures are one nominal
window run each (`signoff sim ... window --corner tt --samples 0 --at
vdd=0.8`, 85 C, code 3); access and interlock gaps are the five-cycle plan of
benches/step_check.py at CI settings (tt, 0.8 V, 27 C, code 3); the RBL
capacitance is the model bench's AC run of the idle column (tt, 0.8 V). All
were run on 2026-12-26 on the circuit of commit ef210e2, the schematic ones
from a copy of signoff/gulf.toml without the column's layout key.

| Figure | Schematic | Extracted |
|---|---|---|
| RBL capacitance | 55.4 fF | 51.4 fF |
| Read window above the reference ('1' margin) | 233.2 mV | 264.2 mV |
| Read window below the reference ('0' margin) | 356.5 mV | 286.6 mV |
| '1' gap at SAE's 50% point | 227.6 mV | 228.6 mV |
| '0' gap at SAE's 50% point | 230.8 mV | 258.5 mV |
| Read access, CLK to Q | 4.60 ns | 5.45 ns |
| Wordline low to PRE_B falling | 1.198 ns | 1.208 ns |
| Write wordline low to WEN falling | 1.166 ns | 1.188 ns |

The extracted RBL is 4 fF lighter, so the '0' bitline lies 37 mV lower at
sense time. The extracted amplifier carries 6 to 15 fF of wire on its inner
nodes (OP and ON 11 fF, the latch nodes QI and QBI 15 and 14 fF), so it
decides later (SAE to the first output's 50% point 0.74 ns against 0.57 ns at
85 C), and its output latch drives Q 0.5 to 0.9 ns later. The '1' margin
rose by 31 mV and the '0' margin fell by 70 mV, with the gaps at sense time
moving the other way on the '0' side; what in the extracted amplifier moves
the margins apart was not traced. The interlock gaps agree within 22 ps, so
the replica wordlines match the real ones.

## Runs named above

| Run | What it shows |
|---|---|
| Time-step check, ff_hot, 0.8 V, final circuit (commit 390d2e5): `python3 benches/step_check.py FOLDER 4` | CI settings (gear, trtol 1, reltol 1e-3, 2 ns step limit) against a 20 ps step limit, one write and one read: t_access 2.6851 against 2.6850 ns, wordline low to PRE_B 0.7087 against 0.7058 ns, to WEN 0.6049 against 0.6069 ns |
| Stand-in for the stopped fs_hot, 1.0 V macro run: the CI's deck of that run (commit 967cfc7) with reltol 3e-4, run alone with ngspice | ran through: 0 bit errors, every cell held at both storage checks, t_access 2.09 ns, wordline low to PRE_B 0.577 ns and to WEN 0.500 ns, least of the run |
| The stopped fs_hot, 1.0 V macro deck (commit 390d2e5) with each Newton iterate logged through a wrapper around the kit's OSDI models; then with one added breakpoint at the end of the cycle-6 CLK rise, and with CLK as a PWL (2026-12-26) | the PULSE source set no breakpoint at the end of that rise, the first step spanned the whole edge and diverged to NaN in 88 iterations; with the breakpoint, and with the PWL clock, the same settings ran through; the whole bench with the PWL clock gave 0 bit errors, t_access 2.091 ns and gaps of 0.575 and 0.499 ns, as the CI run of a9638e8 did |
| Default truncation tolerance, ff_hot, 0.8 V macro | an unselected cell changed state within one 0.5 ns step with its wordline at 9 mV; the storage check voided the run (doc/failures.md) |
| gulf_ctrl with gulf_rowdec alone, 330 ns, default trtol | ran through at tt, ss, ff 0.8 V and ff 1.0 V; the first gulf_ctrl stopped at 56.6 ns at tt (tests/cases/benches/stalled_ctrl.sp) |
| Crossings, `signoff sim benches/crossings.toml window` and `ncurve`, 0.8 V | N-curve (cell unchanged since): RVNM 381 mV and WINM 20.1 uA with ff MOS and wcs passives at 85 C, RVNM 394 mV and WINM 8.4 uA with ss MOS and bcs passives at 0 C. Window after the sense-time change, nominal runs at 85 C (the sampled runs of that `signoff sim` ran past their time-out, since they ran at low priority beside CI): ff MOS with wcs rppd and cmim, code 4, high 337 mV, low 262 mV at 0.8 V and 415 and 300 mV at 1.0 V; ss MOS with bcs passives, code 5, high 259 mV, low 235 mV at 0.8 V and 304 and 372 mV at 1.0 V. No block stopped working |
| Trim slices of the CI macro runs, 0.8 V, 27 C, no mismatch | passing codes and trimmed code: tt, ff_hot and fs_hot 2 to 7, code 4; ss_cold and sf_cold 3 to 7, code 5; over the 250 window samples the code was 4 at tt, ff_hot and fs_hot and 5 at ss_cold and sf_cold in every sample |
| Sense offset, tt, 85 C, seeds 1 to 10, block deck | 0.8 V: mean -4.4 mV, sigma 8.3 mV; 1.0 V: mean -4.6 mV, sigma 10.5 mV; each seed moves 5 mV or less between the supplies (seed 10: -21.6 and -26.5 mV) |
| Column, `signoff run signoff/gulf_column.toml` | DRC clean, LVS match (178 devices), column_errors 0 at tt, ss_cold and ff_hot on the extracted column, layout fault caught; extracted bitline wiring RBL 21.6 fF, WBL 14.5 fF, WBLB 13.2 fF, the amplifier's reference input INI 9.0 fF (CI run of commit 36d8002; wiring from `signoff extract`) |
| Time-step check on the extracted column, ss_cold, 0.8 V, commit ef210e2: `python3 benches/step_check.py FOLDER 3` | CI settings against a 20 ps step limit, one write and one read: t_access 8.6165 against 8.5899 ns, wordline low to PRE_B 2.1819 against 2.1850 ns, to WEN 2.0803 against 2.0733 ns; with KLU (2026-12-26, the same circuit) the CI settings gave the same three figures to 0.1 ps, and trtol 3 with KLU 8.6611, 2.1531 and 2.0622 ns |
| Time-step check under trapezoidal integration, circuit of commit b0de12e (2026-12-27): `python3 benches/step_check.py FOLDER 3` in folders of macro runs at ss_cold, 0.8 V and ff_hot, 1.0 V | CI settings (trap, trtol 1, reltol 1e-3, KLU, 2 ns step limit) against a 20 ps step limit, one write and one read: ss_cold t_access 8.5974 against 8.5867 ns, wordline low to PRE_B 2.1757 against 2.1837 ns, to WEN 2.0633 against 2.0730 ns; ff_hot 2.2072 against 2.2056 ns, 0.3795 against 0.3824 ns, 0.3872 against 0.3872 ns. Gear at the same settings, on the same plan and deck: ss_cold 8.6165, 2.1819 and 2.0803 ns, ff_hot 2.2086, 0.3802 and 0.3838 ns; gear with a 20 ps step limit 8.5899, 2.1850 and 2.0733 ns and 2.2109, 0.3822 and 0.3878 ns |

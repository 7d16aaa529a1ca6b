Gulf design review
==================

The plan was reviewed twice by reading it against the specification, without
simulation. Each finding below gives the failing case, its severity, the fix
taken into the design and the test or run that covers it. The status of each
check, with its latest result, is kept in the review table of the docs folder.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Write margin taken with the write port off: at sf_cold, 0.8 V, WINM
       is largest where writing is hardest, so the winm row cannot fail.
     - high
     - WINM on a write curve (WWL high, the swept node's bitline pulled low
       through gulf_wdrv, one crossing); WVNM on the write-port curve.
     - pytest curve shapes; winm row at sf_cold
   * - DR2
     - Wordline end, precharge, write enable and latch opening all on CLK
       fall: a written cell sees WWL high with both bitlines at VDD.
     - high
     - Flops at CLK rise, self-timed wordline pulse, WEN and precharge after
       the wordline is low.
     - macro bench gaps, rows interlock_precharge and interlock_write_enable
   * - DR3
     - Cell read-current spread left out of the window and absorbed by a
       per-sample trim on the measured cell.
     - high
     - Read stack of 4.6 times minimum area; swing of at least 400 mV; trim on
       rows 0 and 15, window on rows 7 and 8.
     - window bench
   * - DR4
     - One sense time in the model puts the '0' swing about 45% high.
     - medium
     - t_read and t_leak from the column transient.
     - model_window: missed after four recorded attempts, 39.5 mV at 0.8 V
       and 18.6 mV at 1.0 V at tt (model bench, 2026-12-26); pending
   * - DR5
     - N-curve end crossings decided by sub-pA currents at ss_cold.
     - medium
     - Sweep from -0.1 V to VDD + 0.1 V.
     - ncurve at both cold corners
   * - DR6
     - EN not captured: a runt write or a write of stale data.
     - high
     - EN captured at CLK rise with WE, A and D.
     - standby bench, row retention at every corner
   * - DR7
     - Trim midpoint a full step off; gaps and single codes accepted.
     - medium
     - One full step budgeted; FAIL on a gap, on fewer than two passing codes
       or on a failing re-read.
     - trim rule in gulf/column_slice.py with its tests; trim FSM bench:
       20 cases with codes typed by hand pass, trim_bench_failures 0; the
       planted midpoint_rounded_up fault gives 10 failures (trim bench,
       2026-12-26)
   * - DR8
     - VREF settling never tested; a transmission-gate mux cannot pass taps
       near VDD.
     - high
     - 3:8 decode into one level of PMOS pass gates; t_wake at most two
       cycles.
     - standby bench, row wake
   * - DR9
     - Bench failures that print plausible figures.
     - high
     - Patterns by real writes or initial conditions with uic, every storage
       node checked before sensing, exit non-zero on a wrong bit or a failed
       run.
     - pytest cases feeding each bench script a failed run
   * - DR10
     - Read window never judged cold.
     - medium
     - Rows window_high_cold and window_low_cold at ss_cold and sf_cold.
     - window bench
   * - DR11
     - StrongARM kickback left out of window, budget and model.
     - high
     - Offset taken in situ on the real RBL with VREF loaded by 16 sense
       amplifiers; kick cancellers on both inputs and a 12 fF cmim on each
       amplifier's VREF input (the local sample switch planned here was
       dropped in the third review, R3-3).
     - window bench, margin of the real read; the model bench measures the
       kicks at the decision, -47 mV on RBL and -60 mV on VREF at tt,
       0.8 V (2026-12-26)
   * - DR12
     - CI time underestimated by a factor of three or more.
     - medium
     - Shared runs, macro runs first, time points set by the events.
     - CI log timings: not met, 91 min and 699 CPU-minutes on 8 cores (CI,
       commit a9638e8); the analysis is in the design failures, CI time

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - The trim search waits its settle cycle with EN low, so the string
       switches off at every code step and row 15 is sensed against an
       unsettled VREF.
     - high
     - The FSM holds EN high through the whole search and uses a discarded
       read as the settle cycle; the behavioural macro returns wrong data
       when t_wake or code settling is violated.
     - trim FSM bench: the behavioural macro returns wrong data on a read
       without its settle cycle or with EN low, and counts EN-low captures
       during the search; all 20 cases pass, 0 failures (trim bench,
       2026-12-26)
   * - R2-2
     - The window bench drives RWL from a source, 1 ns earlier than the
       decoder at ss_cold, which overstates the '0' side by about 100 mV.
     - high
     - The window and trim slices drive only CLK and the input pins; RWL,
       PRE_B and SAE come from the transistor control, decoder and sense
       delay, with the other 15 columns' gate loads as capacitors.
     - window bench
   * - R2-3
     - The reference follows the clocked EN copy, so it stays on when CLK
       stops before EN falls.
     - high
     - gulf_ctrl drives REF_EN from the EN pin or an access in progress, with
       no clock in the path.
     - standby bench, which stops CLK before EN falls
   * - R2-4
     - WINM taken near the end point reports the triode current of the
       access and pull-down devices, not the fight with the pull-up.
     - high
     - The least current is taken only where the swept node lies above the
       other storage node.
     - pytest case with a lower end-point current; winm row

Review of the first landed circuit
----------------------------------

The netlists, benches and waveforms of the first landed circuit were read
after a whole CI run, and failing decks were run again with one setting
changed. The results name the runs listed in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - RV1
     - Window slice, tt, 85 C, 0.8 V: the held '1' RBL fell 205 mV as SAE
       rose, below VREF before Q moved; the bench read the levels before
       the kick.
     - high
     - StrongARM kick cut at its cause; the window is the margin of the real
       read, an offset in series with the SA's reference searched per side.
     - window bench at every corner; RBL moves -3 to +61 mV from SAE to the decision on a held '1' (tt, 85 C, 0.8 V, before the sense-time change); every window sample reads right; window_high met, mean - 3 sigma at least 209 mV (sf_cold, 0.8 V); window_low met, at least 211 mV (ff_hot, 1.0 V) (CI, commit 390d2e5)
   * - RV2
     - Macro, ff_hot, 0.8 V: WEN fell -0.60 to +0.23 ns from the wordline's
       end in identical cycles; 6 of 10 macro runs and 54 of 200 window runs
       stopped with 'timestep too small'.
     - high
     - The 45-stage inverter chain replaced by two replica wordlines; solver
       options set once in signoff/gulf.toml (gear, trtol 1, reltol 1e-3;
       trapezoidal with the same trtol and reltol, and KLU, since stage 5:
       design failures, CI time);
       no retry, a stopped run fails.
     - pytest case on tests/cases/benches/stalled_ctrl.sp (fails, never
       retried); one write and one read against a 20 ps step run; the pytest case passes; one write and one read at ff_hot, 0.8 V agree with a 20 ps step run within 3 ps (interlock gaps) and 1 ps (access) on the final circuit; in the CI run of commit 390d2e5 the fs_hot, 1.0 V macro run stopped with 'timestep too small' at 249.925 ns, at the CLK rise of cycle 6: ngspice's PULSE source set no breakpoint at that edge's end, and the first step spanned the whole edge (design failures, Benches). With CLK as a PWL, every macro, window and standby run of the CI run of commit a9638e8 went through, func_corners met with 0 bit errors in all ten runs, interlocks at least 0.41 and 0.35 ns (ff_hot, 1.0 V)
   * - RV3
     - Offset deck with an ideal 0.15 ns SAE: 49 of 132 search steps judged
       Q between 10 and 90% of VDD.
     - high
     - The margin search of RV1 with the real SAE from gulf_sedelay loading
       16 SAs; a step whose output is not near a rail fails the run.
     - window bench; every margin step is judged against a rail, and the search halves until right and wrong lie within 2 mV; a read whose SAE is still high at the slice's end is judged at its wordline's fall. Every cold run gave a value in CI: window_high_cold met, 211 mV at sf_cold, 0.8 V; window_low_cold met, 134 mV at ss_cold, 0.8 V
   * - RV4
     - SAE driver sized for 50 fF against about 180 fF: 1.94 ns from 10 to
       90% at tt, 2.73 ns at ss.
     - medium
     - Driver sized for 16 SAs and the wire, the load stated beside it.
     - gulf_sedelay into 16 gulf_sa at ss_cold; 0.19 ns from 10 to 90% at ss_cold, 0.8 V, in the slice; 0.21 ns into a plain 180 fF (block runs); 0.26 to 0.27 ns at ss_cold, 0 C, 0.8 V in the window slice once the output latch's gating devices added 4 um of SAE gate a SA (signoff sim, 2026-12-26)
   * - RV5
     - 22 seeds, tt, 85 C, 0.8 V: offset mean +9.6 mV, sigma 9.9 mV; the
       same seeds moved 10 to 13 mV at 1.0 V.
     - medium
     - The sample switch and its half-width dummy removed, equal input
       loads, the offset recorded against VDD at fixed seeds.
     - window rows at 0.8 and 1.0 V; seeds 1 to 10, tt, 85 C: sigma 8.3 mV at 0.8 V and 10.5 mV at 1.0 V, each seed moving 5 mV or less between the supplies; 3 sigma is 25 and 31 mV against the plan's 24 mV; window rows as RV1
   * - RV6
     - Every trim slice at 0.8 V, 27 C: '1' at VDD + 15 mV, '0' at 0 V, every
       code passes and the trim gives code 3 on every die.
     - high
     - SAE timed by a replica read stack; code switches at the rails. Since
       the sense-time change the '0' bitline ends below the amplifier's input
       range, the lowest codes fail the '0' read at that edge, and the trim
       slice reads its '0' edge through the amplifier; span 0.2 to 0.9 VDD.
     - passing and trimmed codes of each corner in the status table;
       nominal trim slices of the CI macro runs at 0.8 V, 27 C: codes 0 and 1 fail at tt, ff_hot and fs_hot (trim code 4), codes 0 to 2 at ss_cold and sf_cold (trim code 5); every window sample took the same code as its corner's nominal; untrimmed stretch rows met, least 163 mV below the mid-code reference (CI, commit 390d2e5)
   * - RV7
     - The wake row reported 117 to 120 ns, the time to the first read's
       SAE; the PMOS sample switch parked the sample node near the PMOS threshold voltage, the lowest level a PMOS switch passes.
     - medium
     - No sample switch; VREF, the node the SA compares, is a low-impedance
       tap; t_wake taken on it.
     - wake row at every corner; wake met at every corner, 24.0 to 28.9 ns (CI)
   * - RV8
     - A write followed by a read of the same row was never run; the write
       predecode line raced the wordline enable by about two stages.
     - medium
     - WLEN starts four stages after the access clock; the standby bench
       writes a row with its inverse and reads it in the next cycle, then
       writes it back and reads it.
     - retention row at every corner; retention met, 0 bits at every corner (CI)
   * - RV9
     - The fresh-clone CI took 82 min on 8 cores and 465 CPU-minutes, with 6
       macro runs stopping early.
     - medium
     - A 2 ns step limit while nothing switches; in the slices the other 15
       columns' sense amplifiers are one copy with every kit device at m = 15
       (their matching does not reach the tested column; the margins moved
       by under 1.5 mV at ss_cold); the margin steps restart from the state
       just before SAE, with the control and decoder nets replayed from the
       full slice's read at zero offset; saved nodes only.
     - CI wall and CPU time in the README; not met: 91 min wall and 699 CPU-minutes on 8 cores (CI, commit a9638e8); the analysis is in the design failures, CI time
   * - RV10
     - `make test` on a fresh machine failed: pytest was not installed.
     - low
     - make sets up build/venv from requirements.txt; .ci/run calls
       `make test`.
     - the CI run of commit 390d2e5 in a fresh clone with an empty HOME: make set up build/venv, pytest 290 passed, both configurations ran (gulf OPEN, gulf_column PASS)

Review of the changed plan
--------------------------

The changes to control timing, sense path and trim span (doc/plan_changes.md)
were reviewed by reading them against the specification, with small ngspice
runs of kit devices alone (switch resistance at tt, ss, sf and fs, 0 to
85 C, and a read-stack against inverter-chain timing proxy). The findings and
the fixes taken into the design follow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - sf, 0.8 V, trimmed at 27 C, read at 0 C: the '0' level at SAE sits
       78 mV above tt, because the read stack is NMOS only while the
       inverter chain averages both types. The trim lands on code 5 and
       leaves 26 mV less offset on the '0' side.
     - high
     - SAE delay stages whose slow edge is set by an NMOS stack like the
       read stack, so the '0' level at SAE follows the die's read current.
       The span is placed with the '0' level near code 1 or 2 at tt and
       code 7 high enough that the midpoint keeps the '0' side. The
       midpoint rule itself is the specification's.
     - window_low and window_low_cold rows (sf_cold included)
   * - R3-2
     - ss, 0 C, 0.8 V, codes 0 to 2 of the lowered span: a PMOS pass near
       0.4 V has several megaohm-micrometres of on-resistance, so VREF
       neither settles within a cycle nor recovers from the kick.
     - medium
     - The code switches sit at the rails: the code shorts rppd units at
       the top of the string through PMOS to VDD or at its bottom through
       NMOS to VSS, and VREF is one fixed tap.
     - wake row and the window rows at ss_cold
   * - R3-3
     - ss, 0.8 V, codes 1 to 3: a transmission-gate sample switch barely
       conducts near mid-rail, so the sample node keeps part of the last
       kick while the bitline is precharged hard.
     - medium
     - The sense amplifier compares RBL with the low-impedance VREF of
       R3-2, or its sample switch is shown to settle at ss_cold at every
       code.
     - window rows at ss_cold
   * - R3-7
     - Every read: the sample switch's NMOS opens one inverter after the
       tail turns on, so part of the kick reaches VREF, by an amount that
       depends on the code.
     - low
     - Any switch on an input opens before the tail conducts.
     - window rows
   * - R3-4
     - The CI budget summed at the plan's own targets is 292 CPU-minutes,
       over the 250 that lets a 2-core machine finish in 120 minutes.
     - medium
     - Window samples at about 30 s, macro runs under 10 minutes, the
       points per cycle measured with trtol = 1 before the run counts are
       fixed. The macro bench trims on a column slice, as before, not
       inside the macro run.
     - CI wall and CPU time in the README
   * - R3-5
     - Any read: a replica of the write wordline does not track the read
       wordline, which carries about twice the gate area.
     - medium
     - Two replicas in gulf_rowdec, one on the write enable buffer loaded
       like a write wordline and one on the read enable buffer loaded like
       a read wordline; gulf_ctrl waits for both to fall.
     - rows interlock_precharge and interlock_write_enable at every corner
   * - R3-6
     - EN captured low while CLK rises could leave a runt access clock if
       the gate used the flop's output.
     - medium
     - No change: the access clock already takes EN from the EN flop's
       master latch, which is transparent while CLK is low and closed while
       it is high. The standby bench now holds WE high with D unlike the
       stored word while EN is low across CLK edges.
     - retention row

Review of the sense time and span
---------------------------------

The later SAE, the 0.2 to 0.9 VDD span and the trim's '0' edge read through
the amplifier (doc/plan_changes.md, section Trim span and sense time) were
reviewed after they were built and run, by one reviewer who got only the
specification, that section and the cells. The reviewer ran the slice deck
with the production search (row 15, then row 0, at each code) at tt, ss, sf
and ff, 0 to 85 C, 0.8 and 1.0 V, without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - ss, 27 C, 0.8 V, code 2 (0.314 V): the '0' read resolves at 9.77 ns,
       after the read wordline's fall at 9.63 ns, and Q is right at the end
       of the cycle. The bench fails code 2 and trims to code 5, while a
       search that samples Q at the next clock edge would pass it and trim
       to code 4. The '0' edge is a timing edge near the input range.
     - medium
     - One strobe for the bench, the trim FSM and the production procedure:
       a read counts only if it is decided by the wordline's fall. The
       benches judge there; the FSM, built since, samples Q at the next
       CLK rise and so does not.
     - closed with RV11: the output latch now takes the decision only while
       SAE is high, and the trim strobe check found the bench's and the FSM's
       verdicts equal in all 80 reads (ss, 27 C, 0.8 V, codes 2 and 3, ten
       seeds, both load patterns, commit 4f191b4)
   * - R4-2
     - ff, 85 C, 1.0 V: the '0' bitline at the decision is 0.29 to 0.34 V,
       above the input-range edge (0.17 to 0.24 V at ff), so the '0' side
       follows the cell's read current again there. A 3 sigma slow cell at
       code 4 keeps about 100 mV.
     - medium
     - No circuit change: the window rows draw cell mismatch in every
       sample, so they see this spread. The plan's claim of a few
       millivolts die to die holds at tt, ss and sf only.
     - window rows at ff_hot, 1.0 V, 20 samples (CI)
   * - R4-3
     - Any read that does not resolve: the output latch is not reset
       between reads, so Q keeps the previous read. A search that reads
       the zeros row twice in a row would count an unresolved read as a
       pass.
     - low
     - The trim search reads row 15 before row 0 at every code, written
       into the requirements of the FSM.
     - rtl/gulf_trim.sv reads row 15 before row 0; the trim bench's macro
       returns wrong data for a read without its settle cycle, and a bench
       case with only row 0 misreading trims as typed (trim bench,
       2026-12-26)
   * - R4-4
     - tt, 27 C, 0.8 V: the codes measure 0.159 to 0.697 V, 4% short of
       (2 + k)/10 of VDD at code 7 (23 mV), against the comment's same
       error at every code. The trim gives code 4 or 5 at every corner.
     - low
     - Comment corrected; the read-error model takes the measured code
       table.
     - gulf_ref comment; the model bench prints r(code) from the
       reference's operating points (0.199 to 0.871 of VDD at tt, 0.8 V)

Cases that showed no fault: access at ss, 0 C, 0.8 V (6.91 ns for a '0' and
6.22 ns for a '1' at code 4, in the slice); code 7 against the '1' bitline
with hot leakage (0.886 V against 1.015 V at ff, 85 C, 1.0 V); the kick on
VREF (7 to 9 mV at 0.8 V, 16 mV at 1.0 V); SAE about 0.9 ns after the read
wordline at tt.

Review of the landed stage 2 and 3 circuit
------------------------------------------

The cells, the slice and window benches, the model, the trim FSM and the
pending list of commit 02a34cf were read, with waveforms from window runs and
slice decks cut from them at seed 1. The fixes are described in
doc/plan_sense_time.md.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - RV11
     - Trim slice, ss, 27 C, 0.8 V, code 2: the '0' read still undecided
       when its wordline fell, PRE_B falling with SAE high, and Q settling
       1.2 ns after SAE fell. The benches trimmed ss dies to code 5, the
       FSM to code 4.
     - high
     - The output latch's set and reset devices conduct only while SAE is
       high; SAE falls with the replica read wordline, before PRE_B. The
       benches judge Q 0.1 ns after SAE has fallen through 10%.
     - trim strobe check (benches/strobe.toml: the trim slice run on to the next CLK rise at ss, 27 C, 0.8 V, codes 2 and 3, ten seeds, the other columns reading all '0' and then all '1'): every one of the 80 reads was right, and the bench's and the FSM's verdicts agreed in all 80, disagreements 0 (signoff sim, 2026-12-26, commit 4f191b4)
   * - RV12
     - In the CI's window runs the '0' bitline lay up to 136 mV above VREF
       at SAE's 10% point (ff_hot, 1.0 V); the replica bitline started
       0.25 to 0.82 ns before the read wordline.
     - high
     - The replica bitline starts from the replica read wordline, with four
       read stacks and 112 read-port diffusions of load; the span moved to 0.60 to
       0.95 of VDD. The window bench prints the gap at SAE's 50% point on
       each side, and four rows hold both at 50 mV in every sample.
     - window bench in the CI run of commit 4f191b4: the '0' gap at SAE's 50%
       point at least 113.2 mV in every sample (sf_cold, 0.8 V, 85 C) and
       150.5 mV at 0 C, the '1' gap at least 222.9 mV (ff_hot, 0.8 V); the
       window rows' mean - 3 sigma at least 156.9 mV above and 283.7 mV below
       the reference at 85 C. Sample 7 at sf_cold gave no value there (its
       trim slice's operating point failed), mended since; the gap rows rest
       on 19 of 20 samples at sf_cold
   * - RV13
     - VREF rose 87 mV within 0.3 ns of SAE's rise as the 16 amplifiers
       fired on it; the benches tied the other 15 amplifiers' inputs to VDD.
     - high
     - Each amplifier's reference input reaches its pair through 50 kOhm
       of rhigh onto a 29 fF cmim (INI), equal to the RBL's capacitance. The
       other 15 amplifiers sit on a stand-in bitline read all '0' (the worse
       pattern at tt), named in each bench's output.
     - trim strobe check of RV11: the tested amplifier's INI moved 40.7 to
       48.0 mV from SAE's 50% point to its decision with the other columns
       reading all '0', and 40.9 to 48.0 mV reading all '1' (ss, 27 C, 0.8 V,
       ten seeds, commit 4f191b4): its own kick, which the equal
       capacitance on RBL matches, and 0.3 mV from the pattern. Window bench
       at tt, 85 C, 0.8 V with 100 kOhm: '0' gap 224.7 mV with the others
       reading '0' and 230.1 mV reading '1', '1' margin 232.9 and 228.7 mV
       (signoff sim, 2026-12-26)
   * - RV14
     - The trim's margin search lowered only the tested amplifier's
       reference, so the load amplifiers sat at the code-7 level (0.697 V)
       while the edge was found near 0.3 V.
     - medium
     - The '0' edge is searched with a source between the string's tap and
       VREF, so all 16 amplifiers see each level as a code at that level
       would give it.
     - pytest cases on the trim (the shift source, its nets left free at
       the operating point); every code passed the trim at every corner
       in the design runs, and direct reads at codes 2 and 3 (ss, 27 C,
       0.8 V, ten seeds) all read right, as the trim's edge below code 0
       says; tt was not run directly
   * - RV15
     - model_window missed by 39.5 mV at tt, 0.8 V: the model added the '1'
       kick to the '0' level, took VREF's kick at one instant and its offset
       spread from amplifiers on ideal sources.
     - medium
     - Levels at SAE's 50% point, the differential kick on the '1' side
       only, and the '0' side from a decision time measured on one column;
       the offset copies' inputs loaded like RBL and INI.
     - model_window met in the third attempt of a new series: 3.75 mV at
       both 0.8 and 1.0 V at tt; model_offset 7.4 mV (limit 8) with the
       copies' inputs loaded like RBL and INI (model bench, commit 76ad995);
       pytest case on a synthetic decision-time curve with a known edge. The
       model's log10 P_bit at tt is -16.2 at 0.8 V and -45.4 at 1.0 V. On
       the extracted column (model sweep at commit ef210e2) model_window is
       3.8 mV at 0.8 V and 7.5 mV at 1.0 V, but at ss_cold, 0.8 V, code 3
       the model gives P_bit 5.6e-4, where the cold window rows hold 143 mV
       in every sample (CI 36d8002): its '0' side takes the spread of the
       read current at sense time (sigma 49 mV), while the decided '0'
       margin moved by 3.4 mV (sigma) over the ten samples. The model's
       corner agreement is not met.
   * - RV16
     - The production procedure claimed the window rows with the stored code
       on ss dies and gave codes that the runs did not find.
     - low
     - doc/production.md and the datasheet rewritten from the final run.
     - the documents read against the CI run named in the README
   * - RV17
     - The extracted column in no whole-circuit run; CI at 91 to 99 of its
       120 minutes.
     - high
     - signoff/gulf.toml lists the drawn column with its layout key, and
       every whole-circuit bench simulates it extracted, in the macro's 16
       places and in a slice's one column. The levels keep only the wire
       outside the columns, the replica wordlines carry 16 columns'
       extracted wordline wire, a slice carries only the wordline drivers
       of the rows it reads, and the slices start their operating point at
       the reference's own. Long runs print a heartbeat.
     - CI run of commit 36d8002 (README): SIGNOFF PASS on the extracted
       column, every row met, column_in_macro off the pending list; the
       extracted and schematic columns compared in doc/review.md. CI time
       not met after three attempts: 114 min of wall time and 857
       CPU-minutes on this machine, against 60 min (143.7 min at commit
       daa4024); the levers and their effects are in doc/failures.md, CI
       time

Review of the plan for one decision at sense time
-------------------------------------------------

The changed plan (doc/plan_sense_time.md, as first written) was reviewed by
one reviewer who got only the specification and that plan, with small
ngspice runs of kit devices alone. The plan gave no amplifier or switch
sizes, so the reviewer assumed a transmission-gate mux and a small
StrongARM of its own. Its findings, and what was done with them, follow.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R5-1
     - A mux switch at a mid-rail tap feeding 16 x 30 fF behind 100 kOhm:
       130 ns to settle within 2 mV at tt, code 3, and 444 ns at ss_cold.
     - high
     - None needed in the circuit: the tap is fixed and wired straight to
       VREF, and each code closes one switch at each rail, as built since
       the second circuit. The plan now says so. The wake is now taken on
       the SA's INI node.
     - standby bench: the wake, now taken on column 0's INI, 44.6 to 44.8 ns at sf_cold and 54.3 to 55.6 ns at ss_cold, 0.8 V (signoff sim, 2026-12-26, commit 4f191b4; 60 and 76 ns at tt and ss_cold with 100 kOhm); wake met at every corner in the CI run
       of commit 4f191b4, 35.1 to 55.6 ns (ss_cold)
   * - R5-2
     - With the '1' level above the top code the midpoint depends only on
       the lowest passing code: code 3 at 0.538 V, and a '0' gap of 23 mV
       for a 3 sigma slow cell at 0.8 V.
     - high
     - The span moved up a step (code 3 is 0.576 V at 0.8 V) and SAE comes
       later, so the '0' level at sense is near 0.35 V at tt, 85 C.
     - window bench in the CI run of commit 4f191b4: the '0' gap at SAE's 50%
       point at least 113.2 mV in every sample (sf_cold, 0.8 V, 85 C) and
       150.5 mV at 0 C, the '1' gap at least 222.9 mV (ff_hot, 0.8 V); the
       window rows' mean - 3 sigma at least 156.9 mV above and 283.7 mV below
       the reference at 85 C. Sample 7 at sf_cold gave no value there (its
       trim slice's operating point failed), mended since; the gap rows rest
       on 19 of 20 samples at sf_cold
   * - R5-3
     - ss, 0 C, 0.8 V: references at 0.42 to 0.50 V decide in 3 to 8 ns or
       not at all, so a code that passes at 27 C can fail cold.
     - medium
     - The span starts at 0.461 V and the trimmed code is 3 (0.576 V).
     - cold window rows in the CI run of commit 4f191b4: mean - 3 sigma
       203.4 mV below the reference at ss_cold, 0.8 V, 0 C and 182.7 mV
       above it at sf_cold; the trim took code 3 on every sample
   * - R5-4
     - A bench that reads row 0 again and again passes an undecided read,
       which the FSM, reading row 15 first, fails.
     - medium
     - Every slice reads its '1' row before its '0' row, and the output
       latch starts against the first read's bit, so an undecided read fails
       in the bench as in the FSM.
     - pytest case on the latch's starting state; the trim strobe check of RV11 (0 disagreements in 80 reads)
   * - R5-5
     - 0.5 x 34 um of rhigh is 110 kOhm in the kit's model, and the time
       constant 2.0 to 4.9 ns over the corners, not 3 ns.
     - low
     - The resistor is now 15.5 um, about 50 kOhm (100 kOhm took the wake
       to 76 ns at ss_cold); the comment gives 2 to 4.5 ns with INI's gates.
     - gulf_sa comment
   * - R5-6
     - The 4% shortfall cannot come from switches that carry no current.
     - low
     - The head switch and one code switch at each rail carry the string's
       current (about 1.2 kOhm of 30 kOhm); the benches take the reference
       from an operating point at each read's own corner and supply.
     - r(code) from the reference's operating points, 0.583 to 0.919 of VDD
       at 0.8 V and 0.589 to 0.930 at 1.0 V (tt, 27 C, model bench,
       2026-12-26, commit 4f191b4): 2.8 to 3.3% short at 0.8 V and 1.9 to
       2.1% at 1.0 V. The window and gap rows take the reference at each
       read's own supply and corner, so this shift is inside them.

Review of the landed stage 4 and 5 circuit
------------------------------------------

Commit 50644f5 was read with a fresh-clone CI run of it. The findings taken
into the design so far follow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV20
     - i_read, e_zero and e_one came from a deck that replayed the compared
       read, so the model's windows were its margins whatever C_RBL, I_read
       or I_leak.
     - high
     - Every parameter from block runs without that read.
     - pytest moving them; model_window (README)
   * - RV22
     - The datasheet gave a 6.9 ns read, leakage alone whenever EN is low,
       and margins at the decision as read windows at sense time.
     - medium
     - Corrected to the final run's figures and wording.
     - the datasheet read against that run

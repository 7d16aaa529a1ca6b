# Gulf

Gulf is a 16-word by 16-bit 8T SRAM hard macro for the always-on sensor hub of
an imaging chip, on IHP SG13G2 with sg13_lv MOS only. It runs from one supply
of 0.8 to 1.0 V over 0 to 85 C and reads in 15 ns at 0.8 V. Each column senses
its single-ended read bitline with a StrongARM against one reference, which is
cut from an rppd resistor string by a 3-bit CMOS code and trimmed once per die
in production. Cell stability is judged by leakage-current N-curves.

Every block is a hand-written SPICE subcircuit in cells/. The two regular
levels, gulf_column and gulf_macro, are typed out by cells/make_levels.py,
which is committed beside them. The column is also drawn (layout/column.py).
signoff extracts it, and every whole-circuit bench (macro, standby, window,
trim and model) simulates the extracted column in its 16 places in the macro,
or in the one column of a slice. The levels add only the wire that lies
outside the columns (gulf/wires.py). The column is also signed off on its own
(signoff/gulf_column.toml), with a write and read bench of its own.

## Block diagram

```
 CLK EN WE A[3:0] D[15:0]                       TRIM[2:0]
   |   |  |    |      |                             |
 +-v---v--v----v------v---+      REF_EN      +------v------------+
 | gulf_ctrl              |----------------->| gulf_ref           |
 | flops at CLK rise,     |                  | rppd string, code  |
 | wordline pulse,        |  PRE_B WLEN WEN  | switches at the    |
 | interlocks             |  SAE_S           | rails, fixed tap   |
 +--+-----^--+------------+                  +---------+----------+
    |     |  | SAE_S                                   | VREF (16 SAs)
    |     |  +-v------------+                          |
    |     |  | gulf_sedelay |---- SAE ------+          |
    |     |  +--------------+               |          |
 +--v-----+------+  WWL[15:0], RWL[15:0]  +-v----------v---------------+
 | gulf_rowdec   |======================> | 16 x gulf_column            |
 | 4:16 decode,  |                        |  16 x gulf_bitcell (8T)     |
 | WWL and RWL   |                        |  gulf_precharge, gulf_wdrv  |
 | drivers, two  |                        |  gulf_sa (StrongARM, latch) |--> Q[15:0]
 | replica lines |                        +-----------------------------+
 +---------------+
```

A CLK rise with EN high starts one access. The wordline pulse is timed by
seven long-channel stages; two replica wordlines (one loaded like a write
wordline, one like a read wordline) tell gulf_ctrl when every real wordline
has fallen, and only then does WEN end and precharge return. On a read the
replica read wordline (RREP) also starts gulf_sedelay's replica bitline, so
SAE rises a fixed fraction of the '0' bitline's swing after the real
wordline, and SAE falls with RREP, before precharge returns. Each sense
amplifier compares RBL with its own copy of VREF behind 50 kOhm, so the
other amplifiers' kicks on VREF do not reach it while it decides, and its
output latch takes the decision only while SAE is high. REF_EN is high
while the EN pin is high or an access is still running, with no clock in its
path, so the string switches off when EN falls even with CLK stopped.

## Results

Figures from the fresh-clone run of `.ci/run` on 2026-12-26 at commit 4f191b4
(`signoff run` of signoff/gulf.toml, on the schematic), except the two model
rows, which come from the model bench at commit 76ad995 (tt, 0.8 and 1.0 V).
That run ended in SIGNOFF FAIL on two items, both mended since:

- Sample 7 at sf_cold failed its trim slice's operating point at 27 C, so its
  four window runs gave no value, and the window and gap rows at sf_cold
  rest on 19 of 20 (and 9 of 10) samples. The slices' flops now start on
  their first cycle's levels. With that, the trim slice's operating point
  converged for all 100 samples checked (five corners, seeds 1 to 20), and
  sample 7's four window slices converged too.
- The planted narrow input pair stopped the model bench instead of failing
  model_offset. The offset deck now reaches 120 mV, and the fault fails the
  row at 17.7 mV.

Commits after 4f191b4 change the trim's search (each code judged at its own
level), the margin searches' start (the gap at sense time) and resolution
(4 mV), the data flops' place (beside the columns) and the slices' starting
state. On the tt window run at 0.8 V, 85 C they moved every figure by at most
1.1 mV, and the tt macro run at 0.8 V gave the same figures. The final commit
was not run through a whole `.ci/run` here; its verdict is CI's. The column is
drawn and signed off on its own (signoff/gulf_column.toml, extracted, SIGNOFF
PASS at commit 4f191b4's layout in a `signoff run` of 2026-12-26), but the
macro, standby and window benches still simulate the schematic column, with
the drawn column's extracted bitline capacitance as its wire load. Rows not
met, and parts not built yet, are listed with their reasons in
signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Writes and reads the pattern, typical corner alone | at most 0 | 0 | bits | tt vdd=0.8 | 0 | 0 | met on the schematic |
| Zero bit errors at each corner, 0.8 and 1.0 V, 40 ns cycle, after trim | at most 0 | 0 | bits | tt vdd=0.8 | 0 | 0 | met on the schematic |
| Read access, clock edge to latched output, 0.8 V | at most 15 | 6.8642 | ns | ss_cold vdd=0.8 | 2.9231 | 6.8642 | met on the schematic |
| Read window above the trimmed reference, less sense offset, 85 C | at least 50 | 156.9 | mV | ff_hot temp=85 vdd=0.8, 3sigma of 20 samples | 156.9 | 223.4 | met on the schematic; at sf_cold, 0.8 V, 19 of 20 samples |
| Read window below the trimmed reference, less sense offset, 85 C | at least 50 | 283.7 | mV | ss_cold temp=85 vdd=0.8, 3sigma of 20 samples | 283.7 | 528.2 | met on the schematic; at sf_cold, 0.8 V, 19 of 20 samples |
| Stretch: untrimmed window above the mid-code reference, 85 C | at least 30 | 188.91 | mV | ff_hot temp=85 vdd=0.8 | 188.91 | 242.21 | met on the schematic (stretch) |
| Stretch: untrimmed window below the mid-code reference, 85 C | at least 30 | 335.23 | mV | ss_cold temp=85 vdd=0.8 | 335.23 | 588.96 | met on the schematic (stretch) |
| Read voltage noise margin, mean - 3 sigma of 40 seeds, 0.8 V | at least 100 | 315.07 | mV | fs_hot vdd=0.8, 3sigma of 40 samples | 315.07 | 444.9 | met on the schematic |
| Write current noise margin, mean - 3 sigma of 40 seeds, 0.8 V (the cell flips) | at least 0 | 4.821 | uA | ss_cold vdd=0.8, 3sigma of 40 samples | 4.821 | 23.84 | met on the schematic |
| Write current noise margin, typical mean of 40 seeds, 0.8 V | at least 0 | 12.594 | uA | tt vdd=0.8, mean of 40 samples | 12.594 | 12.594 | met on the schematic |
| Stretch: read current noise margin, mean - 3 sigma of 40 seeds, 0.8 V | at least 0 | 6.7004 | uA | ss_cold vdd=0.8, 3sigma of 40 samples | 6.7004 | 31.705 | met on the schematic (stretch) |
| Stretch: read current noise margin, typical mean of 40 seeds, 0.8 V | at least 0 | 18.055 | uA | tt vdd=0.8, mean of 40 samples | 18.055 | 18.055 | met on the schematic (stretch) |
| Standby supply current, reference and sense amplifiers off | at most 100 | 39.004 | nA | tt temp=27 vdd=0.8 | 39.004 | 39.004 | met on the schematic |
| Model against transistors: read window at typical, each side | at most 10 | 3.75 | mV | tt vdd=0.8 and 1.0 | 3.75 | 3.75 | met on the schematic (model bench at commit 76ad995) |
| Trim FSM: self-checking bench failures against the reference model | at most 0 | 0 | cases | tt | 0 | 0 | met |
| Trim FSM: unknown output bits after reset, in Icarus | at most 0 | 0 | bits | tt | 0 | 0 | met |
| Trim FSM through the kit's OpenROAD flow: routing violations | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Trim FSM: worst setup slack, slow and fast corners, 5% derate | at least 0 | 5.299 | ns | tt | 5.299 | 5.299 | met |
| Trim FSM: worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.187 | ns | tt | 0.187 | 0.187 | met |
| Cells and reads wrong after standby and each wake, EN edges in both CLK phases | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| EN rise to the SA's reference input within 2 mV of its settled level, at most two cycles | at most 80 | 55.554 | ns | ss_cold | 35.09 | 55.554 | met on the schematic |
| Read window above the trimmed reference, less sense offset, cold corners | at least 50 | 182.7 | mV | sf_cold vdd=0.8, 3sigma of 10 samples | 182.7 | 238.5 | met on the schematic; at sf_cold 9 of 10 samples |
| Read window below the trimmed reference, less sense offset, cold corners | at least 50 | 203.4 | mV | ss_cold vdd=0.8, 3sigma of 10 samples | 203.4 | 401.2 | met on the schematic; at sf_cold 9 of 10 samples |
| RBL above the SA's reference input at SAE's 50% point, '1' read, 85 C, every sample | at least 50 | 222.9 | mV | ff_hot temp=85 vdd=0.8, least of 20 samples | 222.9 | 276.8 | met on the schematic; at sf_cold, 0.8 V, 19 of 20 samples |
| SA's reference input above RBL at SAE's 50% point, '0' read, 85 C, every sample | at least 50 | 113.2 | mV | sf_cold temp=85 vdd=0.8, least of 19 samples | 113.2 | 281.8 | met on the schematic; at sf_cold, 0.8 V, 19 of 20 samples |
| RBL above the SA's reference input at SAE's 50% point, '1' read, cold corners, every sample | at least 50 | 226.1 | mV | sf_cold vdd=0.8, least of 9 samples | 226.1 | 277.8 | met on the schematic; at sf_cold 9 of 10 samples |
| SA's reference input above RBL at SAE's 50% point, '0' read, cold corners, every sample | at least 50 | 150.5 | mV | sf_cold vdd=0.8, least of 9 samples | 150.5 | 278.2 | met on the schematic; at sf_cold 9 of 10 samples |
| Wordline below 10% before PRE_B falls through 90%, every access | at least 0 | 0.4133 | ns | ff_hot vdd=1.0 | 0.4133 | 2.1471 | met on the schematic |
| Write wordline below 10% before WEN falls through 90%, every write | at least 0 | 0.3535 | ns | ff_hot vdd=1.0 | 0.3535 | 1.8347 | met on the schematic |
| Offset sigma of one sense amplifier over 16 copies, as the model takes it | at most 8 | 7.376 | mV | tt vdd=0.8 | 7.376 | 7.376 | met on the schematic |

The macro wrote and read the pattern with 0 bit errors in all ten runs, every
corner at 0.8 and 1.0 V. Read access was 6.86 ns at ss_cold, 0.8 V, and
4.38 ns at tt, 0.8 V. The wordline was low at least 0.41 ns before PRE_B fell
and 0.35 ns before WEN fell (ff_hot, 1.0 V); against a run with a 20 ps step
limit at ff_hot, 1.0 V the access time came within 3.5 ps and both gaps
within 0.6 ps. Every window sample that ran read right, and the trim found
every code passing and took code 3 on every sample. The '0' bitline lay at
least 113 mV under the amplifier's reference input at SAE's 50% point (sf_cold,
0.8 V, 85 C) and the '1' bitline at least 223 mV above it. In the trim strobe
check (benches/strobe.toml) the benches' and the trim FSM's verdicts agreed
in all 80 reads.

## Run times

Measured in the CI run of commit 4f191b4 on this 8-core machine, with eight
runs at a time. That run shared the machine with design runs (a macro run, a
model bench, the step check and part of the model sweep), about a fifth of
its CPU, and it stopped at the first failing configuration, so the column's
configuration did not run.

| Item | Runs | Each | CPU time |
|---|---|---|---|
| macro bench | 10 | 30 to 36 min | about 330 min |
| window bench | 250 | 158 s (median of the first 52) | about 660 min |
| whole `.ci/run` | | 156 min wall (9,359 s) | not printed, the script stopped before it |

Measured on one window sample's decks back to back, a sample of the final
commit costs about 101 CPU-seconds against 150 at commit 4f191b4 and 90 before
the sense-time change (doc/failures.md, CI time). From those parts the final
commit's CI is estimated at 800 to 830 CPU-minutes, about 105 min on this
machine, over the 91 to 99 min of stage 3 and far over the 40 min aimed at.
A 2-core machine would not finish it within CI's 120 minutes.

## Using it

You need ngspice, Magic, netgen, KLayout, Icarus Verilog, Yosys and
OpenROAD, the IHP SG13G2 kit under `$PDK_ROOT` (with `$PYTHON_EXE` naming a
Python that has the klayout module, for the layout script), the OpenROAD
flow scripts under `$FLOW_HOME`, Python 3 with venv, and `signoff`, the
project's sign-off command, on PATH. make sets up the Python packages of
requirements.txt in build/venv itself.

| Command | What it does |
|---|---|
| `make` | runs the whole macro at typical, 0.8 V: it trims itself on a column slice, writes and reads the pattern, and prints the results table |
| `make test` | runs pytest, draws the column, then `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make layout` | draws the column into build/layout/gulf_column.gds |
| `make model-sweep` | runs the model bench at every corner and supply and writes doc/model_sweep.md and .csv, failed runs listed |
| `make plots RUN=folder LABEL=text` | draws the datasheet's plots in doc/ from a `signoff run` folder and the model sweep |

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list
(signoff/pending), which `make test` prints at the end.

signoff prints a group of checks once all its runs are done, which takes
most of an hour for the benches. While it runs, `make` and `make test` print
each bench's own lines as they come, each with its run's name: every cycle of
a macro run as it ends, every access of a standby run, and each step of a
window sample (trim, reads, margin searches, figures).

## Files

| Folder | Contents |
|---|---|
| cells/ | one block a file; the two levels with their script |
| benches/ | the N-curve and column decks, the macro, standby, window and model benches, the trim FSM's bench and flow runs, the time-step check, the plot of the SA inputs, configurations of the crossing corners and of the trim strobe check, run outside CI |
| layout/ | the column's layout script, the LU.b and wide-metal spacing scripts |
| gulf/ | N-curve extraction, the column slice and trim rule, the levels' wire loads, the read-error model and its sweep, the datasheet plots, wave and ngspice helpers, the progress follower |
| rtl/ | the trim-search FSM |
| tb/ | its testbench, behavioural macro and reset test, for Icarus |
| flow/ | the FSM's configuration and script for the kit's OpenROAD flow |
| signoff/ | the locked limits, the two configurations and the pending list |
| tests/ | pytest cases; tests/cases/ holds inputs written here, tests/faults/ the planted faults |
| doc/ | datasheet, production trim procedure, design review, status of each finding, design failures, plan changes, model sweep, plots |

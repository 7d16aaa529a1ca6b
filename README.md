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

Figures from the fresh-clone run of `.ci/run` on 2026-12-28 at commit 2004df3
(`signoff run` of signoff/gulf.toml and signoff/gulf_column.toml, both
SIGNOFF PASS). Every whole-circuit row ran on the drawn column, extracted
with wire capacitance, in all 16 places of the macro or in the one column of a
slice; control, decoder, sense delay and reference are schematic, which is
why signoff's own status reads "met on the schematic" for them. The Circuit
column says what each row ran on. Rows not met, and parts not built yet, are
listed with their reasons in signoff/pending. The commits after it change
documents, plots and the pending list's wording only.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Circuit |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Writes and reads the pattern, typical corner alone | at most 0 | 0 | bits | tt vdd=0.8 | 0 | 0 | met | extracted column, schematic periphery |
| Zero bit errors at each corner, 0.8 and 1.0 V, 40 ns cycle, after trim | at most 0 | 0 | bits | tt vdd=0.8 | 0 | 0 | met | extracted column, schematic periphery |
| Read access, clock edge to latched output, 0.8 V | at most 15 | 8.6291 | ns | ss_cold vdd=0.8 | 3.6306 | 8.6291 | met | extracted column, schematic periphery |
| Read window above the trimmed reference, less sense offset, 85 C | at least 50 | 192.37 | mV | ff_hot temp=85 vdd=0.8, 3sigma of 20 samples | 192.37 | 405.52 | met | extracted column, schematic periphery |
| Read window below the trimmed reference, less sense offset, 85 C | at least 50 | 215.2 | mV | ss_cold temp=85 vdd=0.8, 3sigma of 20 samples | 215.2 | 483.16 | met | extracted column, schematic periphery |
| Stretch: untrimmed window above the mid-code reference, 85 C | at least 30 | 219.58 | mV | sf_cold temp=85 vdd=0.8 | 219.58 | 284.21 | met (stretch) | extracted column, schematic periphery |
| Stretch: untrimmed window below the mid-code reference, 85 C | at least 30 | 265.25 | mV | ss_cold temp=85 vdd=0.8 | 265.25 | 523.34 | met (stretch) | extracted column, schematic periphery |
| Read voltage noise margin, mean - 3 sigma of 40 seeds, 0.8 V | at least 100 | 315.07 | mV | fs_hot vdd=0.8, 3sigma of 40 samples | 315.07 | 444.9 | met | schematic cell |
| Write current noise margin, mean - 3 sigma of 40 seeds, 0.8 V (the cell flips) | at least 0 | 4.821 | uA | ss_cold vdd=0.8, 3sigma of 40 samples | 4.821 | 23.84 | met | schematic cell |
| Write current noise margin, typical mean of 40 seeds, 0.8 V | at least 0 | 12.594 | uA | tt vdd=0.8, mean of 40 samples | 12.594 | 12.594 | met | schematic cell |
| Stretch: read current noise margin, mean - 3 sigma of 40 seeds, 0.8 V | at least 0 | 6.7004 | uA | ss_cold vdd=0.8, 3sigma of 40 samples | 6.7004 | 31.705 | met (stretch) | schematic cell |
| Stretch: read current noise margin, typical mean of 40 seeds, 0.8 V | at least 0 | 18.055 | uA | tt vdd=0.8, mean of 40 samples | 18.055 | 18.055 | met (stretch) | schematic cell |
| Standby supply current, reference and sense amplifiers off | at most 100 | 38.37 | nA | tt temp=27 vdd=0.8 | 38.37 | 38.37 | met | extracted column, schematic periphery |
| Model against transistors: read window at typical, each side | at most 10 | 5.681 | mV | tt vdd=1.0 | 4.131 | 5.681 | met | model from block runs against the extracted column |
| Trim FSM: self-checking bench failures against the reference model | at most 0 | 0 | cases | tt | 0 | 0 | met | logic and routed FSM |
| Trim FSM: unknown output bits after reset, in Icarus | at most 0 | 0 | bits | tt | 0 | 0 | met | logic and routed FSM |
| Trim FSM through the kit's OpenROAD flow: routing violations | at most 0 | 0 | violations | tt | 0 | 0 | met | logic and routed FSM |
| Trim FSM: worst setup slack, slow and fast corners, 5% derate | at least 0 | 5.299 | ns | tt | 5.299 | 5.299 | met | logic and routed FSM |
| Trim FSM: worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.187 | ns | tt | 0.187 | 0.187 | met | logic and routed FSM |
| Cells and reads wrong after standby and each wake, EN edges in both CLK phases | at most 0 | 0 | bits | tt | 0 | 0 | met | extracted column, schematic periphery |
| EN rise to the sense amplifier's reference input within 2 mV of its settled level, at most two cycles | at most 80 | 63.116 | ns | ss_cold | 40.438 | 63.116 | met | extracted column, schematic periphery |
| Read window above the trimmed reference, less sense offset, cold corners | at least 50 | 200.4 | mV | sf_cold vdd=0.8, 3sigma of 10 samples | 200.4 | 380.72 | met | extracted column, schematic periphery |
| Read window below the trimmed reference, less sense offset, cold corners | at least 50 | 142.24 | mV | ss_cold vdd=0.8, 3sigma of 10 samples | 142.24 | 340.66 | met | extracted column, schematic periphery |
| RBL above the SA's reference input at SAE's 50% point, '1' read, 85 C, every sample | at least 50 | 223.31 | mV | ff_hot temp=85 vdd=0.8 sample 4 | 223.31 | 281.07 | met | extracted column, schematic periphery |
| SA's reference input above RBL at SAE's 50% point, '0' read, 85 C, every sample | at least 50 | 153.43 | mV | sf_cold temp=85 vdd=0.8 sample 11 | 153.43 | 404.03 | met | extracted column, schematic periphery |
| RBL above the SA's reference input at SAE's 50% point, '1' read, cold corners, every sample | at least 50 | 226.55 | mV | sf_cold vdd=0.8 sample 4 | 226.55 | 280.68 | met | extracted column, schematic periphery |
| SA's reference input above RBL at SAE's 50% point, '0' read, cold corners, every sample | at least 50 | 169.51 | mV | sf_cold vdd=0.8 sample 8 | 169.51 | 387.19 | met | extracted column, schematic periphery |
| Wordline below 10% before PRE_B falls through 90%, every access | at least 0 | 0.3796 | ns | ff_hot vdd=1.0 | 0.3796 | 2.167 | met | extracted column, schematic periphery |
| Write wordline below 10% before WEN falls through 90%, every write | at least 0 | 0.3831 | ns | ff_hot vdd=1.0 | 0.3831 | 2.0638 | met | extracted column, schematic periphery |
| Offset sigma of one sense amplifier over 16 copies, as the model takes it | at most 8 | 7.293 | mV | tt vdd=0.8 | 7.293 | 7.293 | met | schematic amplifier copies |

The macro wrote and read the pattern with 0 bit errors in all ten runs, every
corner at 0.8 and 1.0 V. Read access was 8.63 ns at ss_cold, 0.8 V, and
5.46 ns at tt, 0.8 V, against 6.86 and 4.38 ns on the schematic column of
the previous circuit: the extracted amplifier's inner wire slows its output
latch (doc/review.md, Extracted against schematic column). The wordline was
low at least 0.38 ns before PRE_B fell and before WEN fell (ff_hot, 1.0 V).
Against a run with a 20 ps step limit (five-cycle plan of
benches/step_check.py, extracted column, the circuit of commit b0de12e) the
access time came within 11 ps and both gaps within 10 ps at ss_cold, 0.8 V,
and within 3 ps at ff_hot, 1.0 V (doc/review.md, Runs named above). Every
window sample read right, and the trim found every code passing and took
code 3 on every sample. The '0' bitline lay at least 153 mV under the
amplifier's reference input at SAE's 50% point (sf_cold, 0.8 V, 85 C) and
the '1' bitline at least 223 mV above it. The window rows are margins at the
amplifier's decision, which the still-falling '0' bitline widens, so the
read window at sense time is smaller, and below the reference it is at most
the '0' gap row's figure less the sense offset. The column's own configuration
passed DRC, LVS and its write and read bench at tt, ss_cold and ff_hot.

The read-error model takes every parameter from block runs that hold no read
of the slice it is compared with (benches/model.py): the drawn column's read
port (read current against the bitline's and the wordline's level, RBL's
capacitance at each level, one cell's leakage), a timing run of the slice
with RBL held at VDD, the column with no cell reading, the drawn column's own
amplifier deciding a bitline that the model drives, and the reference's
settled levels. Its windows came within 4.13 mV of the slice's margins at
tt, 0.8 V, and 5.68 mV at 1.0 V, and within 6 mV at every corner and supply
in the model sweep (doc/model_sweep.md).

## Run times

Measured in that run, on this 8-core machine with nothing else running:
66 min of wall time for `make test` (3,992 s, 66.5 min, for the whole
`.ci/run`) and 496 CPU-minutes of user time. Each bench's time is the sum
over its runs, from each run folder's first to last file, eight runs at a
time:

| Item | Runs | Each | Sum |
|---|---|---|---|
| macro bench | 10 | 18.7 to 23.4 min | 217 min |
| window bench | 250 | 0.84 min (median), 0.52 to 1.25 | 208 min |
| standby bench | 6 | 9.0 to 9.8 min | 57 min |
| model bench | 2 | 2.9 min | 6 min |
| N-curve deck | 200 | 1.8 s | 5 min |
| planted faults | 3 | | 2.6 min of wall time |
| signoff/gulf_column.toml | 1 | | 40 s, the sum of its checks |
| pytest | 502 cases | | 33 s |

The run is over the 60 min aimed at (signoff/pending, ci_time). Simulation
speed varies between runs and machines: the same macro decks took 269
CPU-minutes in the run of commit 2644bd2, which took 80.9 min, and 217 here.
The model bench's block runs cost about 0.4 min a run more than the decision
decks that they replace (signoff sim at tt, 0.8 V, 2.4 against 2.0 min on
this machine). Every worst, least and greatest figure came out as in that
run, but for the model's window agreement.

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
60 to 75 min for the benches. While it runs, `make` and `make test` print
each bench's own lines as they come, each with its run's name: each step of a
window sample (trim, reads, margin searches, figures) and of a macro run
(trim, transient, figures), and a line each minute while a macro or standby
transient runs. ngspice's own time report is off under signoff, so the
transient's progress within its cycles is not shown.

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

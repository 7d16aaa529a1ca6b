# Gulf

Gulf is a 16-word by 16-bit 8T SRAM hard macro for the always-on sensor hub of
an imaging chip, on IHP SG13G2 with sg13_lv MOS only. It runs from one supply
of 0.8 to 1.0 V over 0 to 85 C and reads in 15 ns at 0.8 V. Each column senses
its single-ended read bitline with a StrongARM against one reference, which is
cut from an rppd resistor string by a 3-bit CMOS code and trimmed once per die
in production. Cell stability is judged by leakage-current N-curves.

Every block is a hand-written SPICE subcircuit in cells/. The two regular
levels, gulf_column and gulf_macro, are typed out by cells/make_levels.py,
which is committed beside them. The column is also drawn (layout/column.py),
and its extraction takes the place of the schematic column in the macro
benches.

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
has fallen, and only then does WEN end and precharge return. REF_EN is high
while the EN pin is high or an access is still running, with no clock in its
path, so the string switches off when EN falls even with CLK stopped.

## Results

RESULTS_PLACEHOLDER

## Using it

You need ngspice, Magic, netgen and KLayout, the IHP SG13G2 kit under
`$PDK_ROOT` (with `$PYTHON_EXE` naming a Python that has the klayout module,
for the layout script), Python 3 with venv, and `signoff`, the project's
sign-off command, on PATH. make sets up the Python packages of
requirements.txt in build/venv itself.

| Command | What it does |
|---|---|
| `make` | runs the whole macro at typical, 0.8 V: it trims itself on a column slice, writes and reads the pattern, and prints the results table |
| `make test` | runs pytest, draws the column, then `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make layout` | draws the column into build/layout/gulf_column.gds |

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list
(signoff/pending), which `make test` prints at the end.

## Files

| Folder | Contents |
|---|---|
| cells/ | one block a file; the two levels with their script |
| benches/ | the N-curve and column decks, the macro, standby and window benches, the time-step check |
| layout/ | the column's layout script, the LU.b and wide-metal spacing scripts |
| gulf/ | N-curve extraction, the column slice and trim rule, wave and ngspice helpers |
| signoff/ | the locked limits, the two configurations and the pending list |
| tests/ | pytest cases; tests/cases/ holds inputs written here, tests/faults/ the planted faults |
| doc/ | design review, status of each finding, design failures, plan changes, plots |

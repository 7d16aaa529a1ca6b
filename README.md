# Gulf

Gulf is a 16-word by 16-bit 8T SRAM hard macro for the always-on sensor hub of
an imaging chip, on IHP SG13G2 with sg13_lv MOS only. It runs from one supply
of 0.8 to 1.0 V over 0 to 85 C and reads in 15 ns at 0.8 V. Each column senses
its single-ended read bitline with a StrongARM against one reference, which is
cut from an rppd resistor string by a 3-bit CMOS mux and trimmed once per die
in production. Cell stability is judged by leakage-current N-curves.

Every block is a hand-written SPICE subcircuit in cells/, except the two
levels and the control block, which short scripts type out beside them
(cells/make_levels.py, cells/make_ctrl.py).

## Block diagram

```
 CLK EN WE A[3:0] D[15:0]                       TRIM[2:0]
   |   |  |    |      |                             |
 +-v---v--v----v------v---+      REF_EN      +------v------------+
 | gulf_ctrl              |----------------->| gulf_ref           |
 | flops at CLK rise,     |                  | rppd string, head  |
 | self-timed pulse,      |  PRE_B WLEN WEN  | switch, 3:8 decode |
 | interlocks             |  SAE_S           | into PMOS passes   |
 +--+--------+------------+                  +---------+----------+
    |        | SAE_S                                   | VREF (16 SAs)
    |  +-----v--------+                                |
    |  | gulf_sedelay |---- SAE ------------+          |
    |  +--------------+                     |          |
 +--v------------+  WWL[15:0], RWL[15:0]  +-v----------v---------------+
 | gulf_rowdec   |======================> | 16 x gulf_column            |
 | 4:16 decode,  |                        |  16 x gulf_bitcell (8T)     |
 | WWL and RWL   |                        |  gulf_precharge, gulf_wdrv  |
 | drivers       |                        |  gulf_sa (StrongARM, latch) |--> Q[15:0]
 +---------------+                        +-----------------------------+
```

REF_EN is high while the EN pin is high or an access is still running, with no
clock in its path, so the string switches off when EN falls even with CLK
stopped.

## Results

RESULTS_TABLE

## Using it

You need ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the
packages of requirements.txt, and `signoff`, the project's sign-off command,
on PATH. Two commands cover the work:

| Command | What it does |
|---|---|
| `make` | runs the whole macro at typical, 0.8 V: it trims itself on a column slice, writes and reads the pattern, and prints the results table |
| `make test` | runs pytest, then `signoff run` on each configuration in signoff/, then prints signoff/pending |

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list
(signoff/pending), which `make test` prints at the end.

## Files

| Folder | Contents |
|---|---|
| cells/ | one block a file; the generated levels and control with their scripts |
| benches/ | the N-curve deck and the macro, standby and window benches |
| gulf/ | N-curve extraction, the column slice and trim rule, wave and ngspice helpers |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | pytest cases; tests/cases/ holds inputs written here, tests/faults/ the planted faults |
| docs/ | design failures and the review table |
| doc/ | the design review findings |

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

Figures from `signoff run` of signoff/gulf.toml on the schematic (no layout yet), CI run of 2026-12-25, before the last change to the N-curve WINM rule for a cell that does not flip (which moves no figure of the clean cell). "Not measured" means a run gave no value: ngspice stopped with 'timestep too small' in the macro at tt 1.0 V and at the hot and fast corners, and in 54 of the 200 window runs; those rows, the missed wake row and the parts not built yet are listed with their best figures in signoff/pending. The macro wrote and read the pattern with 0 bit errors at tt, ss_cold and sf_cold 0.8 V and ss_cold 1.0 V, with a worst access of 8.27 ns at ss_cold, 0.8 V (5.61 ns at tt).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Writes and reads the pattern, typical corner alone | at most 0 | 0 | bits | tt vdd=0.8 | 0 | 0 | met on the schematic |
| Zero bit errors at each corner, 0.8 and 1.0 V, 40 ns cycle, after trim | at most 0 |  | bits |  |  |  | not measured |
| Read access, clock edge to latched output, 0.8 V | at most 15 |  | ns |  |  |  | not measured |
| Read window above the trimmed reference, less sense offset, 85 C | at least 50 |  | mV |  |  |  | not measured |
| Read window below the trimmed reference, less sense offset, 85 C | at least 50 |  | mV |  |  |  | not measured |
| Stretch: untrimmed window above the mid-code reference, 85 C | at least 30 |  | mV |  |  |  | not measured (stretch) |
| Stretch: untrimmed window below the mid-code reference, 85 C | at least 30 |  | mV |  |  |  | not measured (stretch) |
| Read voltage noise margin, mean - 3 sigma of 40 seeds, 0.8 V | at least 100 | 315.07 | mV | fs_hot vdd=0.8, 3sigma of 40 samples | 315.07 | 444.9 | met on the schematic |
| Write current noise margin, mean - 3 sigma of 40 seeds, 0.8 V (the cell flips) | at least 0 | 4.821 | uA | ss_cold vdd=0.8, 3sigma of 40 samples | 4.821 | 23.84 | met on the schematic |
| Write current noise margin, typical mean of 40 seeds, 0.8 V | at least 0 | 12.594 | uA | tt vdd=0.8, mean of 40 samples | 12.594 | 12.594 | met on the schematic |
| Stretch: read current noise margin, mean - 3 sigma of 40 seeds, 0.8 V | at least 0 | 6.7004 | uA | ss_cold vdd=0.8, 3sigma of 40 samples | 6.7004 | 31.705 | met on the schematic (stretch) |
| Stretch: read current noise margin, typical mean of 40 seeds, 0.8 V | at least 0 | 18.055 | uA | tt vdd=0.8, mean of 40 samples | 18.055 | 18.055 | met on the schematic (stretch) |
| Standby supply current, reference and sense amplifiers off | at most 100 | 49.044 | nA | tt temp=27 vdd=0.8 | 49.044 | 49.044 | met on the schematic |
| Model against transistors: read window at typical, each side | at most 10 |  | mV |  |  |  | not measured |
| Trim FSM: self-checking bench failures against the reference model | at most 0 |  | cases |  |  |  | not measured |
| Trim FSM: unknown output bits after reset, in Icarus | at most 0 |  | bits |  |  |  | not measured |
| Trim FSM through the kit's OpenROAD flow: routing violations | at most 0 |  | violations |  |  |  | not measured |
| Trim FSM: worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Trim FSM: worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Cells and reads wrong after standby and each wake, EN edges in both CLK phases | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| EN rise to VREF within 2 mV of its settled level, at most two cycles | at most 80 | 120.09 | ns | ss_cold | 117 | 120.09 | missed on the schematic |
| Read window above the trimmed reference, less sense offset, cold corners | at least 50 |  | mV |  |  |  | not measured |
| Read window below the trimmed reference, less sense offset, cold corners | at least 50 |  | mV |  |  |  | not measured |
| Wordline below 10% before PRE_B falls through 90%, every access | at least 0 |  | ns |  |  |  | not measured |
| Write wordline below 10% before WEN falls through 90%, every write | at least 0 |  | ns |  |  |  | not measured |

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

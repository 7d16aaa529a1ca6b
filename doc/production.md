# Production trim

Every die is trimmed once, at wafer or final test, to choose the sense
reference code that sits in the middle of its read window. The search is run
by the trim FSM (`rtl/gulf_trim.sv`) in the sensor hub's test logic, clocked by
the macro's own CLK, and the result is stored in fuses that drive TRIM[2:0]
from then on. The code is held at every supply and temperature after the trim.

## Conditions

| Item | Value |
|---|---|
| Supply | 0.8 V |
| Temperature | 27 C |
| CLK | 40 ns period, 50% duty |
| Macro pins during the search | EN, WE, A[3:0], D[15:0] and TRIM[2:0] from the FSM; Q[15:0] to the FSM |

The trim condition is the low supply at room temperature. SAE rises when a
typical '0' bitline has fallen to about 0.45 of VDD, and the code span runs
from 0.60 to 0.95 of VDD, so the '1' level lies above the top code. The '0'
bitline keeps falling while the amplifier decides, so every code reads the
'0' row right at every corner, and the search stores code 3 on every die
(see the guarantee below).

## Sequence

You start the search by releasing `rst_n` and pulsing `start` for one CLK
cycle. The FSM then runs without further input:

1. It writes rows 0 to 14 with 16'h0000 and row 15 with 16'hFFFF (16 cycles).
   With every other row holding 0, row 15's read sees the leakage of 15 read
   stacks, the hottest pattern for a held '1'.
2. For each code from 0 to 7 it spends four cycles with EN high: a read right
   after the code step, which is discarded because the reference settles in
   that cycle, then a read of row 15 and a read of row 0, then one more read
   that keeps the code steady while the macro still reads row 0. A code
   passes when row 15 reads 16'hFFFF and row 0 reads 16'h0000. Row 15 is read
   before row 0 so that a read that does not resolve, and leaves Q at the
   previous word, is seen as a failure.
3. It takes the midpoint of the passing codes, floor((lowest + highest) / 2),
   and reads rows 15 and 0 again at that code with the same four cycles.
4. It raises `done`, with `fail` set if the search failed, and drops EN.

The whole search takes 54 cycles from the `start` edge to `done`, 2.16 us at
40 ns, not counting the tester's own overhead.

## Pass and fail

| Outcome | FSM outputs | Disposition |
|---|---|---|
| Two or more passing codes with no gap, and the re-read passes | `done` = 1, `fail` = 0, TRIM = midpoint | Blow TRIM into the fuses, die passes |
| No code passes, only one passes, the passing codes have a gap, or the re-read fails | `done` = 1, `fail` = 1, TRIM = 0 | Reject the die |
| `done` not high 60 cycles after `start` | | Reject the die (tester time-out) |

In the CI run of commit 2644bd2 (README) every code passed at every corner
in the trims of all 250 window samples and all ten macro runs, on the
extracted column (105 and five trims, since the runs of one die share its
trim, as production trims each die once), so the FSM picks code 3, the
lower of the two middle codes, on every die. A die that fails a code does so because its amplifier does not decide in time
or its cell does not read, and the search then rejects it or centres the
codes it has.

## What is stored

Only the 3-bit code is stored. The fuses drive TRIM[2:0] statically, so the
reference follows them with no clock, and the macro needs no further
calibration in the field.

## What the datasheet guarantees after the trim

The benches trim a column slice the same way before they measure, reading
row 15 before row 0, and judge each read just after SAE has fallen, which is
what the FSM samples at the next CLK rise. With the stored code the read
window rows and the gap rows of the datasheet's results table hold on each
side of the reference, at 0.8 and 1.0 V, at 85 C over the five corners and at
0 C at the two cold corners, for every mismatch sample that CI runs. These are
the figures of the run named in the README. The trim does not move with the
die, because every code passes, so the guarantee rests on code 3 (0.577 V at
0.8 V, tt) sitting inside the window at every corner, not on the search. The
model in `gulf/model.py` gives the bit-failure probability at each code and
supply (`make model-sweep`).

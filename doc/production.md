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

The trim condition is the low supply at room temperature because the '0'
bitline level at SAE then lies inside the code span at tt and ss, so the
lowest codes fail the '0' read and the chosen code follows the die.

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

At fast corners every code can pass, in which case the FSM picks code 3, the
lower of the two middle codes.

## What is stored

Only the 3-bit code is stored. The fuses drive TRIM[2:0] statically, so the
reference follows them with no clock, and the macro needs no further
calibration in the field.

## What the datasheet guarantees after the trim

With the stored code the read window rows hold on each side of the
reference, at 0.8 and 1.0 V and from 0 to 85 C, as given in the datasheet's
results table. The transistor benches trim themselves the same way on a
column slice before they measure, so each figure there is for a trimmed die.
The model in `gulf/model.py` gives the bit-failure probability at each code
and supply (`make model-sweep`).

# Changes to the plan: one decision at sense time

The second circuit reads right at every corner, but its '0' reads are decided
on a bitline that is still falling, against a reference that its sixteen
amplifiers kick, and its output can change after SAE has fallen. This page
gives the changes that the third round builds. Blocks, pins, the cycle and
the budgets of the plan stay as they are unless named here.

## Measured on the second circuit

Window bench, one seed (1), schematic column, 85 C, 2026-12-26. Times are from
the CLK rise of the read; levels are at SAE's 50% point.

| Corner, supply | RWL 50% | SAE 50% | '0' RBL | RBL slope | VREF (code) |
|---|---|---|---|---|---|
| tt, 0.8 V | 1.83 ns | 2.63 ns | 0.450 V | -0.51 V/ns | 0.469 V (4) |
| ss, 0.8 V | 2.71 ns | 3.98 ns | 0.43 V at SAE 10% | | 0.524 V (5) |
| ss, 1.0 V | 1.30 ns | 1.85 ns | 0.569 V | -0.90 V/ns | 0.687 V (5) |
| ff, 0.8 V | 1.30 ns | 1.83 ns | 0.487 V | -0.67 V/ns | 0.471 V (4) |
| ff, 1.0 V | 0.79 ns | 1.08 ns | 0.641 V | -1.07 V/ns | 0.592 V (4) |

- SAE_S rises 0.25 to 0.82 ns before the read wordline, so the replica
  bitline runs ahead of the decoder and the '0' bitline is still level with,
  or above, VREF when SAE rises.
- The '1' bitline sits at 0.808 to 1.012 V at SAE, 200 to 400 mV above VREF.
- VREF rises 87 mV within 0.3 ns of SAE's rise at tt, 0.8 V, and moves about
  100 mV again at SAE's fall.
- The read wordline falls 5.4 to 7.6 ns after it rose, PRE_B falls about
  1.1 ns later, and SAE falls 0.4 to 1.4 ns after PRE_B.
- A transmission gate of 1 um NMOS and 1 um PMOS passing 0.4 V at 0.8 V has
  200 kOhm at tt, 27 C and 3.5 MOhm at ss, 0 C (DC operating points), so no
  switch can sample a mid-rail level at the low supply.

## Sense timing

- gulf_sedelay takes the replica read wordline RREP (new port) in place of
  SAE_S as the start of its replica bitline. RREP comes from the same enable
  buffer and the same driver type as every read wordline, so the decoder's
  delay is tracked at every corner.
- The replica load is set so that SAE reaches 50% when a typical cell's '0'
  bitline has fallen to about 0.55 of VDD (0.44 V at 0.8 V, tt, 27 C). The
  load scales with the read current's time constant, so the level at SAE is
  a fixed fraction of VDD to first order at every corner and supply.
- SAE = RB low, RREP high and SAE_S high: a NAND3 ahead of the SAE driver.
  SAE_S keeps SAE off on writes. SAE falls two gate delays after RREP falls
  through the NAND's threshold, while PRE_B falls only after the replica NOR
  has tripped (at about 0.3 V), two inverters, the ALATE gate and the PRE_B
  driver, so SAE is low before PRE_B falls at every corner.
- Access, clock to Q, becomes the wordline delay, 0.8 to 1.3 ns to SAE, the
  decision and the latch. The aim is 7 ns at ss_cold, 0.8 V (6.54 ns today).

## Output latch

The set and reset devices of the output latch each get a series device: the
NMOS side gated by SAE and the PMOS side by SAE's complement from the local
buffer. The latch is written only while SAE is high and holds its state
once SAE has fallen, so a read decides once. The window, trim and macro
benches judge Q where SAE falls, the trim FSM samples Q at the next CLK rise,
and both see the same decision.

## Reference at each amplifier

- Each amplifier's reference input INN is fed from the shared VREF through a
  series rhigh resistor of 100 kOhm (0.5 x 34 um, 1360 Ohm per square) and
  carries a cmim to VSS equal to the RBL's capacitance (about 30 fF: 21 fF
  of drawn wire and 9.5 fF of cells). The time constant, about 3 ns, is six
  times the decision time, so a move of VREF during a decision reaches INN
  at less than 15%. It is a tenth of the 40 ns cycle, so INN settles within
  1 uV between reads.
- Both inputs now have the same capacitance and the same devices, so each
  amplifier's own kick is equal on both inputs. The kick cancellers stay.
- The string still charges every INN at wake: 16 x 30 fF behind 100 kOhm
  adds one 3 ns time constant, well within the 80 ns wake limit.
- In the window, trim and model benches the other 15 amplifiers sit on a
  stand-in bitline made of their read stacks (one access device a row and one
  storage device, each kit device with m = 15), their precharge device and
  15 times the RBL wire. Tied to read all '0' or all '1', it is run both ways
  at tt once, and the worse pattern is the one every bench uses. The bench
  output names it.

## Trim edges and span

- The string becomes 20 rppd units of 1.5 kOhm (30 kOhm, the same current),
  with r(k) = (11 + k)/20, 0.55 to 0.90 of VDD in 5% steps. With the switches
  about 4% short, that is 0.422 to 0.691 V at 0.8 V, 38 mV a step. The tap
  stays fixed and wired straight to VREF; each code closes one switch at each
  rail, as in the second circuit.
- At the trim condition (0.8 V, 27 C) the '0' level at SAE, about 0.44 V,
  lies inside the span. The amplifier decides about 0.2 ns after SAE's 50%
  point, on a bitline that falls 0.5 to 1 V/ns, so the '0' edge that a read
  finds lies 50 to 100 mV lower, at 0.36 to 0.43 V. That is above the input
  pair's floor (at ss, 27 C a reference at 0.306 V leaves the amplifier
  undecided after 5.5 ns, and 0.383 V decides). The '1' level, about 0.80 V,
  lies above the top code.
- The benches' trim judges each level at that level: the '0' edge is found by
  shifting the shared reference, for all 16 amplifiers at once, with a source
  between the string's tap and VREF, and reading row 0 again until it reads
  wrong. The '1' edge is the '1' bitline at SAE's 50% point. A code passes
  when its settled VREF lies between the edges, and the trim takes the
  midpoint of the passing codes.
- Expected at tt: codes 0 or 1 to 7 pass, so code 3 or 4 (0.576 or 0.614 V),
  a gap of about 130 mV to the '0' level at SAE and 200 mV to the '1' level.
  The gap rows must hold in every sample, and the cell's read-current sigma
  of 7% spreads the '0' level at SAE by about 22 mV, so the mean gap needs
  about 110 mV.

## Figures the benches add

- The window bench prints the gap at SAE's 50% crossing on each side,
  gap_high_mv (RBL less INN on the '1' read) and gap_low_mv (INN less RBL on
  the '0' read), from the slice it already runs.
- Four rows of the project's own hold both gaps at 50 mV or more in every
  sample: over the window rows' corners, supplies and 85 C, and over the cold
  window rows' corners and supplies at 0 C.
- The window bench's decision margins stay as they are. The locked window
  rows hold the margin less three sigma of the samples.

## After the review

The review (doc/design_review.rst, R5-1 to R5-6) and the first runs of the
built circuit changed four things.

- The span moved up one step, to r(k) = (12 + k)/20, 0.60 to 0.95 of VDD
  (0.461 to 0.730 V at 0.8 V). Every code passes at every corner, because the
  '0' bitline keeps falling while the amplifier decides, so the trim's
  midpoint is code 3 (0.576 V at 0.8 V) and the '0' gap at sense time holds
  for a slow cell.
- The replica bitline has four read stacks, each its own instance, and a
  load of 112 read-port diffusions. One stack spread the '0' level at SAE by 40 to
  70 mV (sigma of two samples), half of it from the replica's own mismatch.
- The rhigh is 15.5 um long, about 50 kOhm in the kit's model. At 100 kOhm
  the wake took 76 ns at ss_cold, because INI carries about 60 fF with the
  pair's and canceller's gates, and the 16 resistors in parallel are as large
  as the tap's impedance. The time constant at INI is 2 to 4.5 ns over the
  corners.
- The slice benches start from an operating point that holds the cells'
  initial conditions, in place of initial conditions alone. Without it every
  device's gate charge started empty, the INI nodes sagged by 130 mV at the
  start, and the first read still saw a reference 24 to 47 mV low.

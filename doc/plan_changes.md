# Changes to the plan: control timing, sense path and trim span

The first circuit met the pattern at typical, but its control chain, its sense
path and its trim did not hold over corners. This page gives the changes to the
plan that the second round of design builds. Everything not named here stays as
in the plan (blocks, pins, budgets, benches).

## Measured on the first circuit

The figures below come from `signoff sim` runs of the first circuit at tt
(window bench, 0.8 V, 27 C trim slice and 85 C window slice), 2026-12-25.

| Quantity | Value |
|---|---|
| RWL rise after CLK rise | about 1.3 ns |
| '0' RBL fall, 0.8 to 0 V | about 1.5 ns (0.6 V/ns at the start) |
| SAE at 10% after CLK rise | 3.8 ns, then 1.9 ns from 10 to 90% |
| '0' level at SAE, trim condition | 0.000 V |
| '1' level at SAE, trim condition | 0.818 V (VDD + 18 mV, precharge release coupling) |
| VREF codes 0 to 7 at 0.8 V | 0.564 to 0.761 V, 28 mV a step |
| passing codes | all eight, so the trim always gives code 3 |
| StrongARM kick on a held '1' | RBL falls about 205 mV as SAE rises |
| control chain | 45 minimum inverters in series from the pulse end to REF_EN's busy term |

## Control timing

The wordline pulse starts four stages after the EN-gated access clock (two
more than before, so that the predecode lines settle before WLEN rises on a
write followed by a read of the same row) and its width (seven long-channel stages, l = 1 um). What
follows the pulse end changes.

- Two replica wordlines in gulf_rowdec, each one more wordline driver of the
  row type with its select inputs tied high. One is driven from the write
  enable buffer (WLW) and loaded like a write wordline (32 access gates of
  0.3/0.13 um, 8 fF of wire), the other from the read enable buffer (WLR) and
  loaded like a read wordline (16 read gates of 0.6/0.15 um, 8 fF). Both rise
  and fall with every access (the enable buffers switch on every access; the
  predecode selects which real wordline follows). New ports WREP and RREP.
- In gulf_ctrl, a NOR of the two replicas, tripped low, gives RPL1 high once
  both are nearly down. The access stays alive while the pulse timer is high
  or a replica is high: ALIVE = TC | !RPL1.
- WEN = WE_L & T4 & ALIVE: a write's enable ends two gate delays after the
  replica wordline has fallen through the inverter threshold.
- Two more inverters after RPL1 give ALIVE_LATE two stages later.
  PRE_B = T2 & ALIVE_LATE (precharge released for the whole access, restored
  after WEN has ended). SAE_S = !WE_L & T4 & ALIVE_LATE (SA reset with
  precharge).
- REF_EN = EN | PRE_B: the string stays on while an access is running and
  follows the EN pin otherwise; no clock in its path.
- The longest series chain of short stages after the pulse end becomes the
  rowdec enable buffers, the replica driver, four inverters and one gate
  (about 10 stages, against 45 before).
- Solver settings for every bench in one place (the configuration's spice
  options): gear, trtol = 1 and reltol = 1e-3 (in stage 5 trapezoidal with the
  same tolerances, and KLU: design failures, CI time); benches add none of their own,
  and a 2 ns step limit lets the steps grow while nothing switches. With the
  long chains gone, gulf_ctrl and gulf_rowdec alone ran through 330 ns at tt,
  ss, ff 0.8 V and ff 1.0 V even under the default truncation tolerance, but
  with it a macro run at ff_hot, 0.8 V flipped unselected cells within one
  0.5 ns step, so trtol stays at 1. The macro's interlock gaps and access time
  are compared once with a run at a 20 ps step limit. A run that stops is a
  failure; there is no retry.

## Sense path

- gulf_sa compares RBL with a reference that settles at every code and
  corner: either VREF directly, now a low-impedance fixed tap (see the trim
  span below), with equal loads on both inputs, or a sample switch shown to
  settle at ss_cold at every code. Any switch on an input opens before the
  tail conducts.
- The StrongARM's input kick is cut at its cause: input gate area chosen
  against the RBL and sample capacitances (the pair stays large enough for a
  3-sigma in-situ offset of at most 24 mV), the same input devices and the same
  capacitance on both inputs, cancellers timed to the tail by the SA's local
  delayed SAE.
- SAE driver in gulf_sedelay sized for its real load: 16 SAs at about 8 um of
  gate each plus 8 fF of wire, about 180 fF; 10 to 90% in about 0.3 ns at
  ss_cold.
- The window is the margin of the real read: in the window bench a voltage
  source in series between VREF and the tested SA's reference input is
  searched, for the '1' read and for the '0' read, to the largest offset that
  still reads right; high_mv and low_mv are those margins, with the real SAE
  from gulf_sedelay loading 16 SAs. A misread at zero offset, or an output not
  near a rail at the decision time, fails the run.
- t_wake is taken on the tested SA's sample node, not on VREF.

## Trim span and sense time

- SAE fires about 1 ns after the read wordline at tt (66 read-port diffusions
  on the replica bitline of gulf_sedelay). The '0' bitline then falls below the
  input pair's range before the decision (about 0.25 V at 85 C and 0.33 V at
  ss, 27 C, at 0.8 V), so on the '0' side the StrongARM decides on the level of
  its reference input and not on the cell's read current. The '0' margin is the
  reference's height over that edge, which varies by a few millivolts from die
  to die where the '0' bitline level varied by 50 to 60 mV (sigma). The slow
  edges of gulf_sedelay's stages are still set by NMOS stacks like the read
  stack.
- The code span is 0.2 to 0.9 of VDD in equal steps of 10% (80 mV at 0.8 V),
  from ten rppd units of 3 kOhm. The code switches sit at the rails: each code
  turns on one PMOS from VDD and one NMOS from VSS at the two ends of the
  string, and VREF is one fixed tap. Code 7 stays below the '1' level and its
  kick at every corner. At the trim condition the lowest one to three codes
  fail the '0' read, because they lie under the amplifier's input range, so
  the midpoint of the passing codes follows that edge with the die.
- The trim slice runs at the top code. Its '1' read is compared as a level,
  RBL against the reference at the decision with the kick on both inputs.
  Its '0' read is decided again at lower references until it reads wrong,
  as the production search does through the amplifier, and the lowest
  reference that still reads right is the '0' edge. That edge includes this
  column's sense offset, as the production search includes the offsets of
  all 16 columns.

## CI time

The whole CI run must stay under 40 minutes on 8 cores and 250 CPU-minutes.
A macro run must come down to about 10 minutes (steps set by the events, a
longer step limit while nothing switches, saved nodes only), a window sample
to about 30 s (one trim slice, then a margin search in one ngspice session in
which each transient reads the '1' row and the '0' row with that step's two
offsets), a standby run to about 3 minutes.

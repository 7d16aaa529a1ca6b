# Design failures

Each failure met while designing Gulf, with its cause and the fix. Block names
are the files under cells/; benches are those of signoff/gulf.toml.

## Sense amplifier and reference

**Shared VREF against a floating RBL.** The first StrongARM compared RBL with
the shared VREF directly, so VREF carried 16 times the input capacitance of
RBL and recovered through the string during the decision, about 30 mV of kick
imbalance. The fix then was a sampled reference on a local cmim behind a PMOS
switch. That switch could not pass the lowered code span at ss_cold and parked
the sample node near |Vtp| in standby. Fix now: the reference is a
low-impedance tap (a few kilohm), each amplifier puts a 12 fF cmim on VREF so
that VREF carries about the RBL's capacitance for each of them, and the kick
is taken back at its cause by cancellers.

**The tail filled the input channels from RBL.** A held '1' fell about 205 mV
as SAE rose. Fix: a copy of each input device, source and drain on a node KC
that rises as the tail falls, empties its channel back into the same gate.

**Cancellers acting before the tail.** Driven from the tail's own gate
signal, they emptied once it passed the input level minus Vt, before the tail
conducted, a 200 mV bump on RBL. Fix: a separate KC driver, 3 um, sized to rise
as the tail falls (a 1 um one let RBL dip 85 mV at the decision).

**A floating tail made the kick on VREF depend on the data.** The tail charged
to the highest input minus Vt, so the other 15 amplifiers kicked VREF 10 to
20 mV harder than the tested one kicked a low RBL. Fix: TAIL reset to VDD.

**Offset of 14 to 17 mV.** With a 1 um2 pair, a 0.2 um2 latch and a 4 um tail,
the latch NMOS set most of the offset, found by switching mismatch off one
device group at a time. Fix: a 1.5 um2 pair, 1.2 um2 latch NMOS and a 2/0.3 um
tail, 8 to 10 mV.

**Slow losing output at ss_cold.** The losing StrongARM output hangs near
0.6 V for over 1 ns, and output inverters skewed high read it as low. Fix:
balanced output inverters.

**Weak SAE driver.** A 24 um driver gave 0.48 ns from 10 to 90% at tt, since
an sg13_lv PMOS gives about 44 uA/um at 0.8 V. Fix: a three-stage taper into a
32 um PMOS, 0.21 ns into 180 fF at ss_cold.

**SAE with the read wordline.** The first replica (two read stacks on 24
drains) fired SAE as the read wordline rose, with the '0' level at the
decision at 0.57 V, above every code. Fix: one stack and a heavier replica
load.

**Replica load leaking in standby.** Replica drains with their sources at VSS
leaked 0.6 nA. Fix: both diffusions of every load device on the replica node.

**No '0' edge with the bitline 30% lighter.** Spans of 0.36 to 0.86 and 0.28
to 0.84 of VDD lost the edge once the amplifier's reference kick grew to about
60 mV. Fix: 0.25 to 0.83 of VDD, in steps of 8.3%.

**Reference codes about 2% of VDD low (first circuit).** The head switch added
about 0.7 of a string unit at the top. Fix then: a half unit at the top. The
rail-switched string now puts one switch at each end for every code, so switch
resistance moves every code alike.

## Benches

**Precharge release coupled onto a floating RBL in a block bench.** Releasing
precharge put +25 mV on RBL in the sense amplifier's own bench. Fix: RBL set by
an initial condition and a 10 Mohm hold resistor there. In the column the
same coupling is real and stays: the '1' level at SAE lies about 15 mV above
VDD.

**An ngspice error that did not void the run.** The first N-curve deck used
`$&vdd`, which after a `dc` expands to the whole v(vdd) vector. ngspice printed
"alter: too many args" and went on with the old value. Fix: the supply comes
into the control block as its own parameter, and gulf/ncurve.py fails on any
error line of the log.

**Cell states lost to the cmim's series resistor.** The column slice set VREF
by an initial condition with uic, but the kit's cap_cmim holds its charge on an
inner node behind 55 mohm, which started at 0 V and pulled VREF to 0.28 V at
the start. The window bench then sensed against a reference still settling
(0.58 V against 0.65 V). Fix: an initial condition on every cmim plate, the
reference's and the 16 sample capacitors'.

**Trim levels read before the decision.** The new amplifier decides 0.3 to
0.6 ns after SAE rises, so at SAE's 10% point the '0' bitline still read 0.6
to 0.8 V. Fix: the trim reads RBL and VREF where the first StrongARM output
has fallen a tenth of VDD.

**uic start kicked RBL.** With uic and only RBL and VREF set, the amplifier's
inner nodes charging from 0 V pulled RBL from 0.8 to 0.55 V before SAE. Fix:
margin decks start from an operating point with every net held by .ic.

**Margin steps of 11 s.** `tran 0.01n` without a step limit capped every step
at 10 ps. Fix: the slice's step settings.

**Wake judged on a kicked level.** The standby bench took VREF's settled level
where SAE crossed 10%, where the sense amplifiers already kick VREF by several
millivolts, so every earlier point counted as unsettled and t_wake came out as
the time to the wake read (116 ns at ff_hot against about 35 ns of real
settling). Fix: the settled level is taken just before the wake read's CLK
rise, with a pytest case whose kick starts just before SAE's 10% point.

**Idle current averaged too soon after EN fell.** With the standby window
85 ns after EN fell, the read-stack nodes were still charging and the bench
read 187 nA. Fix: the window starts 335 ns after EN falls and ends before the
pins change for the restart.

**Levels read in the middle of the kick.** Bitline and VREF levels taken at
the SAE 50% crossing moved by 35 mV between two time-step settings, because
the sense amplifier's kick is already under way there. Fix: the levels are
taken as SAE crosses 10% of VDD.

**Timestep too small in the macro and the slices.** With `method=gear` alone
the macro stopped at 96 ns, and with a 2 ns step limit it stopped in most
corners, at the first time point at ss_cold. The logs show node voltages
running to 1e30 V and NaN; the node that ngspice names is only the first node
of the netlist (the control block's inverted clock in the macro, the
reference's enable in a slice). Runs to the failing instant with one part
changed gave these results:

- at ss_cold the operating point of 256 cells and the flops failed outright;
  the macro bench now powers up with a 4 ns supply ramp instead;
- with the string's rppd as plain resistors, or with the rppd's self-heating
  on (sw_et=1, which ties its otherwise floating thermal node), the tt, 1.0 V
  run went past its failing instant;
- with 1 fF on each long-channel delay stage, whose outputs carry gate load
  alone, the ff_hot, 0.8 V run went past its failing instant;
- the PSP model's noise node is reported singular at the operating point.

Both circuit changes only moved the stalls, and were taken out again. The
cause was found later by logging each Newton iterate of a stopped run: the
kit's PSP103 has no Newton limiting, and the 45 minimum inverters in series in
the first gulf_ctrl multiplied one step's linearisation error stage by stage,
until an iterate reached kilovolts and a junction in gulf_ctrl returned NaN.
ngspice restarted every retry from that NaN. gulf_ctrl alone stopped at
56.6 ns at tt, 27 C, 0.8 V under the default truncation tolerance (the deck is
kept as tests/cases/benches/stalled_ctrl.sp). Fix: the long chains of minimum
inverters are gone (a replica wordline ends the access, see below), the solver
settings are set once for every bench in signoff/gulf.toml, and the retry with
other settings was removed: a run that stops fails.

**Unselected cells flipped under the default truncation tolerance.** With
the new control the macro ran through at every corner tried, but at ff_hot,
0.8 V, trtol 7 and a 2 ns step limit, an unselected cell of row 0 changed
state within one 0.5 ns step, several times, with its write wordline at 9 mV
and in both directions, whatever its write bitlines did. No physical
disturbance does that, and a rerun of the same cycles with trtol 1 held the
cell. The storage check of the macro bench caught it and voided the run.
Fix: trtol 1 for every bench, in signoff/gulf.toml.

**A macro run stopped again after the sense-time change.** In the CI runs of
commits 967cfc7 and 390d2e5 the fs_hot, 1.0 V macro run ended with 'timestep
too small' at 249.925 ns, the start of the CLK rise of cycle 6. The last step
before it (1.33 ns) ended exactly on that breakpoint, and the next step failed
down to 2.5e-21 s, with the first node of the matrix named. Each Newton
iterate of the failing step was logged through a wrapper around the kit's
OSDI models: the step ran 200 ps past the whole 150 ps clock edge in one
backward-Euler step, the clock buffer's output went to -0.96 V in the third
iteration, the error spread through control, decoder and write bitlines, and
after 80 iterations the cells of row 7 reached kilovolts and NaN. Every
smaller retry started from that NaN. The cause is in the clock source:
ngspice's PULSE source computes the period count of that edge as
5.999999999999999, rounds it down and sets no breakpoint at the edge's end,
so nothing made the solver step onto the edge. In every other cycle, and at
every other corner, the step after the edge was 15 ps or less. Runs that
added one breakpoint at the edge's end, or wrote CLK as a PWL with the same
corners, ran through at the same settings; the whole macro bench with the
PWL clock gave 0 bit errors, every cell held, access 2.091 ns and gaps of
0.575 and 0.499 ns, against 2.088, 0.577 and 0.500 ns for the stand-in run
at reltol 3e-4. Fix: CLK is a PWL with a point at both ends of every edge
(gulf/stimulus.py), as the other pins already were, and the model bench's
SAE staircase likewise. The three rows that this run feeds no longer stand
in the pending list.

## Control, decoder and sense delay

**Clock buffer too small.** A 1.2/0.6 um buffer into about 45 fF of flop
clocks gave a clock-to-Q of 1.37 ns at tt. Fix: 8/4 um buffers, 0.63 ns.

**Decoder three times slower than estimated.** At 0.8 V the PMOS gives 53 uA/um
against 144 uA/um for the NMOS, and the first decoder had WLEN in the predecode,
six stages from the wordline (3.6 ns at tt). Fix: predecode while WLEN is low,
with WLEN entering only the last gate of each row.

**EN flop racing the pulse.** With EN falling at a CLK rise, the pulse started
only two stages after EN_L settled. Fix: the access clock is taken from the EN
flop's master node, which is closed while CLK is high.

**WE_L racing WEN and SAE_S.** Only 20 ps separated them at tt. Fix: WEN and
SAE_S start two stages later, and WE is a predecode bit in the decoder.

**WEN ending before the wordline was low.** The gap was -0.3 ns at tt, since the
row gate's 0.6 um pull-up lets the wordline fall slowly; 14 stages still gave
only +6 ps at ff_hot. The first fix was 20 more minimum inverters (+0.16 ns at
ff_hot), and six more each for precharge and REF_EN's busy term. Those chains
tracked the wordline poorly over corners and caused the solver stalls above.
Fix: two replica wordlines in gulf_rowdec, driven by the write and read
enable buffers and loaded like a real write and read wordline; gulf_ctrl ends
WEN when both have fallen through a low-tripped NOR, and precharge two stages
later.

**A write wordline glitch on a write followed by a read of the same row.** The
write predecode line falls through a 0.45 um NAND3 pull-up about two stages
before WLEN rises. Fix: WLEN starts four stages after the access clock, not
two.

**SAE falling slowly.** 0.64 ns after SAE_S at tt. Fix: a doubled SAE_S driver
and NAND pull-up, and a 2 um SAE driver NMOS, 0.40 ns.

## Layout

**Metal1 area and spacing.** Bitline via landing pads on 0.3 um cell columns
came to 0.0625 um2 against 0.09 um2 (M1.d), and a gate contact pad sat 0.07 um
from the next S/D pad (M1.b). Fix: pads extended 0.3 um, the gate contact
raised from 0.21 to 0.23 um, a spare track between rows.

**Metal2 and Metal3.** Single-via tracks were under the Metal2 area (M2.d),
and the two 0.6 um supply lanes were 0.2 um apart (M3.b). Fix: tracks at least
0.73 um long, the VDD lane moved to x = 1.6 um.

**The SA's inputs coupled 3.97 fF.** Their gate tracks were adjacent Metal2
lines in both input rows, and VREF is shared by 16 columns. Fix: the dummies'
VSS track between the RBL and VREF tracks, 1.5 fF.

**Bitline wire three times the estimate.** The drawn cell pitch is 5.3 um by
15.5 um, not 1.6 by 2.4, so RBL runs about 140 um and carries 21 fF of wire
against 6 fF estimated. Fix: the levels and slices now carry the extracted
bitline figures and 35 fF on each wordline and global line.

**The extracted column in the macro benches (trial).** With the drawn column
extracted in place of the schematic column (a `signoff sim` at tt of the
macro, standby and window benches, circuits of commit ce56e7f, before the
sense-time change), every run went through with 0 bit errors, but read access
at 0.8 V rose from 3.80 to 5.37 ns and the two interlock gaps fell from 1.21
and 1.04 ns to 0.69 and 0.67 ns. Two causes were found. The levels still added
their wire estimates (35 fF on each wordline, PRE_B, WEN, SAE and VREF) on top
of the wire that each extracted column carries, and the replica wordlines
kept the estimate, so they no longer matched the real ones. The extracted
sense amplifier carries 6 to 17 fF of wire on its inner nodes and took 0.52 ns
instead of 0.40 ns from SAE to the decision of a '1'. Fix: the levels keep
only the wire outside the columns (gulf/wires.py: 3 fF from a driver to the
first column, and on PRE_B and VREF the part of a 15.5 um track that the
drawn column does not carry), the schematic column carries the extracted
figures on every net, and the replica wordlines carry 16 columns' extracted
wordline wire (56 and 73 fF). With that, the 5-cycle step-check plan at tt,
0.8 V gave the same interlock gaps on both columns within 22 ps.

**Ground inside the extracted column.** The first window run on the
extracted column stopped with 'no such vector xcol.0': Magic ties a floating
metal piece to node 0 through 1e15 Ohm, and the slice's net walk named that
node inside the instance. Fix: node 0 is global wherever it stands.

## Cell

**Narrow NMOS devices stronger than their width says.** At sf_cold, 0.8 V, an
sg13_lv NMOS of 0.15 um gives 14.6 uA and one of 0.3 um only 16.3 uA, so the
access and pull-down devices are close to 1:1 whatever their drawn ratio. The
write margin therefore comes from the weak, long pull-up (8.6 uA), and a fault
of minimum-width access devices moves WINM too little to be caught. The planted
cell fault is a slipped decimal point in the pull-up width instead.

## Read window

**The '0' side of the window spread over a code step (attempt 1).** In the CI
run of 2026-12-25 at commit c12337e every window sample read right, but the
'0' margin ranged from 28.8 to about 270 mV, and its mean less 3 sigma of 20
samples came to -3.5 mV at ff_hot, 0.8 V, against 50 mV. The span was
0.25 to 0.83 of VDD in 66 mV steps, and SAE came 0.55 ns after the read
wordline at tt, with the '0' bitline near 0.35 V.

**Attempt 2: the trimmed code sat low, and one cell set it.** Read back from
that run's 242 window samples, the '1' bitline at the trim's decision (0.86 V
with its kick) lay above the top code on every die, so the passing codes
always ended at code 7 and their midpoint followed the '0' edge by only half
of its move. The reference sat about 140 mV nearer the '0' level than the
'1' level at every corner. The '0' edge itself came from one cell of row 0,
whose read current spread the '0' level by 50 to 60 mV (sigma), and the
window reads a different cell. A search over spans on those samples (the
same trim rule, the window's margins moved by each code's settled level)
found no span that kept both sides above 50 mV with margin to spare, since
the spread of the read cell alone used most of the window.

**Attempt 3: a later SAE, and the '0' edge read through the amplifier.**
With 66 read-port diffusions in the sense delay's replica (44 before), SAE
comes about 1 ns after the read wordline at tt and the '0' bitline falls
below the input pair's range (about 0.25 V at 85 C, 0.33 V at ss, 27 C).
The '0' side is then decided by the reference input's own level, so it no
longer spreads with the cell (sigma 3 to 5 mV at tt), but the trim can no
longer compare levels on that side. The first try of this kept the level
rule: at ss it took the lowest codes as passing, trimmed to code 3 and
misread a '0' at 0 C (0.8 V, seed 7). Fix: the trim slice runs at the top
code and decides its '0' read again at lower references until it reads
wrong, as the production search does through the amplifier, and the '1'
side keeps the level rule. The span is now 0.2 to 0.9 of VDD in 10% steps
(10 units of 3 kOhm), found with the same search over the new samples. A
`signoff sim` of the window bench at the five corners, 0.8 V, 10 samples
each (2026-12-25, schematic), then gave mean less 3 sigma of at least 214 mV
below the reference at 85 C and 134 mV at 0 C (ss_cold), and at least 205 mV
above it; the trim took code 4 at tt, ff and fs and code 5 at ss and sf on
every sample. The CI run of commit 390d2e5 (20 samples at 85 C, 10 cold, both
supplies) gave window_low 211 mV (ff_hot, 1.0 V), window_low_cold 134 mV
(ss_cold, 0.8 V), window_high 209 mV and window_high_cold 211 mV (sf_cold,
0.8 V), all met. Read access at ss_cold, 0.8 V rose from 6.10 to 6.54 ns.

**A slice ending before SAE fell.** At ss_cold, 0 C, 0.8 V, 8 of the 10 cold
window runs of that CI run stopped with "SAE never fell", because the slice
ends 14 ns after the last read's CLK rise and SAE's reset comes later there.
Fix: the read is judged where its wordline falls when SAE is still high at the
slice's end, with pytest cases for either order and for neither edge. A
`signoff sim` at ss_cold, 0 C, then gave a value in every run.

## Sense time

**No switch could sample a mid-rail level.** The first idea for holding each
amplifier's reference still was a sample switch on each input, opened as SAE
rises. A transmission gate of 1 um NMOS and 1 um PMOS passing 0.4 V at 0.8 V
measured 200 kOhm at tt, 27 C and 3.5 MOhm at ss, 0 C (DC operating points),
so neither RBL nor VREF could be tracked through it. Fix: VREF reaches each
amplifier's pair through a rhigh resistor onto a cmim equal to the RBL's
capacitance, and RBL stays on its input.

**The retimed SAE came 1.3 ns after the read wordline.** With the replica
bitline started from the replica read wordline, the first load (38 read-port
diffusions) put SAE's 50% point 1.3 ns after the wordline at tt, 27 C, with the
'0' bitline at 0.25 V. About 0.6 ns of the replica's delay does not scale with
its load (the skewed first inverter's trip and the taper). Fix: the load cut
to 8 diffusions (tt, 85 C, 0.8 V: the '0' gap at sense 83 mV), then 16
(sf_cold, 85 C, 0.8 V: 76 mV without mismatch, 98 to 155 mV over two samples).

**The '0' level at sense spread with the replica's own mismatch.** Over two
samples the '0' level at SAE moved 40 to 70 mV (sigma) at tt, sf_cold and
ss_cold, about half of it from the single replica stack. Fix: four read stacks,
each its own instance, and 112 read-port diffusions of load. Window runs at 0.8 V, two
samples each (2026-12-26, schematic) then gave a '0' gap of 144 to 197 mV at
sf_cold, 192 to 246 mV at tt and 206 to 276 mV at ss_cold, 85 C, and 150 to
306 mV at 0 C.

**SAE fell 1.25 ns after the replica wordline.** The first read gate was
minimum size and pulled SAEN up through 2.5 um into 42 um of driver gate,
so SAE fell only 0.5 ns before PRE_B at tt. Fix: the read gate at 1 to 3 um
and 10 um of pull-up; SAE now falls 0.5 ns after the replica wordline in a
block deck (tt, 85 C, 0.8 V).

**The trim's reference shift pointed the wrong way.** In the first tt run the
'0' read stayed right with the shared reference shifted 845 mV, because the
shift source was written tap to VREF and raised the reference. Fix: the source
runs from VREF to the tap; a pytest case checks its nodes.

**The first read of every slice saw a reference 24 to 47 mV low.** Started
from initial conditions alone, every device's gate charge began empty, and
the INI nodes sagged 130 mV at the start and recovered through the isolating resistor
only by the first read's end. Fix: the slices start from an operating point
that holds the initial conditions, with the output latch set against the
first read's bit; an operating point that falls back to a transient one
voids the run.

**The wake took 76 ns behind 100 kOhm.** With each amplifier's reference
input behind 100 kOhm, INI (the cmim and two 1.5 um2 gates, about 60 fF)
settled within 2 mV 60 ns after EN rose at tt and 76 ns at ss_cold, against
the 80 ns limit and 29 ns before (standby bench, 2026-12-26, schematic). The
16 resistors in parallel are about as large as the tap's own impedance, so
the string charges about 1 pF through twice its impedance. Fix: 50 kOhm
(rhigh 15.5 um), which halves that time constant and keeps it several
decision times long.

**The trim passes every code (open).** The '0' bitline keeps falling at 0.5
to 1 V/ns while the amplifier decides, so the '0' edge that a read finds lies
150 to 250 mV below the '0' level at sense time, under the span's lowest code
at every corner. The trim therefore stores code 3 on every die and does not
move with it; the window and gap rows hold with that code. A read wordline
that ends as SAE rises would hold the '0' level at sense time, so that the
edge follows the die. It is listed in signoff/pending (trim_sense_edge).

## Read-error model

The model bench (benches/model.py) compares the model's W_high and W_low at
the trimmed code with the margins of a transistor read of the same slice at
tt. The model_window row asks for 10 mV on each side. The first series below
missed it after four attempts, all run with `signoff sim` on the schematic at
tt on 2026-12-26.

**Attempt 1: the equations as planned.** With V_RBL0 and V_RBL1 from the read
current, leakage, t_read, t_leak and C_RBL, and the kicks taken at the
decision, W_high came to 321 mV against 337 mV, but W_low to 263 mV against
164 mV (0.8 V): 99.5 mV apart. The '0' bitline ends at 0.26 V, under the
input pair's range, and there the amplifier stops resolving well above the
bitline's level. A read that does not resolve leaves Q at the last word, so
the transistor read fails there.

**Attempt 2: the amplifier's own decision levels.** The bench now also runs
one amplifier with its RBL input held at the model's '0' or '1' level and a
reference that steps down by 4 mV each SAE cycle. The reference at which it
stops deciding a '0', or starts deciding a '1', sets the model's e_zero and
e_one, so the windows take the amplifier's offset and input-range floor into
account. With SAE high for 2 ns the '0' decision level was 0.395 V, 33 mV
above the level at which the transistor read stopped resolving, and the error
was 32.4 mV at 0.8 V.

**Attempt 3: SAE held for the time the read had.** With SAE high from its rise
to the instant the slice's read is judged (the wordline's fall), the '0'
decision level fell to 0.323 V and the error was 39.5 mV at 0.8 V (W_low
203 mV against 164 mV, W_high 323 against 337 mV) and 18.6 mV at 1.0 V, where
the '0' bitline lies inside the input range (W_low 297 against 279 mV, W_high
395 against 407 mV). At both supplies the model's reference sits 15 to 26 mV
too high against the transistor read: the kick on VREF, taken at the
decision, is its largest value, while the amplifier integrates from SAE's
rise.

**Attempt 4: kicks taken midway through the decision.** Taken halfway between
SAE's rise and the decision, the kicks were +4 mV on RBL and +14 mV on VREF
(-47 and -60 mV at the decision), and the error grew to 35.8 mV at 0.8 V and
65.3 mV at 1.0 V. The kicks change sign during the decision, so no single
instant represents them, and this attempt was taken out again. The bench
keeps attempt 3, and model_window stays pending with its figures.

**A new series on the sense-time circuit.** With SAE timed from the replica
read wordline, each amplifier's reference behind its own resistor and equal
capacitance on both inputs, the windows are levels at sense time, except the
'0' side, which the falling bitline's fall over the decision time sets. The
series started again with that circuit.

- Attempt 1 missed by 37.6 mV at 0.8 V and 48.4 mV at 1.0 V (tt, model
  bench, 2026-12-26). Levels at SAE's 50% point, the differential kick on
  the '1' side only, and the '0' side from one column's decision time. The
  '0' level at sense, integrated from the read port's DC current, came out
  53 mV low because the wordline's slow edge starts the discharge late, and
  the slice's first read still saw a reference 24 to 47 mV low.
- Attempt 2 met the row on the circuit with 100 kOhm at each reference input
  (3.2 and 9.3 mV) with the '0' level taken from the column run. With the
  resistor at 50 kOhm it missed by 0.4 mV at 1.0 V (4.9 and 10.4 mV), because
  the column run's ideal reference source sat at VREF's level at sense time,
  so VREF's dip during the read, made by all 16 inputs following their
  bitlines, was counted twice.
- Attempt 3 met it, 3.75 mV at 0.8 V and 2.07 mV at 1.0 V (tt, model bench,
  2026-12-26). The column runs now read on the reference environment the read
  has: the string's Thevenin source at the settled level of the trimmed code
  (6.2 kOhm and 69 fF from an ac at the reference's own operating point),
  VREF's wire, and the other 15 amplifiers on VREF. About 2 mV is left on
  the '0' side at 1.0 V. The slice's margin decks settle INI at VREF plus
  the offset 0.2 ns before SAE rises, which erases the part of INI's dip
  that came before, so the transistor '0' margin is slightly optimistic
  against a fixed offset. With the margin searches at 4 mV resolution
  (commit 76ad995) the error is 3.75 mV at both supplies.

**The model's windows were the decision decks' margins.** From the second
series on, the bench set i_read from the '0' level of a one-column decision
deck, which replayed the slice's read, and e_zero and e_one from that deck's
margins. Through the model's equations W_low and W_high then came back as
those margins whatever C_RBL, I_read or I_leak were, so model_window (3.8 and
7.5 mV on the extracted column) compared one transistor deck with another.
A pytest case that moves C_RBL, the read current and the leakage showed it:
the windows did not move. Fix: every parameter from block runs that hold no
read of the compared slice (the read port's DC law and capacitance, a timing
deck with RBL held at VDD, the column with no cell reading, and the drawn
amplifier on a bitline that the model drives). A third series started there.

- A first cut put the schematic amplifier on a capacitor equal to the
  bitline's, with SAE and VREF from the slice. It decided 23 mV ('1') and
  60 mV ('0') away from the slice's margins at tt, 0.8 V, because the drawn
  amplifier's extracted wiring slows its latch: at the offsets where the
  slice's '0' read flips, its outputs had barely moved 1.3 ns after SAE,
  while the schematic one's had fallen to 0.6 V. The amplifier decks now use
  the drawn column's own amplifier with every wordline low.
- Attempt 1 met the row: 4.13 mV at 0.8 V and 5.68 mV at 1.0 V (tt, signoff
  sim, 2026-12-28, commit 0f6bb89). The model's '0' level at sense time lies
  3.5 and 7.2 mV above the slice's, which takes most of the '0' side's error.
  The gap opens while the wordline rises (13 mV by its 97% point at 1.0 V):
  there the read draws more current than the read port's DC law gives.

**The narrow-pair fault stopped the model bench.** With the input pair typed
0.3 um wide, 6 of 16 offset copies lay beyond the offset deck's 40 mV and
the '0' edge lay above the bitline at sense, so the bench stopped and
model_offset was not measured, not failed. Fix: the offset deck steps 8 mV
from 40 out to 120 mV, and no decision time sets the '0' side where its edge
lies above the bitline at sense. Under the fault model_offset now fails at
17.7 mV (tt, 0.8 V, patched copy, 2026-12-26), and at 17.454 mV with the
offset deck that halves each copy's bracket (2026-12-27, see CI time).

## CI time

The CI run of commit 390d2e5 took 87 min on 8 cores and 641 CPU-minutes,
and that of commit a9638e8, with the model bench and the trim FSM's bench
and flow added, 91 min and 699 CPU-minutes, against 40 min and 250
CPU-minutes. Measured here (2026-12-26) on short decks
of the same benches:

- In the macro bench 83% of the analysis time is spent loading the devices
  (PSP103 through OSDI, 18 ms an iteration for the 3,671 sg13_lv devices at
  tt, 1.0 V), 11% in factoring. The 2,048 cell devices are two thirds of
  that load and are evaluated at every iteration whether they switch or not.
- A read cycle takes about 300 accepted time points at trtol 1, spread over
  events from CLK rise to 13 ns (flops, decoder, wordline, SAE, the
  StrongARM, the replica wordlines, precharge) and the pulse timer's recovery
  after CLK falls (about 60 points). 28% of the steps are rejected by the
  truncation error check; a larger iteration limit (itl4 = 30) and newtrunc
  changed nothing. A longer step limit (10 ns) saved 2% of the points.
- trtol 3 took 28% fewer iterations and trtol 7 42% fewer. With trtol 7
  the access time and interlock gaps came within 30 ps of a 20 ps-step run
  at ff_hot, 0.8 V and fs_hot, 1.0 V (trtol 3 within 20 ps at ff_hot).
  But trtol 7 stopped with 'timestep too small' at 2.05 ns (the power-up
  ramp) at ss_cold, 0.8 V, and earlier it let an unselected cell flip within
  one step (see Benches above), so trtol stays 1.
- In a window sample two slice transients cost 27 to 31 s each and the three
  margin searches 24 s. Control and decoder hold 819 of the slice's 1,125
  devices. An operating point in place of the initial conditions (uic) saved
  no time. Each sample must trim itself at 0.8 V, 27 C and then read at its
  own condition, so two slice transients a sample remain.

With 10 macro runs of at least 17 min at any safe setting and 254 window
runs of at least about 60 s, the CI cannot come within 250 CPU-minutes
without giving up a corner, a sample or the whole-circuit runs that the
specification asks for. This part is not met.

**The sense-time circuit made the window samples dearer.** In the CI run of
commit 4f191b4 a window sample took 158 s (median of the first 52) against
86 s before, and the macro runs 30 to 36 min. Measured on one sample's decks
back to back, under the same load (85 C, 0.8 V, CPU seconds; stage 3 and the
final decks at tt, those of commit 4f191b4 at ss_cold):

| Deck | Stage 3 | Commit 4f191b4 | Final |
|---|---|---|---|
| trim slice | 34 | 39 | 29 |
| trim's '0' search | 10 (10 steps) | 23 (11 steps) | 10 (3 codes) |
| window slice | 31 | 37 | 31 |
| '0' margin | 8 (7 steps) | 21 (10 steps) | 17 (8 steps) |
| '1' margin | 8 (7 steps) | 17 (7 steps) | 13 (6 steps) |

Each margin step now runs to SAE's fall, past the wordline's end, and twice
as long a step in CPU. Four levers went in, each checked on the tt window run
(2026-12-26), whose figures moved by at most 1.1 mV:

- The trim judges the codes themselves, halving from code 3, so its search
  takes three transients instead of eleven.
- Every margin search starts from the gap at sense time, which lies within
  60 mV of the margin, and stops at 4 mV instead of 2 mV.
- The 16 data flops moved out of gulf_ctrl to sit beside the columns, so a
  slice carries one data flop and the other 15 only as clock load.
- The slice's flops start on their first cycle's levels. At 27 C the
  operating point's gmin stepping had failed on them every time and source
  stepping cost about 12 s a trim.

A window sample then costs about 101 CPU-seconds, 12% over stage 3, and the
macro runs about 10% more for their added devices. The whole CI was estimated
at 800 to 830 CPU-minutes, about 105 min on 8 cores, against 91 to 99 min
before. CI's own run of that commit (5d64b58) passed in 6,062 s, 101 min.
This is the first of three attempts at a CI within 60 min, and it missed.

**The extracted column and the levers of stage 5 (second attempt).** Each
lever was measured side by side on the decks of one window sample (tt, 85 C,
0.8 V, no mismatch), each deck run again alone with rusage, the three sets
at the same time beside five other simulations. CPU seconds:

| Deck | Extracted column | trtol 3 | Slice decoder cut |
|---|---|---|---|
| trim slice | 53.4 | 50.8 | 41.7 |
| trim's '0' search | 8.4 | 7.2 | 8.5 |
| window slice | 37.8 | 28.9 | 24.9 |
| '1' margin | 18.0 | 14.1 | 19.7 |
| '0' margin | 14.1 | 11.2 | 14.0 |
| sample, with two reference decks | 134 | 114 | 113 |

- The extracted column did not slow the slices as the trial of stage 3 had
  found (65%). On one sample at tt run back to back, the trim slice took
  31 s and the window slice 30 s on the extracted column, against 33 and
  36 s on the schematic column. What made the trial slower was not found
  again.
- trtol 3 cut the window slice's iterations by 25% and moved the figures by
  at most 1.1 mV. But in the time-step check at ss_cold, 0.8 V (five cycles,
  benches/step_check.py) it stopped with 'timestep too small' at 17.67 ns,
  on node xdut.ckb, in an idle stretch where the 2 ns step limit sets the
  step, while trtol 1 ran through. So trtol stays 1.
- A slice now carries the wordline drivers of the rows it reads and of the
  replicas. Each driver left out leaves its gate load (2.6 fF, from an AC run
  of the driver) on its three inputs and its pull-down, held on, on its
  wordline. That cut 196 of the slice's 970 devices and 22 to 34% of its
  time, and moved the figures by at most 0.5 mV.
- The trim slice's operating point had fallen to source stepping on this
  sample (26 s for a transient to 0.1 ns), and removing a capacitor line,
  which changes nothing at DC, made gmin stepping converge. The slices now
  start their Newton iterations at the reference's own operating point at the
  code read, from the reference deck that every sample runs anyway; the
  same slice then converged by gmin stepping in 8.5 s.
- One ngspice process a sample was not built. The bench computes the branch
  points, the replayed waves and the code tree from the slice's waves
  between the decks, which a control block cannot. Setting up the window
  slice takes about 2 s of its 7.3 s to a 0.1 ns transient (the models
  alone 0.2 s), so merging the seven decks would save about 8 s a sample.
- The column's own configuration took 40 s of wall time, so folding it into
  signoff/gulf.toml would save no more than that.
- KLU as ngspice's linear solver gave the five-cycle macro plan of the step
  check (tt, 0.8 V, extracted column) the same 6,871 iterations and the same
  access time and gaps to 0.1 ps, in 252 s of analysis against 320 s, since
  factoring the extracted columns' coupling capacitors fell from 67 to 14 s.
  But the margin decks, which run one transient after another on one
  circuit, stopped with 'doAnalyses: out of memory' on every step under KLU,
  and the solver options are one setting for every bench, so KLU was not
  taken.
- Thinning the replayed control waves of the margin decks to 2 mV instead of
  0.2 mV left both margins of a CI sample (ss_cold, 85 C, 0.8 V, sample 2)
  unchanged to 0.01 mV and cut the searches from 29 and 33 s to 22 and 30 s:
  each knot of a PWL is a breakpoint, and every idle wordline carried 13. It
  came after the final CI run had started and is not in that commit.

The fresh-clone `.ci/run` of commit daa4024, with the extracted column in
every whole-circuit bench, passed in 143.7 min of wall time and 1,059
CPU-minutes of user time on this machine. The macro runs took 39 to 46 min
each (423 CPU-minutes in all), about 25% more than on the schematic column,
and the 250 window samples 2.1 min each (548). This second attempt missed the
60 min by more than the first. A third attempt would need a lever of the size
of the macro runs themselves: KLU (21% of a macro run) once the margin decks
run under it, trtol 3 once the stop at ss_cold is found at its cause, and
thinned replays (about 17% of the margin searches).

**KLU, thinned replays and trtol 3 under KLU (third attempt).** Measured
on 2026-12-26 with the decks of the CI run of commit daa4024, each lever
against the same deck:

- The margin decks had stopped under KLU because of their initial
  conditions, not their repeated transients. An .ic or .nodeset on a net that
  only kit resistors touch (the nets between rppd units inside gulf_ref,
  xref.b1 to xref.b11) stops the operating point with 'doAnalyses: out of
  memory'; two rppd units in series with a .nodeset on their middle net do
  the same, and run under Sparse. The operating point solves those nets
  anyway, so the margin decks and slices now leave them out, and KLU is the
  solver of every bench.
- ngspice's noise analysis has no KLU, so the model bench's noise deck
  names Sparse for itself (input noise 6.046 mV, as before).
- Under KLU every figure checked came out as before: the five-cycle step
  plan at ss_cold, 0.8 V (access 8.6165 ns, gaps 2.1819 and 2.0803 ns, to
  0.1 ps), the tt window at 0.8 V (264.20 and 286.58 mV against 264.19 and
  286.57), the model (3.799 and 7.211 mV), standby (38.343 nA) and the macro
  at tt, 0.8 V (5.4678 ns, 0 errors). The step plan at ss_cold took 240 s.
- Thinned replays (2 mV) are in. A window sample at tt, 85 C, 0.8 V took
  22 s for each margin search beside three other runs, where a sample of
  the CI run of commit daa4024 (tt, 85 C, 1.0 V) took 27 and 29 s beside
  seven.
- trtol 3 under KLU ran the step plan at ss_cold, 0.8 V through in 164 s,
  where under Sparse it had stopped at 17.67 ns. But its access time came
  71 ps after the 20 ps-step run (8.6611 against 8.5899 ns) and its PRE_B gap
  32 ps short (2.1531 against 2.1850 ns), against 27 and 3 ps at trtol 1, so
  trtol stays 1.
- trtol 2 under KLU (measured after the final CI run, on its macro folders)
  took 14% less time than trtol 1 at ff_hot, 1.0 V, and came within 5 ps of
  a 20 ps-step run there (access 2.2142 against 2.2109 ns, gaps 0.3774 and
  0.3853 against 0.3822 and 0.3878 ns; trtol 1 within 4 ps). At ss_cold,
  0.8 V its access time came 58 ps late and its PRE_B gap 22 ps short,
  against 27 and 3 ps at trtol 1, so it was not taken either.
- PSP103 compiled again from the kit's Verilog-A with this machine's OpenVAF
  (generic CPU) ran a margin search no faster (15.4 against 14.5 s), so the
  kit's binary stays.
- A macro iteration costs what its devices cost. The five-cycle plan at
  ss_cold has 13,741 equations; of its 253 s of analysis, 227 s load the
  devices (30 ms an iteration, 7,496 iterations), 14.5 s factor and 5 s
  check truncation; 540 of 1,909 time points were rejected. Setting the
  circuit up takes 17 s more.
- The margin searches start from the gap at sense time. In the CI run of
  commit daa4024 the '1' margin lay 40 mV (sigma 22 mV) above it and the '0'
  margin 59 mV (sigma 79 mV, -164 to +234 mV) above it, so a search took 6.7
  and 7.5 steps; no estimate tried from the slice's waves (the gap where
  the amplifier starts to move) came closer for both sides.

The fresh-clone `.ci/run` of commit 36d8002, with KLU and the thinned
replays, passed in 114.5 min of wall time (`make test` 114 min) and 857
CPU-minutes of user time on this machine, with nothing else running: macro
runs 32 to 41 min each (369 CPU-minutes), window samples 1.6 min (396),
standby 11 min (66). The gaps, access times and interlock gaps moved by at
most 0.1 mV and 1 ps; 28 of the 500 margin searches ended one step
(3.75 mV) from where they had, within the search's own resolution, which
moved the window rows by up to 2.4 mV. This third attempt missed both the
60 min and the 80 min. What remains is the devices' own load: the ten macro
runs alone are 46 min of all eight cores, and the next levers are of another
kind (trtol 3, which misses the 20 ps check by 71 ps at ss_cold, or a trim
shared between the window runs of one die, which couples runs that the
sign-off keeps apart).

**CI's own run of commit 0def4dc ran past its 120 min (fourth attempt).**
The commits after 36d8002 changed no code path, but CI's run of them stopped
at its 7,200 s limit while the six standby runs were still going, where this
machine had needed 114.5 min: CI's machine is not always faster than this
one. Three levers, measured on 2026-12-27 against the decks of this
machine's runs:

- Trapezoidal integration in place of gear, trtol 1 both. On the five-cycle
  plan of benches/step_check.py the transient took 182 against 229 CPU-s at
  ss_cold, 0.8 V (5,755 against 7,496 iterations, 388 against 540 rejected
  points) and 163 against 195 s at ff_hot, 1.0 V. Against its own run with
  a 20 ps step limit (benches/step_check.py) its access time and its gaps
  from wordline low to PRE_B and to WEN came +10.7, -8.0 and -9.7 ps off at
  ss_cold and +1.6, -2.9 and 0.0 ps off at ff_hot; gear at the same settings
  had come +26.6, -3.1 and +7.0 ps and -2.3, -2.0 and -4.0 ps off its own.
  Twenty window samples at tt, 85 C, 0.8 V, with the margin search's change
  below, took 22% less user time (the two runs beside different loads);
  their gaps at sense time moved by at most 0.03 mV ('1') and 0.95 mV ('0'),
  their margins by at most 0.03 mV ('1') and 3.1 mV ('0', one search step in one sample).
  The model bench at tt gave model_window 3.78 and 7.50 mV (gear 3.80 and
  7.50) and model_offset 7.211 mV (the same), and the standby bench at tt,
  0.8 V 38.37 nA (gear 38.34) with 0 retention errors.
  trap with trtol 2 took 45% less than gear at ss_cold but came 46 ps late in
  access and 31 and 32 ps short in the gaps against the 20 ps-step run, and
  gear with chgtol 1e-13 238 ps late, so neither was taken; abstol 1e-10 changed nothing. Trap is the method
  of every bench now.
- One trim a die. The window runs of one corner and seed at 85 C and at
  0 C, 0.8 and 1.0 V hold the same die, and each ran the same three trim
  decks, on the same text, at 0.8 V and 27 C: 250 trims for 100 dies. The
  first run of a die now trims and leaves the result beside the run folders;
  the others of that bench read it under a lock (column_slice.die_trim). The
  figures cannot change: the decks no longer run are the text of those that
  are, but for the run folder's path and the header's comment line. The macro and model runs at 0.8 and 1.0 V of one
  corner share their trim the same way.
- A margin search no longer runs the lower end of its bracket after the upper
  end has read right: the search takes a read that holds at one offset to
  hold at every smaller one, so the lower end would read right too. In the
  twenty samples above 26 of the 42 searches skipped it, one step of about
  seven. The search then takes the path it took before, so no margin changes;
  but a read right at the upper end and wrong at the lower one, which the
  search used to report as an error, now goes unseen.

The fresh-clone `.ci/run` of commit b0de12e, with these three levers,
passed in 74.9 min of wall time (`make test` 74 min) and 555 CPU-minutes of
user time on this machine, with nothing else running: macro runs 23 to
27 min each (249 CPU-minutes), window samples 0.9 min (239; 105 trims for
the 250 runs), standby 7.6 to 8.6 min (49). This fourth attempt comes within
the 80 min allowed after three attempts and misses the 60 min aimed at by
15 min. Against the run of commit 36d8002 each row's worst, least and
greatest figure moved by at most 7 ps in access time, 14 ps in the
interlock gaps, 1.0 mV in the gaps at sense time and 2.8 mV in the window
rows (the cold '1' row, 203.2 to 200.4 mV; the samples of the two runs were
not compared one by one, since the earlier run's folders are gone), and the wake time by 0.15 ns (63.0 to 63.1 ns at
ss_cold). The ten macro runs are still 45% of the CPU time; what is left
there is the devices' own load and the time points that each clock edge
costs (about 30 at each CLK edge of every cycle, a third of a write cycle's
points, in the five-cycle plan under trap).

The final fresh-clone `.ci/run`, of commit dd67e97 (the same decks: the
commits after b0de12e change comments, documents, tests and the layout of one
branch of the margin search's control block, whose text is unchanged), gave
the same figure in every row but took 84 min for `make test` (5,043 s in
all) and 622 CPU-minutes: macro runs 258, window samples 288 (median 1.1 min),
standby 56. The same runs took 12% more CPU time than in the run before, so
the machine's speed varies by about a tenth between runs, and the final run
is over the 80 min allowed. A CI that holds 80 min on a slow run of this
machine needs about 15% more off; the next levers are those named above for
the macro runs.

**Breakpoints in the margin decks, and the offset deck (fifth attempt).**
Measured on 2026-12-27 against the decks of the CI run of commit dd67e97:

- A margin step spent half its time points restarting after breakpoints.
  Every knot of a replayed PWL is a breakpoint, after which ngspice
  restarts at first order with a tenth of the distance to the next one, and
  the replayed control waves carried 165 knots. A behavioural source's
  pwl() of time sets none, so the steps follow the error control instead. On
  the '1' margin deck of a CI sample (tt, 85 C, 1.0 V) the five steps took
  791 accepted time points against 1,547 and 10.9 against 14.3 s, on its '0'
  deck 9.0 against 12.7 s of analysis, and every step read as before. The
  21 window samples at tt, 85 C, 0.8 V then gave the same gaps and margins,
  to 0.01 mV, as in that CI run. Commit 1a6e9c0 replayed the margin decks
  of the window, trim and model benches through such sources. The model's
  decision decks kept their PWL knots, since their first transient is where
  the kick and the decision instant are read, and with the behavioural
  replay k_kick came out 3.56 mV against 4.16 mV in a run with a 2 ps step
  limit (4.11 mV with the PWL knots). This lever was withdrawn after one
  margin search stopped (below).
- The offset deck stepped one input difference for all 16 copies, 61
  transients of 5.6 ns, and took 152 s of the model bench's 4.7 min. Each
  copy now has its own source, and after both ends of the reach each step
  halves each copy's own bracket, 9 transients in all, down to 1.875 mV. On
  the same die sigma_os came out 7.293 mV against 7.211 mV, each copy within
  1.1 mV of the 2 mV grid's value, and the model bench at tt, 0.8 V took
  2.0 min. The search assumes that each copy flips once, which the grid
  checked over all its 61 steps; a copy that reads 1 below a difference it
  read 0, among the steps run, still fails the run. Under the narrow-pair
  fault model_offset fails at 17.454 mV (tt, 0.8 V, patched copy). This
  bench is the longest of the planted faults, which run after all the
  benches with most cores idle.
- Not taken: trapezoidal integration at trtol 1.5 took 16% fewer
  iterations at ss_cold, 0.8 V and 9% fewer at ff_hot, 1.0 V on the
  five-cycle plan, but at ss_cold came 39 ps late in access and 33 ps short
  in the PRE_B gap against its 20 ps-step run. Pin edges moved onto the CLK
  fall, or 10 ns before or after it, changed the iterations by at most 4%.
  vntol 1e-5 changed nothing, and vntol 1e-4 took 6% fewer iterations by
  loosening every node's Newton test, so it was not taken either. A larger itl1 left the slice's operating point
  as it was (gmin stepping, 223 iterations).

The fresh-clone `.ci/run` of commit 1a6e9c0, with these two levers, passed
in 62 min for `make test` (3,722 s in all) and 464 CPU-minutes of user time,
with nothing else running: macro runs 19.6 to 22.7 min (213 CPU-minutes),
window samples 0.73 min (193), standby 46, model 4, and the planted faults
147 s of wall time at the end. The macro decks were the same as in the two
runs before, where they took 249 and 258 CPU-minutes, so the same work took
15 to 17% less CPU time that day, and part of the window runs' gain (239 and
288 before) is the machine's. Against the run of commit dd67e97 the offset
sigma moved from 7.211 to 7.293 mV and the cold '0' window row's greatest figure
from 340.66 to 341.86 mV; every other worst, least and greatest figure came
out the same. This fifth attempt misses the 60 min by 2 min and keeps
within the 80 min allowed after three attempts; scaled to the slowest of the
runs before, it would take an estimated 75 min. The macro runs are 46% of
the CPU time, and what is left there is the devices' own load.

**A replay without breakpoints stopped a margin search.** In the CI run of
commit 765e096, whose replays kept 0.2 mV knots in place of 2 mV, the '1'
margin search of fs_hot, 85 C, 1.0 V, sample 5 stopped in its seventh step
(offset 326.94 mV, between a right read at 323.19 and a wrong one at 330.69)
with 'timestep too small' at 3.93 ns, on node xref.enb. The step before had
been 0.5 ns long, the deck's step limit, and the next one ran into the edge
of the replayed replica read wordline (RREP), which no breakpoint announced.
Its Newton iterations failed at every shorter step down to 6e-22 s. The same
step run alone from a fresh start ran through, so the stop depends on the
iterate each step starts from, which is the hazard that the kit's PSP103
without Newton limiting leaves open (see Benches). Cause: no breakpoint at
the replayed edges, so the solver meets an edge with a step sized for the
idle stretch before it. Fix: the replays are PWL knots again, each a
breakpoint, thinned to 2 mV as before; with them the same search ran
through, its first six steps reading as in the stopped run (signoff sim at
fs_hot, 1.0 V, samples 1 to 5, commit 2644bd2). The breakpoints cost the margin steps half their time points, and
that time is back in the CI.

The fresh-clone `.ci/run` of commit 2644bd2, with PWL replays and the
halving offset deck, passed in 80 min for `make test` (4,854 s, 80.9 min, in
all) and 609 CPU-minutes: macro runs 25.2 to 28.4 min (269 CPU-minutes, the
same decks that took 213 in the run of commit 1a6e9c0), window samples
1.03 min (272), standby 53, model 5, faults 184 s at the end. Every figure
came out as in the run of commit dd67e97 but the offset sigma (7.293 mV).
This run is over the 80 min allowed by 0.9 min, on a day when this machine
ran the same macro decks 26% slower than on the day of the 62 min run.

**No progress from ngspice under signoff.** The first progress report read
ngspice's own time report ('Reference value', every quarter second on
stdout) and turned it into a line a cycle. It worked on a deck run alone and
printed nothing under signoff, whose start-up file sets norefvalue; an unset
in the deck's control block, even before the circuit is sourced, does not
bring the report back. Fix: a long run prints a heartbeat with the minutes run
each minute, and the window bench prints each of a sample's steps.

**A clock load left the margin decks floating.** The first slice without
the data flops carried the other flops' clock load in control_loads(), which
the margin decks share, and there CKB and CKI had no driver. The operating
point failed and fell back to a transient one, and the run failed on that
line of the log. Fix: the clock load sits only in the slice, beside gulf_ctrl.

**An empty branch lost the code search's control flow.** The first code
search wrote an if with an empty branch at each leaf, and ngspice stopped
after two steps without reaching the end of its control block, which the run
reported. Fix: leaves carry no if, and an if with one empty branch is turned
around.

# Design failures

Each failure met while designing Gulf, with its cause and the fix. Block names
are the files under cells/; benches are those of signoff/gulf.toml.

## Sense amplifier and reference

**Shared VREF against a floating RBL.** The first StrongARM compared RBL with
the shared VREF directly, so VREF carried 16 times the input capacitance of
RBL. During the decision VREF recovered through the string while RBL floated,
which left about 30 mV of kick imbalance. Fix: each gulf_sa samples VREF on a
local cmim while SAE is low and compares RBL with that sample, so both inputs
float behind identical devices.

**NAND latch loading the StrongARM by the stored bit.** With the latch inputs
at the top of the stack, the input load depended on the previous read and gave
an offset above 10 mV that followed it. Fix: set and reset devices driven from
both StrongARM outputs into a weak keeper.

**NAND latch slow at ss_cold, 0.8 V.** At 0.8 V the supply is below
Vtn + |Vtp| and the losing output hangs near 0.5 V, adding about 0.5 ns. Fix:
the same set and reset drivers.

**Minimum-size latch devices.** The offset sigma was 10.3 mV. Fix: a
0.6 x 0.3 um latch and a 1.5 um2 input pair, 7.2 mV.

**Reference codes about 2% of VDD low.** The head switch adds about 0.7 of a
string unit at the top. Fix: a half unit at the top of the string.

**Code step 7 to 0 not settled within a cycle at ss_cold.** With a 2 um pass
gate and 150 fF on VREF the step was still 4.7 mV off after 40 ns. Fix: 3 um
pass gates and 100 fF.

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

## Cell

**Narrow NMOS devices stronger than their width says.** At sf_cold, 0.8 V, an
sg13_lv NMOS of 0.15 um gives 14.6 uA and one of 0.3 um only 16.3 uA, so the
access and pull-down devices are close to 1:1 whatever their drawn ratio. The
write margin therefore comes from the weak, long pull-up (8.6 uA), and a fault
of minimum-width access devices moves WINM too little to be caught. The planted
cell fault is a slipped decimal point in the pull-up width instead.

## Open

**The trim passes every code.** At SAE the '1' bitline sits about 15 mV above
VDD (the precharge release couples it up) and the '0' bitline near 0 V, so at
0.8 V and 27 C every VREF from 0.71 to 0.96 VDD lies between them and the
trim settles on code 3 in every run so far. The '1' edge cannot fall inside a
span cut from VDD, so the trim corrects nothing while the swing is this large.
The window rows hold with margin at code 3; a trim that moves with the die
needs a smaller swing at SAE or a span that reaches the '0' edge, and is left
for the stage that builds the trim FSM.

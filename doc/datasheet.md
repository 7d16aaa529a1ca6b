# Gulf datasheet

Gulf is a 16-word by 16-bit static RAM hard macro for always-on logic, on IHP
SG13G2 with sg13_lv MOS only. It runs from one supply of 0.8 to 1.0 V over
0 to 85 C, with a 40 ns cycle, and reads in 8.63 ns or less at 0.8 V. Its
cells are 8T: a write port, and a decoupled single-ended read port that never
disturbs the stored value. Each column senses its read bitline with a
StrongARM sense amplifier against one shared reference, which an rppd
resistor string and a 3-bit code set, and which is trimmed once per die in
production (see the production trim procedure).

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 0.8 to 1.0 V |
| CLK | in | a rising edge starts an access; 40 ns cycle, 50% duty |
| EN | in | captured at CLK rise; 0 is standby (reference off, wordlines low). Must be high for t_wake before the first read |
| WE | in | captured at CLK rise; 1 writes, 0 reads |
| A[3:0] | in | word address, captured at CLK rise |
| D[15:0] | in | write data, captured at CLK rise |
| TRIM[2:0] | in | reference code from the fuses, static; a higher code gives a higher reference |
| Q[15:0] | out | read data, valid t_access after CLK rise, held until the next read |

## Operation

Every input is captured at the CLK rise and held for the whole cycle, so an
access runs whole or not at all. A write writes all 16 cells of the addressed
row. A read discharges the read bitline of every column whose cell holds 0.
A replica of the read bitline, started by a replica of the read wordline,
fires the sense amplifiers together once a '0' bitline has fallen to about
0.45 of VDD, and they compare each bitline with their own copy of the
reference. SAE falls with the wordline, and each output latch takes its
amplifier's decision only while SAE is high, so Q changes once a read and
holds until the next one. The wordline
pulse is self-timed and ends well before CLK falls. The write drivers and the
precharge return only after a replica of the wordlines has fallen, so a cell
never sees its wordline high with both write bitlines at VDD.

```
            _____________________                     ______________
 CLK  _____|                     |___________________|
       _____ ____________________________________________ ___________
 EN,WE,A,D __X_____ captured at the rise __________________X___________
                 ________
 RWL  __________|        |___________________________________________
                     __
 SAE  ______________|  |_____________________________________________
      ________________ _________________________________ ____________
 Q    _ previous word _X____ new word, held ____________X____________
           |<-t_access->|
```

When EN is low and CLK is stopped, the macro draws only leakage. A running
CLK still switches the clock buffers and the input flops, and the macro then
draws far more than the standby current. EN may fall with CLK stopped:
the reference switches off at once unless an access is still running, and
turns on again when EN rises, t_wake before the first read.

## Characteristics

The macro, window, standby and model figures are on the drawn column,
extracted, in the macro and in the slices; control, decoder, sense delay and
reference are schematic (each block's hand-written netlist, with junction
areas and the wire outside the columns as capacitors). The N-curve figures are
on the schematic cell. "CI 2004df3" is the `signoff run` of signoff/gulf.toml
in the fresh-clone `.ci/run` of 2026-12-28 at commit 2004df3, and "column"
that run's `signoff run` of signoff/gulf_column.toml. Rows with samples give
mean less 3 sigma of the samples with fixed seeds, and the gap rows the least
sample.

| Row | Limit | Figure | Margin | Where | Run |
|---|---|---|---|---|---|
| Pattern written and read, typical | 0 bits | 0 | | tt, 0.8 V | CI 2004df3 |
| Pattern written and read, every corner | 0 bits | 0 in 10 runs | | every corner at 0.8 and 1.0 V | CI 2004df3 |
| Read access, 0.8 V | at most 15 ns | 8.63 ns | 6.37 ns | ss_cold | CI 2004df3 |
| Margin at the decision, above the reference, 85 C | at least 50 mV | 192 mV | 142 mV | ff_hot, 0.8 V, 20 samples | CI 2004df3 |
| Margin at the decision, below the reference, 85 C | at least 50 mV | 215 mV | 165 mV | ss_cold, 0.8 V, 20 samples | CI 2004df3 |
| Margin at the decision, above the reference, 0 C | at least 50 mV | 200 mV | 150 mV | sf_cold, 0.8 V, 10 samples | CI 2004df3 |
| Margin at the decision, below the reference, 0 C | at least 50 mV | 142 mV | 92 mV | ss_cold, 0.8 V, 10 samples | CI 2004df3 |
| '1' bitline above the amplifier's reference at sense, 85 C | at least 50 mV | 223 mV | 173 mV | ff_hot, 0.8 V, least of 20 | CI 2004df3 |
| Amplifier's reference above the '0' bitline at sense, 85 C | at least 50 mV | 153 mV | 103 mV | sf_cold, 0.8 V, least of 20 | CI 2004df3 |
| '1' gap at sense, 0 C | at least 50 mV | 227 mV | 177 mV | sf_cold, 0.8 V, least of 10 | CI 2004df3 |
| '0' gap at sense, 0 C | at least 50 mV | 170 mV | 120 mV | sf_cold, 0.8 V, least of 10 | CI 2004df3 |
| Untrimmed window above the mid code (stretch) | at least 30 mV | 220 mV | 190 mV | sf_cold, 0.8 V | CI 2004df3 |
| Untrimmed window below the mid code (stretch) | at least 30 mV | 265 mV | 235 mV | ss_cold, 0.8 V | CI 2004df3 |
| Read voltage noise margin (RVNM) | at least 100 mV | 315 mV | 215 mV | fs_hot, 0.8 V, 40 samples | CI 2004df3 |
| Write current noise margin (WINM) | at least 0 uA | 4.82 uA | 4.82 uA | ss_cold, 0.8 V, 40 samples | CI 2004df3 |
| WINM, typical mean | at least 0 uA | 12.6 uA | 12.6 uA | tt, 0.8 V | CI 2004df3 |
| Read current noise margin, RINM (stretch) | at least 0 uA | 6.70 uA | 6.70 uA | ss_cold, 0.8 V, 40 samples | CI 2004df3 |
| RINM, typical mean (stretch) | at least 0 uA | 18.1 uA | 18.1 uA | tt, 0.8 V | CI 2004df3 |
| Standby current | at most 100 nA | 38.4 nA | 61.6 nA | tt, 0.8 V, 27 C, CLK stopped | CI 2004df3 |
| Retention through standby and wake | 0 bits | 0 | | every corner | CI 2004df3 |
| Wake, EN rise to the amplifier's reference within 2 mV | at most 80 ns | 63.1 ns | 16.9 ns | ss_cold | CI 2004df3 |
| Wordline low before PRE_B falls | at least 0 ns | 0.380 ns | 0.380 ns | ff_hot, 1.0 V, least of 10 runs | CI 2004df3 |
| Write wordline low before WEN falls | at least 0 ns | 0.383 ns | 0.383 ns | ff_hot, 1.0 V, least of 10 runs | CI 2004df3 |
| Model against transistors, each side | at most 10 mV | 5.68 mV | 4.32 mV | tt, 1.0 V (4.13 mV at 0.8 V) | CI 2004df3 |
| Sense offset sigma, 16 amplifiers | at most 8 mV | 7.29 mV | 0.71 mV | tt, 0.8 V | CI 2004df3 |
| Trim FSM bench failures | 0 cases | 0 of 20 | | | CI 2004df3 |
| Trim FSM unknown outputs after reset | 0 bits | 0 | | | CI 2004df3 |
| Trim FSM routing violations | 0 | 0 | | | CI 2004df3 |
| Trim FSM setup slack, 5% derate | at least 0 ns | 5.30 ns | 5.30 ns | slow Liberty, 10 ns clock | CI 2004df3 |
| Trim FSM hold slack, 5% derate | at least 0 ns | 0.187 ns | 0.187 ns | fast Liberty | CI 2004df3 |
| Column alone, both values in two rows | 0 bits | 0 | | tt, ss_cold, ff_hot, extracted | column |

The margin rows are taken at the amplifier's decision, and the '0' bitline
widens them as it keeps falling. The read window at sense time is smaller.
Below the reference it is at most the '0' gap row's figure less the sense
offset.

The trim passes every code at every corner, so it stores code 3 on every die
(0.577 V at tt, 0.8 V, 85 C); the figures above are for that code.

The read-error model takes its parameters from block runs that hold no read
of the slice it is compared with: the drawn column's read port, a timing run
with the bitline held at VDD, the column with no cell reading, and the drawn
amplifier deciding a bitline that the model drives. Its windows lie within
4.1 mV of that slice's read at tt, 0.8 V, and 5.7 mV at 1.0 V (CI 2004df3),
and within 6 mV at every corner and supply (doc/model_sweep.md). Its
bit-failure probability is 5.3e-4 at ss_cold, 0.8 V, code 3, where the cold
margin rows hold 142 mV below the reference: the model takes the '0' side's
spread from the read current at sense time (49 mV of sigma there), while in
the window runs the '0' margin moved by only a few mV from sample to sample.
The plot below shows the model as it stands.

## Plots

The N-curves of one cell at tt, 0.8 V, 27 C (sample 1 of the CI 2004df3 run).
The read curve's middle crossing lies far from both stable points, and the
write curve crosses zero once, so the write wins.

![N-curves](ncurves.png)

The margin at the decision on each side of the trimmed reference at every
corner, both supplies, 85 C and 0 C (CI 2004df3).

![Margin at the decision](window.png)

Read access over the corners at 0.8 and 1.0 V (CI 2004df3).

![Access time](access.png)

The model's bit-failure probability against trim code at each corner and
supply (`make model-sweep` at commit 0f6bb89, doc/model_sweep.md).

![Bit-failure probability](bit_failure.png)

The drawn column: 16 cells, precharge, write driver and sense amplifier.

![Column layout](column_layout.png)

## Limits of this datasheet

The macro, standby, window and model figures are on the drawn column,
extracted with wire capacitance only (no wire resistance), in all 16 places of
the macro and in the one column of a slice. Control, decoder, sense delay and
reference are schematic, with the wire outside the columns as estimated
capacitors. The N-curve figures are on the schematic cell. Sense noise in the
model is an estimate from `.noise` with the amplifier's tail on, integrated up
to half the inverse of its decision time.

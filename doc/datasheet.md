# Gulf datasheet

Gulf is a 16-word by 16-bit static RAM hard macro for always-on logic, on IHP
SG13G2 with sg13_lv MOS only. It runs from one supply of 0.8 to 1.0 V over
0 to 85 C, with a 40 ns cycle, and reads in 6.9 ns or less at 0.8 V. Its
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

When EN is low the macro draws only leakage. EN may fall with CLK stopped:
the reference switches off at once unless an access is still running, and
turns on again when EN rises, t_wake before the first read.

## Characteristics

Every figure below is on the schematic circuit (each block's hand-written
netlist, with junction areas and estimated wire loads), unless the run says
extracted. "CI 4f191b4" is the `signoff run` of signoff/gulf.toml in the
fresh-clone `.ci/run` of 2026-12-26 at commit 4f191b4; sample 7 at sf_cold gave
no window figures there (mended since), so the rows at sf_cold rest on 19 of 20
and 9 of 10 samples. "Model 76ad995" is the model bench at commit 76ad995, and
"column" is the `signoff run` of signoff/gulf_column.toml of 2026-12-26 on the
redrawn column. Rows with samples give mean less 3 sigma of the samples with
fixed seeds, and the gap rows the least sample.

| Row | Limit | Figure | Margin | Where | Run |
|---|---|---|---|---|---|
| Pattern written and read, typical | 0 bits | 0 | | tt, 0.8 V | CI 4f191b4 |
| Pattern written and read, every corner | 0 bits | 0 in 10 runs | | every corner at 0.8 and 1.0 V | CI 4f191b4 |
| Read access, 0.8 V | at most 15 ns | 6.86 ns | 8.14 ns | ss_cold | CI 4f191b4 |
| Read window above the reference, 85 C | at least 50 mV | 157 mV | 107 mV | ff_hot, 0.8 V, 20 samples | CI 4f191b4 |
| Read window below the reference, 85 C | at least 50 mV | 284 mV | 234 mV | ss_cold, 0.8 V, 20 samples | CI 4f191b4 |
| Read window above the reference, 0 C | at least 50 mV | 183 mV | 133 mV | sf_cold, 0.8 V, 9 samples | CI 4f191b4 |
| Read window below the reference, 0 C | at least 50 mV | 203 mV | 153 mV | ss_cold, 0.8 V, 10 samples | CI 4f191b4 |
| '1' bitline above the amplifier's reference at sense, 85 C | at least 50 mV | 223 mV | 173 mV | ff_hot, 0.8 V, least of 20 | CI 4f191b4 |
| Amplifier's reference above the '0' bitline at sense, 85 C | at least 50 mV | 113 mV | 63 mV | sf_cold, 0.8 V, least of 19 | CI 4f191b4 |
| '1' gap at sense, 0 C | at least 50 mV | 226 mV | 176 mV | sf_cold, 0.8 V, least of 9 | CI 4f191b4 |
| '0' gap at sense, 0 C | at least 50 mV | 151 mV | 101 mV | sf_cold, 0.8 V, least of 9 | CI 4f191b4 |
| Untrimmed window above the mid code (stretch) | at least 30 mV | 189 mV | 159 mV | ff_hot, 0.8 V | CI 4f191b4 |
| Untrimmed window below the mid code (stretch) | at least 30 mV | 335 mV | 305 mV | ss_cold, 0.8 V | CI 4f191b4 |
| Read voltage noise margin (RVNM) | at least 100 mV | 315 mV | 215 mV | fs_hot, 0.8 V, 40 samples | CI 4f191b4 |
| Write current noise margin (WINM) | at least 0 uA | 4.82 uA | 4.82 uA | ss_cold, 0.8 V, 40 samples | CI 4f191b4 |
| WINM, typical mean | at least 0 uA | 12.6 uA | 12.6 uA | tt, 0.8 V | CI 4f191b4 |
| Read current noise margin, RINM (stretch) | at least 0 uA | 6.70 uA | 6.70 uA | ss_cold, 0.8 V, 40 samples | CI 4f191b4 |
| RINM, typical mean (stretch) | at least 0 uA | 18.1 uA | 18.1 uA | tt, 0.8 V | CI 4f191b4 |
| Standby current | at most 100 nA | 39.0 nA | 61.0 nA | tt, 0.8 V, 27 C | CI 4f191b4 |
| Retention through standby and wake | 0 bits | 0 | | every corner | CI 4f191b4 |
| Wake, EN rise to the amplifier's reference within 2 mV | at most 80 ns | 55.6 ns | 24.4 ns | ss_cold | CI 4f191b4 |
| Wordline low before PRE_B falls | at least 0 ns | 0.413 ns | 0.413 ns | ff_hot, 1.0 V, least of 10 runs | CI 4f191b4 |
| Write wordline low before WEN falls | at least 0 ns | 0.354 ns | 0.354 ns | ff_hot, 1.0 V, least of 10 runs | CI 4f191b4 |
| Model against transistors, each side | at most 10 mV | 3.75 mV | 6.25 mV | tt, 0.8 and 1.0 V | Model 76ad995 |
| Sense offset sigma, 16 amplifiers | at most 8 mV | 7.38 mV | 0.62 mV | tt, 0.8 V | Model 76ad995 |
| Trim FSM bench failures | 0 cases | 0 of 20 | | | CI 4f191b4 |
| Trim FSM unknown outputs after reset | 0 bits | 0 | | | CI 4f191b4 |
| Trim FSM routing violations | 0 | 0 | | | CI 4f191b4 |
| Trim FSM setup slack, 5% derate | at least 0 ns | 5.30 ns | 5.30 ns | slow Liberty, 10 ns clock | CI 4f191b4 |
| Trim FSM hold slack, 5% derate | at least 0 ns | 0.187 ns | 0.187 ns | fast Liberty | CI 4f191b4 |
| Column alone, both values in two rows | 0 bits | 0 | | tt, ss_cold, ff_hot, extracted | column |

The trim passes every code at every corner, so it stores code 3 on every die
(0.576 V at tt, 0.8 V); the figures above are for that code. The model's
windows agree with the transistors' at tt, but its sweep over the corners, and
the bit-failure plot below, were not redone on this circuit and still show the
previous model, whose windows were 20 to 40 mV off.

## Plots

The N-curves of one cell at tt, 0.8 V, 27 C (sample 1 of the CI 4f191b4 run).
The read curve's middle crossing lies far from both stable points, and the
write curve crosses zero once, so the write wins.

![N-curves](ncurves.png)

The read window on each side of the trimmed reference at every corner, both
supplies, 85 C and 0 C, from the previous circuit (CI a9638e8): the plot
script needs every window row measured, and the CI 4f191b4 run left the
sf_cold rows without a value, so this plot was not redrawn.

![Read window](window.png)

Read access over the corners at 0.8 and 1.0 V (CI 4f191b4).

![Access time](access.png)

The model's bit-failure probability against trim code at each corner and
supply (`make model-sweep`, doc/model_sweep.md).

![Bit-failure probability](bit_failure.png)

The drawn column: 16 cells, precharge, write driver and sense amplifier.

![Column layout](column_layout.png)

## Limits of this datasheet

The macro, standby and window figures are on the schematic column with the
drawn column's extracted bitline capacitance, not on the extracted column
itself; the drawn column is signed off alone. Sense noise in the model
is an estimate from `.noise` with the amplifier's tail on, integrated up to
half the inverse of its decision time.

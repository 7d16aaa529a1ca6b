# Gulf datasheet

Gulf is a 16-word by 16-bit static RAM hard macro for always-on logic, on IHP
SG13G2 with sg13_lv MOS only. It runs from one supply of 0.8 to 1.0 V over
0 to 85 C, with a 40 ns cycle, and reads in 6.5 ns or less at 0.8 V. Its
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
row. A read discharges the read bitline of every column whose cell holds 0;
the sense amplifiers then fire together and Q follows the row. The wordline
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
extracted. "CI a9638e8" is the `signoff run` of signoff/gulf.toml (and of
signoff/gulf_column.toml for the column) in the fresh-clone `.ci/run` of
2026-12-26 at commit a9638e8. Rows with samples give mean less 3 sigma of the samples
with fixed seeds.

| Row | Limit | Figure | Margin | Where | Run |
|---|---|---|---|---|---|
| Pattern written and read, typical | 0 bits | 0 | | tt, 0.8 V | CI a9638e8 |
| Pattern written and read, every corner | 0 bits | 0 in 10 runs | | every corner at 0.8 and 1.0 V | CI a9638e8 |
| Read access, 0.8 V | at most 15 ns | 6.54 ns | 8.46 ns | ss_cold | CI a9638e8 |
| Read window above the reference, 85 C | at least 50 mV | 209 mV | 159 mV | sf_cold, 0.8 V, 20 samples | CI a9638e8 |
| Read window below the reference, 85 C | at least 50 mV | 211 mV | 161 mV | ff_hot, 1.0 V, 20 samples | CI a9638e8 |
| Read window above the reference, 0 C | at least 50 mV | 211 mV | 161 mV | sf_cold, 0.8 V, 10 samples | CI a9638e8 |
| Read window below the reference, 0 C | at least 50 mV | 134 mV | 84 mV | ss_cold, 0.8 V, 10 samples | CI a9638e8 |
| Untrimmed window above the mid code (stretch) | at least 30 mV | 323 mV | 293 mV | ff_hot, 0.8 V | CI a9638e8 |
| Untrimmed window below the mid code (stretch) | at least 30 mV | 163 mV | 133 mV | ss_cold, 0.8 V | CI a9638e8 |
| Read voltage noise margin (RVNM) | at least 100 mV | 315 mV | 215 mV | fs_hot, 0.8 V, 40 samples | CI a9638e8 |
| Write current noise margin (WINM) | at least 0 uA | 4.82 uA | 4.82 uA | ss_cold, 0.8 V, 40 samples | CI a9638e8 |
| WINM, typical mean | at least 0 uA | 12.6 uA | 12.6 uA | tt, 0.8 V | CI a9638e8 |
| Read current noise margin, RINM (stretch) | at least 0 uA | 6.70 uA | 6.70 uA | ss_cold, 0.8 V, 40 samples | CI a9638e8 |
| RINM, typical mean (stretch) | at least 0 uA | 18.1 uA | 18.1 uA | tt, 0.8 V | CI a9638e8 |
| Standby current | at most 100 nA | 35.8 nA | 64.2 nA | tt, 0.8 V, 27 C | CI a9638e8 |
| Retention through standby and wake | 0 bits | 0 | | every corner | CI a9638e8 |
| Wake, EN rise to VREF within 2 mV | at most 80 ns | 28.9 ns | 51.1 ns | ss_cold | CI a9638e8 |
| Wordline low before PRE_B falls | at least 0 ns | 0.405 ns | 0.405 ns | ff_hot, 1.0 V, least of 10 runs | CI a9638e8 |
| Write wordline low before WEN falls | at least 0 ns | 0.345 ns | 0.345 ns | ff_hot, 1.0 V, least of 10 runs | CI a9638e8 |
| Model against transistors, each side | at most 10 mV | 39.5 mV | missed | tt, 0.8 V (18.6 mV at 1.0 V) | CI a9638e8 |
| Sense offset sigma, 16 amplifiers | at most 8 mV | 3.92 mV | 4.08 mV | tt, 0.8 V | CI a9638e8 |
| Trim FSM bench failures | 0 cases | 0 of 20 | | | CI a9638e8 |
| Trim FSM unknown outputs after reset | 0 bits | 0 | | | CI a9638e8 |
| Trim FSM routing violations | 0 | 0 | | | CI a9638e8 |
| Trim FSM setup slack, 5% derate | at least 0 ns | 5.30 ns | 5.30 ns | slow Liberty, 10 ns clock | CI a9638e8 |
| Trim FSM hold slack, 5% derate | at least 0 ns | 0.187 ns | 0.187 ns | fast Liberty | CI a9638e8 |
| Column alone, both values in two rows | 0 bits | 0 | | tt, ss_cold, ff_hot, extracted | CI a9638e8, signoff/gulf_column.toml |

The read-error model misses its agreement row (doc/failures.md, Read-error
model), so its bit-failure figures below are estimates whose windows can be
off by 20 to 40 mV. Its spread also counts the cell's read-current spread on
the '0' level in full (37 mV of sigma at tt, 0.8 V), while at 0.8 V the '0'
bitline ends under the amplifier's input range and the transistor read's '0'
side follows the amplifier, not the cell. The model's failure rates at 0.8 V
are therefore pessimistic.

## Plots

The N-curves of one cell at tt, 0.8 V, 27 C (sample 1 of the CI a9638e8 run).
The read curve's middle crossing lies far from both stable points, and the
write curve crosses zero once, so the write wins.

![N-curves](ncurves.png)

The read window on each side of the trimmed reference at every corner, both
supplies, 85 C and 0 C (CI a9638e8).

![Read window](window.png)

Read access over the corners at 0.8 and 1.0 V (CI a9638e8).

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

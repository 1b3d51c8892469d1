# Block bench results

These are the designers' block benches (`benches/blocks/blocks.toml`), which CI does not run. Each was run with
`signoff sim benches/blocks/blocks.toml BENCH --corner CORNER` at the commit named, on the schematic. Up to commit
79fc038 the leaves neva_clkdrv and neva_ladder carried estimated wire loads; after it they carry none, because the
drawn core's extraction supplies them in the macro benches. Each record names the commit of its run.

## Clock generator and phase drivers

clk_driver drives the ladder in start-up with neva_clkgen and neva_clkdrv. The low rail is the largest value of the
lower of the two rails while the other rises, so it covers both rebound and overlap.

| corner | PH1 / PH2 rise, 10 to 90 % (ns) | fall (ns) | gap at 10 % (ns) | low rail (V, % of VDD) | undershoot (V) | own switched capacitance (fF) | commit |
|---|---|---|---|---|---|---|---|
| tt_3v3_27 | 11.1 / 7.1 | 0.38 / 0.28 | 5.5 | 0.211, 6.4 % | 0.192 | 194 | e0cd4b3 |
| ss_3v0_m10 | 12.4 / 8.2 | 0.36 / 0.31 | 7.1 | 0.164, 5.5 % | 0.130 | 169 | e0cd4b3 |
| ff_3v6_70 | 10.0 / 6.3 | 0.52 / 0.30 | 4.4 | 0.265, 7.4 % | 0.260 | 222 | e0cd4b3 |

The ladder here is its schematic without wire loads. At df04ee9, with the ladder's estimated wire loads, the edges
were slower (PH1 rising in 12.9 ns at tt) and the low rail stayed below 5.4 %.

The own switched capacitance includes the bench's 30 fF of wire on each rail and meets the architecture's 0.3 pF
budget at every corner. Up to e0cd4b3 the bench read 538 to 876 fF, because it fed the ladder's input (about 3 pC a
cycle in start-up) from the driver's source and took the positive rail current over the whole cycle as the ladder's
charge. A one-off variant of the bench at tt, not kept, put linear loads (4.2 and 2.8 pF) in place of the ladder and
read 121 fF; it also put the crowbar charge of the rail pairs at 24 fF a cycle into the ladder and 2.5 fF into the
linear loads.

clk_phases, run during the driver work (commits 3f37ced to df04ee9, in which neva_clkgen did not change), gives a non-overlap of 5.6, 7.2 and 4.5 ns at tt, ss and ff, no phase edge in power-down, and
both phases low there.

## Ladder

ladder_stress starts the three series-pair midpoints 1 V above the mean of their plates and lets go 0.1 us before
power-down release.

| corner | offset at release (V) | offset at the end (V) | peak voltage on one MIM (V) | commit |
|---|---|---|---|---|
| tt_3v3_27 | 0.999 | 0.853 | 4.53 | 3f37ced |
| ss_3v0_m10 | | | 4.49 | 3ef8792 |
| ff_3v6_70 | | | 4.57 | 3ef8792 |

The midpoint margin without the offset reads 1.30, 1.37 and 1.23 V at tt, ss and ff, and the worst well forward
bias 0.57, 0.61 and 0.55 V. stage_transfer and ladder_open give the sizing table `sizing/ladder_measured.csv`
(4249d21).

## Divider and comparator

The comparator and divider circuits are those of ec59387, which did not change through 240f780. They changed again at
b99be3c (power-down order, VREF stack and reference filter), after which only div_step and macro_no_vref were rerun,
at 3880d7f (the last three rows). comp_delay and comp_offset have not been rerun since.

| bench | corner | figures | commit |
|---|---|---|---|
| div_step | ss_3v0_m10 | EN within 62.9 ns of a 0.1 V step at codes 0000, 1000 and 1111 (at most 150 ns) | 240f780 |
| div_step | ff_3v6_70 | EN within 57.5 ns | 240f780 |
| comp_delay | ss_3v0_m10 | delay 40 ns rising and 60 ns falling at 10 mV overdrive, supply 8.0 and 10.1 uA | ec59387 |
| comp_offset | tt_3v3_27 | hysteresis 4.8 mV at the input | ec59387 |
| macro_no_vref | tt_3v3_27 | VOUT starts at 7.998 V and only decays (largest rise -0.18 mV) | ec59387 |
| macro_no_bias, macro_no_vref | ff_3v6_70 | VOUT decays to 6.50 and 6.43 V, EN at most 0.8 mV | ec59387 |
| div_step | ss_3v0_m10 | EN within 58.5 ns of a 0.1 V step at codes 0000, 1000 and 1111 (at most 150 ns) | 3880d7f |
| div_step | ff_3v6_70 | EN within 54.3 ns | 3880d7f |
| macro_no_vref | ff_3v6_70 | VOUT starts at 7.998 V and decays to 6.43 V, EN at most 0.9 mV, the open pin at 0.165 V | 3880d7f |

The comparator's delay at ss misses the 40 ns line of the architecture's comparator budget. The loop's own 150 ns
budget holds, as div_step shows. The crossing runs are in `doc/crossings.md`.

## Macro crossings

Two crossings of the design review's R1 and R3 use whole-macro benches with the extracted core. Both ran at commit
586d2d2.

| run | command | figures |
|---|---|---|
| stress with CLK at 1 MHz, ff_3v6_70, 50 ps steps | `NEVA_STRESS_CLOCK_PERIOD=1e-6 signoff sim signoff/neva_bias.toml stress --corner ff_3v6_70` | worst gate 4.25 V (gate to bulk of xclk.xpb1), worst MIM 3.76 V, midpoint margin 3.25 V, well forward bias 0.60 V, 0.006 fC in the worst half period |
| pd at fast process, 3.0 V, 70 C | `signoff sim benches/blocks/blocks.toml pd --corner ff_3v0_70` | 0.238 uA (VDD 0.238 uA, IBIAS 0.14 nA), VOUT settled at 1.62 V |

At 1 MHz the ladder's nodes settle fully between edges, yet the worst gate stays below the 4.50 V of the 10 MHz run
in CI, because each edge then moves less charge. The run covers release, start-up at code 1111, the drop to code 0000
and power-down entry, all at 1 MHz. Only 14 clock cycles fall between release and the code change, against about 60
for start-up at ff, so the output stays far below regulation in this run (VOUT was not saved).

## Trim transfer

trim_transfer trips the divider, mux and comparator (schematic, no mismatch) at all 16 codes at tt, 3.3 V and 27 C.
It was last run at commit 8ab79a1, with the power-down order, the reference filter and the clamp limit in place, by
`signoff sim benches/blocks/blocks.toml trim_transfer --corner tt_3v3_27 -j 1 --out build/trim_transfer`, in about
two minutes. The trip centres run from 7.684 to 8.283 V in steps of 0.48 to 0.52 %, 0.21 to 0.36 % below the
nominal level of each code, with a hysteresis of 0.55 to 0.63 % of the output. The run before the comparator
changed (8cefba9) gave 7.699 to 8.301 V, from 0.14 % below to 0.01 % above the nominal level, with a hysteresis of
0.64 to 0.79 %, and the first run (21621c7) 7.692 to 8.293 V.

trim_regulated reads the whole macro's regulated mean at every code on the extracted core at tt. It was last run
at 9db0f60, on the one-row core and the divider and comparator before those changes, and has not been rerun since.
It ran from 7.710 to 8.304 V in steps of 0.46 to 0.58 %, within 0.14 % of the nominal gain of each code, and took
about 32 minutes on one core.

## Power-down pulse at code 1111

The pd_pulse deck of the ff_3v6_70 run at a480565 was run once more by hand with code=15 and code_after=15 (ngspice on
a copy of the run folder's deck, then `python3 -m measure.mode pd_pulse --dir FOLDER`), on the extracted core. The
same run at code 1000 is given beside it.

| figure | code 1111 | code 1000 |
|---|---|---|
| VOUT at the entry edge (V) | 8.340 | 8.049 |
| highest VOUT over the last two limit cycles before entry (V) | 8.414 | 8.134 |
| rise across entry (mV) | 29.1 | 31.8 |
| highest VOUT from entry on (V) | 8.384 | 8.104 |
| VREF pin step at entry and at release (mV) | 2.7, 3.9 | 2.7, 3.9 |

The recovery time is not read at code 1111, because its window (7.84 to 8.16 V) belongs to code 1000. Before the
foot clamp was slowed, finding G3 of the design review put the entry at this code at 8.40 V rising to 8.58 V.

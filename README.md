# NEVA-BIAS

NEVA-BIAS is an 8.0 V charge-pump bias macro with production trim, on SKY130, for the common electrode of a
capacitive ultrasound transducer (CMUT) array. A regulated transient-mode Dickson pump runs from a 3.0 to 3.6 V
supply and charges the array's blocking capacitor (20 pF with 1 uA of leakage) to a trimmed 8.0 V, between -10 and
70 C. The trim code is set once per part at 3.3 V and 27 C and then held. Every device is g5v0d10v5, the flyers and
compensation capacitors are cap_mim_m3_1 (the upper MIM of each series flyer pair is a cap_mim_m3_2 stacked over
it), and the divider and the comparator's reference filter are res_xhigh_po.

```
 CLK ──► neva_clkgen ──P1,P2──► neva_core: neva_clkdrv ──PH1,PH2──► neva_ladder ──► VOUT ── 20 pF ∥ 8 MOhm
 PD  ──►  (PD stop, clock gate,            (slew-limited)           (5 stages, bulk      │
          NOR pair)  ▲                                               pairs, MIM flyers)   │
                     │ EN                                                                 │
 VREF ─────► neva_comp ◄──TAP─── neva_divider (string, MIM compensation, ◄───────────────┘
 IBIAS ────► (reference filter, ◄──PARK── 16-tap mux, power-down order)
              hysteresis, bias detector)        ▲ TRIM[3:0], PD
```

## Results

The figures below come from one `.ci/run` on a clean clone of commit 7afdd00 with an empty HOME, in which
`signoff/neva_bias.toml` and `signoff/neva_core.toml` both ended SIGNOFF PASS. neva_core is simulated from its
capacitance-only extraction and the other blocks as transistors with junction areas and estimated wire loads. The
model figures come from the model bench of the same run, which feeds the real-number model from block simulations
at each corner. The datasheet (`doc/datasheet.md`) gives every row at each corner with its schematic, extracted and
model figures, the margins and the runs that made them, the ports and operating conditions, and the plots of
start-up, the limit cycle, the trim transfer, the start-up energy and the drawn core.

| figure | limit | tt_3v3_27 | ss_3v0_m10 | ff_3v6_70 |
|---|---|---|---|---|
| start-up to 7.2 V into 20 pF, extracted / model (us) | at most 15 | 7.16 / 7.17 | 9.59 / 9.70 | 5.86 / 5.96 |
| model start-up against the extracted transistors (%) | -10 to +10 | +0.10 | +1.15 | +1.78 |
| dynamic efficiency, 0 to 7.2 V, extracted / model (%) | at least 10 (stretch 14) | 13.33 / 12.69 |  |  |
| mean output in regulation, code 1000 (V) | 7.84 to 8.16 at tt, 7.68 to 8.32 elsewhere | 8.023 | 8.015 | 8.042 |
| limit-cycle ripple, peak to peak (% of 8.0 V) | at most 4 | 1.56 | 1.25 | 2.07 |
| supply current in regulation, 1 uA load, VDD + IBIAS + VREF (uA) | at most 80 | 27.1 |  |  |
| mean output after trim (V) | 7.84 to 8.16 | 8.013 | 8.001 | 7.997 |
| parts rejected by production trim | 0 | 0 | 0 | 0 |
| power-down current, VDD + IBIAS + VREF (uA) | at most 1 |  |  | 0.336 |
| VOUT rise at power-down entry from a ripple peak (mV) | at most 50 | 20.1 | 2.3 | 31.8 |
| VOUT peak through a 5 us power-down and its release (V) | at most 8.32 | 8.070 | 8.057 | 8.107 |
| VREF pin step at power-down edges, pd_pulse / pd_release (mV) | at most 12 | 4.3 / 2.8 | 3.0 / 2.4 | 3.9 / 3.6 |
| largest gate voltage of any MOS (V) | at most 5.5 |  |  | 4.69 |
| largest voltage on one MIM (V) | at most 5.0 | 3.70 | 3.60 | 4.04 |
| trip error before trim at ss process, 3.3 V and 27 C, 40 samples (%) | -3.75 to +3.75 |  | -1.55 to +1.20 |  |
| trip error after trim at 3.0 V and -10 C, 40 samples, code kept on the trip centre (%) | -1 to +1 |  | -0.33 to +0.15 |  |
| samples of 40 rejected by production trim | 0 |  | 0 |  |

Every row of the specification and of the project is met at every corner except the 14 % efficiency stretch row,
which gates nothing. The macro's supply current counts the VDD, IBIAS and VREF pins, and the VREF pin takes 0.062 uA
of the power-down figure at ff. The trip rows exercise the divider, mux and comparator as transistors, with
mismatch. What is still open stands in `signoff/pending` (see Open items).

The core was redrawn in two rows with its series pairs stacked (see Layout). Against the one-row drawing, in the same
benches on the extracted core:

| figure | one row (34854ef) | redrawn (CI run at 7afdd00) |
|---|---|---|
| cell area (um2) | 28,775 | 10,900 |
| extracted alpha_T, tt / ss / ff (core_open) | 0.057 / 0.048 / 0.065 | 0.045 / 0.038 / 0.052 (8cae272) |
| start-up to 7.2 V at ss (us) | 9.86 | 9.59 |
| efficiency at tt (%) | 12.55 | 13.33 |

The efficiency after the redraw includes the comparator's clamp limit (0.26 points of it, design notes). The
redraw's goals of 13.5 % and an alpha_T of at most 0.035 are missed and listed in `signoff/pending`.

CI (`.ci/run` at 7afdd00) took 2137 s of wall time on 8 cores: 2073 s for `signoff/neva_bias.toml` (1477 s for the
rows, 594 s for the faults), 5 s for the drawn core, 56 s to build and 3 s for the tests. `make typical` ran on a
second clean clone beside them and took 270 s. The rows wait on the stress run at ff (about 18 minutes on one core
with 50 ps steps), and the faults on the reversed-taps fault, whose trim now stops after two readings. On a 2-core
machine the whole run is estimated at 55 to 65 minutes, within the 120 minutes allowed.

Run the macro at typical (start-up, then regulation, figures printed and `build/typical.png` written):

    make typical

Pass the tests (the model's closed-form testbench in Verilator, then the tests of the project's own measurements):

    make test

On a fresh machine these two commands are the whole set-up. Each first runs `make setup`, which installs Verilator
and the Python packages of `requirements.txt` where the machine lacks them, once, and each builds the drawn core
that the benches simulate.

## Design

The blocks are hand-written SPICE subcircuits in `cells/`, one block a file. neva_core (drivers and ladder) is drawn
by `layout/neva_core.py`, and neva_bias (the macro) joins it with the other blocks.

| block | contents |
|---|---|
| neva_clkgen | CLK stopped by PD at the first gate, a latch clock gate that samples EN while CLK is low, a cross-coupled NOR pair with starved delay inverters; both phases low in power-down |
| neva_clkdrv | two inverter chains with 10 um rail nfets; into the ladder in start-up PH1 rises in 10.0 to 12.4 ns and PH2 in 6.3 to 8.2 ns (10 to 90 %), both fall in 0.3 to 0.5 ns, the low rail stays below 7.4 % of VDD at the three sign-off corners, and the drivers switch 0.17 to 0.22 pF of their own (`clk_driver`, e0cd4b3) |
| neva_ladder | 5 diode-connected pfets with cross-coupled bulk pairs at twice the diode width, 1.4 pF flyers, stages 3 to 5 as series pairs of 2.8 pF MIMs, each pair stacked (cap_mim_m3_2 over cap_mim_m3_1) |
| neva_divider | 8 MOhm res_xhigh_po string with a capacitive divider across it (C_bot to the string's foot), a 16-tap NMOS mux whose first and last levels open in power-down, a foot switch and a slow power-down foot clamp, and the power-down order (at release the park gate opens, the foot falls and then the mux closes, entry runs in reverse), each step started by the one before it and given to the comparator as PARK |
| neva_comp | PMOS-input two-stage comparator with hysteresis, a low clamp behind a 0.5 uA limit, a Schmitt restoring stage with regenerative feedback, the reference side fed through a 100 kOhm and 2 pF filter, the input parked at the filtered reference while PARK is high, an open VREF pulled low (at most 62 nA in power-down, 50 nA when running), the IBIAS path opened in power-down, a bias-present detector |

### Layout

neva_core is drawn by one gdstk script, `layout/neva_core.py` (`make layout` writes `build/gds/neva_core.gds`). The
flyers are 26.3 um MIM units in two rows, five below and three above, all oriented alike, with PH1 and PH2 as 2 um
met2 rails and the six stages and both drivers in the band between the rows, so each stage sits beside its own
flyer. C1 and C2 are single cap_mim_m3_1 units. Each series pair is two parallel units per capacitor, stacked
cap_mim_m3_2 over cap_mim_m3_1, so its midpoint is the met4 plate between them and has no bottom plate to the
substrate. The top plates carry met4 or met5 strips, not whole plates. Each stage's diode and bulk pair share an
n-well with an n-tap guard and a p-tap ring tied to a VSS bar by a via1 array, and every via has at least two cuts
(the licon and mcon contacts of the gates are single). The ports are labelled on met2 (VDD, VSS, P1, P2) and met3
(VOUT). The cell is 138.1 x 78.9 um (10,900 um2), clean in Magic's and KLayout's DRC and matched by netgen
(`signoff/neva_core.toml`). LVS cannot see a guard ring's tie, because Magic joins every p-tap through the
substrate, so `tests/test_guard_rings.py` checks on the GDS with klayout.db, with no substrate connection, that
every ring's metal reaches the VSS label.

The redraw replaced one row of 14 units with the six stages at one end (stage-node tracks up to 278 um). The figures
below are from `core_open` and `startup` on the extracted core, each run with the commit named, outside CI. The
efficiency of the stacked drawing is read without the comparator's clamp limit, which adds 0.28 points (13.33 % at
6700302, design notes).

| figure | one row (34854ef) | two rows (f10c07e) | two rows, stacked pairs (403a07f) | goal |
|---|---|---|---|---|
| cell area (um2) | 28,775 | 15,746 | 10,900 | at most 16,000 |
| extracted alpha_T, tt / ss / ff | 0.057 / 0.048 / 0.065 | 0.052 / 0.044 / 0.060 | 0.045 / 0.038 / 0.052 | at most 0.035 |
| C_fly, tt / ss / ff (pF) | 1.404 / 1.577 / 1.241 | same | same | |
| start-up to 7.2 V at ss (us) | 9.86 | 9.87 | 9.59 | |
| efficiency at tt (%) | 12.55 | 12.83 | 13.05 | at least 13.5 |
| wiring capacitance in the extraction (fF) | 1,429 | | 898 | |

C_fly is the flyer that `core_open` reads against a reference capacitor in the bench, so the drawing does not move
it (the kit's MIM capacitance per area differs by corner). The alpha_T and efficiency goals are missed and listed
in `signoff/pending`: each stage node keeps about 19 fF of wiring inside its stage block, and the extractor counts a
stacked pair's whole midpoint plate as 123 to 125 fF to its rail, which the MIM's top plate screens in silicon.

![neva_core](doc/neva_core.png)

### Ladder sizing

The ladder follows the transient-mode Dickson analysis of "On-chip Switched-Capacitor DC-DC converter for CMUT
Biasing" (A. Vijaykumar, MSc thesis, Delft University of Technology, 2020), section 2.1.3. With
alpha_T = C_T / C_fly and Vphi = VDD / (1 + alpha_T), the loaded final output is
V_inf = N (Vphi - V_T) + VDD - V_T - N I_out / (f C_fly), and the output after j cycles is
V_out(j) = V_inf - (V_inf - V_g) beta^j with beta = 1 / (1 + (1 + alpha_T) C_fly / (N C_OUT)),
C_OUT = C_L + C_PMP and C_PMP = A(N) C_fly.

V_T is measured on a one-stage transfer bench (`stage_transfer`) with the real driver and non-overlap, at the end of
a half period, and serves both views. alpha_T and a fitted C_PMP come from two open-loop benches into 20 pF and
4 MOhm: `ladder_open` runs the schematic ladder, and `core_open` runs neva_core from its capacitance-only
extraction, so the extracted alpha_T holds the device junctions as well as the wiring and bottom plates. Both read
alpha_T from static copies whose stage nodes sit 1 V apart and see a 0.2 V step of their own rail. The rails of the
core are internal, so `core_open` steps each rail through its driver by stepping the copy's VDD, and subtracts a
copy with both rails low to remove what VDD couples into node 1. On the schematic core at tt this gives 0.0226,
against 0.0228 from `ladder_open`.

To regenerate the figures and the computation, run:

    make layout
    signoff sim benches/blocks/blocks.toml stage_transfer ladder_open -j 2 --out build/sizing \
        --corner tt_3v3_27,ss_3v0_m10,ff_3v6_70,ss_3v0_m10_caplow
    signoff sim benches/blocks/blocks.toml core_open -j 2 --out build/sizing_core \
        --corner tt_3v3_27,ss_3v0_m10,ff_3v6_70,ss_3v0_m10_caplow
    python3 sizing/ladder.py --collect build/sizing build/sizing_core
    python3 sizing/ladder.py

Note that `signoff sim` empties its `--out` folder first, so every corner of a bench must be in one command. The
figures below are from those runs at commit 479de80 (stage_transfer and ladder_open), 8cae272 (core_open on the
redrawn core) and f7ec683 (computation). The transfer bench meters each copy's current and reads V_T after 20 us,
where the 2 uA copy carries 2.00 uA; the collect step refuses a copy more than 2 % off its current.

| corner | V_T at 2 uA (V) | V_T at 30 uA (V) | alpha_T, schematic | alpha_T, extracted | C_PMP, schematic (pF) | C_PMP, extracted (pF) | t_7v2, schematic, equation / bench (us) | t_7v2, extracted, equation / bench (us) |
|---|---|---|---|---|---|---|---|---|
| tt_3v3_27 | 1.004 | 1.050 | 0.023 | 0.045 | 1.52 | 1.13 | 6.29 / 6.37 | 6.31 / 6.47 |
| ss_3v0_m10 | 1.148 | 1.211 | 0.018 | 0.038 | 2.46 | 2.26 | 8.84 / 8.47 | 9.11 / 8.69 |
| ff_3v6_70 | 0.859 | 0.895 | 0.027 | 0.052 | 0.90 | 0.44 | 5.24 / 5.38 | 5.19 / 5.37 |
| ss_3v0_m10_caplow | 1.114 | 1.150 | 0.022 | 0.048 | 1.13 | 0.75 | 10.11 / 10.37 | 10.38 / 10.69 |

The extracted alpha_T stays near 0.04 on every stage of the redrawn core, mostly wiring inside the stage blocks. The
fitted C_PMP scatters between corners because it comes from
the ratio of two 20-cycle gains near beta = 0.985, but with alpha_T it reproduces the benches' start-up within 5 %.

N is the least stage count whose loaded V_inf at ss, 3.0 V and -10 C reaches 8.6 V (8.3 V at code 1111, with
0.3 V to spare). On the extracted core N = 4 gives 8.30 V and N = 5 gives 9.91 V, so N = 5 still holds. C_fly is
the least flyer that starts the output to 7.2 V at ss within 10.5 us, with the per-cycle step at ff below 0.10 V.
That is 1.3 pF on the extracted figures (1.2 pF on the schematic, which carries no wire loads). The drawn flyer of
1.4 pF is kept, because it starts up at ss in 9.11 us with a step of 0.085 V at ff and holds the ss crossing with
capacitance low to 10.69 us on the open-loop bench, where 1.3 pF would need 11.36 us by the equation. `sizing/ladder.py` fails when
the drawn ladder misses either rule in either view. The comparator is sized from gm/ID tables (`sizing/gmid.py`,
`sizing/comp.py`) and the clock drivers from an inverter delay table (`sizing/delay_table.py`). The tables in
`sizing/tables/` and the measured ladder figures are generated files, each marked with its generator.

### Model

`model/neva_pump.sv` is a real-number SystemVerilog model of the regulated pump, built by Verilator (`make model`).
It steps the stage nodes once every half clock period, following the half-cycle nodal model of the same thesis
(section 2.2) with alpha_T·C_fly on each node, V_T taken at each stage's current from four one-stage transfer
points, the clock gate of neva_clkgen and a hysteretic comparator with its measured trip points, delays and current.
It gives the start-up time, the limit cycle's mean and ripple, and the dynamic efficiency with the start-up energy
split by branch. It takes V_T, alpha_T, C_fly, the drivers' and the clock generator's energy a cycle and the
comparator's figures from block runs, and no C_PMP: the pump's own load comes out of the nodal model. Its testbench
holds it to the per-cycle closed form at V_T = 0 and alpha_T = 0, at alpha_T = 0.05 and at a flat V_T of 1 V, so
that a node capacitance without its (1 + alpha_T) fails, and prints t_7v2 at V_T +- 20 mV (`make model-test`). The model bench (`benches/model.py`) runs the block simulations at each corner on
the extracted core, feeds the model and compares it with the transistor start-up in the same command.
`model/README.md` describes the model and its parameters. `make model-sweep` sweeps start-up time and efficiency over
the stage count, the flyer, the supply and the temperature and writes `doc/model_sweep.md`.

## Using it

You need the tools of this machine: ngspice, Magic, Netgen, KLayout, Verilator, Python 3 with NumPy and gdstk,
the sky130A PDK under `PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. The two
commands that you need first are given under Results.

`make signoff` runs the whole sign-off, and `.ci/run` is the continuous-integration script. The designers' block
benches run with `signoff sim benches/blocks/blocks.toml BENCH --corner CORNER` (`make blocks` runs them all at
typical), and their results are recorded in `doc/block_benches.md`. `make crossings` runs each block's shortest bench
at the crossings of the specification's ranges and writes `doc/crossings.md`. `make limit-cycle` runs the reg bench
at the three corners and plots `doc/limit_cycle.png`. `make datasheet` regenerates the datasheet's table and plots
from a CI run folder (the datasheet, section Regenerating this datasheet).

## Verification

Two configurations are signed off. `signoff/neva_core.toml` (kind analog) judges the drawn core: DRC in Magic and
KLayout, LVS in netgen, its capacitance-only extraction, the row core_loaded_output (the extracted core's loaded
output after 60 cycles at every corner, at least 8.6 V) and the layout fault. `signoff/neva_bias.toml` (kind models)
includes the locked limits and lists the leaf blocks and the drawn core, whose extraction every macro bench
simulates. Each bench prints its figures as `name = number`.

| bench | kind | what it does |
|---|---|---|
| startup | deck | 50 us of power-down with VOUT held at 0 V, then release and start-up into 20 pF; time to 7.2 V, efficiency and each supply branch's energy; the release is read from the PD record |
| reg | deck | start-up and at least 10 limit cycles at code 1000; mean, ripple and supply current over whole limit cycles, and the EN runts |
| pd | deck | the macro in power-down from its settled output, set by a hold switch; the last 10 us of 30 us, the VDD, IBIAS and VREF currents apart and their sum; refuses a window in which VOUT still moves |
| pd_pulse | deck | regulation, 5 us of power-down entered at the fall of EN (a ripple peak), release; VOUT's rise across entry, its peak from entry on, the time until every limit-cycle mean stays inside 7.84 to 8.16 V, and the VREF pin's largest move at each edge |
| pd_release | deck | divider and comparator after 50 us of power-down with VOUT at 0 V, then a power-down from 8.3 V; time until EN enables the pump, the tap error at release, the top tap in power-down and the VREF pin's largest move at each edge |
| stress | command | start-up at code 1111, a drop to 0000 that idles the pump, the burst after it, power-down entry; 50 ps steps at ff_3v6_70 and adaptive steps elsewhere; largest gate voltage of every MOS and voltage of every MIM, each midpoint over the whole run with its margin, worst p+ to n-well forward bias and forward junction charge per half period, and how far the comparator's VREF power-down stack goes past a rail |
| trim | command | production trim of the whole macro at the corner's process, 3.3 V and 27 C, each reading released from a held output, then the code held at the corner; whether trim rejected the part |
| trip_mc | command | divider, mux and comparator on a slow triangle, one mismatch sample a run; error before trim and after trim at the corner, code kept on the trip centre, and whether trim rejected the sample |
| comp_offset_mc | deck | comparator offset from a slow triangle, one mismatch sample a run, 40 samples at ss |
| div_ratio_mc | deck | the string's settled DC ratio error at code 1000, read 150 us after a converged operating point, one mismatch sample a run, 40 samples at ss |
| model | command | one-stage transfer copies (V_T at four currents), the held and open core (alpha_T, C_fly, the drivers' energy a cycle), the divider and comparator (trip points, delays, current), then the Verilator model and the transistor start-up; the model's start-up error against the transistors, its efficiency and its energy by branch |

The rows of the project's own, beside the locked ones:

| row | figure | limit | corners |
|---|---|---|---|
| enable_after_long_power_down | pd_release.en_on_us | at most 1 us | every |
| power_down_pulse_peak | pd_pulse.vout_peak_v | at most 8.32 V | every |
| power_down_pulse_recovery | pd_pulse.recover_us | at most 5 us | every |
| power_down_entry_rise | pd_pulse.entry_rise_mv | at most 50 mV | every |
| reference_pin_step_pulse | pd_pulse.vref_step_mv | at most 12 mV | every |
| reference_pin_step_release | pd_release.vref_step_mv | at most 12 mV | every |
| reference_stack_excursion | stress.vref_stack_past_rail_v | at most 0.3 V | every |
| trim_accepted | trim.trim_rejected | 0 | every |
| trim_yield | trip_mc.trim_rejected | 0 in each sample | ss, 40 samples |
| enable_runts | reg.en_runts | 0 | every |
| well_forward_bias | stress.well_fwd_max_v | at most 0.65 V | every |
| well_forward_charge | stress.well_qfwd_edge_fc | at most 1 fC a half period | every |
| midpoint_margin | stress.midpoint_margin_v | at least 1.0 V | every |
| comparator_offset_sigma | comp_offset_mc.offset_pct | sigma at most 0.267 % | ss, 40 samples |
| divider_ratio_sigma | div_ratio_mc.ratio_err_pct | sigma at most 0.5 % | ss, 40 samples |
| model_efficiency | model.eff_pct | at least 10 % | tt |

The planted faults are patches in `tests/faults/` that signoff applies to a copy of the project. Each must turn
its row from passing to failing:

| fault | patch on | fails |
|---|---|---|
| flyer_on_wrong_rail (one flyer's bottom plate on the wrong phase rail) | `layout/neva_core.py` | lvs of neva_core |
| comparator_bias_1_to_10 (the PBIAS mirror drawn ten times wide) | `cells/neva_comp.spice` | efficiency, and model_efficiency through the model |
| trim_taps_reversed (the mux's first level wired from the foot of the string) | `cells/neva_divider.spice` | trim_accepted |
| clock_gate_en_polarity (the clock gate's NOR on the latch's other output) | `cells/neva_clkgen.spice` | regulates_typical |

In the CI run at 7afdd00 every fault failed its row: the efficiency fell to 9.89 % and the model's to 9.53 %,
production trim rejected the reversed-taps part at every corner after two readings (the output fell 38.9 to
40.0 mV per code), the clock-gate fault left the output at 0.243 V, and LVS of the faulted core failed. Note that
the comparator fault now misses the efficiency row by only 0.11 points, because the redrawn core and the clamp limit
raised the efficiency that the fault eats into.

The trim procedure (`trim/search.py`, `trim/production.py`) binary-searches the code on measured output, measures the
result and its two neighbours, keeps the best code of all that it measured, and then reads the held code at the
corner. It rejects a part whose output rises less than half a step per code over its readings (or falls), with the
reason, and stops the search as soon as readings four or more codes apart already reject it, as a tester would. The
benches still report the held code's figure for such a part. The whole-macro figures are computed by `measure/post.py` and `measure/mode.py`, the trip errors by
`measure/trip.py`, and the stress maxima by `benches/stress.py` with `measure/netlist.py` and `measure/stress.py`.
Their tests are in `tests/`.

The macro's supply current is the current into its VDD, IBIAS and VREF pins in every bench: the pd figure, the
reg current and the start-up energy all count the VREF pin, because a user's reference pays for what it sinks.

The design review is kept in `doc/design_review.rst`, and each design failure met so far in `doc/design_notes.md`.

## Open items

What is not met or not built yet stands in `signoff/pending`, which CI prints on every exit: the 14 % efficiency
stretch row, the redrawn core's goals of 13.5 % efficiency and an extracted alpha_T of at most 0.035, the 0.4 V
well-bias bound (out of reach after three recorded attempts), the comparator's 40 ns delay line, VOUT's drop at
power-down release, the stress run on the schematic view at ff, the specification's model of the per-cycle output
recursion (the model built is the half-cycle nodal one), the drawing of the divider, comparator and clock generator,
and the specification's second, lower output tap.

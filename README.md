# NEVA-BIAS

NEVA-BIAS is an 8.0 V charge-pump bias macro with production trim, on SKY130, for the common electrode of a
capacitive ultrasound transducer (CMUT) array. A regulated transient-mode Dickson pump runs from a 3.0 to 3.6 V
supply and charges the array's blocking capacitor (20 pF with 1 uA of leakage) to a trimmed 8.0 V, between -10 and
70 C. The trim code is set once per part at 3.3 V and 27 C and then held. Every device is g5v0d10v5, the flyers and
compensation capacitors are cap_mim_m3_1, and the divider is res_xhigh_po.

```
 CLK ──► neva_clkgen ──P1,P2──► neva_core: neva_clkdrv ──PH1,PH2──► neva_ladder ──► VOUT ── 20 pF ∥ 8 MOhm
 PD  ──►  (PD stop, clock gate,            (slew-limited)           (5 stages, bulk      │
          NOR pair)  ▲                                               pairs, MIM flyers)   │
                     │ EN                                                                 │
 VREF ─────► neva_comp ◄──TAP── neva_divider (string, MIM compensation, 16-tap mux) ◄─────┘
 IBIAS ────► (hysteresis, bias detector)         ▲ TRIM[3:0], PD
```

## Results

Every figure below is from the schematic (transistors with junction areas and estimated wire loads), from the
run named beside it. No layout is drawn yet, so no figure is from an extracted layout, and the model does not exist
yet.

All figures are from one `signoff run signoff/neva_bias.toml` of this tree (the run that `.ci/run` makes), on the
schematic.

| figure | limit | tt_3v3_27 | ss_3v0_m10 | ff_3v6_70 |
|---|---|---|---|---|
| start-up to 7.2 V into 20 pF (us) | at most 15 | 7.37 | 9.87 | 6.07 |
| dynamic efficiency, 0 to 7.2 V (%) | at least 10 (stretch 14) | 11.6 | | |
| mean output in regulation, code 1000 (V) | 7.84 to 8.16 at tt, 7.68 to 8.32 elsewhere | 8.024 | 8.010 to 8.045 over the corners | |
| limit-cycle ripple, peak to peak (% of 8.0 V) | at most 4 | 1.96 | 1.12 to 1.96 over the corners | |
| supply current in regulation, 1 uA load (uA) | at most 80 | 30.7 | | |
| mean output after trim (V) | 7.84 to 8.16 | 7.988 | 7.974 | 8.011 |
| power-down current (uA) | at most 1 | | | 0.50 |
| largest gate voltage of any MOS (V) | at most 5.5 | | | 4.33 |
| largest voltage on one MIM (V) | at most 5.0 | 3.81 to 4.09 over the corners | | 4.09 |
| trip error before trim, 40 samples (%) | -3.75 to +3.75 | | -1.67 to +0.86 | |
| trip error after trim at 3.0 V and -10 C, 40 samples (%) | -1 to +1 | | -0.30 to +0.19 | |

The efficiency's stretch figure of 14 % is missed (11.6 %). The model agreement row has no figure yet, because the
model is not built.

## Ports

| port | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V, 0 V | one supply for every block |
| CLK | input | 0/VDD, 10 MHz | pump clock |
| PD | input | 0/VDD | power-down when high |
| TRIM3 to TRIM0 | input | 0/VDD | output = 8.0 V x (1 + (code - 7.5) x 0.5 %), 1000 untrimmed |
| IBIAS | input | 2 uA into the pin | comparator bias, opened in power-down |
| VREF | input | 1.2 V | comparator reference |
| VOUT | output | 8.0 V | to the blocking capacitor |

The supply current of the macro is the current into its VDD and IBIAS pins. The energy of the IBIAS branch is
counted at the supply that feeds the bench's bias mirror.

## Design

The blocks are hand-written SPICE subcircuits in `cells/`, one block a file. neva_core (drivers and ladder) and
neva_bias (the macro) join them.

| block | contents |
|---|---|
| neva_clkgen | CLK stopped by PD at the first gate, a latch clock gate that samples EN while CLK is low, a cross-coupled NOR pair with starved delay inverters; both phases low in power-down |
| neva_clkdrv | two slew-limited inverter chains, about 15 to 23 ns edges into the flyer rails |
| neva_ladder | 5 diode-connected pfets with cross-coupled bulk pairs, 1.4 pF flyers, stages 3 to 5 as series pairs of 2.8 pF MIMs |
| neva_divider | 8 MOhm res_xhigh_po string with a capacitive divider across it, a 16-tap transmission-gate mux, a foot switch and a power-down clamp |
| neva_comp | PMOS-input two-stage comparator with hysteresis, IBIAS path opened in power-down, a bias-present detector |

### Ladder sizing

The ladder follows the transient-mode Dickson analysis of "On-chip Switched-Capacitor DC-DC converter for CMUT
Biasing" (A. Vijaykumar, MSc thesis, Delft University of Technology, 2020), section 2.1.3. With
alpha_T = C_T / C_fly and Vphi = VDD / (1 + alpha_T), the loaded final output is
V_inf = N (Vphi - V_T) + VDD - V_T - N I_out / (f C_fly), and the output after j cycles is
V_out(j) = V_inf - (V_inf - V_g) beta^j with beta = 1 / (1 + (1 + alpha_T) C_fly / (N C_OUT)),
C_OUT = C_L + C_PMP and C_PMP = A(N) C_fly.

V_T is measured on a one-stage transfer bench (`stage_transfer`) with the real driver and non-overlap, at the end of
a half period. alpha_T and a fitted C_PMP come from the open ladder (`ladder_open`). `sizing/ladder.py` reads these
figures (`sizing/ladder_measured.csv`) and prints its computation:

| corner | V_T at 2 uA (V) | V_T at 30 uA (V) | alpha_T | C_PMP / C_fly | t_7v2, equation (us) | t_7v2, ladder bench (us) |
|---|---|---|---|---|---|---|
| tt_3v3_27 | 0.980 | 1.058 | 0.046 | 2.01 | 6.86 | 6.77 |
| ss_3v0_m10 | 1.054 | 1.221 | 0.041 | 2.44 | 9.94 | 9.10 |
| ff_3v6_70 | 0.852 | 0.901 | 0.052 | 1.75 | 5.65 | 5.67 |

N is the least stage count whose loaded V_inf at ss, 3.0 V and -10 C reaches 8.6 V (8.3 V at code 1111, with
0.3 V to spare). N = 4 gives 8.39 V and N = 5 gives 10.02 V, so N = 5. C_fly is the least flyer that starts the
output to 7.2 V at ss within 10.5 us (9.97 us at 1.4 pF), and the per-cycle step at ff stays below 0.10 V
(0.079 V). The comparator is sized from gm/ID tables (`sizing/gmid.py`, `sizing/comp.py`) and the clock drivers
from an inverter delay table (`sizing/delay_table.py`). The tables in `sizing/tables/` and the measured ladder
figures are generated files, each marked with its generator.

## Using it

You need the tools of this machine: ngspice, Python 3 with NumPy, the sky130A PDK under `PDK_ROOT`, and
`signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`.

Run the macro at typical (start-up, then regulation, figures printed and `doc/typical.png` written):

    make typical

Pass the tests:

    make test

`make signoff` runs the whole sign-off, and `.ci/run` is the continuous-integration script. The designers' block
benches run with `signoff sim benches/blocks/blocks.toml BENCH --corner CORNER` (`make blocks` runs them all at
typical).

## Verification

The sign-off configuration is `signoff/neva_bias.toml`. It includes the locked limits and lists the leaf blocks and
the benches. Each bench prints its figures as `name = number`.

| bench | kind | what it does |
|---|---|---|
| startup | deck | 50 us of power-down with VOUT held at 0 V, then release and start-up into 20 pF; time to 7.2 V, efficiency and each supply branch's energy |
| reg | deck | start-up and at least 10 limit cycles at code 1000; mean, ripple and supply current over whole limit cycles |
| pd | deck | the macro in power-down from its settled output; the last 10 us of 30 us, VDD and IBIAS currents apart |
| stress | command | start-up at code 1111, a drop to 0000 that idles the pump, the burst after it, power-down entry; 50 ps steps; largest gate voltage of every MOS and voltage of every MIM |
| trim | command | production trim of the whole macro at the corner's process, 3.3 V and 27 C, then the code held at the corner |
| trip_mc | command | divider, mux and comparator on a slow triangle, one mismatch sample a run; error before trim and after trim at the corner |

The trim procedure (`trim/search.py`) binary-searches the code on measured output, measures the result and its two
neighbours, and keeps the best code of all that it measured. The whole-macro figures are computed by
`measure/post.py`, and the stress maxima by `benches/stress.py` with `measure/netlist.py`. Their tests are in
`tests/`.

The design review is kept in `doc/design_review.rst`, and each design failure met so far in `doc/design_notes.md`.

## Open items

What is not met or not built yet stands in `signoff/pending`, which CI prints.

# Design notes

Each entry is a failure met while the macro was designed, with its cause and the fix taken. Figures are from runs
of the named bench, on the schematic unless the entry says that the core was extracted.

## Slow phase edges do not bound the stage reverse voltage

The design review's fix for finding R1 assumed that the 2 Vphi - V_T reverse voltage across a stage appears only at
a fast edge, before charge moves. A 5-stage scratch pump at ff, 3.6 V and 70 C, run open loop into 8 MOhm, held
6.43 V across a stage with the slew-limited drivers and 6.52 V with 1 ns edges, and 6.28 V in the middle of the half
period. The cause is that at light load every off-phase diode holds 2 Vphi - V_T in steady state, since almost no
charge moves, so slow edges take only about 0.1 V off the peak. The `stage_transfer` bench shows the same 6.14 V for
a stage near its open-loop V_inf at ff_3v6_70. In regulation the stages sit far below V_inf, and the reverse voltage is
the mean stage step plus Vphi (4.31 V at 8.3 V in `ladder_stress`). The `stress` bench at ff_3v6_70 (start-up at code 1111, a drop to 0000 that idles the pump, the burst
after it and power-down entry, 50 ps steps) read 4.33 V on the worst gate, so the regulated macro stays below 5.5 V
and no rail clamp was added. Note that a lost regulation loop (the R8 case) would take the stages toward V_inf and
past 5.5 V, which is why the bias-present detector matters.

## Delay element gave almost no delay

The first delay element of neva_clkgen starved its inverter with a long pfet on the VDD side. Its channel charge
dumped onto the output node at once, so the feedback delay barely moved. The starving pfet now sits on the output
side of the inverter's pfet, with its gate on VSS.

## V_T read too low on the rail's falling edge

The one-stage transfer bench first read V_T at the rail's 95 % crossing, which gave 0.16 V too little because the
upstream node had already dropped with its rail. Reading at 99.8 % fails under 30 uA because the loaded rail never
gets that close to VDD. V_T is now read when P1 crosses half supply.

## Supply charge integrator started from the operating point

The supply-charge integrator of `ladder_open` started from the operating-point current of the diodes integrated into a
1e12 Ohm node. It now starts from `.ic v(qin)=0`, and the charge at power-down release is subtracted.

## Series-pair midpoints raise alpha_T

The bottom plate of the upper MIM of each series pair hangs on the pair's midpoint. The first cut's schematic showed
this only through its estimated loads (0.066 against 0.015 at tt). On the extracted core (`core_open`) alpha_T rises
from 0.039 and 0.042 on stages 1 and 2 to 0.058, 0.071 and 0.074 on stages 3 to 5, which matches the extraction's
32 fF from each midpoint to VSS. The sizing uses the measured figures.

## Fitted C_PMP is poorly conditioned

The C_PMP fitted from the open ladder's start-up comes from the ratio of two 20-cycle gains near beta = 0.985, so it
scatters between corners (0.24 to 2.11 pF on the extracted core) and reads above A(N) C_fly at some corners and below
it at others. With the measured alpha_T it still reproduces the benches' start-up within 5 %, and `ladder_open` and
`core_open` print both figures.

## The output left power-down charged

The first start-up bench released power-down with VOUT at about 0.75 V, because the foot clamp lifts the output
through the upper string while power-down holds (toward VDD x 8/(8 + R_top) after a long power-down). The
specification's power-up starts from 0 V, so the bench now holds VOUT at 0 V with a bench switch until release.

## The low phase rail rebounded

With a 2.5 um rail nfet, the transfer current through the diodes lifted the held rail to 24 % of VDD at tt while the
other rail rose, so both rails sat above 10 % together. The rail nfets are now 10 um wide. On `clk_driver` into
the ladder in start-up, with the ladder's estimated wire loads, the low rail stayed below 5.4 % of VDD at the three
sign-off corners and 6.6 % at the fast, 3.0 V and 70 C crossing. Since the ladder's schematic lost its wire loads
(they come from the drawn core's extraction) the same bench reads 6.4, 5.5 and 7.4 % at tt, ss and ff, and an
undershoot of at most 0.26 V (e0cd4b3).
The fall is then set by the pre-driver, which also cut the undershoot.

## Comparator bias diode stopped the simulator

The comparator's IBIAS diode was first drawn as one device with nf=4 and 1 um fingers at l=8. The kit's bin for it
gives a negative saturation velocity, and ngspice stops on the parameter check at every corner. The diode is now four
separate 1/8 um devices, each equal to the 0.5 uA sink it is mirrored into.

## A dropped .ic hid two open-loop faults

The trim readings and the macro benches with IBIAS or VREF open were meant to start from a charged output through
`.ic v(vout)`. The series-pair midpoints have no DC path, so the operating point fell back to a transient one and
ngspice dropped the `.ic` without a word, and every such reading was a start-up from 0 V. Once a bench hold switch set
the start (`benches/lib/macro_sources.spice`, vout_start and t_letgo), two faults showed at once. A trim reading at
tt released from 8.07 V ran the loop open to 10.3 V, because the divider's compensation node, held at VSS in
power-down, made the tap read low for about 7 us after release (finding D1 of the design review). With VREF open the
pump ran to 13.1 V at ff, because VREF floated up to the level of the parked tap. The divider now returns C_bot to
the string's foot, and an open VREF is pulled low (both below). Every bench that needs a charged output now prints
VOUT where the hold lets go and fails when it is far from the intended level.

## No single C_bot suits both steps

With C_bot returned to the foot, T00 still carries about 41 fF of its own to VSS (taps, mux and string ends), which
divides a VOUT step and a foot step differently. Sized for VOUT steps, the tap read 1.7 % high at release and VOUT
crept up over about 12 us; sized for the foot step, fast VOUT steps tracked 3.8 % short. C_bot now splits the
difference and both capacitors are 1.5 times the first cut's, which leaves about 0.5 % at release and 1.3 % on fast
steps, both settling with the string. VOUT jumps about 0.18 V through C_top at power-down entry and release.

## A Schmitt trigger alone did not stop EN runts

The first restoring stage, a Schmitt trigger on RUN, still left 9 runts after release at tt, because the hysteresis
switches and the gain stage's Miller path pulled RUN back by about 1 V after each edge. A 2 x 2 um MIM from the
restored node back to the first stage makes each decision regenerate, and the reg and pd_pulse benches then show no
runt at any corner. The regenerative edge kicks TAP by about 12 mV, in the direction that helps the decision.

## False hysteresis from reading the comparator input

The offset benches first read v(vfb) at the EN edge, which caught the regenerative kick through the 10 kOhm source
and reported 14 to 16 mV of hysteresis. They now read the source side, which gives about 5 mV. A DC sweep cannot serve
a latching comparator either, because gmin stepping lands at the trip in either state, so the offset benches use a
10 mV/us triangle.

## Offset sigma past its budget after the comparator grew

Every device added to the comparator moves the later mismatch draws, and the 40-sample offset sigma at ss came to
0.279 % of the output against 0.267 %. Doubling the input pair to 96 um2 each brought it to 0.203 %, at about 10 ns
more comparator delay. The comparator's delay at ss is now 40 ns rising and 60 ns falling on comp_delay, above the
40 ns line of the architecture's comparator budget; the loop's 150 ns budget still holds (div_step reads 63 ns at ss).

## Step bench left EN low between codes

The first div_step ramped VOUT from one code's level to the next, which crossed code 1000's trip and left EN low at
the start of code 1111 at ff. Each code now starts 0.3 V below its trip.

## A netlist .meas with a control run simulated twice

A deck with netlist `.meas` lines and a `.control` block that calls `run` was simulated twice, and a param `.meas`
failed on the second pass. The macro decks now measure inside the `.control` block. Scratch runs without the
`.spiceinit` that signoff writes (ngbehavior=hsa) gave comparator delays up to 2.7 times longer, so block figures are
taken from `signoff sim` runs only.

## Layout: shorts met while drawing the core

The first drawings of neva_core met these faults in LVS and DRC, each mended in the script: a top-plate riser in met3
landed on stage 1's VDD drop and shorted n1 to VDD; met2 tracks ran over a shared p-tap ring into the next stage and
shorted two wells; via3 cuts wider than their met3 landing broke via3.4 and Magic's via3.5; a 0.7 um gap between the
two driver hvi markers broke hvi.2a, so one marker now covers both blocks; rings of different heights put their
contacts out of step (licon.2, ct.2, mcon.2), so every ring contact sits on a 0.5 um grid of the cell. Magic keeps
unrelated met3 1.34 um from capm, so risers between MIM units need a 3.2 um gap.

## Midpoint balance devices forward-biased in start-up

A pair of long, narrow pfets across each series MIM pair was tried to give the midpoint a DC level. In the first
start-up cycles the pair's voltage reverses (n5 sits below PH1 while VOUT is low), which drove their drains 1.0 V
forward into their wells and carried 960 fC a half period. They were removed. In silicon a midpoint's only DC path is
the dielectric leakage of its two equal MIMs, which splits the pair evenly, and its charge is that of power-up with
every plate at 0 V. The bottom plate pulls the midpoint about 2.4 % of the pair voltage below the mean, which is the
0.14 to 0.19 V that `stress` reads over the whole run. The whole-macro operating point therefore still does not
converge, and every macro bench starts from the power-up state, where all nodes are 0 V.

## Well bootstraps made the forward bias worse

A small MIM from each well to the phase rail of its stage's lower node was meant to lift the well with that node. It
dragged the well past the other node on the opposite edge and raised the forward bias (0.68 V against 0.58 V at tt).
A bootstrap from every well to PH1 brought the first edge from 0.55 to 0.44 V at tt, but stayed at 0.45 V at ss and
put the well's own voltage across its MIM (8.4 V on stage 6 against the 5.0 V rating), so it was removed as well. With
bulk pairs at twice the diode width the worst forward bias is 0.53 to 0.61 V on the first PH1 edge after release,
where each pair starts with its two nodes equal and only the junction can lift the well. The forward junction charge
is then bounded instead, at 1 fC a half period.

## Stress check read the midpoints at one instant

The first stress bench compared each midpoint with the mean of its ends at 2 us, when every node was still 0 V, so it
could not fail. It now reads the peaks over the whole run. Its midpoint finder first took any net on two MIMs, which
picked up PH2. It now wants top plates on one side and bottom plates on the other, with no other terminal, and it
accepts parallel units on either side, because the drawn core makes each 2.8 pF MIM of two units. Before that
change the extracted core's three ladder midpoints were skipped.

## A floating stack kicked a gate to 4.9 V

The comparator's power-down stack that pulls an open VREF low first had PD on all three gates. With the stack off its
two inner nodes floated, and the gates' channel charge kicked them to -0.73 V at release and 8.1 V at power-down
entry, 4.89 V across one gate at tt (`stress`, on the extracted core). Only the foot device switches now, and the two
above it are always on, so the inner nodes sit at VREF while the stack is off. The worst gate at ff is then 4.49 V on
a ladder diode.

## Fine steps stopped at power-down entry

At ff with 50 ps steps the stress run stopped at power-down entry on a time step too small, at the bench's IBIAS
mirror, whose drain has almost no capacitance once the pin opens. The bench sources now load the IBIAS pin with
100 fF for its pad and route. With that, adaptive steps find the same peaks as 50 ps steps within 14 mV on the gate
and 2 mV on the MIM at ff.

## Signoff sim empties its output folder

`signoff sim --out` empties its folder first, so runs of one bench at one corner a command kept only the last corner.
Every corner of a bench now goes into one command (`--corner a,b,c`). A crossing run that was stopped halfway also
left a run holding its folder, and the next run there refused to start.

## Crossings

`doc/crossings.md` holds one run of each block's shortest bench at slow and cold with the passives low and high,
and at fast, 70 C and 3.0 V. No block stopped working there. The clock generator keeps 6.0 to 7.2 ns of
non-overlap and no phase edge in power-down; the low phase rail stays below 6.6 % of VDD; a stage's reverse voltage
is at most 4.83 V; EN follows a 0.1 V step within 63 ns. The comparator's delay reads 38 to 60 ns, so its 40 ns
budget line is missed there as at ss (listed in `signoff/pending`).

## Trip runs met the kit resistor's false branch

The kit's res_xhigh_po body resistance falls with the square of its voltage and turns negative past about 20 V on the
0.85 um tap resistors. In the first CI run on the drawn core, 2 of 40 trip_mc samples at ss gave no value: with
20 ns steps the comparator's regeneration fell inside one step, and Newton jumped onto that branch (T10 at 1468 V,
TAP at -0.69 V, and 0.4 mA drawn from the VOUT source). The deck now integrates with gear at steps of at most 5 ns,
which gives the same trips as 2 ns within 0.05 mV. A version of the deck that released PD after a supply ramp, from
the shared bench sources, stopped on a time step too small just after release in 1 or 2 samples, so trip_mc keeps
DC sources of its own and starts powered with PD low. The pins of the shared sources now carry 100 fF each for pad and
route, because a pin driven through its source resistance with no capacitance stopped 50 ps steps at ff on the same
kind of error.

## Pump model

The model (`model/neva_pump.sv`) steps the stage nodes once every half period with alpha_T·C_fly on each node, and
the 20 pF load with the divider's 1.3 pF on the output. V_T is the end-of-phase drop at the stage current of that
same period, from four metered copies of the one-stage transfer (about 0.3 to 60 uA). A first cut with a straight
line through two nominal currents read 7.8 % fast at ss, because the 2 uA copy had not settled and carried only
0.3 uA at the read. The drivers' and clock generator's energy a cycle comes from a held core, less the top-plate
part that the model counts itself. On the model bench against the extracted start-up the model reads +1.2, +0.4
and +2.1 % slow at tt, ss and ff (bdabf11, e564695, 68845ae), and its efficiency 0.05 to 0.85 points below the
transistors'. The fitted C_PMP (1.03, 2.11 and 0.28 pF) is printed only, because V_T changes with the current over
the fit window. A sweep run without the kit's ngspice compatibility mode gave wrong comparator trips and no error,
so the sweep writes the sign-off's `.spiceinit` into each of its folders.

The block bench `stage_transfer` has the same fault as that first cut: its 2 uA copy carries 0.3 to 1.4 uA when
vt_v is read, so the V_T at 2 uA in the sizing table is read at a lower current (listed in `signoff/pending`).

## The reg post gave no figure for a pump that never cycles

With the clock gate taking EN inverted, EN rose once after release and stayed high, and the reg post stopped at
"0 whole limit cycles". When EN has fewer than two rising edges, the post now prints the mean and peak-to-peak of
VOUT over the last 10 us and says on stderr that no limit cycle was found. A record with a few cycles still fails.
Only the reg bench reads a stalled pump this way. Production trim takes its readings through the same function
and must not accept one from a part that never cycles, so a trim reading still fails there. Such a run still fails
regulation_current and enable_runts, which then have no figure.

## The trip bench lost a reversed part's trips

Each code's triangle is centred on its nominal trip. With the mux taps reversed, most codes trip outside it, so the
measure failed in each of the first 10 samples. A trip outside its window is now read again at the same slope out to
8.0 V +-9 % on the side where the first run left it. A good part never needs the second reading. Sample 7 at ss
then read code 1110 falling at 8.233 V, above its rising trip of 7.706 V: TAP had fallen to -0.64 V at EN's rising
edge, on the resistor's false branch at 5 ns steps. The deck records the lowest TAP, and a run whose TAP falls below
0.5 V is read again at 2 ns steps (7.706 V up, 7.616 V down). To rerun a trip deck by hand, point
SPICE_USERINIT_DIR at the sign-off's `.spiceinit`, because without it the same deck and seed give other trips.

## The faults check timed out

The faults check reruns its rows in copies of the project, each on one core. With the trip bench's triangle at
+-5 % of the code's trip and the second reading over the whole +-9 %, the reversed part took about 1.6 minutes a
sample, and the check hit its 60-minute limit. The triangle now spans +-2.5 % at the same 50 mV/us, and the second
reading covers only the side where the trip lies, which halves a good sample (32 s against 60 s for sample 3 at ss).
The narrower triangle reads the falling trip of that sample 10 mV higher and the rising one 2.5 mV higher: the
tap's ratio to VOUT creeps up by 0.3 % over one run, faster after the triangle's top, because the tap lags the
output on the capacitive divider and settles with the string. The regulation ripple is nearer the narrow triangle
(about +-0.1 V at 0.08 to 0.1 V/us). The configuration's patience is 6 so that the trip fault's 40 samples fit.

## Ten times the comparator bias makes EN follow the pump's edges

With XNPBIAS ten times wide, the macro regulates at 8.074 V at tt but draws 118.9 uA, and the faster comparator
follows the step that each phase edge puts on TAP. EN drops for about 15 ns inside bursts (49 runts), and the
start-up efficiency falls to 8.74 %.

## The drivers' own switched capacitance was read with the ladder's input

`clk_driver` read 0.54 to 0.88 pF of the drivers' own switched capacitance against the 0.3 pF budget. The ladder's
input (node 1's diode) drew its 3 pC a cycle from the driver's source, and the ladder's charge was taken as the
positive rail current over the whole cycle, which also counts what the ladder draws through the held rail's nfet
from VSS (40 uA into PH1 while it is still low, in the rails' record). The ladder's input now has its own source and
the rail current is counted only while the rail pfet's gate is low. The bench reads 194, 169 and 222 fF at tt, ss
and ff (e0cd4b3), the bench's 30 fF of rail wire included.

## The model bench stopped on the comparator fault

The model bench fits each trip point and its delay from the EN edge on a slow and a fast ramp. With the
comparator's bias ten times too large (the planted fault), the falling trip's fit gave a delay of -7.5 ns at tt,
and the bench stopped, so the fault's run on model_efficiency gave no figure in the first CI run of the faults. The
tap of the compensated divider runs slightly ahead of VOUT on the fast ramp, and the faster comparator no longer
hides it behind its own delay. The bench now keeps a lead of up to 50 ns as a signed delay, which the model applies
like any other, and fails a larger one as a broken record.

## Inner nodes in the final runs

These were read from the records of the runs named, on the extracted core unless said otherwise.
- Regulation (`reg`, CI run at ca12283, `doc/limit_cycle.png`): TAP scaled by its mean ratio lies on VOUT through the
  whole cycle, except for short spikes at the EN edges, about +30 mV at the tap as EN falls and a dip as it rises.
  They are the restoring stage's regenerative kick through the input pair and push the decision the way it is going.
  EN is clean, and each burst is three to four pump cycles (1.34 to 1.83 us a limit cycle).
- Power-down pulse (`pd_pulse`, divider and comparator work, schematic): at entry FOOT rises to VDD and T00 to 3.8 to
  4.3 V, TAP stays parked at 1.19 to 1.31 V, and VOUT steps about 0.18 V through C_top. At release T00 sits 0.6 to
  1.3 % above its running ratio and settles with the string, and TAP spikes to about 1.25 V for 20 ns as the mux
  closes.
- Stress (`stress` at tt, extracted core, scratch copy with more nodes saved): the VREF power-down stack's inner nodes
  swung from -0.73 V to 8.1 V before its fix. The worst well forward bias is on the first PH1 edge after release, at
  stages 4 to 6; in the supply ramp each lower node lifts its well by 0.33 to 0.47 V at about 60 nA.
- Phase rails and stage nodes (`clk_driver`, `core_open`): PH1 carries three flyers and rises more slowly than PH2;
  both rails undershoot VSS by 0.10 to 0.17 V. In the extracted core's open-loop run n1 swings the full supply and n5
  about 0.1 V less; the midpoints follow the mean of their ends within 0.19 V in regulation.
- Trip runs (`trip_mc`, schematic): at the false solution met with 20 ns steps, every tap from T04 down went negative
  and T10 read 1468 V while VOUT sagged 40 mV below its source. With 5 ns steps the same sample trips at 8.0199 V up
  and 7.9787 V down, as with 2 ns steps.
- Trip bench (`trip_mc` deck of sample 3 at ss, code 1000, at e4ad888, with VOUT, EN, TAP and the comparator's
  first stage written out): EN crosses half supply exactly twice, at 8.0722 V rising and 8.0329 V falling, and the
  first stage swings 0.88 to 1.58 V. TAP's ratio to VOUT runs from 0.14900 at the foot to 0.14945 at the end.
- Phase rails (`clk_driver` at tt, e0cd4b3, rails written out): PH1 falls in well under 10 ns and rises in about
  10 ns, undershoots to -0.165 V, and PH2 reaches 3.33 V. The ladder's input draws up to 0.21 mA on the PH1 fall.
- Stress with CLK at 1 MHz (586d2d2): only the peaks were printed, and no waveform was saved.
- Model bench block decks (bdabf11 to 68845ae, extracted core): the nominal 2 uA transfer copy carries only 0.82,
  0.30 and 1.36 uA at tt, ss and ff when its drop is read, and at ss the drop is still moving (0.933 V at 3.85 us,
  1.012 V at 4.85 us). In the held core no diode conducts, the mid5 node sits between its plates, and the energy a
  cycle is steady to 0.1 % over three 1 us windows.
- Clock gate fault (reg at tt, 8 us rerun with the clock outputs and phase rails saved): one PH1-low, PH2-high half
  period passes after release, then EN rises at 2.13 us and stays high while P1 and PH1 stay high and P2 and PH2 low.
  VOUT stalls at 0.36 V and sags to 0.24 V, and TAP sits at 0.04 to 0.09 V.
- Comparator bias fault (20 us rerun at tt): TAP steps 30 to 50 mV at each phase edge, EN drops for about 15 ns
  inside bursts, and RUN swings 0.4 to 3.2 V while the phase rails keep switching.
- Reversed taps (trip deck, sample 7 at ss, code 1110, wide triangle): TAP runs 1.13 to 1.36 V over the ramp, and EN
  falls at VOUT 7.706 V and rises at 7.616 V.

## Layout: via enclosures in the redrawn core

Three rule failures were met while the core was redrawn in two rows, each mended in the script. The tracks that tie
a guard ring stopped at the ring's outer edge, so the two via1 cuts there had 0.07 um of met2 at the track end and
0.065 um across the 0.6 um track. KLayout's m2.5 and Magic's met2.5 want 0.085 um on two opposite sides, so a tied
track now runs 0.1 um past its ring. The VDD drops stopped 0.3 um short of the VDD bar's far edge and left their
via2 cuts outside met3 (m3.4). They now reach the far edge. The via4 landing pads of the stacked pairs were 1.44 um
tall, under the 1.6 um minimum width of met5 (m5.1), and are now 1.6 um.

## Extracted alpha_T stays above 0.035

The redraw brought the extracted alpha_T at tt from 0.057 to 0.052, and stacking the series pairs brought it to
0.045. The stacked pairs take the excess off stages 3 to 5, whose midpoint had carried the upper MIM's bottom plate
(32 to 37 fF to VSS, now 2.3 to 3.3 fF). Stages 1 and 2 stay at 0.041 and 0.043, because each node still carries
about 19 fF of wiring in the extraction at 403a07f: 3.7 to 5.6 fF to VSS, 3.6 fF to the neighbouring node, and
3.8 to 4.2 fF to each of the two wells it touches. Most of it lies inside the stage blocks, where the two-cut via1
landings need 0.6 um tracks. The schematic's devices alone give 0.023. The 0.035 goal is not met.

The extractor still counts met4 over met3 through the MIM's top plate where the plate must be whole. The midpoint
plate of a stacked pair is whole, so each pair reads 123 to 125 fF from its midpoint to its rail, about 4.5 % on
the lower MIM, which the plate screens in silicon. The met4 and met5 strips on the top plates read 19 to 21 fF on C1
and C2 and 37 fF on each upper MIM of a pair.

## Efficiency attempts on the drawn core

Each attempt was measured with the same benches: `signoff sim benches/blocks/blocks.toml core_open -j 2 --corner
tt_3v3_27,ss_3v0_m10,ff_3v6_70,ss_3v0_m10_caplow` and `signoff sim signoff/neva_bias.toml startup` at ss_3v0_m10
and tt_3v3_27, all on the extracted core after `make layout`. The landed drawing was measured at 34854ef before any
change.

| drawing | commit | area (um2) | alpha_T, tt | t_7v2 at ss (us) | efficiency at tt (%) | supply energy at tt (nJ) |
|---|---|---|---|---|---|---|
| one row of 14 units (landed) | 34854ef | 28,775 | 0.057 | 9.86 | 12.55 | 4.132 |
| two rows of seven units | f10c07e | 15,746 | 0.052 | 9.87 | 12.83 | 4.040 |
| stacked pairs, two rows of five and three units | 403a07f | 10,900 | 0.045 | 9.59 | 13.05 | 3.973 |

The supply energy is that of VDD and IBIAS from release to 7.2 V, with 0.518 nJ delivered to the load. The two rows
shorten every node track to under 10 um beyond its own units and fold the rail devices and bulk pairs into fingers.
Stacking a series pair, cap_mim_m3_2 over cap_mim_m3_1, puts its midpoint on the met4 plate between the two MIMs and
removes the bottom plate that the upper MIM had on the midpoint. The kit documents both MIMs for 0 to 5.0 V and as
identical constructions that may be stacked ("MiM capacitors" in the SkyWater SKY130 PDK documentation, device
details). Neither attempt reaches 13.5 %, which needs 3.84 nJ at most, and the 14 % stretch row needs 3.70 nJ.

The stacked drawing is kept. At 403a07f it is clean in Magic's and KLayout's DRC, matched by netgen, and meets
core_loaded_output at every corner (worst 10.22 V at ss against the 8.6 V limit). On `stress` at tt, ss and ff it
meets gate_oxide (4.68 V at ff), flyer_voltage (worst 4.04 V), midpoint_margin (least 1.31 V) and both well rows,
and `startup` at ss reaches 7.2 V in 9.59 us.

## The comparator's low clamp carried the whole tail through start-up

The third attempt at the stretch row is from the comparator's side. During start-up TAP sits far below VREF, so
the whole 4 uA tail flows through the feedback-side input device, and the mirror pulls the first-stage output FIRST
down with all of it. The low clamp (XNCLAMPLOW, a follower from VDD) then supplied those 4 uA to hold FIRST at its
clamp level for the whole start-up, although the clamp is only needed near the trip point. Run with the whole
tail at one eighth as a bound (a cell edit on a scratch copy, not kept, because the regulation decisions need the
tail), the startup bench at tt gave 13.01 % against 12.55 % on the landed core. The clamp now takes its current
through a PMOS limit of 0.5 uA mirrored from PBIAS (XPCLAMPLIMIT), so in start-up FIRST falls to about 26 mV and the
limit saturates, and near the trip the clamp works as before.

| view | commit | efficiency at tt (%) | t_7v2 at tt (us) | VDD energy to 7.2 V (nJ) |
|---|---|---|---|---|
| landed core, landed comparator | 34854ef | 12.55 | 7.181 | 4.084 |
| landed core, clamp limit | 212204b | 12.80 | 7.181 | 4.001 |
| landed core, tail at one eighth (bound, not kept) | scratch copy of 34854ef | 13.01 | 7.082 | 3.936 |
| stacked core, clamp limit, power-down order | 6700302 | 13.33 | 7.161 | 3.840 |

All figures are from `signoff sim signoff/neva_bias.toml startup --corner tt_3v3_27` with the core extracted and
the other blocks as schematics. The limit costs the comparator 1.0 to 1.4 ns of its rising delay (comp_delay at
212204b against 34854ef: 41.0 against 40.0 ns at ss, 48.0 against 46.6 ns at ff, 43.0 against 42.0 ns at tt),
and its falling delay and its currents at 12.5 mV of overdrive are unchanged. The reg bench at tt and ff read the
same mean, ripple and runts within 0.2 mV and 0.001 %. A start-up mode that also cut the tail was not built: it
needs a state (a latch set by power-down, or a timer on EN) that every bench starting from an operating point with
PD low (trip_mc, comp_offset_mc, div_step and the model's comparator deck) would leave undefined, and the bound
shows that it would give at most another 0.2 points.

With the three attempts the extracted efficiency at tt is 13.33 %, short of the redraw's 13.5 % goal and of the
14 % stretch row, which needs 0.19 nJ less. Both stay in `signoff/pending`.

On the inner nodes of the startup bench at tt with the clamp limit (212204b, FIRST, CLAMPSUPPLY, MIRROR, RUN, EN
and TAP saved in a scratch copy of the deck): from 0.4 us after release FIRST sits at 26 mV and CLAMPSUPPLY at
34 mV, MIRROR at 1.21 V and RUN at VDD. FIRST leaves the floor about 0.6 us before the first trip, while TAP is
still some 50 mV below VREF, and reaches its clamp level before EN falls at 60.7 us (VOUT peaks at 8.12 V). In
regulation CLAMPSUPPLY stays at VDD except for dips of a few nanoseconds at the EN edges, and MIRROR sits at 1.06 V.

## Inner nodes of the redrawn core

These were read on the extracted core with the stacked pairs (403a07f).
- Open-loop start-up (`core_open` at tt, a scratch copy of its deck with the phase rails, stage nodes, wells and
  midpoints written out over 12 us): PH1 and PH2 undershoot VSS by up to 0.18 V in the first microsecond and
  0.11 V at the end, and PH2 peaks at 3.31 V. In the last microsecond every stage node swings 3.4 to 3.7 V, and n1
  dips to 1.58 V for a moment on each PH1 fall before D1 refills it. Each well follows the higher of its two nodes,
  and no p+ junction rises more than 0.36 V above its well in the first microsecond or 0.17 V at the end. The
  midpoints sit below the mean of their plates by 0.35 V (mid3), 0.19 V (mid4) and 0.03 V (mid5), and hold that
  offset within 0.03 V from the first microsecond to the last.
- Stress (`stress` at tt, ss and ff, `build/stacked_stress`): the worst gate lies in stage 5's bulk pair, gate to
  bulk at tt and ss (4.51 and 4.26 V) and gate n5 to drain n4 at ff (4.68 V against 4.50 V on the landed drawing).
  The stage nodes now swing further (n5 by 3.27 V against 3.19 V at tt in `core_open`). The worst MIM is C2 at 3.70
  V (tt) and 4.04 V (ff), and the upper MIM of the C5 pair at 3.59 V (ss). The midpoints stay within 0.064 V of the
  mean of their pair, and mid5 keeps the least margin, 1.31 V at ff. After release the worst p+ forward bias is 0.50
  and 0.52 V at tt and ss, at the n5 junction of the stage 6 bulk pair, and 0.60 V at ff in the comparator's
  xpleak6, which read the same 0.598 V on the landed drawing. In the supply ramp it is 0.30 to 0.42 V, at the VDD
  junction of the stage 1 bulk pair.
- Start-up (`startup` at tt, a scratch copy of its deck with EN, TAP, the phase rails and some stage nodes, wells
  and midpoints written out to 64 us): in power-down EN stays below 0.17 V and TAP is parked at 1.19 V. EN rises
  0.12 us after release and stays high until 60.71 us, and the first regulation burst runs from 62.47 to 62.63 us.
  TAP's ratio to VOUT falls from 0.219 at 52.5 us to 0.150 by 58 us and holds there. After release PH1 undershoots
  to -0.16 V and PH2 to -0.25 V, and both peak at 3.30 to 3.31 V. The wells of stages 1 and 6 keep every p+
  junction within 0.25 V of forward bias at the bench's 1 ns steps, and mid3 and mid5 stay within 0.045 V of the
  mean of their plates.

## The VREF pin drew 1.5 uA in power-down

The stack that clears an open VREF pin in power-down was three 0.42/20 nfets with their gates at VDD and PD on the
bottom one. It sank 1.2 to 1.5 uA from the pin, which no bench metered, so the macro drew 1.77 uA at ff against the
1 uA row (finding G1 of the design review). The switched device's channel charge also kicked its drain to +5.21 V at entry and
-0.62 V at release. The stack is now three 0.42/20 nfets whose gates sit on the comparator's filtered reference
(VREFI, below), over a 0.42/0.5 switch at the VSS end. With no current the gates sit at the pin's level, so the
stack is weak: 32, 46 and 62 nA at ss, tt and ff with 1.2 V on the pin. Every supply figure now takes the current
into VDD, IBIAS and VREF, with the sign of current into the pin. The pd bench at ff reads 0.275 uA into VDD,
0.0002 uA into IBIAS and 0.062 uA into VREF, 0.336 uA in all.

Note that a weak stack clears an open pin slowly. With the 2 pF of VREFI behind the pin it takes an open pin from
1.2 V to 0.80 V at ff and 0.97 V at ss in 50 us (a comparator-only scratch deck), and the 50 nA running sink takes
it the rest of the way after release. An open pin never rises above its last driven level, so VOUT stays below its
regulated level while the pin decays.

## Release joined TAP to VREF before the foot fell

At release the mux closed while the park gate still joined TAP to VREF and before the foot had fallen, so TAP
jumped to 1.99 V and the VREF pin to 1.30 V at ff (finding G2 of the design review). The divider now orders the three steps by
their own signals and exports PARK to the comparator:

| edge | order | sensed by |
|---|---|---|
| release | PARK falls (park gate opens), the foot switch closes, then both mux levels close | the foot, through an inverter with a weak 0.42/20 pull-up that switches at 0.69 to 0.87 V (ff to ss) |
| entry | both mux levels open, PARK rises (park gate closes), then the foot switch opens and the clamp lifts the foot | both last-level selects low, then PARK |

In the block deck at ff (divider and comparator, VOUT held at 8.1 V, then released to its load) PARK falls 1.4 ns
after the PD edge, FOOTLOW rises at 10.9 ns and the select at 11.7 ns. At entry the select falls at 1.5 ns, PARK
rises at 1.9 ns and the foot passes half supply 0.74 us later.

## The mux's inner nodes charged in power-down

With only the last mux level opened in power-down, the first three levels stayed joined to the selected tap, which
the foot clamp lifts to about 4.4 V. Their NMOS pass devices charged the inner nodes to VDD less a threshold
(2.86 V at ff), and as the mux closed at release these nodes lifted TAP to 1.70 V. The first level is now opened
with the last, by a NOR of its trim bit with MUXOFF, so the inner nodes keep their running level through
power-down (1.29 V at most in pd_release at ff) and TAP reaches 1.24 V at release.

## The input pair kicked the VREF pin at every power-down edge

With the order fixed, the VREF pin still moved by 34 to 65 mV at the edges of pd_release at ff. The cause is the
input pair's tail. When TAP steps at release (from VREF to 0 V after a long power-down) or the bias starts or stops,
the tail moves through the feedback device's gate capacitance and carries the pin with it through the reference
device's gate, faster than the 10 kOhm source can hold it. The reference device and the park gate now take VREFI,
which is fed from the pin through 100 kOhm (res_xhigh_po) with 2 pF (MIM) to VSS. A kick then moves VREFI by up to
30 mV for about 0.5 us and reaches the pin only as a spread current. VREFI carries no DC current, so the trip point
does not move. The running sink and the power-down stack stay on the pin side. A slower PBIAS park, tried first,
made the entry step worse (112 mV at ff in the block deck) and was dropped.

## The foot's step reached VOUT at entry

The foot clamp lifted the foot by VDD within a few nanoseconds at entry, and C_top carried the step to VOUT:
+0.18 V at ff from a ripple peak (finding G3 of the design review). The clamp is now a 0.42/20 pfet, so the foot rises to 90 % in
1.6 us at ff and 2.4 us at ss, while VOUT falls at about 0.08 V/us through the load and the string. In the block
deck at ff a 0.42/8 clamp still let VOUT rise 97 mV, and the 0.42/20 clamp lets it rise 32 mV. The release
edge is left fast, because the mux closes only once the foot is low and EN must rise within 1 us. With the weaker
clamp the foot sits up to 0.27 V above VDD in power-down at ff, and T00 reaches 4.62 V in pd_release (VOUT held at
8.3 V).

## The entry latch of pd_pulse fired at the start of a burst

pd_pulse enters power-down at the first fall of EN after 20 us, through a latch of behavioural sources. In its
first run vdd/2 and t_arm stood bare in the expressions, and the bench entered with EN low throughout, as if vdd/2
read zero. With the parameters in braces it entered as EN began to rise, with EN still below 0.2 V and VOUT 0.14 V
below its ripple peak. The latch now arms only after EN has stayed high for about 14 ns, and the entry then falls on
the fall of EN.

## Inner nodes after the power-down changes

These were read from the records and printed peaks of the runs named, on the extracted core except stress.
- Power-down pulse (`pd_pulse` at the three corners, a480565): PARK rises 1.1 to 1.4 ns after the PD edge at entry
  and falls 0.4 to 0.6 ns after it at release. The foot passes half supply 0.72, 0.90 and 1.14 us after entry at ff,
  tt and ss, and 2.5 to 3.5 ns after release. In power-down the foot peaks at 3.56, 3.24 and 3.88 V (tt, ss, ff),
  T00 at 4.22, 3.95 and 4.50 V, and TAP stays parked at 1.17 to 1.24 V with RUN below 0.11 V. In the first
  microsecond after release TAP runs 1.16 to 1.25 V, and EN rises 94 to 153 ns after the PD edge. The VREF stack's
  inner nodes stay between -0.026 and 1.75 V over the whole run, the upper value in the supply ramp.
- Release from a long power-down (`pd_release` at the three corners, dcc1a1f): the taps and mux nodes peak at 4.35,
  4.10 and 4.62 V in power-down (tt, ss, ff), and the first mux level stays at 1.29 V. The tap reads -0.08, -0.22
  and +0.16 % from its settled value 100 ns after the release from 8.3 V, and each divider MIM sees at most 3.59 V.
- Stress (`stress --schematic` at ff_3v6_70, b99be3c, 50 ps steps, 18.6 minutes on one core): it ran to the end,
  where the same run on the signed-off divider and comparator (a scratch copy of the tree) stopped at 26.0 us on a
  time step too small at the old stack's xnvrefpdb. The worst gate is the ladder diode xa5 at 4.79 V, the worst MIM
  4.04 V and the smallest midpoint margin 1.36 V (mid5). The worst forward bias after release is 0.597 V, at the
  drain of the bias detector's last pull-up (xpleak6), against 0.598 V in the extracted CI run, and 0.289 V in the
  supply ramp. The VREF stack's bottom node
  VREFPDC goes 25 mV below VSS at entry, and its upper nodes 6 and 2 mV. The phase rails and stage nodes were seen
  only through these printed peaks, because the bench saves no waveform.
- Stress on the extracted core (`stress` at the three corners, f0ce224): the worst gate is 4.37, 4.17 and 4.50 V
  (tt, ss, ff), the smallest midpoint margin 1.35, 1.44 and 1.30 V, the worst well forward bias 0.535, 0.576 and
  0.597 V, and VREFPDC goes 26, 26 and 25 mV below VSS.
- Regulation (`reg` at tt_3v3_27, dcc1a1f, last 10 us): TAP over VOUT runs 0.1481 to 0.1538 about a median of
  0.1502, the ends being the spikes at the EN edges noted above. EN makes seven bursts and no runt. The VREF pin
  draws 0.007 to 0.089 uA, 0.057 uA on average, with no spike at the comparator's decisions.
- Start-up (`startup` at tt_3v3_27, dcc1a1f): only the printed figures were read.

## The 2 uA transfer copy had not settled

`stage_transfer` read V_T at 4.9 us on its 2 uA copy, whose 10 pF reservoir starts from a guessed level. At ss the
guess (4 VDD - 2.5 V, 9.5 V) lies 1.3 V above the settled 8.16 V, so the diode carried only 0.29 uA at the read and
the bench gave 1.012 V for a drop that settles at 1.148 V. The reservoir then discharges with a time constant of
about 2.5 us. Each copy now has a current meter in series with its diode, the run lasts 20 us, and V_T is read
where the last transfer half period ends after 19.85 us. There the meters read 2.00 uA and 30.0 uA at every corner
(1.998 to 2.001 uA on the 2 uA copy), and `sizing/ladder.py --collect` refuses a run whose copy is more than 2 %
off its current. V_T at 2 uA moved from 0.968, 1.012 and 0.848 V to 1.004, 1.148 and 0.859 V at tt, ss and ff
(and from 0.995 to 1.114 V at ss with capacitance low). At ss it now agrees with the V_T that fits the open ladder's own
V_inf (1.145 V schematic, 1.152 V extracted), so the headroom rule gives the same answer as before (N = 5, 9.74 V
loaded on the extracted core). The reservoir's start level was left as it was, because the meter now proves the
current, and a better guess would differ by corner.

## The model passed its checks without the top plate on its nodes

The model's closed-form checks ran at alpha_T = 0 only, and the open-loop check at alpha_T = 0.05 reads only
V_inf, which does not depend on the node capacitance. A copy of the model with (1 + alpha_T) dropped from every
stage node's capacitance passed every check while t_7v2 at typical moved from 6.77 to 6.99 us. The testbench now
also counts cycles on a ladder with alpha_T = 0.05 and on one with a flat V_T of 1 V, against the closed form with
beta = 1 / (1 + (1 + alpha_T) C_fly / (N C_OUT)). With the same mutation the alpha_T ladder needs 55, 96 and 184
cycles to 50, 70 and 90 % of the swing against 52.6, 91.3 and 174.6, and three checks fail. The flat-V_T ladder
starts with its inner nodes below their profile and reaches 30 % two cycles late (30 against 28.4), so it keeps
the 3 % tolerance of the ideal ladder, and the alpha_T ladder has 2 %.

## The reversed-taps part was caught only by spread

With the trim mux's taps reversed, the best-of-all rule keeps code 1000, one step low, and production trim rejects
the part, but no row read the rejection. The fault failed trimmed_trip_error_cold only because 3 of 40 samples
left +-1 % through mismatch, and its rerun of 40 trip samples on one core took 25 minutes. The trim bench and
trip_mc print trim_rejected, and two rows now hold them to 0: trim_accepted at every corner and trim_yield over
the 40 samples at ss. The fault is aimed at trim_accepted. In its copy the output fell by 38.1 mV per code over
the four readings at each corner, trim rejected the part at all three, and the row failed. That rerun took 1788 s
on one core (`signoff run --only faults -j 1` on a copy of the configuration with this fault alone), about 10
minutes a corner, so it saves time only where the faults check runs the corners side by side. With -j 2 the check
ran two corners at once and the faulted copy took 1088 s. The clean design's trim bench accepted the part at every corner, and all 40 trip samples at ss
were accepted (trim_yield, 0 of 40 rejected, 23 minutes on one core).

## make typical stopped on a fresh clone

`make typical` simulated the configuration before anything had drawn the core, so every bench read "there is no
file build/gds/neva_core.gds", and the target wrote its plot into doc/. CI passed only because it ran `make build`
first. Every target that simulates now depends on `layout`, the plot goes to build/typical.png, and a `setup`
target installs Verilator and the packages of requirements.txt where the machine lacks them, once, behind the
stamp build/setup.done. On this machine matplotlib was missing, which `make typical` would have met at its plot.
CI now runs `make typical` first, on its clean tree.

## Inner nodes of the review runs

- Transfer bench (`stage_transfer` at ss, scratch copy of the deck at 4bff3ff with its nodes written out, last
  microsecond of 20 us): on the 2 uA copy A swings 4.76 to 7.71 V and B 6.40 to 9.37 V while C holds 8.16 to
  8.17 V. The diode's well follows the higher of its nodes to within 0.34 V. The meter averages 2.00 uA, with
  peaks of 25.6 uA during the transfer and -9.4 uA at the rail edges, where it charges the devices' own
  capacitance. On the 30 uA copy A swings 3.57 to 6.01 V, B 2.98 to 6.51 V and C 4.35 to 4.53 V, the well stays
  within 0.12 V of the higher node, and the meter peaks at 122 uA. PH1 and PH2 swing from -4 mV to 3.00 V and are
  never above 10 % of VDD together. P1 overshoots to 3.10 V.
- Trim bench on the reversed-taps fault (faulted copy of the signoff run at 0a2d1c4, tt): each reading lets go at
  its code's nominal level plus 50 mV (8.07 to 8.35 V) and settles into limit cycles at 7.97, 7.82, 7.74 and
  7.71 V for codes 1000, 1100, 1110 and 1111, with 19 to 24 clean EN bursts in each 40 us record. The part
  regulates normally at every code, only in reverse order, so the rejection is the one figure that reads it.
- Model testbench (`make model-test` at 2d4e7a7): only the outputs of the closed-form ladders were read (cycle
  counts above); the stage nodes of the model were not printed.
- `make typical` on a clean clone at a064fc1: start-up 7.18 us and efficiency 12.55 %, regulation at 8.024 V with
  1.38 % ripple and 27.8 uA, and no EN runt, as in the CI run at 5255376. The plot shows EN bursts of about
  0.2 us every 1.5 us, each lifting VOUT from 7.965 to 8.065 V.

## Trip runs fell onto the resistor's false branch at their operating point

The first CI run after the power-down order was added (2e4c63d) stopped 4 of the 40 trip_mc samples at ss: at code
0111 EN never fell inside the triangle, and the wide reading found no trip either. The operating point of every trip
deck had failed (gmin and source stepping, singular at the capacitive divider's series midpoint CMID) and fallen
back to a transient one, before and after the change. In those 4 samples the fallback left the taps at about
1100 V and -1.5 V in turn, on the kit resistor's false branch, with TAP at 3.0 V for the whole run. In the others it
left the divider's capacitors off their DC charge, so TAP started 0.7 % low and settled with the string's time
constant: sample 1's trips read 28 mV (up) and 18 mV (down) higher than from a converged operating point. The trip
deck now sets ngspice's rshunt to 1 TOhm, which gives CMID a DC path and lets the operating point converge with the
taps on the string's ratio (about 10 pA a node against the string's 1 uA). From a cold start Newton still found the
false branch in 1 of 40 samples (sample 31, TAP at -0.71 V through the run), so the deck gives the taps a starting
guess at VREF and the upper string its share of VOUT; with both, all 40 samples at ss read (trimmed error -0.33 to
+0.15 %, none rejected, `signoff sim signoff/neva_bias.toml trip_mc --corner ss_3v0_m10` at the commit of this
change). A run whose TAP rises above 2 V is now
judged off the circuit's solution, like one that falls below 0.5 V, and is read again at 2 ns steps. div_ratio_mc
then still read its tap 200 ns after a transient fallback (see "The divider mismatch bench read the capacitive
ratio").

## The reversed-taps fault kept CI past 40 minutes

Aimed at trim_accepted, the reversed-taps fault reran the trim bench at three corners, and the faults check gave
it two corners at a time: tt took 7 minutes (four search readings of 2.1 minutes), ss and ff 10.5 minutes each (four
readings and the corner's), 20 minutes in all, so the CI run at 2e4c63d would have ended near 45 minutes. Production
trim now stops its search once readings four or more codes apart already reject the part, as a tester would: the
reversed part is rejected after 1000 and 1100 (falling 38 mV per code) and is read at the corner once. A good part
rises about 160 mV over four codes against the 80 mV bound, so it is never stopped (tests/test_trim.py sweeps the
untrimmed error from -3.75 to +3.75 %). The signed-off rows in the same run took 26 minutes, because the stress run
at ff (18 minutes on one core) started 9 minutes in; the stress bench is now listed first.

## Inner nodes of the merged macro at a power-down pulse

Read from the pd_pulse record at ff of the CI run at 2e4c63d (extracted core, the other blocks as schematics). At
the entry, which falls on the end of a burst (EN falls at 20.72 us with VOUT at 8.054 V), PARK rises within 3 ns
of PD and TAP stays parked within 30 mV of VREF. FOOT rises over about 2 us to 3.88 V, 0.28 V above VDD, and T00
follows it to 4.50 V; VOUT climbs 32 mV in the first 1.2 us as the foot's charge arrives through C_top, and then
decays through the load. The VREF pin moves by less than 3 mV, and the stack's inner nodes VREFPDA, VREFPDB and
VREFPDC settle at 0.17, 0.07 and 0 V after a kick of VREFPDB to 1.15 V at the edge. At release FOOT falls from
3.88 V to 1 mV within 10 ns and T00 to 1.20 V, and VOUT drops from 7.852 to 7.645 V as that step arrives through
C_top (207 to 215 mV at the three corners); PARK falls with PD, TAP moves 40 mV at most, EN rises 0.1 us after
release, and the pump is back above 8.0 V 0.6 us later. The release drop is listed in `signoff/pending`. The stack's
nodes climb slowly toward VREF over the following microseconds, as the running sink's bias returns.

## The comparator fault is caught by a narrow margin

In the CI run at 7afdd00 the comparator fault (PBIAS mirror ten times wide) took the efficiency at tt to 9.89 %,
0.11 points under the 10 % row, where it took it to 8.74 % on the one-row core. The redrawn core and the clamp limit
raised the efficiency that the fault's extra comparator current eats into, and with the limit the faulted
comparator's low clamp draws about 5 uA in start-up instead of following its tail of about 40 uA. The model's efficiency fell to 9.53 % in the same
run. A further gain in efficiency would let the fault through the efficiency row; the model row still catches it.

## The schematic stress run at ff stops again

The stress bench on the schematic view at ff completed in 18.6 minutes on the repaired comparator and divider alone
(b99be3c). On the merged macro (8ab79a1), with the redrawn core's netlist and the clamp limit, it stopped twice at
26.002 us, 2 ns after power-down entry, on a time step too small at the body node of the phase driver's nfet xn2b,
no longer at the comparator's VREF stack. The extracted run in CI completes at every corner. It stays in
`signoff/pending`.

## Trip centres and the start-up peak after the pin repairs

The trim_transfer rerun at 8ab79a1 (schematic, tt) puts the trip centres 0.21 to 0.36 % below nominal, against
-0.14 to +0.01 % at 8cefba9 before the pin repairs, and the hysteresis at 0.55 to 0.63 % against 0.64 to 0.79 %.
The trip deck's converged operating point alone reads trips about 0.3 % lower (the note on the resistor's false
branch above), and the comparator's reference filter and clamp limit changed in the same span; the share of each was
not separated. Production trim removes the offset (trimmed trip error -0.33 to +0.15 % at ss in the CI run at
7afdd00). The first VOUT peak after start-up reaches 8.18 V at tt and ff in that CI run, up to 24 mV above the
7.84 to 8.16 V window for part of one limit cycle; no row judges the start-up peak.

## The divider mismatch bench read the capacitive ratio

div_ratio_mc held VOUT at 8.0 V and read TAP 200 ns into its transient. Its operating point failed at the C_top
midpoint (singular at CMID, gmin and source stepping failed) and fell back to a transient one, which charges the
string's nodes through C_top and C_bot, so at 200 ns TAP still stood on the capacitive ratio. A copy of that deck
run on to 150 us (ss_3v0_m10, sample 39, on the circuits of 7afdd00, which are unchanged) settled from 1.2028 V at
200 ns to 1.2163 V with a time constant of 13.5 us. Over the 40 samples at ss the 200 ns reading gave the sigma of
0.275 % that the CI run at 7afdd00 judged; the settled ratio has a sigma of 0.495 %, so the row divider_ratio_sigma
had been judged on C_top and C_bot. The deck now sets the 1 TOhm node shunt and the string's starting guesses that
the trip deck uses, so the operating point converges in all 40 samples, starts CMID at 4.63 V (the shunt alone
leaves it at 0 V, a state the macro never holds), and reads TAP at 150 us, 11 time constants on, where a run that
fell back would read the same ratio (the copy above read 1.216321 V from the fallback and 1.216321 V from the
converged start). The rerun, `signoff sim signoff/neva_bias.toml div_ratio_mc --corner ss_3v0_m10` at a7c2626
(schematic divider and comparator, which are the extracted configuration's too), gives a sigma of 0.4954 %, a mean
of +0.30 % and -0.61 to +1.61 %, and the CI run at f1a9cf6 reads the same 0.495 %. The project's 0.5 % budget holds
by 0.005 points, so any change that widens the string's mismatch misses it. The circuit is unchanged.

Inner nodes of that rerun, read from copies of the decks of samples 1 and 39 with more nodes saved, run with
ngbehavior=hsa as signoff sets it: TAP moves by 2e-4 % over the 150 us, and CMID drifts 0.1 mV from 4.63 V through
its shunt. FOOT sits at 0.46 mV (the string's 1 uA through the foot switch), PARK and MUXOFF within 0.1 uV of VSS,
so the mux is closed and the foot switch on. S1 is at 6.31 to 6.32 V and T00 at 1.245 to 1.264 V. The VREF pin reads
1.1995 V, its sink's 50 nA through the 10 kOhm source. EN is high in sample 1, whose TAP (1.1966 V) lies below the
pin, and low in sample 39 (TAP 1.2163 V), and neither moves through the run.

# Design notes

Each entry is a failure met while the first cut was designed, with its cause and the fix taken. Figures are from
schematic runs of the named bench.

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

The bottom plate of the upper MIM of each series pair hangs on the pair's midpoint, so stages 3 to 5 carry alpha_T of
0.066 at tt against 0.015 for the single flyers of stages 1 and 2. This costs headroom, and the measured alpha_T that
the sizing uses includes it.

## Fitted C_PMP reads above A(N) C_fly

The C_PMP fitted from the open ladder's start-up is 1.15 to 1.6 times A(N) C_fly, because V_T falls with current
during start-up and the fit absorbs that. `ladder_open` prints both figures, and the sizing takes the fitted one.

## The output left power-down charged

The first start-up bench released power-down with VOUT at about 0.75 V, because the foot clamp lifts the output
through the upper string while power-down holds (toward VDD x 8/(8 + R_top) after a long power-down). The
specification's power-up starts from 0 V, so the bench now holds VOUT at 0 V with a bench switch until release.

## Phase rails overlap at the 10 % level

The 3 to 10 ns non-overlap of P1 and P2 is shorter than the 11 to 23 ns edges of the slew-limited rails, so PH1 and
PH2 overlap by 7 to 14 ns at the 10 % level. The design review found no loss path for overlap (separate driver chains,
reverse-biased diodes), and removing it would take about 15 ns of the transfer time, so it was left.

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

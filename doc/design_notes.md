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

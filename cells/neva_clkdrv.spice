* neva_clkdrv slew-limited phase drivers

.subckt neva_clkdrv P1 P2 PH1 PH2 VDD VSS

* drive the rail gates, phase 1
* This stage switches in under 1 ns against a rail edge of 15 to 25 ns, so the last stage's device
* that turns off still has almost no voltage across it and no crowbar current flows.
xp1a d1 P1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xn1a d1 P1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* drive PH1, sized for its edge and not for speed
* wn = 2.5 um gives about 19 ns (10 to 90 %) into 4.75 pF at tt (sizing/tables/inverter_delay.csv).
xp1b PH1 d1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
xn1b PH1 d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21

* drive the rail gates, phase 2
xp2a d2 P2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xn2a d2 P2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* drive PH2
xp2b PH2 d2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
xn2b PH2 d2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21

* estimated wire load
cwp1 P1 VSS 1f
cwp2 P2 VSS 1f
cwd1 d1 VSS 1f
cwd2 d2 VSS 1f
cwph1 PH1 VSS 20f
cwph2 PH2 VSS 20f

.ends neva_clkdrv

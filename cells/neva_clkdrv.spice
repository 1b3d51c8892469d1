* neva_clkdrv phase drivers

.subckt neva_clkdrv P1 P2 PH1 PH2 VDD VSS

* drive the rail gates, phase 1
* Small, because the rail pair's gates are only about 25 fF and P1 also feeds the generator's delay line
xp1a d1 P1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xn1a d1 P1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* drive PH1
* The pfet sets the rise. Into the ladder's schematic in start-up (clk_driver) PH1 rises in 11.1 ns (10 to 90 %)
* at tt, 12.4 ns at ss and 10.0 ns at ff, and falls in 0.4 to 0.5 ns.
* The nfet is wide so that it holds the low rail while the other rail pumps charge through the diodes. The
* low rail then stays below 7.4 % of VDD at the three sign-off corners and undershoots VSS by at most 0.26 V;
* with 2.5 um it rebounded to 24 % of VDD at tt.
xp1b PH1 d1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
xn1b PH1 d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21

* drive the rail gates, phase 2
xp2a d2 P2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xn2a d2 P2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* drive PH2
* PH2 carries two flyers to PH1's three, so it rises faster (7.1 ns at tt, 8.2 ns at ss, 6.3 ns at ff)
* and falls in 0.3 ns.
xp2b PH2 d2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
xn2b PH2 d2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21

.ends neva_clkdrv

* NEVA-BIAS Dickson ladder
.subckt neva_ladder PH1 PH2 VDD VOUT VSS

* diodes, gate on the output side
* W = 4 holds V_T near 1.0 V at ss while alpha_T of a single-flyer node stays near 0.03 to 0.04
XD1 n1 n1 VDD well1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD2 n2 n2 n1 well2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD3 n3 n3 n2 well3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD4 n4 n4 n3 well4 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD5 n5 n5 n4 well5 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD6 VOUT VOUT n5 well6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bulk pairs, each well to the higher node of its stage
* Twice the diode width, because the junctions of a wider pair tie the well more closely to both of its nodes
* inside the pair's dead zone. No p+ junction then passes 0.61 V at any corner, and the forward junction
* charge stays under 0.06 fC a half period.
XA1 well1 n1 VDD well1 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB1 well1 VDD n1 well1 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XA2 well2 n2 n1 well2 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB2 well2 n1 n2 well2 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XA3 well3 n3 n2 well3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB3 well3 n2 n3 well3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XA4 well4 n4 n3 well4 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB4 well4 n3 n4 well4 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XA5 well5 n5 n4 well5 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB5 well5 n4 n5 well5 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XA6 well6 VOUT n5 well6 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB6 well6 n5 VOUT well6 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* flyers of stages 1 and 2, 1.4 pF for start-up at ss
XC1 n1 PH1 sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
XC2 n2 PH2 sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3

* flyers of stages 3 to 5, series pairs of 2.8 pF
* One MIM would see 5.1 to 7.3 V here at ff near 8.3 V, so each pair splits it with bottom plates downward.
* The upper MIM is a cap_mim_m3_2 stacked on the lower one, so the midpoint is the met4 plate between them and
* has no bottom plate of its own to the substrate.
* A midpoint has no DC path but the dielectric leakage of its two equal MIMs, which splits the pair evenly.
* Its charge is that of power-up, with every plate at 0 V. A balance pfet was tried and removed, because the
* pair's voltage reverses in the first cycles of start-up and forward-biases either pfet's drain into its well.
XC3T n3 mid3 sky130_fd_pr__cap_mim_m3_2 w=37.2 l=37.2
XC3B mid3 PH1 sky130_fd_pr__cap_mim_m3_1 w=37.2 l=37.2
XC4T n4 mid4 sky130_fd_pr__cap_mim_m3_2 w=37.2 l=37.2
XC4B mid4 PH2 sky130_fd_pr__cap_mim_m3_1 w=37.2 l=37.2
XC5T n5 mid5 sky130_fd_pr__cap_mim_m3_2 w=37.2 l=37.2
XC5B mid5 PH1 sky130_fd_pr__cap_mim_m3_1 w=37.2 l=37.2

.ends neva_ladder

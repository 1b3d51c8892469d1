* neva_clkgen two-phase clock generator

.subckt neva_clkgen CLK PD EN P1 P2 VDD VSS

* stop CLK at the first gate
* The PD pfet sits at VDD, so in power-down CLK charges nothing past it.
xpi1 ni PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xpi2 ckb CLK ni VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xni1 ckb CLK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xni2 ckb PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* buffer the latch clock
xpc cki ckb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=2.68 ps=2.68
xnc cki ckb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* sample EN while CLK is low
xpl1 la EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpl2 qb cki la VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnl2 qb ckb lb VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnl1 lb EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpq q qb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnq q qb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* hold the latch, weaker than its input stack
xpk qb q VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=3 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnk qb q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3 ad=0.21 as=0.21 pd=1.84 ps=1.84

* gate the clock, g = CLK and latched EN
* With EN low, g stays low, so P1 stays high and P2 stays low.
xpg1 ng qb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xpg2 g ckb ng VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xng1 g ckb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xng2 g qb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpgb gb g VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=2.68 ps=2.68
xngb gb g VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* make phase 1, P1 = not (PD or p2d or g)
xp11 n11 PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75 as=0.75 pd=4 ps=4
xp12 n12 p2d n11 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75 as=0.75 pd=4 ps=4
xp13 P1 g n12 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75 as=0.75 pd=4 ps=4
xn11 P1 PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xn12 P1 p2d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xn13 P1 g VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* make phase 2, P2 = not (PD or p1d or gb)
xp21 n21 PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75 as=0.75 pd=4 ps=4
xp22 n22 p1d n21 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75 as=0.75 pd=4 ps=4
xp23 P2 gb n22 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75 as=0.75 pd=4 ps=4
xn21 P2 PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xn22 P2 p1d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xn23 P2 gb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* delay P1 to p1d
* Only the rising edge of p1n is slow. It is starved by a long pfet with its gate on VSS, placed on the
* output side because on the VDD side its channel charge would dump onto p1n at once. The weak pfet
* of the next inverter limits the crowbar current that the slow edge causes.
xpa11 na1 P1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpa12 p1n VSS na1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=15 ad=0.21 as=0.21 pd=1.84 ps=1.84
xna1 p1n P1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpb1 p1d p1n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnb1 p1d p1n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* delay P2 to p2d
xpa21 na2 P2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpa22 p2n VSS na2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=15 ad=0.21 as=0.21 pd=1.84 ps=1.84
xna2 p2n P2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpb2 p2d p2n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnb2 p2d p2n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* estimated wire load
cwclk CLK VSS 1f
cwpd PD VSS 1f
cwen EN VSS 0.5f
cwckb ckb VSS 1f
cwcki cki VSS 1f
cwqb qb VSS 0.5f
cwq q VSS 0.5f
cwg g VSS 1f
cwgb gb VSS 1f
cwp1 P1 VSS 2f
cwp2 P2 VSS 2f
cwp1n p1n VSS 0.5f
cwp2n p2n VSS 0.5f
cwp1d p1d VSS 0.5f
cwp2d p2d VSS 0.5f

.ends neva_clkgen

NEVA-BIAS model parameters, one-stage transfer
@header@
.include @netlist@
@levels@

* Diode with its bulk pair, as drawn in neva_ladder
.subckt stage_diode LO HI VSS
XD HI HI LO well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA well HI LO well sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB well LO HI well sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cw_well well VSS 14f
.ends stage_diode

* One stage between two fixture diodes, with its own clock generator and driver, its current read by a meter
* Node U is the upstream stage at its pumped level and C a 10 pF reservoir drawn at the stage current, so
* charge moves through the neighbours during the slow edges as it does in the ladder.
.subckt transfer_stage CLK PD EN U VDD VSS iload=2u
RCLK CLK clk 200
RPD PD pd 1k
REN EN en 1k
XGEN clk pd en p1 p2 VDD VSS neva_clkgen
XDRV p1 p2 ph1 ph2 VDD VSS neva_clkdrv

XUP U a VSS stage_diode
Vsense a a_dut 0
XDUT a_dut b VSS stage_diode
XDN b c VSS stage_diode

XCA a ph1 sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
XCB b ph2 sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
Cw_a a VSS 5f
Cw_b b VSS 5f

CC c VSS 10p
IC c VSS {iload}

* Load the rails with the rest of the ladder
XC1 VSS ph1 sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
XC2 VSS ph1 sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
XC3 VSS ph2 sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
Cbp1 ph1 VSS 350f
Cbp2 ph2 VSS 210f
Cw_ph1 ph1 VSS 30f
Cw_ph2 ph2 VSS 30f
.ends transfer_stage

* Supply, clock and controls
VDDS vdds 0 {vdd}
RDD vdds vdd 1
VU u 0 {2*vdd}
VCLK clk 0 PULSE(0 {vdd} 2.5n 2n 2n 48n 100n)
VPD pd 0 0
VEN en 0 {vdd}

* One stage at each transfer current
@stages@

* Start near the settled levels
@starts@

.tran 0.1n 5u
.save @saved@
.control
run
set wr_singlescale
set wr_vecnames
wrdata @record@ @saved@
.endc
.end

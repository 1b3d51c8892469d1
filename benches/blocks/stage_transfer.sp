* neva_ladder one-stage transfer, V_T

* Diode with its bulk pair, as drawn in neva_ladder
.subckt stage_diode LO HI VSS
XD HI HI LO well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA well HI LO well sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB well LO HI well sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cw_well well VSS 14f
.ends stage_diode

* One stage between two fixture diodes, with its own clock generator and driver, its current read by a meter
* Node U is the upstream stage at its pumped level and C a 10 pF reservoir drawn at the stage current,
* so charge moves through the neighbours during the slow edges as it does in the ladder.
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

* Stages at regulation and start-up current
XREG clk pd en u vdd 0 transfer_stage iload=2u
XRUN clk pd en u vdd 0 transfer_stage iload=30u

* Start near the settled levels
.ic v(xreg.a)={2*vdd-1} v(xreg.b)={3*vdd-1.5} v(xreg.c)={4*vdd-2.5}
.ic v(xrun.a)={2*vdd-1.2} v(xrun.b)={3*vdd-2.5} v(xrun.c)={4*vdd-5}

* The 2 uA copy starts with C above its settled level and carries 0.3 to 1.4 uA after 5 us, so the run
* lasts 20 us, by which its meter reads within 1 % of 2 uA at ss.
.save v(xreg.a) v(xreg.b) v(xreg.p1) v(xreg.ph1) v(xreg.ph2) v(xreg.xdut.well) i(v.xreg.vsense)
+ v(xrun.a) v(xrun.b) v(xrun.p1) v(xrun.xdut.well) i(v.xrun.vsense)
.tran 0.1n 20u

* Read the drop where the last transfer half period ends
* P1 is read, not the rail, because under load the rail sits a little below VDD.
.meas tran vt_v find par('v(xreg.a)-v(xreg.b)') when v(xreg.p1)={0.5*vdd} fall=1 td=19.85u
.meas tran vt_start_v find par('v(xrun.a)-v(xrun.b)') when v(xrun.p1)={0.5*vdd} fall=1 td=19.85u

* Mean current of each copy over the whole period before the read
.meas tran i_reg avg i(v.xreg.vsense) from=19.75u to=19.85u
.meas tran i_run avg i(v.xrun.vsense) from=19.75u to=19.85u
.meas tran vt_current_ua param='i_reg*1e6'
.meas tran vt_start_current_ua param='i_run*1e6'

* Reverse voltage of the diode
.meas tran vrev_max_v max par('v(xreg.b)-v(xreg.a)') from=19u to=20u
.meas tran vrev_start_max_v max par('v(xrun.b)-v(xrun.a)') from=19u to=20u

* Gate voltages of the diode and its bulk pair
.meas tran vgs_max max par('abs(v(xreg.b)-v(xreg.a))') from=19u to=20u
.meas tran vgw_max max par('max(abs(v(xreg.b)-v(xreg.xdut.well)),abs(v(xreg.a)-v(xreg.xdut.well)))') from=19u to=20u
.meas tran vgate_max_v param='max(vgs_max,vgw_max)'
.meas tran vgs_start_max max par('abs(v(xrun.b)-v(xrun.a))') from=19u to=20u
.meas tran vgw_start_max max par('max(abs(v(xrun.b)-v(xrun.xdut.well)),abs(v(xrun.a)-v(xrun.xdut.well)))') from=19u to=20u
.meas tran vgate_start_max_v param='max(vgs_start_max,vgw_start_max)'

* Rail edges, 10 to 90 %, and the gap between the rails
.meas tran ph1_rise trig v(xreg.ph1) val={0.1*vdd} rise=40 targ v(xreg.ph1) val={0.9*vdd} rise=40
.meas tran ph1_fall trig v(xreg.ph1) val={0.9*vdd} fall=40 targ v(xreg.ph1) val={0.1*vdd} fall=40
.meas tran gap trig v(xreg.ph1) val={0.1*vdd} fall=40 targ v(xreg.ph2) val={0.1*vdd} rise=40
.meas tran ph1_rise_ns param='ph1_rise*1e9'
.meas tran ph1_fall_ns param='ph1_fall*1e9'
.meas tran nonoverlap_ns param='gap*1e9'

.end

* neva_core open-loop start-up, V_inf, alpha_T and C_PMP

.param tstart=100n tstop=40u cload=20p rload=4meg nstage=5

* Supply through 1 Ohm, its charge integrated on qin (1 V per nC)
VDDS vdds 0 {vdd}
VMETER vdds vddm 0
RDD vddm vdd 1
FQ 0 qin VMETER 1
CQ qin 0 1n
RQ qin 0 1e12

* Clock, power-down released at tstart, enable high
VCLK clks 0 PULSE(0 {vdd} 2.5n 2n 2n 48n 100n)
RCLK clks clk 200
VPD pds 0 PWL(0 {vdd} {tstart-2n} {vdd} {tstart} 0)
RPD pds pd 1k
VEN ens 0 {vdd}
REN ens en 1k

* Core into 20 pF, the 8 MOhm leak and the 8 MOhm divider
XGEN clk pd en p1 p2 vdd 0 neva_clkgen
XDUT p1 p2 vout vdd 0 neva_core
CL vout 0 {cload}
RL vout 0 {rload}

* Start from an empty output
.ic v(vout)=0 v(qin)=0 v(xdut.xlad.mid3)=0.5 v(xdut.xlad.mid4)=0.4 v(xdut.xlad.mid5)=0.3

* Static copies for alpha_T
* A rail can only be stepped through its own driver, whose supply is also the ladder's input. Copy A steps
* VDD with PH1 high, copy B with PH2 high and copy C with both rails low, and C's response is subtracted
* from the other two, so each stage node's step is that of its own rail alone.
VSVA sva 0 PWL(0 {vdd} 20n {vdd} 30n {vdd+0.2})
VSVB svb 0 PWL(0 {vdd} 20n {vdd} 30n {vdd+0.2})
VSVC svc 0 PWL(0 {vdd} 20n {vdd} 30n {vdd+0.2})
VSOUT sout 0 {vdd+6}
XSA sva 0 sout sva 0 neva_core
XSB 0 svb sout svb 0 neva_core
XSC 0 0 sout svc 0 neva_core

* Nodes 1 V apart, so every diode stays reverse biased through the 0.2 V steps
.ic v(xsa.xlad.n1)={vdd+1} v(xsa.xlad.n2)={vdd+2} v(xsa.xlad.n3)={vdd+3} v(xsa.xlad.n4)={vdd+4}
.ic v(xsa.xlad.n5)={vdd+5} v(xsa.xlad.well1)={vdd+1} v(xsa.xlad.well2)={vdd+2} v(xsa.xlad.well3)={vdd+3}
.ic v(xsa.xlad.well4)={vdd+4} v(xsa.xlad.well5)={vdd+5} v(xsa.xlad.well6)={vdd+6}
.ic v(xsa.xlad.mid3)={(2*vdd+3)/2} v(xsa.xlad.mid4)={(vdd+4)/2} v(xsa.xlad.mid5)={(2*vdd+5)/2}
.ic v(xsb.xlad.n1)={vdd+1} v(xsb.xlad.n2)={vdd+2} v(xsb.xlad.n3)={vdd+3} v(xsb.xlad.n4)={vdd+4}
.ic v(xsb.xlad.n5)={vdd+5} v(xsb.xlad.well1)={vdd+1} v(xsb.xlad.well2)={vdd+2} v(xsb.xlad.well3)={vdd+3}
.ic v(xsb.xlad.well4)={vdd+4} v(xsb.xlad.well5)={vdd+5} v(xsb.xlad.well6)={vdd+6}
.ic v(xsb.xlad.mid3)={(vdd+3)/2} v(xsb.xlad.mid4)={(2*vdd+4)/2} v(xsb.xlad.mid5)={(vdd+5)/2}
.ic v(xsc.xlad.n1)={vdd+1} v(xsc.xlad.n2)={vdd+2} v(xsc.xlad.n3)={vdd+3} v(xsc.xlad.n4)={vdd+4}
.ic v(xsc.xlad.n5)={vdd+5} v(xsc.xlad.well1)={vdd+1} v(xsc.xlad.well2)={vdd+2} v(xsc.xlad.well3)={vdd+3}
.ic v(xsc.xlad.well4)={vdd+4} v(xsc.xlad.well5)={vdd+5} v(xsc.xlad.well6)={vdd+6}
.ic v(xsc.xlad.mid3)={(vdd+3)/2} v(xsc.xlad.mid4)={(vdd+4)/2} v(xsc.xlad.mid5)={(vdd+5)/2}

* Reference flyer for C_fly at this corner
VREF fref 0 PWL(0 0 20n 0 30n 1)
XCREF fref 0 sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3

* Mark the stop time, so an unreached 7.2 V prints the stop time
BMARK vmark 0 V='time > tstop-2n ? 7.3 : v(vout)'

.save v(vout) v(vmark) v(qin) i(VREF) v(xdut.ph1) v(xdut.ph2) v(xdut.xlad.n1) v(xdut.xlad.n4) v(xdut.xlad.n5)
+ v(xdut.xlad.mid3) v(xdut.xlad.mid4) v(xdut.xlad.mid5)
+ v(xsa.ph1) v(xsa.xlad.n1) v(xsa.xlad.n3) v(xsa.xlad.n5) v(xsb.ph2) v(xsb.xlad.n2) v(xsb.xlad.n4)
+ v(xsc.xlad.n1) v(xsc.xlad.n2) v(xsc.xlad.n3) v(xsc.xlad.n4) v(xsc.xlad.n5)
.tran 1n {tstop}

* Start-up time and supply energy to 7.2 V, core and clock generator
.meas tran t72 when v(vmark)=7.2 cross=1
.meas tran t_7v2_us param='(t72-tstart)*1e6'
.meas tran q0 find v(qin) at={tstart}
.meas tran q72 find v(qin) when v(vmark)=7.2 cross=1
.meas tran e72_nj param='(q72-q0)*vdd'
.meas tran eff_pump_pct param='100*0.5*cload*7.2*7.2/(e72_nj*1e-9)'

* Final output, and the midpoints where the run starts
.meas tran v_inf_v find v(vout) at={tstop-2.5n}
.meas tran mid3_start_v find v(xdut.xlad.mid3) at=1n
.meas tran mid5_start_v find v(xdut.xlad.mid5) at=1n

* Read the rails, the top stage and the midpoints over the last cycle
.meas tran ph1_high_v max v(xdut.ph1) from={tstop-100n} to={tstop}
.meas tran ph1_low_v min v(xdut.ph1) from={tstop-100n} to={tstop}
.meas tran ph2_high_v max v(xdut.ph2) from={tstop-100n} to={tstop}
.meas tran ph2_low_v min v(xdut.ph2) from={tstop-100n} to={tstop}
.meas tran n1_swing_v pp v(xdut.xlad.n1) from={tstop-100n} to={tstop}
.meas tran n5_swing_v pp v(xdut.xlad.n5) from={tstop-100n} to={tstop}
.meas tran n5_n4_min_v min par('v(xdut.xlad.n5)-v(xdut.xlad.n4)') from={tstop-100n} to={tstop}
.meas tran mid3_end_v find v(xdut.xlad.mid3) at={tstop-2.5n}
.meas tran mid4_end_v find v(xdut.xlad.mid4) at={tstop-2.5n}
.meas tran mid5_end_v find v(xdut.xlad.mid5) at={tstop-2.5n}

* Read the static steps early and late, where the driven rail has settled
.meas tran rail1_0 find v(xsa.ph1) at=15n
.meas tran rail1_1 find v(xsa.ph1) at=200n
.meas tran rail2_0 find v(xsb.ph2) at=15n
.meas tran rail2_1 find v(xsb.ph2) at=200n
.meas tran a1_0 find v(xsa.xlad.n1) at=15n
.meas tran a1_1 find v(xsa.xlad.n1) at=200n
.meas tran a3_0 find v(xsa.xlad.n3) at=15n
.meas tran a3_1 find v(xsa.xlad.n3) at=200n
.meas tran a5_0 find v(xsa.xlad.n5) at=15n
.meas tran a5_1 find v(xsa.xlad.n5) at=200n
.meas tran b2_0 find v(xsb.xlad.n2) at=15n
.meas tran b2_1 find v(xsb.xlad.n2) at=200n
.meas tran b4_0 find v(xsb.xlad.n4) at=15n
.meas tran b4_1 find v(xsb.xlad.n4) at=200n
.meas tran c1_0 find v(xsc.xlad.n1) at=15n
.meas tran c1_1 find v(xsc.xlad.n1) at=200n
.meas tran c2_0 find v(xsc.xlad.n2) at=15n
.meas tran c2_1 find v(xsc.xlad.n2) at=200n
.meas tran c3_0 find v(xsc.xlad.n3) at=15n
.meas tran c3_1 find v(xsc.xlad.n3) at=200n
.meas tran c4_0 find v(xsc.xlad.n4) at=15n
.meas tran c4_1 find v(xsc.xlad.n4) at=200n
.meas tran c5_0 find v(xsc.xlad.n5) at=15n
.meas tran c5_1 find v(xsc.xlad.n5) at=200n

* Measure alpha_T of each node against its own rail step
.meas tran rail1_step_v param='rail1_1-rail1_0'
.meas tran rail2_step_v param='rail2_1-rail2_0'
.meas tran vdd_share1 param='(c1_1-c1_0)/0.2'
.meas tran alpha_t1 param='rail1_step_v/((a1_1-a1_0)-(c1_1-c1_0))-1'
.meas tran alpha_t2 param='rail2_step_v/((b2_1-b2_0)-(c2_1-c2_0))-1'
.meas tran alpha_t3 param='rail1_step_v/((a3_1-a3_0)-(c3_1-c3_0))-1'
.meas tran alpha_t4 param='rail2_step_v/((b4_1-b4_0)-(c4_1-c4_0))-1'
.meas tran alpha_t5 param='rail1_step_v/((a5_1-a5_0)-(c5_1-c5_0))-1'
.meas tran alpha_t param='(alpha_t1+alpha_t2+alpha_t3+alpha_t4+alpha_t5)/5'

* Measure C_fly from the reference charge
.meas tran qref integ i(VREF) from=0 to=50n
.meas tran cfly_pf param='-qref*1e12'

* Fit the recursion on the outputs of cycles 10, 30 and 50, as ladder_open does
.meas tran vfit0 find v(vout) at={tstart+40n+1000n}
.meas tran vfit1 find v(vout) at={tstart+40n+3000n}
.meas tran vfit2 find v(vout) at={tstart+40n+5000n}
.meas tran beta_fit param='((vfit2-vfit1)/(vfit1-vfit0))**(1/20)'
.meas tran v_inf_fit_v param='vfit0+(vfit1-vfit0)/(1-beta_fit**20)'
.meas tran kfly param='(1+alpha_t)*cfly_pf*1e-12/nstage'
.meas tran bterm param='beta_fit*kfly+100n/rload'
.meas tran cout_pf param='1e12*(bterm+sqrt(bterm*bterm+4*(1-beta_fit)*100n/rload*kfly))/(2*(1-beta_fit))'
.meas tran cpmp_pf param='cout_pf-cload*1e12'
.meas tran cpmp_eq_pf param='cfly_pf*(4*nstage*nstage-nstage-3)/(12*nstage)'

.end

* neva_ladder open-loop start-up, V_inf, alpha_T and C_PMP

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

* Phases and rails
XGEN clk pd en p1 p2 vdd 0 neva_clkgen
XDRV p1 p2 ph1 ph2 vdd 0 neva_clkdrv
Cw_ph1 ph1 0 30f
Cw_ph2 ph2 0 30f

* Ladder into 20 pF, the 8 MOhm leak and the 8 MOhm divider
XDUT ph1 ph2 vdd vout 0 neva_ladder
CL vout 0 {cload}
RL vout 0 {rload}

* Start from an empty output
* The pair midpoints only need a defined charge here, because flyer stress is read in ladder_stress.
.ic v(vout)=0 v(qin)=0 v(xdut.mid3)=0.5 v(xdut.mid4)=0.4 v(xdut.mid5)=0.3

* Static copy for alpha_T
* Its nodes start 1 V apart, so every diode stays reverse biased through the 0.2 V rail steps.
VSOUT sout 0 {vdd+6}
VSPH1 sph1 0 PWL(0 0 20n 0 30n 0.2)
VSPH2 sph2 0 PWL(0 0 60n 0 70n 0.2)
XSTAT sph1 sph2 vdd sout 0 neva_ladder
.ic v(xstat.n1)={vdd+1} v(xstat.n2)={vdd+2} v(xstat.n3)={vdd+3} v(xstat.n4)={vdd+4} v(xstat.n5)={vdd+5}
.ic v(xstat.well1)={vdd+1} v(xstat.well2)={vdd+2} v(xstat.well3)={vdd+3}
.ic v(xstat.well4)={vdd+4} v(xstat.well5)={vdd+5} v(xstat.well6)={vdd+6}
.ic v(xstat.mid3)={(vdd+3)/2} v(xstat.mid4)={(vdd+4)/2} v(xstat.mid5)={(vdd+5)/2}

* Reference flyer for C_fly at this corner
VREF fref 0 PWL(0 0 20n 0 30n 1)
XCREF fref 0 sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3

* Mark the stop time, so an unreached 7.2 V prints the stop time
BMARK vmark 0 V='time > tstop-2n ? 7.3 : v(vout)'

.save v(vout) v(vmark) v(qin) i(VREF) v(xstat.n1) v(xstat.n2) v(xstat.n3) v(xstat.n4) v(xstat.n5)
.tran 1n {tstop}

* Start-up time and supply energy to 7.2 V, ladder, driver and clock generator
.meas tran t72 when v(vmark)=7.2 cross=1
.meas tran t_7v2_us param='(t72-tstart)*1e6'
.meas tran q0 find v(qin) at={tstart}
.meas tran q72 find v(qin) when v(vmark)=7.2 cross=1
.meas tran e72_nj param='(q72-q0)*vdd'
.meas tran eff_pump_pct param='100*0.5*cload*7.2*7.2/(e72_nj*1e-9)'

* Final output
.meas tran v_inf_v find v(vout) at={tstop-2.5n}

* Measure alpha_T of each node from its step against the rail step
.meas tran s1 find v(xstat.n1) at=15n
.meas tran d1 find v(xstat.n1) at=55n
.meas tran s2 find v(xstat.n2) at=55n
.meas tran d2 find v(xstat.n2) at=95n
.meas tran s3 find v(xstat.n3) at=15n
.meas tran d3 find v(xstat.n3) at=55n
.meas tran s4 find v(xstat.n4) at=55n
.meas tran d4 find v(xstat.n4) at=95n
.meas tran s5 find v(xstat.n5) at=15n
.meas tran d5 find v(xstat.n5) at=55n
.meas tran alpha_t1 param='0.2/(d1-s1)-1'
.meas tran alpha_t2 param='0.2/(d2-s2)-1'
.meas tran alpha_t3 param='0.2/(d3-s3)-1'
.meas tran alpha_t4 param='0.2/(d4-s4)-1'
.meas tran alpha_t5 param='0.2/(d5-s5)-1'
.meas tran alpha_t param='(alpha_t1+alpha_t2+alpha_t3+alpha_t4+alpha_t5)/5'

* Measure C_fly from the reference charge
.meas tran qref integ i(VREF) from=0 to=50n
.meas tran cfly_pf param='-qref*1e12'

* Fit the recursion on the outputs of cycles 10, 30 and 50, read late in a PH2 half period
* With V(j+1) = a + b*V(j), b^20 = (V2-V1)/(V1-V0). The 4 MOhm load adds T/(R*C_OUT) to 1-b, so
* b = beta - T/(R*C_OUT) with beta = 1/(1+k/C_OUT) and k = (1+alpha_T)*C_fly/N, which is a quadratic
* in C_OUT. C_PMP = C_OUT - C_L. The fit runs over the 0 to 7.2 V part of start-up, where V_T still
* falls with the current, so it reads C_PMP high against A(N)*C_fly (cpmp_eq_pf).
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

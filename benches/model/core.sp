NEVA-BIAS model parameters, open core
@header@
.include @netlist@
@levels@

.param tstart=100n cload=20p rload=4meg vhold={(@stages@+1)*vdd}

* Supply of the open-loop core
VDDS vdds 0 {vdd}
RDD vdds vdd 1

* Clock, power-down released at tstart, enable high
VCLK clks 0 PULSE(0 {vdd} 2.5n 2n 2n 48n 100n)
RCLK clks clk 200
VPD pds 0 PWL(0 {vdd} {tstart-2n} {vdd} {tstart} 0)
RPD pds pd 1k
VEN ens 0 {vdd}
REN ens en 1k

* Open-loop core into 20 pF and 4 MOhm, for C_PMP
XGEN clk pd en p1 p2 vdd 0 neva_clkgen
XDUT p1 p2 vout vdd 0 neva_core
CL vout 0 {cload}
RL vout 0 {rload}
.ic v(vout)=0 v(xdut.@lad@mid3)=0.5 v(xdut.@lad@mid4)=0.4 v(xdut.@lad@mid5)=0.3

* Held core for the drivers' and clock generator's own energy
* Its output sits above the open-loop level, so once the inner nodes settle no diode carries charge and
* the supply feeds only the drivers, the clock generator, the rails and the top-plate parasitics.
Vheld_supply held_supply 0 {vdd}
Rheld_supply held_supply vdd_held 1
XGENH clk pd en p1h p2h vdd_held 0 neva_clkgen
XHELD p1h p2h vout_held vdd_held 0 neva_core
Vhold vout_held 0 {vhold}
.ic v(xheld.@lad@mid3)=0.5 v(xheld.@lad@mid4)=0.4 v(xheld.@lad@mid5)=0.3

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
.ic v(xsa.@lad@n1)={vdd+1} v(xsa.@lad@n2)={vdd+2} v(xsa.@lad@n3)={vdd+3} v(xsa.@lad@n4)={vdd+4}
.ic v(xsa.@lad@n5)={vdd+5} v(xsa.@lad@well1)={vdd+1} v(xsa.@lad@well2)={vdd+2} v(xsa.@lad@well3)={vdd+3}
.ic v(xsa.@lad@well4)={vdd+4} v(xsa.@lad@well5)={vdd+5} v(xsa.@lad@well6)={vdd+6}
.ic v(xsa.@lad@mid3)={(2*vdd+3)/2} v(xsa.@lad@mid4)={(vdd+4)/2} v(xsa.@lad@mid5)={(2*vdd+5)/2}
.ic v(xsb.@lad@n1)={vdd+1} v(xsb.@lad@n2)={vdd+2} v(xsb.@lad@n3)={vdd+3} v(xsb.@lad@n4)={vdd+4}
.ic v(xsb.@lad@n5)={vdd+5} v(xsb.@lad@well1)={vdd+1} v(xsb.@lad@well2)={vdd+2} v(xsb.@lad@well3)={vdd+3}
.ic v(xsb.@lad@well4)={vdd+4} v(xsb.@lad@well5)={vdd+5} v(xsb.@lad@well6)={vdd+6}
.ic v(xsb.@lad@mid3)={(vdd+3)/2} v(xsb.@lad@mid4)={(2*vdd+4)/2} v(xsb.@lad@mid5)={(vdd+5)/2}
.ic v(xsc.@lad@n1)={vdd+1} v(xsc.@lad@n2)={vdd+2} v(xsc.@lad@n3)={vdd+3} v(xsc.@lad@n4)={vdd+4}
.ic v(xsc.@lad@n5)={vdd+5} v(xsc.@lad@well1)={vdd+1} v(xsc.@lad@well2)={vdd+2} v(xsc.@lad@well3)={vdd+3}
.ic v(xsc.@lad@well4)={vdd+4} v(xsc.@lad@well5)={vdd+5} v(xsc.@lad@well6)={vdd+6}
.ic v(xsc.@lad@mid3)={(vdd+3)/2} v(xsc.@lad@mid4)={(vdd+4)/2} v(xsc.@lad@mid5)={(vdd+5)/2}

* Reference flyer for C_fly at this corner
VREF fref 0 PWL(0 0 20n 0 30n 1)
XCREF fref 0 sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3

.options method=gear
.tran 1n 5.2u
.save v(vout) v(vdd_held) i(vheld_supply) i(vref) v(xheld.@lad@n1) v(xheld.@lad@n5) v(xheld.@lad@mid5)
+ v(xsa.ph1) v(xsb.ph2) v(xsa.@lad@n1) v(xsa.@lad@n3) v(xsa.@lad@n5) v(xsb.@lad@n2) v(xsb.@lad@n4)
+ v(xsc.@lad@n1) v(xsc.@lad@n2) v(xsc.@lad@n3) v(xsc.@lad@n4) v(xsc.@lad@n5)
.control
run
set wr_singlescale
set wr_vecnames
wrdata @record@ v(vout) v(vdd_held) i(vheld_supply) i(vref) v(xheld.@lad@n1) v(xheld.@lad@n5) v(xheld.@lad@mid5) v(xsa.ph1) v(xsb.ph2) v(xsa.@lad@n1) v(xsa.@lad@n3) v(xsa.@lad@n5) v(xsb.@lad@n2) v(xsb.@lad@n4) v(xsc.@lad@n1) v(xsc.@lad@n2) v(xsc.@lad@n3) v(xsc.@lad@n4) v(xsc.@lad@n5)
.endc
.end

NEVA-BIAS model parameters, divider and comparator on output ramps
@header@
.include @netlist@
@levels@

* Supplies ramp with PD high; the comparator has its own so that its current reads apart
Vsupply supply 0 pwl(0 0 1u {vdd})
Rsupply supply vdd 1
Vcomp_supply comp_supply 0 pwl(0 0 1u {vdd})
Rcomp_supply comp_supply vdd_comp 1

* PD falls at 52 us after a long power-down, as in the start-up bench
Vpd pd_source 0 pwl(0 0 1u {vdd} 52u {vdd} 52.002u 0)
Rpd pd_source pd 1k

* Code 1000 through the logic source impedance
Vtrim3 trim3_source 0 pwl(0 0 1u {vdd})
Rtrim3 trim3_source trim3 1k
Rtrim2 0 trim2 1k
Rtrim1 0 trim1 1k
Rtrim0 0 trim0 1k

* Reference and bias mirror, as the macro benches feed them
Vref vref_source 0 pwl(0 0 1u {vref})
Rref vref_source vref 10k
Vbias_reference bias_reference 0 pwl(0 0 1u {vdd})
Ibias_reference bias_gate 0 pwl(0 0 1u 2u)
XMbias_reference bias_gate bias_gate bias_reference bias_reference sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vbias_supply bias_supply 0 pwl(0 0 1u {vdd})
XMbias_out bias_out bias_gate bias_supply bias_supply sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Rbias_out bias_out ibias 1
Cbias_pin ibias 0 100f
Cpd_pin pd 0 100f
Ctrim3_pin trim3 0 100f
Ctrim2_pin trim2 0 100f
Ctrim1_pin trim1 0 100f
Ctrim0_pin trim0 0 100f
Cref_pin vref 0 100f

* Output at 0 V through release, then up to 7.7 V at about the pump's own slope, then two slow and two
* fast ramps across the trip points, each followed by a hold
Vout vout_source 0 pwl(0 0 52.6u 0 59.6u 7.7 60.6u 7.7 65.6u 8.3 66.6u 8.3 71.6u 7.7 72.6u 7.7
+ 73.2u 8.3 74.2u 8.3 74.8u 7.7 75.8u 7.7)
Rout vout_source vout 10

* Divider and comparator as in the macro, EN loaded by the clock generator with CLK low
Xdiv vout tap pd park trim3 trim2 trim1 trim0 vdd 0 neva_divider
Xcmp tap vref ibias pd park en vdd_comp 0 neva_comp
Vclk clk 0 dc 0
Xclk clk pd en p1 p2 vdd 0 neva_clkgen
Cw_en en 0 5f
Cw_tap tap 0 2f
Cw_vout vout 0 20f

.options method=gear
.tran 1n 75.8u
.save v(vout) v(en) v(pd) v(vdd) i(vout) i(vcomp_supply) i(vbias_supply)
.control
run
set wr_singlescale
set wr_vecnames
wrdata @record@ v(vout) v(en) v(pd) v(vdd) i(vout) i(vcomp_supply) i(vbias_supply)
.endc
.end

NEVA-BIAS comparator offset, one mismatch sample
* A triangle at 10 mV/us stands in for DC sweeps, because a DC sweep that restarts gmin stepping at the trip can
* land in either state of the restoring stage. The delay moves both trips alike, so it drops out of the mean.

* supply, power-down and bias
Vsupply supply 0 dc {vdd}
Rsupply supply vdd 1
Vpd pd_source 0 dc 0
Rpd pd_source pd 1k
Vref vref_source 0 dc {vref}
Rref vref_source vref 10k
Vbias_reference bias_reference 0 dc {vdd}
Ibias_reference bias_gate 0 dc 2u
XMbias_reference bias_gate bias_gate bias_reference bias_reference sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vbias_supply bias_supply 0 dc {vdd}
XMbias_out ibias bias_gate bias_supply bias_supply sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* feedback input, 20 mV either side of VREF
Vfb vfb_source 0 pwl(0 {vref-0.02} 1u {vref-0.02} 5u {vref+0.02} 9u {vref-0.02})
Rfb vfb_source vfb 10k

* comparator loaded by the clock generator's input with CLK low
* With no divider here, PD also drives the park gate
Xcmp vfb vref ibias pd pd en vdd 0 neva_comp
Vclk clk 0 dc 0
Xclk clk pd en p1 p2 vdd 0 neva_clkgen

.tran 2n 9u
.save v(vfb_source) v(en)

* trips against VREF, in mV at the input and in % of the output
.meas tran trip_up find v(vfb_source) when v(en)={vdd/2} fall=1
.meas tran trip_down find v(vfb_source) when v(en)={vdd/2} rise=1 td=5u
.meas tran offset_mv param='1000*((trip_up+trip_down)/2-vref)'
.meas tran offset_pct param='100*((trip_up+trip_down)/2/vref-1)'
.meas tran hyst_mv param='1000*(trip_up-trip_down)'
.end

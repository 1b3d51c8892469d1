NEVA-BIAS comparator offset, one mismatch sample
.csparam vref_level={vref}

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

* feedback input swept through VREF
Vfb vfb 0 dc {vref}

Xcmp vfb vref ibias pd en vdd 0 neva_comp

.control
* sweep up for the trip that stops the pump, then down for the one that starts it
dc Vfb $&vref_level-0.03 $&vref_level+0.03 0.1m
meas dc trip_up find v(vfb) when v(en)=1.5 fall=1
dc Vfb $&vref_level+0.03 $&vref_level-0.03 -0.1m
meas dc trip_down find v(vfb) when v(en)=1.5 rise=1

* offset of the mid trip against VREF, in mV at the input and in % of the output
let offset_mv = 1000*((trip_up+trip_down)/2 - vref_level)
let offset_pct = 100*((trip_up+trip_down)/2/vref_level - 1)
let hyst_mv = 1000*(trip_up-trip_down)
print offset_mv offset_pct hyst_mv
.endc
.end

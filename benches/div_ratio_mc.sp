NEVA-BIAS divider ratio, one mismatch sample
* A short transient stands in for the operating point, because the C_top midpoint has no DC path.

* supply, power-down and code 1000
Vsupply supply 0 dc {vdd}
Rsupply supply vdd 1
Vpd pd_source 0 dc 0
Rpd pd_source pd 1k
Vtrim3 trim3 0 dc {vdd}
Vtrim2 trim2 0 dc 0
Vtrim1 trim1 0 dc 0
Vtrim0 trim0 0 dc 0

* output held at 8.0 V, tap loaded by the comparator's input
Vout vout 0 dc 8.0
Vref vref_source 0 dc {vref}
Rref vref_source vref 10k
Vbias_reference bias_reference 0 dc {vdd}
Ibias_reference bias_gate 0 dc 2u
XMbias_reference bias_gate bias_gate bias_reference bias_reference sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vbias_supply bias_supply 0 dc {vdd}
XMbias_out ibias bias_gate bias_supply bias_supply sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

Xdiv vout tap pd park trim3 trim2 trim1 trim0 vdd 0 neva_divider
Xcmp tap vref ibias pd park en vdd 0 neva_comp

.tran 10n 200n
.save v(tap)

* Code 1000 is meant to trip at 8.02 V, so the design ratio is VREF / 8.02 V.
.meas tran tap_v find v(tap) at=200n
.meas tran ratio_err_pct param='100*(tap_v/8.0*8.02/vref-1)'
.end

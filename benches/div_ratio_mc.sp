NEVA-BIAS divider ratio, one mismatch sample
* The ratio is the string's DC one. The C_top midpoint has no DC path, so a 1 TOhm shunt on every node (at most
* 8 pA a node against the string's 1 uA) lets the operating point converge, and the string's nodes get starting
* guesses that keep Newton off the kit resistor's false branch. TAP is read 150 us on, 11 time constants of the
* string on its compensation capacitors (13.5 us at ss), so a run whose operating point fell back to a transient one
* still reads the settled ratio; tap_move_pct shows how far TAP moved from its start. The shunt alone would leave
* the C_top midpoint at 0 V, so it starts midway between VOUT and T00, where the macro holds it.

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

* starting guesses: the taps near VREF, the upper string at its share of 8.0 V
.nodeset v(tap)={vref} v(xdiv.t00)={vref} v(xdiv.t01)={vref} v(xdiv.t02)={vref} v(xdiv.t03)={vref}
.nodeset v(xdiv.t04)={vref} v(xdiv.t05)={vref} v(xdiv.t06)={vref} v(xdiv.t07)={vref} v(xdiv.t08)={vref}
.nodeset v(xdiv.t09)={vref} v(xdiv.t10)={vref} v(xdiv.t11)={vref} v(xdiv.t12)={vref} v(xdiv.t13)={vref}
.nodeset v(xdiv.t14)={vref} v(xdiv.t15)={vref} v(xdiv.s1)=6.32 v(xdiv.s2)=4.64 v(xdiv.s3)=2.96
.ic v(xdiv.cmid)=4.63
.options rshunt=1e12

.tran 100n 150u
.save v(tap)

* Code 1000 is meant to trip at 8.02 V, so the design ratio is VREF / 8.02 V.
.meas tran tap_start_v find v(tap) at=200n
.meas tran tap_v find v(tap) at=150u
.meas tran tap_move_pct param='100*(tap_v/tap_start_v-1)'
.meas tran ratio_err_pct param='100*(tap_v/8.0*8.02/vref-1)'
.end

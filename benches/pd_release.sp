NEVA-BIAS divider and comparator after a long power-down
* PD is held for 50 us with VOUT at 0 V, then released while the output ramps to 8.5 V in 8 us, as a start-up would.
* A tap left charged by the foot clamp would read high and hold EN low.
.param t_release=52u
Vsupply supply 0 pwl(0 0 1u {vdd})
Rsupply supply vdd 1
Vpd pd_source 0 pwl(0 0 1u {vdd} {t_release} {vdd} {t_release+2n} 0)
Rpd pd_source pd 1k
Vtrim3 trim3 0 pwl(0 0 1u {vdd})
Vtrim2 trim2 0 dc 0
Vtrim1 trim1 0 dc 0
Vtrim0 trim0 0 dc 0
Vref vref_source 0 pwl(0 0 1u {vref})
Rref vref_source vref 10k
Vbias_reference bias_reference 0 pwl(0 0 1u {vdd})
Ibias_reference bias_gate 0 pwl(0 0 1u 2u)
XMbias_reference bias_gate bias_gate bias_reference bias_reference sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vbias_supply bias_supply 0 pwl(0 0 1u {vdd})
XMbias_out ibias bias_gate bias_supply bias_supply sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output held at 0 V, then ramped as a start-up would
Vout vout_source 0 pwl(0 0 {t_release} 0 {t_release+8u} 8.5)
Rout vout_source vout 1k
Cload vout 0 20p

Xdiv vout tap pd trim3 trim2 trim1 trim0 vdd 0 neva_divider
Xcmp tap vref ibias pd en vdd 0 neva_comp
Vclk clk 0 dc 0
Xclk clk pd en p1 p2 vdd 0 neva_clkgen

.options method=gear
.tran 5n 62u 0 20n
.save v(vout) v(tap) v(en)
.meas tran tap_release_v find v(tap) at={t_release+100n}
.meas tran en_on_s trig at={t_release} targ v(en) val={vdd/2} rise=1 td={t_release}
.meas tran en_on_us param={en_on_s*1e6}
.meas tran vout_en_low_v find v(vout) when v(en)={vdd/2} fall=1 td={t_release}
.end

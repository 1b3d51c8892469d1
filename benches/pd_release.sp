NEVA-BIAS divider and comparator through power-down and release
* PD is held for 50 us with VOUT at 0 V, then released while the output ramps to 8.5 V in 8 us, as a start-up would.
* A tap left charged by the foot clamp would read high and hold EN low. The output then settles at 8.3 V and
* goes through a second power-down of 8 us, which gives the highest tap node in power-down and the tap at a
* release from a charged output.
.param t_release=52u t_enter=64u t_leave=72u
Vsupply supply 0 pwl(0 0 1u {vdd})
Rsupply supply vdd 1
Vpd pd_source 0 pwl(0 0 1u {vdd} {t_release} {vdd} {t_release+2n} 0 {t_enter} 0 {t_enter+2n} {vdd}
+ {t_leave} {vdd} {t_leave+2n} 0)
Rpd pd_source pd 1k
Vtrim3 trim3 0 pwl(0 0 1u {vdd})
Vtrim2 trim2 0 dc 0
Vtrim1 trim1 0 dc 0
Vtrim0 trim0 0 dc 0
Vref vref_source 0 pwl(0 0 1u {vref})
Rref vref_source vref 10k

* reference pad and route, as in the macro benches
Cref_pin vref 0 100f

Vbias_reference bias_reference 0 pwl(0 0 1u {vdd})
Ibias_reference bias_gate 0 pwl(0 0 1u 2u)
XMbias_reference bias_gate bias_gate bias_reference bias_reference sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vbias_supply bias_supply 0 pwl(0 0 1u {vdd})
XMbias_out ibias bias_gate bias_supply bias_supply sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output held at 0 V, ramped as a start-up would, then held at 8.3 V
Vout vout_source 0 pwl(0 0 {t_release} 0 {t_release+8u} 8.5 {t_release+9u} 8.3)
Rout vout_source vout 1k
Cload vout 0 20p

Xdiv vout tap pd park trim3 trim2 trim1 trim0 vdd 0 neva_divider
Xcmp tap vref ibias pd park en vdd 0 neva_comp
Vclk clk 0 dc 0
Xclk clk pd en p1 p2 vdd 0 neva_clkgen

.options method=gear
.tran 5n 80u 0 20n
.save v(vout) v(tap) v(en) v(vref) v(xdiv.t00) v(xdiv.n1_0) v(xdiv.n3_0) v(xdiv.cmid) v(xdiv.foot)

* enable after the long power-down
.meas tran tap_release_v find v(tap) at={t_release+100n}
.meas tran en_on_s trig at={t_release} targ v(en) val={vdd/2} rise=1 td={t_release}
.meas tran en_on_us param={en_on_s*1e6}
.meas tran vout_en_low_v find v(vout) when v(en)={vdd/2} fall=1 td={t_release}

* highest tap or mux node in power-down from 8.3 V
.meas tran top_pd_max max v(xdiv.t00) from={t_enter} to={t_leave}
.meas tran tap_pd_node_max max v(tap) from={t_enter} to={t_leave}
.meas tran first_mux_pd_max max v(xdiv.n1_0) from={t_enter} to={t_leave}
.meas tran last_mux_pd_max max v(xdiv.n3_0) from={t_enter} to={t_leave}
.meas tran tap_pd_max_v param='max(max(top_pd_max,tap_pd_node_max),max(first_mux_pd_max,last_mux_pd_max))'

* tap 100 ns after the release from 8.3 V, against its settled value
.meas tran tap_after_leave find v(tap) at={t_leave+100n}
.meas tran tap_settled find v(tap) at=79.9u
.meas tran tap_release_err_pct param='100*(tap_after_leave-tap_settled)/tap_settled'

* VREF's largest move from its level just before each edge, over the next 500 ns
.meas tran vref_level_1 find v(vref) at={t_release-10n}
.meas tran vref_high_1 max v(vref) from={t_release} to={t_release+500n}
.meas tran vref_low_1 min v(vref) from={t_release} to={t_release+500n}
.meas tran vref_level_2 find v(vref) at={t_enter-10n}
.meas tran vref_high_2 max v(vref) from={t_enter} to={t_enter+500n}
.meas tran vref_low_2 min v(vref) from={t_enter} to={t_enter+500n}
.meas tran vref_level_3 find v(vref) at={t_leave-10n}
.meas tran vref_high_3 max v(vref) from={t_leave} to={t_leave+500n}
.meas tran vref_low_3 min v(vref) from={t_leave} to={t_leave+500n}
.meas tran vref_step_long_mv param='1000*max(vref_high_1-vref_level_1,vref_level_1-vref_low_1)'
.meas tran vref_step_enter_mv param='1000*max(vref_high_2-vref_level_2,vref_level_2-vref_low_2)'
.meas tran vref_step_leave_mv param='1000*max(vref_high_3-vref_level_3,vref_level_3-vref_low_3)'
.meas tran vref_step_mv param='max(vref_step_long_mv,max(vref_step_enter_mv,vref_step_leave_mv))'

* largest voltage on one MIM of the capacitive divider
.meas tran mim_upper_peak max par('abs(v(vout)-v(xdiv.cmid))')
.meas tran mim_lower_peak max par('abs(v(xdiv.cmid)-v(xdiv.t00))')
.meas tran mim_bottom_peak max par('abs(v(xdiv.t00)-v(xdiv.foot))')
.meas tran vmim_max_v param='max(mim_upper_peak,max(mim_lower_peak,mim_bottom_peak))'
.end

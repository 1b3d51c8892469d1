NEVA-BIAS divider and comparator step response
.param ramp_on=1 up0=0 down0=0 up8=0 down8=0 up15=0 down15=0
.func nominal(c) {8.0*(1+(c-7.5)*0.005)}
.csparam half={vdd/2}

* supply and bias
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

* codes 0000, 1000 and 1111 for 12 us each
Vtrim3 trim3_source 0 pwl(0 0 12u 0 12.002u {vdd})
Vtrim2 trim2_source 0 pwl(0 0 24u 0 24.002u {vdd})
Vtrim1 trim1_source 0 pwl(0 0 24u 0 24.002u {vdd})
Vtrim0 trim0_source 0 pwl(0 0 24u 0 24.002u {vdd})
Rtrim3 trim3_source trim3 1k
Rtrim2 trim2_source trim2 1k
Rtrim1 trim1_source trim1 1k
Rtrim0 trim0_source trim0 1k

* The first pass ramps VOUT by 0.6 V in 4 us at each code to find the rising and falling trip points. The second
* pass starts each code 0.3 V low, so EN is high, and then steps VOUT by 0.1 V in 5 ns across each trip point, up
* at 5 us and down at 9 us into each code.
Vramp ramp_source 0 pwl(
+ 0 {ramp_on*(nominal(0)-0.3)} 2u {ramp_on*(nominal(0)-0.3)} 6u {ramp_on*(nominal(0)+0.3)} 10u {ramp_on*(nominal(0)-0.3)}
+ 12u {ramp_on*(nominal(8)-0.3)} 14u {ramp_on*(nominal(8)-0.3)} 18u {ramp_on*(nominal(8)+0.3)} 22u {ramp_on*(nominal(8)-0.3)}
+ 24u {ramp_on*(nominal(15)-0.3)} 26u {ramp_on*(nominal(15)-0.3)} 30u {ramp_on*(nominal(15)+0.3)} 34u {ramp_on*(nominal(15)-0.3)})
Vstep vout_source ramp_source pwl(
+ 0 {(1-ramp_on)*(nominal(0)-0.3)} 2u {(1-ramp_on)*(nominal(0)-0.3)} 2.5u {(1-ramp_on)*(up0-0.05)} 5u {(1-ramp_on)*(up0-0.05)} 5.005u {(1-ramp_on)*(up0+0.05)} 7u {(1-ramp_on)*(up0+0.05)} 7.5u {(1-ramp_on)*(down0+0.05)} 9u {(1-ramp_on)*(down0+0.05)} 9.005u {(1-ramp_on)*(down0-0.05)}
+ 11.9u {(1-ramp_on)*(down0-0.05)} 12u {(1-ramp_on)*(nominal(8)-0.3)} 14u {(1-ramp_on)*(nominal(8)-0.3)} 14.5u {(1-ramp_on)*(up8-0.05)} 17u {(1-ramp_on)*(up8-0.05)} 17.005u {(1-ramp_on)*(up8+0.05)} 19u {(1-ramp_on)*(up8+0.05)} 19.5u {(1-ramp_on)*(down8+0.05)} 21u {(1-ramp_on)*(down8+0.05)} 21.005u {(1-ramp_on)*(down8-0.05)}
+ 23.9u {(1-ramp_on)*(down8-0.05)} 24u {(1-ramp_on)*(nominal(15)-0.3)} 26u {(1-ramp_on)*(nominal(15)-0.3)} 26.5u {(1-ramp_on)*(up15-0.05)} 29u {(1-ramp_on)*(up15-0.05)} 29.005u {(1-ramp_on)*(up15+0.05)} 31u {(1-ramp_on)*(up15+0.05)} 31.5u {(1-ramp_on)*(down15+0.05)} 33u {(1-ramp_on)*(down15+0.05)} 33.005u {(1-ramp_on)*(down15-0.05)})
Rout vout_source vout 100
Cload vout 0 20p

* divider and comparator, loaded by the clock generator's input with CLK low
Xdiv vout tap pd park trim3 trim2 trim1 trim0 vdd 0 neva_divider
Xcmp tap vref ibias pd park en vdd 0 neva_comp
Vclk clk 0 dc 0
Xclk clk pd en p1 p2 vdd 0 neva_clkgen

.options method=gear
.save v(vout) v(en) v(tap) v(xdiv.t00) v(xcmp.run)
.control
tran 1n 36u

* find the trip points on the ramps
echo "div_step: ramps done, finding the trip points"
meas tran up0 find v(vout) when v(en)=$&half fall=1 td=2u
meas tran down0 find v(vout) when v(en)=$&half rise=1 td=6u
meas tran up8 find v(vout) when v(en)=$&half fall=1 td=14u
meas tran down8 find v(vout) when v(en)=$&half rise=1 td=18u
meas tran up15 find v(vout) when v(en)=$&half fall=1 td=26u
meas tran down15 find v(vout) when v(en)=$&half rise=1 td=30u
let hyst_vout_mv = 1000*(up8-down8)
print hyst_vout_mv

* step across them
alterparam ramp_on=0
alterparam up0=$&up0
alterparam down0=$&down0
alterparam up8=$&up8
alterparam down8=$&down8
alterparam up15=$&up15
alterparam down15=$&down15
reset
echo "div_step: stepping 0.1 V across each trip point"
tran 1n 36u
meas tran fall0 trig at=5.0025u targ v(en) val=$&half fall=1 td=5u
meas tran rise0 trig at=9.0025u targ v(en) val=$&half rise=1 td=9u
meas tran fall8 trig at=17.0025u targ v(en) val=$&half fall=1 td=17u
meas tran rise8 trig at=21.0025u targ v(en) val=$&half rise=1 td=21u
meas tran fall15 trig at=29.0025u targ v(en) val=$&half fall=1 td=29u
meas tran rise15 trig at=33.0025u targ v(en) val=$&half rise=1 td=33u
let en_fall_0000_ns = fall0*1e9
let en_rise_0000_ns = rise0*1e9
let en_fall_1000_ns = fall8*1e9
let en_rise_1000_ns = rise8*1e9
let en_fall_1111_ns = fall15*1e9
let en_rise_1111_ns = rise15*1e9
let en_delay_max_ns = max(max(max(fall0, rise0), max(fall8, rise8)), max(fall15, rise15))*1e9
print en_fall_0000_ns en_rise_0000_ns en_fall_1000_ns en_rise_1000_ns en_fall_1111_ns en_rise_1111_ns
print en_delay_max_ns
.endc
.end

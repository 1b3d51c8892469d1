neva_clkgen phases, enable gating and power-down
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/neva_clkgen.spice
.include ../../cells/neva_clkdrv.spice

.param vdd=3.3

* supplies, generator apart from its load
vgen vgen_src 0 {vdd}
rgen vgen_src vdd_gen 1
vdrv vdrv_src 0 {vdd}
rdrv vdrv_src vdd_drv 1

* 10 MHz clock, rising at 50 ns
vclk clk_src 0 pulse(0 {vdd} 50n 2n 2n 48n 100n)
rclk clk_src clk 200

* power-down released at 0.3 us and set again while running at 3.82 us
vpd pd_src 0 pwl(0 {vdd} 0.3u {vdd} 0.302u 0 3.82u 0 3.822u {vdd})
rpd pd_src pd 1k

* drop EN inside a clock-high phase, raise it inside another, pulse it for 20 ns
* while the latch is closed, then hold it high
ven en_src 0 pwl(0 {vdd} 2.07u {vdd} 2.072u 0 2.47u 0 2.472u {vdd} 3.07u {vdd} 3.072u 0
+ 3.26u 0 3.262u {vdd} 3.28u {vdd} 3.282u 0 3.52u 0 3.522u {vdd})
ren en_src en 1k

* device under test
xgen clk pd en p1 p2 vdd_gen 0 neva_clkgen

* next stage and its flyer load
xdrv p1 p2 ph1 ph2 vdd_drv 0 neva_clkdrv
xf1a 0 ph1 sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xf1b 0 ph1 sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xf1c 0 ph1 sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
cbp1 ph1 0 0.25p
xf2a 0 ph2 sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xf2b 0 ph2 sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xf2c 0 ph2 sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
cbp2 ph2 0 0.25p

.control
tran 0.1n 4.6u 0 0.5n
let volts = mean(v(vdd_gen))
let half = volts/2

* gaps between the phases at 50 %, in the thirteenth cycle after release
meas tran gap12 trig v(p1) val=$&half fall=1 td=1.52u targ v(p2) val=$&half rise=1 td=1.52u
meas tran gap21 trig v(p2) val=$&half fall=1 td=1.52u targ v(p1) val=$&half rise=1 td=1.52u
let nonoverlap_ns = (gap12 + gap21 - abs(gap12 - gap21))/2*1e9

* phase pulse widths, usual and next to each enable change
meas tran p1_low trig v(p1) val=$&half fall=1 td=1.52u targ v(p1) val=$&half rise=1 td=1.52u
meas tran p2_high trig v(p2) val=$&half rise=1 td=1.52u targ v(p2) val=$&half fall=1 td=1.52u
meas tran cut_rise when v(p2)=$&half rise=last from=1.9u to=2.07u
meas tran cut_fall when v(p2)=$&half fall=1 td=2.07u
meas tran back_rise when v(p2)=$&half rise=1 td=2.47u
meas tran back_fall when v(p2)=$&half fall=1 td=2.47u
meas tran again_rise when v(p2)=$&half rise=1 td=3.52u
meas tran again_fall when v(p2)=$&half fall=1 td=3.52u
let cut_high = cut_fall - cut_rise
let back_high = back_fall - back_rise
let again_high = again_fall - again_rise
let min_pulse_ns = p1_low
let min_pulse_ns = (min_pulse_ns + p2_high - abs(min_pulse_ns - p2_high))/2
let min_pulse_ns = (min_pulse_ns + cut_high - abs(min_pulse_ns - cut_high))/2
let min_pulse_ns = (min_pulse_ns + back_high - abs(min_pulse_ns - back_high))/2
let min_pulse_ns = (min_pulse_ns + again_high - abs(min_pulse_ns - again_high))/2*1e9

* supply current at 10 MHz over ten whole cycles, and its switched capacitance
meas tran idd_avg avg i(vgen) from=1u to=2u
let idd_ua = -idd_avg*1e6
let cswitch_ff = -idd_avg/(volts*1e7)*1e15

* power-down current and phase levels
meas tran pd_avg avg i(vgen) from=4.2u to=4.6u
meas tran pd_p1_max max v(p1) from=3.9u to=4.6u
meas tran pd_p2_max max v(p2) from=3.9u to=4.6u
let pd_idd_na = -pd_avg*1e9
let pd_phase_max_v = (pd_p1_max + pd_p2_max + abs(pd_p1_max - pd_p2_max))/2

* phase levels while the enable is low
meas tran stop_p1_min min v(p1) from=2.3u to=2.45u
meas tran stop_p2_max max v(p2) from=2.3u to=2.45u

print nonoverlap_ns min_pulse_ns idd_ua cswitch_ff pd_idd_na pd_phase_max_v

* count phase edges in each window from a resampled copy
linearize v(p1) v(p2) v(vdd_gen)
let half = mean(v(vdd_gen))/2
let high1 = v(p1) gt half
let high2 = v(p2) gt half
let last = length(high1) - 1
let edges = abs(high1[1,last] - high1[0,last-1]) + abs(high2[1,last] - high2[0,last-1])
let stamp = time[1,last]
let en_stop_edges = mean(edges*((stamp gt 2.07u) and (stamp lt 2.45u)))*length(edges)
let en_glitch_edges = mean(edges*((stamp gt 3.07u) and (stamp lt 3.5u)))*length(edges)
let pd_edges = mean(edges*((stamp gt 3.9u) and (stamp lt 4.6u)))*length(edges)
print en_stop_edges en_glitch_edges pd_edges
.endc

.end

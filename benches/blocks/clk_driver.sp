neva_clkdrv phase rails driven by neva_clkgen
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/neva_clkgen.spice
.include ../../cells/neva_clkdrv.spice

.param vdd=3.3

* supplies, generator and driver apart
vgen vgen_src 0 {vdd}
rgen vgen_src vdd_gen 1
vdrv vdrv_src 0 {vdd}
rdrv vdrv_src vdd_drv 1

* 10 MHz clock, rising at 50 ns
vclk clk_src 0 pulse(0 {vdd} 50n 2n 2n 48n 100n)
rclk clk_src clk 200

* power-down released at 0.3 us, enable high
vpd pd_src 0 pwl(0 {vdd} 0.3u {vdd} 0.302u 0)
rpd pd_src pd 1k
ven en_src 0 {vdd}
ren en_src en 1k

* phases and their drivers
xgen clk pd en p1 p2 vdd_gen 0 neva_clkgen
xdrv p1 p2 ph1 ph2 vdd_drv 0 neva_clkdrv

* flyer bottom plates on each rail, through a 0 V meter for the load charge
vload1 ph1 load1 0
xf1a 0 load1 sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xf1b 0 load1 sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xf1c 0 load1 sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
cbp1 load1 0 0.25p
vload2 ph2 load2 0
xf2a 0 load2 sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xf2b 0 load2 sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xf2c 0 load2 sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
cbp2 load2 0 0.25p

.control
tran 0.1n 2.2u 0 0.2n
let volts = mean(v(vdd_drv))
let low = 0.1*volts
let high = 0.9*volts

* rail edges, 10 to 90 %, in the thirteenth cycle after release
meas tran ph1_rise_s trig v(ph1) val=$&low rise=1 td=1.54u targ v(ph1) val=$&high rise=1 td=1.54u
meas tran ph1_fall_s trig v(ph1) val=$&high fall=1 td=1.54u targ v(ph1) val=$&low fall=1 td=1.54u
meas tran ph2_rise_s trig v(ph2) val=$&low rise=1 td=1.54u targ v(ph2) val=$&high rise=1 td=1.54u
meas tran ph2_fall_s trig v(ph2) val=$&high fall=1 td=1.54u targ v(ph2) val=$&low fall=1 td=1.54u
let ph1_rise_ns = ph1_rise_s*1e9
let ph1_fall_ns = ph1_fall_s*1e9
let ph2_rise_ns = ph2_rise_s*1e9
let ph2_fall_ns = ph2_fall_s*1e9
let rise_ns = (ph1_rise_ns + ph2_rise_ns + abs(ph1_rise_ns - ph2_rise_ns))/2
let fall_ns = (ph1_fall_ns + ph2_fall_ns + abs(ph1_fall_ns - ph2_fall_ns))/2

* rail gap, one rail below 10 % to the other above 10 %
meas tran gap12 trig v(ph1) val=$&low fall=1 td=1.54u targ v(ph2) val=$&low rise=1 td=1.54u
meas tran gap21 trig v(ph2) val=$&low fall=1 td=1.54u targ v(ph1) val=$&low rise=1 td=1.54u
let nonoverlap_ns = (gap12 + gap21 - abs(gap12 - gap21))/2*1e9

* supply currents at 10 MHz over ten whole cycles
meas tran drv_avg avg i(vdrv) from=1u to=2u
meas tran gen_avg avg i(vgen) from=1u to=2u
let idd_ua = -drv_avg*1e6
let gen_idd_ua = -gen_avg*1e6

* driver energy a cycle, less the charge that the loads take from the supply
let load_in = (i(vload1) + abs(i(vload1)) + i(vload2) + abs(i(vload2)))/2
meas tran load_charge integ load_in from=1u to=2u
let drv_cycle_pj = -drv_avg*1e-6*volts*1e12/10
let load_cycle_pj = load_charge*volts*1e12/10
let own_cycle_pj = drv_cycle_pj - load_cycle_pj
let own_cswitch_ff = own_cycle_pj/volts/volts*1e3

print rise_ns fall_ns ph1_rise_ns ph1_fall_ns ph2_rise_ns ph2_fall_ns
print nonoverlap_ns idd_ua gen_idd_ua drv_cycle_pj load_cycle_pj own_cycle_pj own_cswitch_ff
.endc

.end

neva_clkdrv phase rails into the ladder in start-up
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/neva_clkgen.spice
.include ../../cells/neva_clkdrv.spice
.include ../../cells/neva_ladder.spice

.param vdd=3.3

* supplies ramped from 0 with power-down high, generator, driver and ladder input apart
vgen vgen_src 0 pwl(0 0 1u {vdd})
rgen vgen_src vdd_gen 1
vdrv vdrv_src 0 pwl(0 0 1u {vdd})
rdrv vdrv_src vdd_drv 1
* The ladder's input takes about 3 pC a cycle in start-up, so it has its own source. Fed from the driver's, it was
* counted as the driver's own switched capacitance.
vlad vlad_src 0 pwl(0 0 1u {vdd})
rlad vlad_src vdd_lad 1

* 10 MHz clock after the ramp
vclk clk_src 0 pulse(0 {vdd} 1.0025u 2n 2n 48n 100n)
rclk clk_src clk 200

* power-down released at 1.2 us, enable high
vpd pd_src 0 pwl(0 0 1u {vdd} 1.198u {vdd} 1.2u 0)
rpd pd_src pd 1k
ven en_src 0 pwl(0 0 1u {vdd})
ren en_src en 1k

* phases and their drivers
xgen clk pd en p1 p2 vdd_gen 0 neva_clkgen
xdrv p1 p2 ph1 ph2 vdd_drv 0 neva_clkdrv
cw_ph1 ph1 0 30f
cw_ph2 ph2 0 30f

* the ladder in start-up, through a 0 V meter on each rail for its charge
* Start-up moves the most charge through the diodes during each rising edge, which kicks the low rail hardest.
vload1 ph1 load1 0
vload2 ph2 load2 0
xlad load1 load2 vdd_lad vout 0 neva_ladder
cload vout 0 20p
rload vout 0 4meg

.control
tran 0.1n 3.2u 0 0.2n
let volts = vecmax(v(vdd_drv))
let low = 0.1*volts
let high = 0.9*volts

* rail edges, 10 to 90 %, in the tenth cycle after release
meas tran ph1_rise_s trig v(ph1) val=$&low rise=1 td=2.2u targ v(ph1) val=$&high rise=1 td=2.2u
meas tran ph1_fall_s trig v(ph1) val=$&high fall=1 td=2.2u targ v(ph1) val=$&low fall=1 td=2.2u
meas tran ph2_rise_s trig v(ph2) val=$&low rise=1 td=2.2u targ v(ph2) val=$&high rise=1 td=2.2u
meas tran ph2_fall_s trig v(ph2) val=$&high fall=1 td=2.2u targ v(ph2) val=$&low fall=1 td=2.2u
let ph1_rise_ns = ph1_rise_s*1e9
let ph1_fall_ns = ph1_fall_s*1e9
let ph2_rise_ns = ph2_rise_s*1e9
let ph2_fall_ns = ph2_fall_s*1e9
let rise_ns = (ph1_rise_ns + ph2_rise_ns + abs(ph1_rise_ns - ph2_rise_ns))/2
let fall_ns = (ph1_fall_ns + ph2_fall_ns + abs(ph1_fall_ns - ph2_fall_ns))/2

* rail gap, one rail below 10 % to the other above 10 %
meas tran gap12 trig v(ph1) val=$&low fall=1 td=2.2u targ v(ph2) val=$&low rise=1 td=2.2u
meas tran gap21 trig v(ph2) val=$&low fall=1 td=2.2u targ v(ph1) val=$&low rise=1 td=2.2u
let nonoverlap_ns = (gap12 + gap21 - abs(gap12 - gap21))/2*1e9

* both rails high together and undershoot, over every cycle after release
* The lower of the two rails is the rebound of the low rail whenever the other is up.
let after = time gt 1.21u
let both = (v(ph1) + v(ph2) - abs(v(ph1) - v(ph2)))/2
let both_high_max_v = vecmax(both*after)
let both_high_max_pct = 100*both_high_max_v/volts
let lowest = (v(ph1) + v(ph2) - abs(v(ph1) - v(ph2)))/2
let undershoot_v = -vecmin(lowest*after)

* supply currents at 10 MHz over ten whole cycles
meas tran drv_avg avg i(vdrv) from=2.2u to=3.2u
meas tran gen_avg avg i(vgen) from=2.2u to=3.2u
meas tran lad_avg avg i(vlad) from=2.2u to=3.2u
let idd_ua = -drv_avg*1e6
let gen_idd_ua = -gen_avg*1e6
let ladder_input_pc = -lad_avg*1e6/10

* driver energy a cycle, less the charge that the ladder takes through the rail pfets
* Count the rail current only while the pfet's gate is low, signed. Its positive part over the whole cycle also
* took in what the ladder draws through the nfet from VSS, and exceeded the supply's own charge.
let pfet1_on = v(xdrv.d1) lt volts/2
let pfet2_on = v(xdrv.d2) lt volts/2
let load_in = i(vload1)*pfet1_on + i(vload2)*pfet2_on
meas tran load_charge integ load_in from=2.2u to=3.2u
let drv_cycle_pj = -drv_avg*1e-6*volts*1e12/10
let load_cycle_pj = load_charge*volts*1e12/10
let own_cycle_pj = drv_cycle_pj - load_cycle_pj
let own_cswitch_ff = own_cycle_pj/volts/volts*1e3

print rise_ns fall_ns ph1_rise_ns ph1_fall_ns ph2_rise_ns ph2_fall_ns
print nonoverlap_ns both_high_max_v both_high_max_pct undershoot_v
print ladder_input_pc
print idd_ua gen_idd_ua drv_cycle_pj load_cycle_pj own_cycle_pj own_cswitch_ff
.endc

.end

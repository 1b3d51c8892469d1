NEVA-BIAS power-down pulse from regulation
* Power-down is entered at the first fall of EN after t_arm, which is a ripple peak, and released t_pd later. The
* entry is a bench current into the PD pin, which lifts it to VDD through the sources' 1 kOhm.
.param t_release=2u t_enter=1 t_leave=2 t_clock=1.2u code=8 t_code=1 code_after=8 ibias_open=0 vref_open=0 vout_start=0 t_letgo=10n
.param t_arm=20u t_pd=5u
.include $ROOT/cells/neva_core.spice
.include $ROOT/cells/neva_bias.spice
.include $ROOT/benches/lib/macro_sources.spice

* Arm once EN has stayed high for about 14 ns after t_arm. A latch that armed at once entered just as a burst began,
* with EN still below 0.2 V at the PD edge.
Barm arm 0 V=((time > {t_arm}) && (v(xdut.en) > {vdd/2})) || (v(arm_held) > 0.5) ? 1 : 0
Rarm arm arm_held 1k
Carm arm_held 0 20p

* enter at the next fall of EN
Benter enter 0 V=((v(arm_held) > 0.5) && (v(xdut.en) < {vdd/2})) || (v(enter_held) > 0.5) ? 1 : 0
Renter enter enter_held 1k
Center enter_held 0 10f

* count the time in power-down, 1 V a microsecond
Bcount 0 count I=v(enter_held) > 0.5 ? 1u : 0
Ccount count 0 1p
Rcount count 0 1e12

* drive PD with 2 ns edges
Bpd_request pd_request 0 V=(v(enter_held) > 0.5) && (v(count) < {t_pd*1e6}) ? {vdd} : 0
Rpd_request pd_request pd_edge 1k
Cpd_request pd_edge 0 2p
Bpd_drive 0 pd I=v(pd_edge)/1k

.options method=gear
.tran 1n 50u
.save v(vout) v(vdd) v(pd) v(vref) v(xdut.en) v(xdut.tap) v(xdut.park) v(xdut.xdiv.t00) v(xdut.xdiv.foot)
+ v(xdut.xcmp.run) v(xdut.xcmp.vrefpda) v(xdut.xcmp.vrefpdb) v(xdut.xcmp.vrefpdc)
.control
run
set wr_singlescale
set wr_vecnames
wrdata pd_pulse.txt v(vout) v(vdd) v(pd) v(vref) v(xdut.en) v(xdut.tap) v(xdut.park) v(xdut.xdiv.t00)
+ v(xdut.xdiv.foot) v(xdut.xcmp.run) v(xdut.xcmp.vrefpda) v(xdut.xcmp.vrefpdb) v(xdut.xcmp.vrefpdc)
.endc
.end

NEVA-BIAS power-down pulse from regulation
.param t_release=2u t_enter=22u t_leave=27u t_clock=1.2u code=8 t_code=1 code_after=8 ibias_open=0 vref_open=0 vout_start=0 t_letgo=10n
.include $ROOT/cells/neva_core.spice
.include $ROOT/cells/neva_bias.spice
.include $ROOT/benches/lib/macro_sources.spice

.options method=gear
.tran 1n 50u
.save v(vout) v(vdd) v(pd) v(xdut.en) v(xdut.tap) v(xdut.xdiv.t00) v(xdut.xdiv.foot) v(xdut.xcmp.run)
.control
run
set wr_singlescale
set wr_vecnames
wrdata pd_pulse.txt v(vout) v(vdd) v(pd) v(xdut.en) v(xdut.tap) v(xdut.xdiv.t00) v(xdut.xdiv.foot) v(xdut.xcmp.run)
.endc
.end

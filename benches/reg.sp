NEVA-BIAS regulation at code 1000
.param t_release=2u t_enter=1 t_leave=2 t_clock=1.2u code=8 t_code=1 code_after=8 ibias_open=0 vref_open=0 vout_start=0 t_letgo=10n
.include $ROOT/cells/neva_core.spice
.include $ROOT/cells/neva_bias.spice
.include $ROOT/benches/lib/macro_sources.spice

.options method=gear
.tran 1n 45u
.save v(vout) v(vdd) i(vsupply) i(vbias_supply) i(vref) v(xdut.en) v(xdut.tap)
.control
run
set wr_singlescale
set wr_vecnames
wrdata reg.txt v(vout) v(vdd) i(vsupply) i(vbias_supply) i(vref) v(xdut.en) v(xdut.tap)
.endc
.end

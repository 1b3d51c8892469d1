NEVA-BIAS with the IBIAS pin open
* The output starts charged at 8 V; with the input missing the pump must stay off, so VOUT only decays.
.param t_release=2u t_enter=1 t_leave=2 t_clock=1.2u code=8 t_code=1 code_after=8 ibias_open=1 vref_open=0 vout_start=0 t_letgo=10n
.include $ROOT/cells/neva_core.spice
.include $ROOT/cells/neva_bias.spice
.include $ROOT/benches/lib/macro_sources.spice
.ic v(vout)=8

.options method=gear
.tran 2n 20u
.save v(vout) v(xdut.en)
.meas tran vout_max_v max v(vout) from=3u to=20u
.meas tran vout_end_v find v(vout) at=20u
.meas tran en_max_v max v(xdut.en) from=3u to=20u
.end

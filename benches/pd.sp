NEVA-BIAS power-down current
* The hold switch sets VOUT where the foot clamp and the load settle it in power-down (about 0.54 VDD through the
* string and 8 MOhm) and lets go at 5 us, so the last 10 us read the settled current and not the discharge of a
* charged output. The post-processing refuses a window in which VOUT still moves.
.param t_release=1 t_enter=2 t_leave=3 t_clock=1.2u code=8 t_code=1 code_after=8 ibias_open=0 vref_open=0
.param vout_start={vdd*0.54} t_letgo=5u
.include $ROOT/cells/neva_core.spice
.include $ROOT/cells/neva_bias.spice
.include $ROOT/benches/lib/macro_sources.spice

.tran 10n 30u
.save v(vout) v(vdd) i(vsupply) i(vbias_supply) i(vref)
.control
run
set wr_singlescale
set wr_vecnames
wrdata pd.txt v(vout) v(vdd) i(vsupply) i(vbias_supply) i(vref)
.endc
.end

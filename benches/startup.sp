NEVA-BIAS start-up into 20 pF after a long power-down
* Power-down is held for 50 us after the supply settles, so the divider and comparator start from the state that
* a long power-down leaves, not from the supply ramp's. The bench's hold switch keeps the output at 0 V until release,
* because the foot clamp would otherwise lift it through the string.
.param t_release=52u t_enter=1 t_leave=2 t_clock=1.2u code=8 t_code=1 code_after=8 ibias_open=0 vref_open=0 vout_start=0 t_letgo=52u
.include $ROOT/cells/neva_core.spice
.include $ROOT/cells/neva_bias.spice
.include $ROOT/benches/lib/macro_sources.spice

.options method=gear
.tran 1n 72u
.save v(vout) v(vdd) v(pd) i(vsupply) i(vbias_supply) i(vref)
.control
run
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vout) v(vdd) v(pd) i(vsupply) i(vbias_supply) i(vref)
.endc
.end

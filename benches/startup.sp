NEVA-BIAS start-up into 20 pF after a long power-down
* Power-down is held for 50 us after the supply settles, so the divider and comparator start from the state that
* a long power-down leaves, not from the supply ramp's. A bench switch holds the output at 0 V until release,
* because the foot clamp would otherwise lift it through the string.
.param t_release=52u t_enter=1 code=8 t_code=1 code_after=8 ibias_open=0 vref_open=0
.include $ROOT/cells/neva_core.spice
.include $ROOT/cells/neva_bias.spice
.include $ROOT/benches/lib/macro_sources.spice
Shold vout 0 pd_source 0 hold_switch
.model hold_switch sw vt={vdd/2} vh=0.1 ron=10 roff=1e13

.options method=gear
.tran 1n 72u
.save v(vout) v(vdd) i(vsupply) i(vbias_supply)
.control
run
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vout) v(vdd) i(vsupply) i(vbias_supply)
.endc
.end

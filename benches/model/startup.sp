NEVA-BIAS model comparison, transistor start-up into 20 pF after a long power-down
@header@
.include @netlist@
@levels@

* The start-up bench's conditions: 50 us of power-down with the output held at 0 V, then release
.param t_release=52u t_enter=1 t_leave=2 t_clock=1.2u code=8 t_code=1 code_after=8 ibias_open=0 vref_open=0 vout_start=0 t_letgo=52u
.include @root@/benches/lib/macro_sources.spice

.options method=gear
.tran 1n 72u
.save v(vout) v(vdd) v(pd) i(vsupply) i(vbias_supply) i(vref)
.control
run
set wr_singlescale
set wr_vecnames
wrdata @record@ v(vout) v(vdd) v(pd) i(vsupply) i(vbias_supply) i(vref)
.endc
.end

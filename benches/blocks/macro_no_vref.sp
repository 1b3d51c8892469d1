NEVA-BIAS with the VREF pin open
* The hold switch keeps VOUT at 8 V until 3 us, after the power-down release. With the input missing the pump
* must stay off, so from then on VOUT only decays.
.param t_release=2u t_enter=1 t_leave=2 t_clock=1.2u code=8 t_code=1 code_after=8 ibias_open=0 vref_open=1 vout_start=8 t_letgo=3u
.csparam window_start={t_letgo+20n}
.csparam window_end=19.99u
.include $ROOT/cells/neva_core.spice
.include $ROOT/cells/neva_bias.spice
.include $ROOT/benches/lib/macro_sources.spice

.options method=gear
.tran 2n 20u
.save v(vout) v(xdut.en) v(vref)
.control
run

* window figures
meas tran vout_window_start_v find v(vout) at=$&window_start
meas tran vout_window_peak_v max v(vout) from=$&window_start to=$&window_end
meas tran vout_end_v find v(vout) at=$&window_end
meas tran en_max_v max v(xdut.en) from=$&window_start to=$&window_end
meas tran vref_window_start_v find v(vref) at=$&window_start

* fail a window that starts far from 8 V or in which VOUT rises
let vout_rise_mv = 1000*(vout_window_peak_v-vout_window_start_v)
print vout_rise_mv
if abs(vout_window_start_v - 8) > 0.1
  echo "error: VOUT starts the window at $&vout_window_start_v V, not at the 8 V that the hold switch sets"
end
if vout_window_peak_v - vout_window_start_v > 0.02
  echo "error: VOUT rises to $&vout_window_peak_v V in the window, so the pump ran"
end
.endc
.end

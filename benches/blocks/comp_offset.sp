comparator offset and hysteresis, slow ramp

* supplies
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vss vss 0 0

* IBIAS from a pfet mirror with its own reference supply
vibsup ibsup 0 {vdd}
iref ibref 0 2u
xpref ibref ibref ibsup ibsup sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout ibout ibref ibsup ibsup sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vibias ibout ibias 0

* reference and a slow triangle on VFB, +-20 mV around VREF
vvref vref_src 0 {vref}
rvref vref_src vref 10k
vvfb vfb_src 0 pwl(0 {vref-0.02} 2u {vref-0.02} 22u {vref+0.02} 42u {vref-0.02})
rvfb vfb_src vfb 10k

* power-down low through the logic source impedance
vpd pd_src 0 0
rpd pd_src pd 1k

* With no divider here, PD also drives the park gate
xdut vfb vref ibias pd pd en vdd vss neva_comp

* clock-generator input gate on EN
xnload enload en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpload enload en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
cenload enload 0 5f

.save v(vfb_src) v(en)
.tran 10n 42u

* Read the trip points at the source, because the restoring stage kicks the input pin as EN switches.
.meas tran vfb_up find v(vfb_src) when v(en)={vdd/2} fall=1
.meas tran vfb_down find v(vfb_src) when v(en)={vdd/2} rise=1
.meas tran trip_up_mv param='(vfb_up-vref)*1000'
.meas tran trip_down_mv param='(vfb_down-vref)*1000'
.meas tran hyst_mv param='trip_up_mv-trip_down_mv'
.meas tran offset_mv param='(trip_up_mv+trip_down_mv)/2'

.end

comparator delay for 10 mV overdrive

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

* VFB steps 12.5 mV past VREF each way, 10 mV beyond the 2.5 mV trip points
vvref vref_src 0 {vref}
rvref vref_src vref 10k
vvfb vfb_src 0 pwl(0 {vref-0.0125} 3u {vref-0.0125} 3.002u {vref+0.0125} 5u {vref+0.0125} 5.002u {vref-0.0125})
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

.save v(vfb_src) v(en) i(vdd) i(vibias)
.tran 1n 7u

* delay from the VFB step to EN at half supply
.meas tran delay_rise_s trig v(vfb_src) val={vref} rise=1 targ v(en) val={vdd/2} fall=1
.meas tran delay_fall_s trig v(vfb_src) val={vref} fall=1 targ v(en) val={vdd/2} rise=1
.meas tran delay_rise_ns param='delay_rise_s*1e9'
.meas tran delay_fall_ns param='delay_fall_s*1e9'

* supply current into VDD and IBIAS in each state
.meas tran idd_run_ua avg par('(i(vibias)-i(vdd))*1e6') from=2u to=3u
.meas tran idd_stop_ua avg par('(i(vibias)-i(vdd))*1e6') from=4u to=5u

.end

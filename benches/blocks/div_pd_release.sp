divider release after a long power-down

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

* reference
vvref vref_src 0 {vref}
rvref vref_src vref 10k

* power-down for 50 us, release, and power-down again from 8.3 V at 62 us
vpd pd_src 0 pwl(0 {vdd} 50u {vdd} 50.002u 0 62u 0 62.002u {vdd})
rpd pd_src pd 1k

* output held at 0 V, ramped to 8 V in 8 us, then raised to 8.3 V
vvout vout_src 0 pwl(0 0 50u 0 58u 8 60u 8 60.5u 8.3)
rvout vout_src vout 1k

* trim code 1000
vtrim3 trim3_src 0 {vdd}
rtrim3 trim3_src trim3 1k
vtrim2 trim2_src 0 0
rtrim2 trim2_src trim2 1k
vtrim1 trim1_src 0 0
rtrim1 trim1_src trim1 1k
vtrim0 trim0_src 0 0
rtrim0 trim0_src trim0 1k

xdiv vout tap pd trim3 trim2 trim1 trim0 vdd vss neva_divider
xcomp tap vref ibias pd en vdd vss neva_comp

* clock-generator input gate on EN
xnload enload en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpload enload en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
cenload enload 0 5f

.tran 10n 70u

* tap at release and ratio once settled at 8 V
.meas tran tap_release_v find v(tap) at=50.1u
.meas tran tap_settled find v(tap) at=59.9u
.meas tran vout_settled find v(vout) at=59.9u
.meas tran ratio param='tap_settled/vout_settled'

* highest tap or mux node in power-down from 8.3 V
.meas tran top_pd_max max v(xdiv.t00) from=62u to=70u
.meas tran tap_pd_node_max max v(tap) from=62u to=70u
.meas tran first_mux_pd_max max v(xdiv.n1_0) from=62u to=70u
.meas tran last_mux_pd_max max v(xdiv.n3_0) from=62u to=70u
.meas tran tap_pd_max_v param='max(max(top_pd_max,tap_pd_node_max),max(first_mux_pd_max,last_mux_pd_max))'

.control
set num_threads=1
run

* largest voltage on one MIM over the whole run
let mim_upper = abs(v(vout)-v(xdiv.cmid))
let mim_lower = abs(v(xdiv.cmid)-v(xdiv.cdiv))
let mim_bottom = abs(v(xdiv.cdiv))
meas tran mim_upper_peak max mim_upper
meas tran mim_lower_peak max mim_lower
meas tran mim_bottom_peak max mim_bottom
let vmim_max_v = max(mim_upper_peak, max(mim_lower_peak, mim_bottom_peak))
print vmim_max_v

* tracking error against the settled ratio, from 1 us after release
meas tran tap_now find v(tap) at=59.9u
meas tran vout_now find v(vout) at=59.9u
let error_mv = abs(v(tap) - (tap_now/vout_now)*v(vout))*1000
meas tran error_peak max error_mv from=51u to=61.9u
let tap_err_max_mv = error_peak
print tap_err_max_mv
.endc

.end

g5v0d10v5 inverter delay and edge sweep
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=3.3
.param wn=1
.param ratio=2.4
.param cl=100f
.param tedge=1n
.param half=400n

* supply and input
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 10n {tedge} {tedge} {half} {2*half})

* inverter under test
xp out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wn*ratio} l=0.5 ad={wn*ratio*0.5} as={wn*ratio*0.5} pd={2*wn*ratio+1} ps={2*wn*ratio+1}
xn out in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.5} as={wn*0.5} pd={2*wn+1} ps={2*wn+1}
cload out 0 {cl}

.control
* thresholds at 10, 50 and 90 % of 3.3 V, since measures here take no parameters
set width_list = ( 0.42 1 2 2.5 3 4 6 )
set load_list = ( 5f 20f 100f 300f 1p 2p 3p 5p )
foreach width $width_list
  foreach load $load_list
    alterparam wn = $width
    alterparam cl = $load
    reset
    tran 20p 820n
    meas tran tphl trig v(in) val=1.65 rise=1 targ v(out) val=1.65 fall=1
    meas tran tplh trig v(in) val=1.65 fall=1 targ v(out) val=1.65 rise=1
    meas tran tfall trig v(out) val=2.97 fall=1 targ v(out) val=0.33 fall=1
    meas tran trise trig v(out) val=0.33 rise=1 targ v(out) val=2.97 rise=1
    echo "row wn=$width cl=$load tphl=$&tphl tplh=$&tplh tfall=$&tfall trise=$&trise"
    destroy all
  end
end
.endc

.end

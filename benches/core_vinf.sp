* neva_core loaded output from power-up

.param tramp=0.5u tstart=1u period=100n ncycles=60 cload=1p iload=1u

* Supply ramps from zero, so every node of the core starts discharged
VDDS vdd 0 PWL(0 0 {tramp} {vdd})

* Non-overlapping phases at 10 MHz, 44 ns high
VP1 p1 0 PULSE(0 {vdd} {tstart} 2n 2n 44n {period})
VP2 p2 0 PULSE(0 {vdd} {tstart+period/2} 2n 2n 44n {period})

* A small output capacitor, so the output settles within the run
XDUT p1 p2 vout vdd 0 neva_core
CL vout 0 {cload}
ILOAD vout 0 {iload}

.save v(vout) v(p1) v(p2)
* The series-MIM midpoints have no DC path, so the run starts from zero with uic.
.tran 1n {tstart+ncycles*period} uic

* Output at the end of the last cycle and ten cycles earlier
.meas tran vout_v find v(vout) at={tstart+ncycles*period-2n}
.meas tran vout_early_v find v(vout) at={tstart+(ncycles-10)*period-2n}
.end

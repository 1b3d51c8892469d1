* neva_ladder stress, start-up into an 8.3 V clamp

.param tramp=1u tstart=2u tstop=16u vclamp=8.3 offset=1

* Supply ramped from 0 with power-down high, so the pair midpoints take a real power-up charge
VDDS vdds 0 PWL(0 0 {tramp} {vdd})
RDD vdds vdd 1

* Clock after the ramp, power-down released at tstart, enable high
VCLK clks 0 PULSE(0 {vdd} {tramp+2.5n} 2n 2n 48n 100n)
RCLK clks clk 200
VPD pds 0 PWL(0 0 {tramp} {vdd} {tstart-2n} {vdd} {tstart} 0)
RPD pds pd 1k
VEN ens 0 PWL(0 0 {tramp} {vdd})
REN ens en 1k

* Phases and rails
XGEN clk pd en p1 p2 vdd 0 neva_clkgen
XDRV p1 p2 ph1 ph2 vdd 0 neva_clkdrv
Cw_ph1 ph1 0 30f
Cw_ph2 ph2 0 30f

* Ladder into 20 pF and 4 MOhm, clamped at the top code's level
* The clamp stands in for regulation, so the pump runs without pause at 8.3 V.
XDUT ph1 ph2 vdd vout 0 neva_ladder
CL vout 0 20p
RL vout 0 4meg
BCLAMP vout 0 I='v(vout) > vclamp ? (v(vout)-vclamp)/1k : 0'

* A second ladder with every pair midpoint started 1 V above the mean of its plates
* Bench sources hold each midpoint there through the supply ramp and let go 0.1 us before release, because
* ngspice drops .ic on a node without a DC path, and a fixed level would drag the stage node with it.
XGEN2 clk pd en q1 q2 vdd 0 neva_clkgen
XDRV2 q1 q2 qh1 qh2 vdd 0 neva_clkdrv
Cw_qh1 qh1 0 30f
Cw_qh2 qh2 0 30f
XOFF qh1 qh2 vdd wout 0 neva_ladder
CL2 wout 0 20p
RL2 wout 0 4meg
BCLAMP2 wout 0 I='v(wout) > vclamp ? (v(wout)-vclamp)/1k : 0'
BSET3 set3 0 V='(v(xoff.n3)+v(qh1))/2+offset'
BSET4 set4 0 V='(v(xoff.n4)+v(qh2))/2+offset'
BSET5 set5 0 V='(v(xoff.n5)+v(qh1))/2+offset'
VLET let 0 PWL(0 1 {tstart-0.1u} 1 {tstart-0.098u} 0)
SSET3 xoff.mid3 set3 let 0 hold_switch
SSET4 xoff.mid4 set4 let 0 hold_switch
SSET5 xoff.mid5 set5 let 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=100 roff=1e14

.save v(vdd) v(vout) v(ph1) v(ph2) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5)
+ v(xdut.mid3) v(xdut.mid4) v(xdut.mid5) v(xdut.well1) v(xdut.well2) v(xdut.well3)
+ v(xdut.well4) v(xdut.well5) v(xdut.well6)
+ v(wout) v(qh1) v(qh2) v(xoff.n3) v(xoff.n4) v(xoff.n5) v(xoff.mid3) v(xoff.mid4) v(xoff.mid5)
.tran 0.2n {tstop}

* Reverse voltage of each diode
.meas tran vrev1_v max par('v(xdut.n1)-v(vdd)')
.meas tran vrev2_v max par('v(xdut.n2)-v(xdut.n1)')
.meas tran vrev3_v max par('v(xdut.n3)-v(xdut.n2)')
.meas tran vrev4_v max par('v(xdut.n4)-v(xdut.n3)')
.meas tran vrev5_v max par('v(xdut.n5)-v(xdut.n4)')
.meas tran vrev6_v max par('v(vout)-v(xdut.n5)')
.meas tran vrev_max_v param='max(max(max(vrev1_v,vrev2_v),max(vrev3_v,vrev4_v)),max(vrev5_v,vrev6_v))'

* Gate to well of every stage device
.meas tran vgw1 max par('max(abs(v(xdut.n1)-v(xdut.well1)),abs(v(vdd)-v(xdut.well1)))')
.meas tran vgw2 max par('max(abs(v(xdut.n2)-v(xdut.well2)),abs(v(xdut.n1)-v(xdut.well2)))')
.meas tran vgw3 max par('max(abs(v(xdut.n3)-v(xdut.well3)),abs(v(xdut.n2)-v(xdut.well3)))')
.meas tran vgw4 max par('max(abs(v(xdut.n4)-v(xdut.well4)),abs(v(xdut.n3)-v(xdut.well4)))')
.meas tran vgw5 max par('max(abs(v(xdut.n5)-v(xdut.well5)),abs(v(xdut.n4)-v(xdut.well5)))')
.meas tran vgw6 max par('max(abs(v(vout)-v(xdut.well6)),abs(v(xdut.n5)-v(xdut.well6)))')
.meas tran vgw_max_v param='max(max(max(vgw1,vgw2),max(vgw3,vgw4)),max(vgw5,vgw6))'

* Forward drops, the other sign of the same gate voltages
.meas tran vfwd_max_v max par('max(max(max(v(vdd)-v(xdut.n1),v(xdut.n1)-v(xdut.n2)),max(v(xdut.n2)-v(xdut.n3),v(xdut.n3)-v(xdut.n4))),max(v(xdut.n4)-v(xdut.n5),v(xdut.n5)-v(vout)))')
.meas tran vgate_max_v param='max(max(vrev_max_v,vgw_max_v),vfwd_max_v)'

* Each MIM
.meas tran vmim1_v max par('abs(v(xdut.n1)-v(ph1))')
.meas tran vmim2_v max par('abs(v(xdut.n2)-v(ph2))')
.meas tran vmim3t_v max par('abs(v(xdut.n3)-v(xdut.mid3))')
.meas tran vmim3b_v max par('abs(v(xdut.mid3)-v(ph1))')
.meas tran vmim4t_v max par('abs(v(xdut.n4)-v(xdut.mid4))')
.meas tran vmim4b_v max par('abs(v(xdut.mid4)-v(ph2))')
.meas tran vmim5t_v max par('abs(v(xdut.n5)-v(xdut.mid5))')
.meas tran vmim5b_v max par('abs(v(xdut.mid5)-v(ph1))')
.meas tran vmim_max_v param='max(max(max(vmim1_v,vmim2_v),max(vmim3t_v,vmim3b_v)),max(max(vmim4t_v,vmim4b_v),max(vmim5t_v,vmim5b_v)))'

* Margin of each midpoint, the offset that would bring one MIM of its pair to 5.0 V
.meas tran up3 max par('v(xdut.n3)-v(xdut.mid3)')
.meas tran dn3 max par('v(xdut.mid3)-v(ph1)')
.meas tran up4 max par('v(xdut.n4)-v(xdut.mid4)')
.meas tran dn4 max par('v(xdut.mid4)-v(ph2)')
.meas tran up5 max par('v(xdut.n5)-v(xdut.mid5)')
.meas tran dn5 max par('v(xdut.mid5)-v(ph1)')
.meas tran midpoint_margin_v param='5-max(max(max(up3,dn3),max(up4,dn4)),max(up5,dn5))'

* Midpoints started 1 V high, their offset at release and the MIM peaks over the run
.meas tran off3_start_v find par('v(xoff.mid3)-(v(xoff.n3)+v(qh1))/2') at={tstart}
.meas tran off5_start_v find par('v(xoff.mid5)-(v(xoff.n5)+v(qh1))/2') at={tstart}
.meas tran off5_end_v find par('v(xoff.mid5)-(v(xoff.n5)+v(qh1))/2') at={tstop-2.5n}
.meas tran oup3 max par('v(xoff.n3)-v(xoff.mid3)') from={tstart}
.meas tran odn3 max par('v(xoff.mid3)-v(qh1)') from={tstart}
.meas tran oup4 max par('v(xoff.n4)-v(xoff.mid4)') from={tstart}
.meas tran odn4 max par('v(xoff.mid4)-v(qh2)') from={tstart}
.meas tran oup5 max par('v(xoff.n5)-v(xoff.mid5)') from={tstart}
.meas tran odn5 max par('v(xoff.mid5)-v(qh1)') from={tstart}
.meas tran vmim_offset_max_v param='max(max(max(oup3,odn3),max(oup4,odn4)),max(oup5,odn5))'
.meas tran vout_offset_end_v find v(wout) at={tstop-2.5n}

* Forward bias of every p+ junction into its well, after release
.meas tran fwd1 max par('max(v(vdd),v(xdut.n1))-v(xdut.well1)') from={tstart}
.meas tran fwd2 max par('max(v(xdut.n1),v(xdut.n2))-v(xdut.well2)') from={tstart}
.meas tran fwd3 max par('max(v(xdut.n2),v(xdut.n3))-v(xdut.well3)') from={tstart}
.meas tran fwd4 max par('max(v(xdut.n3),v(xdut.n4))-v(xdut.well4)') from={tstart}
.meas tran fwd5 max par('max(v(xdut.n4),v(xdut.n5))-v(xdut.well5)') from={tstart}
.meas tran fwd6 max par('max(v(xdut.n5),v(vout))-v(xdut.well6)') from={tstart}
.meas tran well_fwd_max_v param='max(max(max(fwd1,fwd2),max(fwd3,fwd4)),max(fwd5,fwd6))'

* Flyer voltage of each stage as one capacitor, for the pairing rule
.meas tran vfly3_v max par('abs(v(xdut.n3)-v(ph1))')
.meas tran vfly4_v max par('abs(v(xdut.n4)-v(ph2))')
.meas tran vfly5_v max par('abs(v(xdut.n5)-v(ph1))')

.meas tran vout_end_v find v(vout) at={tstop-2.5n}

.end

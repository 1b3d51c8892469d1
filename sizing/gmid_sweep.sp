gm/ID sweep of the 5 V devices

* one device of each length, W = 10 um, VDS = 1.5 V
.param wdev = 10
.param ad_dev = {wdev*0.29}
.param pd_dev = {2*(wdev+0.29)}

vdn dn 0 1.5
vgn gn 0 0
xn05 dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wdev} l=0.5 ad={ad_dev} as={ad_dev} pd={pd_dev} ps={pd_dev}
xn1 dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wdev} l=1 ad={ad_dev} as={ad_dev} pd={pd_dev} ps={pd_dev}
xn2 dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wdev} l=2 ad={ad_dev} as={ad_dev} pd={pd_dev} ps={pd_dev}
xn4 dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wdev} l=4 ad={ad_dev} as={ad_dev} pd={pd_dev} ps={pd_dev}
xn8 dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wdev} l=8 ad={ad_dev} as={ad_dev} pd={pd_dev} ps={pd_dev}

vdp dp 0 -1.5
vgp gp 0 0
xp05 dp gp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w={wdev} l=0.5 ad={ad_dev} as={ad_dev} pd={pd_dev} ps={pd_dev}
xp1 dp gp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w={wdev} l=1 ad={ad_dev} as={ad_dev} pd={pd_dev} ps={pd_dev}
xp2 dp gp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w={wdev} l=2 ad={ad_dev} as={ad_dev} pd={pd_dev} ps={pd_dev}
xp4 dp gp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w={wdev} l=4 ad={ad_dev} as={ad_dev} pd={pd_dev} ps={pd_dev}
xp8 dp gp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w={wdev} l=8 ad={ad_dev} as={ad_dev} pd={pd_dev} ps={pd_dev}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* keep the small-signal values of every device
save @m.xn05.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xn05.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xn05.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.xn1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xn1.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xn1.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.xn2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xn2.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xn2.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.xn4.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xn4.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xn4.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.xn8.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xn8.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xn8.msky130_fd_pr__nfet_g5v0d10v5[gds]
save @m.xp05.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xp05.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xp05.msky130_fd_pr__pfet_g5v0d10v5[gds] @m.xp1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xp1.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xp1.msky130_fd_pr__pfet_g5v0d10v5[gds] @m.xp2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xp2.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xp2.msky130_fd_pr__pfet_g5v0d10v5[gds] @m.xp4.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xp4.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xp4.msky130_fd_pr__pfet_g5v0d10v5[gds] @m.xp8.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xp8.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xp8.msky130_fd_pr__pfet_g5v0d10v5[gds]

* sweep the nfet gates
dc vgn 0 3.3 0.02
wrdata gmid_nfet_raw.txt
+ @m.xn05.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xn05.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xn05.msky130_fd_pr__nfet_g5v0d10v5[gds]
+ @m.xn1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xn1.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xn1.msky130_fd_pr__nfet_g5v0d10v5[gds]
+ @m.xn2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xn2.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xn2.msky130_fd_pr__nfet_g5v0d10v5[gds]
+ @m.xn4.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xn4.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xn4.msky130_fd_pr__nfet_g5v0d10v5[gds]
+ @m.xn8.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xn8.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xn8.msky130_fd_pr__nfet_g5v0d10v5[gds]

* sweep the pfet gates
dc vgp 0 -3.3 -0.02
wrdata gmid_pfet_raw.txt
+ @m.xp05.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xp05.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xp05.msky130_fd_pr__pfet_g5v0d10v5[gds]
+ @m.xp1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xp1.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xp1.msky130_fd_pr__pfet_g5v0d10v5[gds]
+ @m.xp2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xp2.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xp2.msky130_fd_pr__pfet_g5v0d10v5[gds]
+ @m.xp4.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xp4.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xp4.msky130_fd_pr__pfet_g5v0d10v5[gds]
+ @m.xp8.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xp8.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xp8.msky130_fd_pr__pfet_g5v0d10v5[gds]
quit
.endc

.end

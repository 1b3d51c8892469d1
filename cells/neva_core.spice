* NEVA-BIAS pump core
.subckt neva_core P1 P2 VOUT VDD VSS

* phase drivers
Xdrv P1 P2 PH1 PH2 VDD VSS neva_clkdrv

* Dickson ladder
Xlad PH1 PH2 VDD VOUT VSS neva_ladder

* estimated wire loads
* the phase rails run the length of the flyer row
Cw_ph1 PH1 VSS 30f
Cw_ph2 PH2 VSS 30f
.ends neva_core

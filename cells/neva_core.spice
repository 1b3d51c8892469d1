* NEVA-BIAS pump core
.subckt neva_core P1 P2 VOUT VDD VSS

* phase drivers
Xdrv P1 P2 PH1 PH2 VDD VSS neva_clkdrv

* Dickson ladder
Xlad PH1 PH2 VDD VOUT VSS neva_ladder

.ends neva_core

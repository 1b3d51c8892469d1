* NEVA-BIAS macro
.subckt neva_bias CLK PD TRIM3 TRIM2 TRIM1 TRIM0 IBIAS VREF VOUT VDD VSS

* clock generator and gate
Xclk CLK PD EN P1 P2 VDD VSS neva_clkgen

* drawn core
Xcore P1 P2 VOUT VDD VSS neva_core

* feedback divider and trim mux
Xdiv VOUT TAP PD PARK TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS neva_divider

* comparator
Xcmp TAP VREF IBIAS PD PARK EN VDD VSS neva_comp

* estimated wire loads
Cw_en EN VSS 5f
Cw_p1 P1 VSS 10f
Cw_p2 P2 VSS 10f
Cw_vout VOUT VSS 20f
Cw_tap TAP VSS 2f
Cw_park PARK VSS 5f
.ends neva_bias

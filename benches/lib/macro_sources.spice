* NEVA-BIAS whole-macro bench
.include $ROOT/benches/lib/sources.spice

* blocking capacitor and its leakage
Cload vout 0 20p
Rload vout 0 8meg

* Hold the output at vout_start through a bench switch until t_letgo, because ngspice drops .ic whenever the
* series-pair midpoints make its operating point fall back to a transient one.
Vhold hold_source 0 dc {vout_start}
Vletgo letgo 0 pwl(0 1 {t_letgo} 1 {t_letgo+2n} 0)
Shold vout hold_source letgo 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e13

Xdut clk pd trim3 trim2 trim1 trim0 ibias vref vout vdd 0 neva_bias

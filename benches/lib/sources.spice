* NEVA-BIAS bench sources

* supply ramp with power-down high, through 1 Ohm
Vsupply supply 0 pwl(0 0 1u {vdd})
Rsupply supply vdd 1

* clock through 200 Ohm from t_clock
Vclk clk_source 0 pulse(0 {vdd} {t_clock} 2n 2n 48n 100n)
Rclk clk_source clk 200

* power-down follows the supply, falls at t_release, rises at t_enter and falls again at t_leave
Vpd pd_source 0 pwl(0 0 1u {vdd} {t_release} {vdd} {t_release+2n} 0 {t_enter} 0 {t_enter+2n} {vdd}
+ {t_leave} {vdd} {t_leave+2n} 0)
Rpd pd_source pd 1k

* trim code through 1 kOhm, changed once at t_code
.func bit(c, n) {floor(c/2**n)-2*floor(c/2**(n+1))}
Vtrim3 trim3_source 0 pwl(0 0 1u {vdd*bit(code,3)} {t_code} {vdd*bit(code,3)} {t_code+2n} {vdd*bit(code_after,3)})
Vtrim2 trim2_source 0 pwl(0 0 1u {vdd*bit(code,2)} {t_code} {vdd*bit(code,2)} {t_code+2n} {vdd*bit(code_after,2)})
Vtrim1 trim1_source 0 pwl(0 0 1u {vdd*bit(code,1)} {t_code} {vdd*bit(code,1)} {t_code+2n} {vdd*bit(code_after,1)})
Vtrim0 trim0_source 0 pwl(0 0 1u {vdd*bit(code,0)} {t_code} {vdd*bit(code,0)} {t_code+2n} {vdd*bit(code_after,0)})
Rtrim3 trim3_source trim3 1k
Rtrim2 trim2_source trim2 1k
Rtrim1 trim1_source trim1 1k
Rtrim0 trim0_source trim0 1k

* reference through 10 kOhm
Vref vref_source 0 pwl(0 0 1u {vref})
Rref vref_source vref {10k+vref_open*1e12}

* bias current from a pfet mirror whose reference has its own source
Vbias_reference bias_reference 0 pwl(0 0 1u {vdd})
Ibias_reference bias_gate 0 pwl(0 0 1u 2u)
XMbias_reference bias_gate bias_gate bias_reference bias_reference sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vbias_supply bias_supply 0 pwl(0 0 1u {vdd})
XMbias_out bias_out bias_gate bias_supply bias_supply sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Rbias_out bias_out ibias {1+ibias_open*1e12}

* Load every input pin with its pad and route
* Without them the pins are gate loads behind a source resistance with almost no capacitance, and runs stopped on a
* time step too small: at ff on IBIAS when it opens at power-down entry, and on TRIM3 just after PD release.
Cbias_pin ibias 0 100f
Cclk_pin clk 0 100f
Cpd_pin pd 0 100f
Ctrim3_pin trim3 0 100f
Ctrim2_pin trim2 0 100f
Ctrim1_pin trim1 0 100f
Ctrim0_pin trim0 0 100f
Cref_pin vref 0 100f

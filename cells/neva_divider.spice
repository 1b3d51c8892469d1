* NEVA-BIAS output divider

.subckt neva_divider VOUT TAP PD PARK TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS

* string above the tap section, split for its distributed capacitance
XRTOP1 VOUT S1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=228.2 $ 6.76 MOhm above T00 in four pieces
XRTOP2 S1 S2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=228.2
XRTOP3 S2 S3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=228.2
XRTOP4 S3 T00 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=228.2

* tap section, T00 is code 0000 and T15 is code 1111
XRTAP00 T00 T01 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=0.8455 $ 6 kOhm, one 0.5 % step
XRTAP01 T01 T02 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=0.8455
XRTAP02 T02 T03 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=0.8455
XRTAP03 T03 T04 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=0.8455
XRTAP04 T04 T05 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=0.8455
XRTAP05 T05 T06 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=0.8455
XRTAP06 T06 T07 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=0.8455
XRTAP07 T07 T08 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=0.8455
XRTAP08 T08 T09 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=0.8455
XRTAP09 T09 T10 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=0.8455
XRTAP10 T10 T11 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=0.8455
XRTAP11 T11 T12 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=0.8455
XRTAP12 T12 T13 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=0.8455
XRTAP13 T13 T14 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=0.8455
XRTAP14 T14 T15 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=0.8455

* string below the tap section
XRBOT T15 FOOT VSS sky130_fd_pr__res_xhigh_po w=0.35 l=156.6 $ 1.155 MOhm, T07/T08 midpoint at 0.15 of the string

* capacitive divider across the string
XCTOPA VOUT CMID sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58 $ 3.0 pF each, 1.5 pF in series; 4.2 V a MIM at 8.3 V
XCTOPB CMID T00 sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58

* C_bot returns to the foot, so the foot's step at power-down release divides as the string does. T00 also has
* about 41 fF of its own to VSS (taps, mux, string ends), which no choice of C_bot can make right for both a VOUT
* step and a foot step. C_bot splits the difference, which leaves the tap about 0.5 % high just after release and
* about 1.3 % short on fast VOUT steps, both settling with the string. The caps are 1.5 times the first cut's for that.
XCBOTA T00 FOOT sky130_fd_pr__cap_mim_m3_1 w=45.10 l=45.10 $ 8.19 pF in all, between 8.06 pF for VOUT steps and 8.32 pF for the foot step
XCBOTB T00 FOOT sky130_fd_pr__cap_mim_m3_1 w=45.10 l=45.10

* foot switch and power-down foot clamp
* The clamp is long, so the foot rises over about 2 us at entry. A fast step of the foot reached VOUT through C_top
* as a 0.18 V jump, while a slow one is lost in the decay of VOUT through the load and the string.
XNFOOT FOOT FOOTON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.5 kOhm, below 0.1 step at 1 uA
XPCLAMP FOOT FOOTON VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the taps near VDD in power-down

* power-down and trim complements
XNPDB PDB PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPPDB PDB PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTRIM0B TRIM0B TRIM0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPTRIM0B TRIM0B TRIM0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTRIM1B TRIM1B TRIM1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPTRIM1B TRIM1B TRIM1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTRIM2B TRIM2B TRIM2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPTRIM2B TRIM2B TRIM2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTRIM3B TRIM3B TRIM3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPTRIM3B TRIM3B TRIM3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Tap mux, a binary tree of NMOS pass devices. A PMOS in a VDD well would forward-bias its drain here,
* because the taps sit up to 0.7 V above VDD in power-down; the 1.2 V signal needs no PMOS.
* select between tap pairs, opened in power-down
* The first level opens with the last, so the inner mux nodes keep their running level through power-down. Left on
* the taps, they charged to VDD less a threshold and lifted TAP to 1.7 V as the mux closed at release.
XMUX1_0 T00 SEL0LOW N1_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUX1_1 T01 SEL0HIGH N1_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUX1_2 T02 SEL0LOW N1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUX1_3 T03 SEL0HIGH N1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUX1_4 T04 SEL0LOW N1_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUX1_5 T05 SEL0HIGH N1_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUX1_6 T06 SEL0LOW N1_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUX1_7 T07 SEL0HIGH N1_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUX1_8 T08 SEL0LOW N1_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUX1_9 T09 SEL0HIGH N1_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUX1_10 T10 SEL0LOW N1_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUX1_11 T11 SEL0HIGH N1_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUX1_12 T12 SEL0LOW N1_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUX1_13 T13 SEL0HIGH N1_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUX1_14 T14 SEL0LOW N1_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUX1_15 T15 SEL0HIGH N1_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* select TRIM1
XMUX2_0 N1_0 TRIM1B N2_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUX2_1 N1_1 TRIM1 N2_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUX2_2 N1_2 TRIM1B N2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUX2_3 N1_3 TRIM1 N2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUX2_4 N1_4 TRIM1B N2_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUX2_5 N1_5 TRIM1 N2_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUX2_6 N1_6 TRIM1B N2_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUX2_7 N1_7 TRIM1 N2_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* select TRIM2
XMUX3_0 N2_0 TRIM2B N3_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUX3_1 N2_1 TRIM2 N3_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUX3_2 N2_2 TRIM2B N3_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUX3_3 N2_3 TRIM2 N3_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* select TRIM3, and open the mux output in power-down
XMUX4_0 N3_0 SELLOW TAP VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUX4_1 N3_1 SELHIGH TAP VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SEL0LOW = not (TRIM0 or MUXOFF), SEL0HIGH = not (TRIM0B or MUXOFF)
XPSEL0LOWA SEL0LOWP TRIM0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPSEL0LOWB SEL0LOW MUXOFF SEL0LOWP VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNSEL0LOWA SEL0LOW TRIM0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNSEL0LOWB SEL0LOW MUXOFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPSEL0HIGHA SEL0HIGHP TRIM0B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPSEL0HIGHB SEL0HIGH MUXOFF SEL0HIGHP VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNSEL0HIGHA SEL0HIGH TRIM0B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNSEL0HIGHB SEL0HIGH MUXOFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SELLOW = not (TRIM3 or MUXOFF), SELHIGH = not (TRIM3B or MUXOFF)
XPSELLOWA SELLOWP TRIM3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, sized as the trim inverters
XPSELLOWB SELLOW MUXOFF SELLOWP VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNSELLOWA SELLOW TRIM3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNSELLOWB SELLOW MUXOFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPSELHIGHA SELHIGHP TRIM3B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPSELHIGHB SELHIGH MUXOFF SELHIGHP VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNSELHIGHA SELHIGH TRIM3B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNSELHIGHB SELHIGH MUXOFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Power-down order, each step started by the one before it. At release PARK falls, the foot switch closes, and the
* mux closes only once the foot is sensed low. At entry the mux opens, PARK rises once both selects are low, and only
* then does the foot switch open and the clamp lift the foot.
* sense the foot, low threshold
XPFOOTLOW FOOTLOW FOOT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so FOOTLOW rises late and only below 0.69 to 0.87 V
XNFOOTLOW FOOTLOW FOOT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MUXOFF = not (PDB and FOOTLOW)
XPMUXOFFA MUXOFF PDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPMUXOFFB MUXOFF FOOTLOW VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNMUXOFFA MUXOFF PDB MUXOFFN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNMUXOFFB MUXOFFN FOOTLOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* MUXOPEN = not (SELLOW or SELHIGH)
XPMUXOPENA MUXOPENP SELLOW VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPMUXOPENB MUXOPEN SELHIGH MUXOPENP VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNMUXOPENA MUXOPEN SELLOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNMUXOPENB MUXOPEN SELHIGH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PARK = PD and MUXOPEN
XPPARKA PARKB PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPPARKB PARKB MUXOPEN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNPARKA PARKB PD PARKN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNPARKB PARKN MUXOPEN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNPARK PARK PARKB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPPARK PARK PARKB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FOOTON = not PARK
XNFOOTON FOOTON PARK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPFOOTON FOOTON PARK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire load
Cw_S1 S1 VSS 5f
Cw_S2 S2 VSS 5f
Cw_S3 S3 VSS 5f
Cw_T00 T00 VSS 5f
Cw_T01 T01 VSS 2f
Cw_T02 T02 VSS 2f
Cw_T03 T03 VSS 2f
Cw_T04 T04 VSS 2f
Cw_T05 T05 VSS 2f
Cw_T06 T06 VSS 2f
Cw_T07 T07 VSS 2f
Cw_T08 T08 VSS 2f
Cw_T09 T09 VSS 2f
Cw_T10 T10 VSS 2f
Cw_T11 T11 VSS 2f
Cw_T12 T12 VSS 2f
Cw_T13 T13 VSS 2f
Cw_T14 T14 VSS 2f
Cw_T15 T15 VSS 2f
Cw_FOOT FOOT VSS 3f
Cw_CMID CMID VSS 5f
Cw_PDB PDB VSS 3f
Cw_TRIM0B TRIM0B VSS 3f
Cw_TRIM1B TRIM1B VSS 3f
Cw_TRIM2B TRIM2B VSS 3f
Cw_TRIM3B TRIM3B VSS 3f
Cw_N1_0 N1_0 VSS 1f
Cw_N1_1 N1_1 VSS 1f
Cw_N1_2 N1_2 VSS 1f
Cw_N1_3 N1_3 VSS 1f
Cw_N1_4 N1_4 VSS 1f
Cw_N1_5 N1_5 VSS 1f
Cw_N1_6 N1_6 VSS 1f
Cw_N1_7 N1_7 VSS 1f
Cw_N2_0 N2_0 VSS 2f
Cw_N2_1 N2_1 VSS 2f
Cw_N2_2 N2_2 VSS 2f
Cw_N2_3 N2_3 VSS 2f
Cw_N3_0 N3_0 VSS 3f
Cw_N3_1 N3_1 VSS 3f
Cw_SELLOW SELLOW VSS 2f
Cw_SELHIGH SELHIGH VSS 2f
Cw_SELLOWP SELLOWP VSS 1f
Cw_SELHIGHP SELHIGHP VSS 1f
Cw_SEL0LOW SEL0LOW VSS 3f
Cw_SEL0HIGH SEL0HIGH VSS 3f
Cw_SEL0LOWP SEL0LOWP VSS 1f
Cw_SEL0HIGHP SEL0HIGHP VSS 1f
Cw_FOOTLOW FOOTLOW VSS 1f
Cw_MUXOFF MUXOFF VSS 2f
Cw_MUXOFFN MUXOFFN VSS 1f
Cw_MUXOPEN MUXOPEN VSS 1f
Cw_MUXOPENP MUXOPENP VSS 1f
Cw_PARKB PARKB VSS 1f
Cw_PARKN PARKN VSS 1f
Cw_FOOTON FOOTON VSS 3f

.ends neva_divider

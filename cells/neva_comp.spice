* NEVA-BIAS regulation comparator

.subckt neva_comp VFB VREF IBIAS PD PARK EN VDD VSS

* power-down complement
XNPDB PDB PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPPDB PDB PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Feed the input pair's reference side through an RC filter. A step of the input pair's tail, as TAP jumps at
* release or the bias starts or stops, then moves VREFI and reaches the pin only as a spread current; joined
* directly, it moved the pin by 35 to 65 mV.
XRVREF VREF VREFI VSS sky130_fd_pr__res_xhigh_po w=0.35 l=13.5 $ 100 kOhm, 0.22 us with CVREF
XCVREF VREFI VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF

* park the input at VREFI in power-down
* PARK comes from the divider and rises only once its mux is open, and falls at release before the foot and the mux
* move, so TAP is never joined to VREF while the mux conducts.
XNPARKB PARKB PARK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPPARKB PARKB PARK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNPARK VFB PARK VREFI VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, only holds the 0.28 pF input
XPPARK VFB PARKB VREFI VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Pull an open VREF pin low, so the comparator then reads the output as high and holds the pump off instead of
* regulating to a floating reference. When running, the sink costs 0.5 mV across the 10 kOhm source, which trim
* removes. In power-down the stack takes an open pin to 0.66 to 0.84 V in 50 us with at most 0.1 uA, and the
* running sink takes it the rest of the way after release.
* The stack's gates sit on VREFI, at the pin's level with no current, which keeps them weak and holds the inner
* nodes between VREF and VSS with the stack off. The filter then takes their kick as the inner nodes fall at entry.
* Only the short device at the VSS end switches, which keeps its channel charge small.
XNVREFPDA VREF VREFI VREFPDA VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three 0.42/20 with the gate at the pin's level, 30 to 60 nA from the pin
XNVREFPDB VREFPDA VREFI VREFPDB VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNVREFPDC VREFPDB VREFI VREFPDC VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNVREFPDSW VREFPDC PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* running sink
XNVREFSINKA VREF NBIAS VREFSINK VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two 0.42/15 in series, about 50 nA like the hysteresis sink
XNVREFSINKB VREFSINK NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* IBIAS diode behind its power-down switch
XNIBSW IBIAS PDB NBIAS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, opens the pin in power-down
* The diode is four separate devices, not nf=4, because the kit's bin for a 1 um finger at l=8 gives a negative
* vsat and stops the simulator.
XNBIASD1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 uA at gm/ID 6.6 in all, each as wide as the 0.5 uA sink
XNBIASD2 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBIASD3 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBIASD4 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBIASPARK NBIAS PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PMOS bias from a quarter of IBIAS
XNPBIAS PBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA
XPBIASD PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ gm/ID 9.7, 0.2 V saturation for the tail
XPBIASPARK PBIAS PDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input stage
XPTAIL TAIL PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9 $ 4 uA, eight fingers of the diode
XPINFB MIRROR VFB TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=48 l=2 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ 96 um2, the offset row at 40 samples left no margin at 48; own well at the tail
XPINREF FIRST VREFI TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=48 l=2 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XNLOADA MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long and strongly inverted, 0.9 mV of offset
XNLOADB FIRST MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Hysteresis: about 50 nA is steered onto the side that holds the present state, which moves the trip
* point by 2.5 mV either way.
XNHYSTA HYST NBIAS HYSTS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two 0.42/15 in series, about 50 nA
XNHYSTB HYSTS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNHYSTRUN FIRST RUNR HYST VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNHYSTSTOP MIRROR RUNB HYST VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Clamp the first-stage output near its trip point, so a small overdrive moves it back across in a few
* nanoseconds. The low clamp follows a stack whose lower diode is a load finger at a fraction of its
* current; the high clamp is a PMOS that opens about 0.25 V above the trip point.
* The low clamp draws its current through a 0.5 uA limit. Without it, the clamp carried the whole mirrored tail
* (about 4 uA from VDD) all through start-up, where the tap sits far below VREF; near the trip it carries less.
XPCLAMPREF CLAMPREF PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.15 uA
XNCLAMPTOP CLAMPREF CLAMPREF CLAMPMID VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCLAMPBOT CLAMPMID CLAMPMID VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load finger, sets the low clamp
XNCLAMPPARK CLAMPREF PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPCLAMPLIMIT CLAMPSUPPLY PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.5 uA
XNCLAMPLOW CLAMPSUPPLY CLAMPREF FIRST VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches NCLAMPTOP
XPCLAMPHIGH VSS VSS FIRST FIRST sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ own well, below 20 nA at the trip point

* second stage
XNGAIN RUN FIRST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 3 uA at the load's VGS, short for a light first-stage node
XPLOAD2 RUN PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=2 nf=6 ad=1.305 as=1.74 pd=10.74 ps=14.32 $ 3 uA, six fingers of the diode
XNRUNPARK RUN PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Restore RUN with a Schmitt trigger, so a kick that wiggles RUN near its threshold makes no runt on EN. The
* hysteresis current is steered from the restored levels, so the trip snaps once it starts.
XNSCHA SCHN RUN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, RUN carries 3 uA
XNSCHB RUNB RUN SCHN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNSCHF VDD RUNB SCHN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the upper threshold
XPSCHA SCHP RUN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPSCHB RUNB RUN SCHP VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPSCHF VSS RUNB SCHP VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the lower threshold
* Feed the restored edge back into the first stage, so that the decision regenerates past any kick from the
* input pair, the hysteresis switches or the pump.
XCREGEN FIRST RUNB sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ smallest MIM, about 9 fF against 30 fF on FIRST
XNRUNR RUNR RUNB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPRUNR RUNR RUNB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bias-present detector. A sink mirrored from IBIAS pulls NOBIAS low against a weak always-on pull-up,
* so NOBIAS rises and EN falls when the IBIAS pin is open.
XNDETECT NOBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 1 uA capability
XPLEAK1 LEAK1 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ six 0.42/20 in series, about 0.2 uA, well below the 1 uA sink
XPLEAK2 LEAK2 VSS LEAK1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPLEAK3 LEAK3 VSS LEAK2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPLEAK4 LEAK4 VSS LEAK3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPLEAK5 LEAK5 VSS LEAK4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPLEAK6 NOBIAS VSS LEAK5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* EN = RUN and bias present
XPENA ENP RUNB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPENB EN NOBIAS ENP VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNENA EN RUNB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNENB EN NOBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire load
Cw_PDB PDB VSS 3f
Cw_PARKB PARKB VSS 1f
Cw_NBIAS NBIAS VSS 5f
Cw_PBIAS PBIAS VSS 5f
Cw_TAIL TAIL VSS 3f
Cw_MIRROR MIRROR VSS 3f
Cw_FIRST FIRST VSS 3f
Cw_HYST HYST VSS 1f
Cw_HYSTS HYSTS VSS 1f
Cw_CLAMPREF CLAMPREF VSS 2f
Cw_CLAMPMID CLAMPMID VSS 1f
Cw_CLAMPSUPPLY CLAMPSUPPLY VSS 1f
Cw_RUN RUN VSS 2f
Cw_RUNB RUNB VSS 2f
Cw_RUNR RUNR VSS 1f
Cw_VREFPDA VREFPDA VSS 1f
Cw_VREFPDB VREFPDB VSS 1f
Cw_VREFPDC VREFPDC VSS 1f
Cw_VREFSINK VREFSINK VSS 1f
Cw_SCHN SCHN VSS 1f
Cw_SCHP SCHP VSS 1f
Cw_NOBIAS NOBIAS VSS 2f
Cw_LEAK1 LEAK1 VSS 1f
Cw_LEAK2 LEAK2 VSS 1f
Cw_LEAK3 LEAK3 VSS 1f
Cw_LEAK4 LEAK4 VSS 1f
Cw_LEAK5 LEAK5 VSS 1f
Cw_ENP ENP VSS 1f

.ends neva_comp

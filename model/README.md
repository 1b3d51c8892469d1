# Pump model

`neva_pump.sv` is a real-number model of the regulated pump. It steps the stage nodes once every half clock
period, following the half-cycle nodal model of "On-chip Switched-Capacitor DC-DC converter for CMUT Biasing"
(section 2.2, eqs. 2.11 to 2.17), extended to this ladder. Each of the N stage nodes carries its flyer C_fly and
a top-plate parasitic alpha_T·C_fly to ground. The output node carries the 20 pF load and the divider's
capacitance, and between steps it decays through the 8 MOhm load in parallel with the divider string.

The model takes no C_PMP. In the closed form, C_PMP = A(N)·C_fly (eq. 2.7) stands for the charge that the inner
nodes hold as the output rises, and the nodal model carries those nodes itself. Note that the specification and
the wording of the locked row model_agreement name C_PMP among the model's inputs. The model bench fits a C_PMP
from the open core's start-up and prints it (`c_pmp_pf`), but nothing reads it.

## Block figures

The model bench (`benches/model.py`) runs these block simulations at the corner and passes their figures to the
model:

| model input | block simulation |
|---|---|
| vt_current0 to 3, vt_drop0 to 3 | four metered copies of the one-stage transfer (2, 8, 30 and 60 uA nominal), V_T where the last transfer half period ends and the current of that period |
| c_fly, alpha_t | the core deck on the extracted core: C_fly from a reference flyer's charge for a 1 V step, alpha_T as the mean over the stage nodes of each node's step against its own rail |
| e_cycle | the held core, energy a cycle of the drivers and clock generator less the top-plate part |
| trip_up, trip_down, delay_off, delay_on, t_wake, i_comp_on, i_comp_off | divider and comparator on a slow and a fast ramp, and after power-down release |
| c_out, r_load | the 20 pF and 8 MOhm load with the divider's capacitance and string resistance |

## Half-cycle step

When a phase rises, every node on that rail steps by VDD/(1 + alpha_T) and every node on the other rail falls by
the same amount. Each diode whose forward drop then exceeds V_T shares charge between its two nodes until the
drop is V_T. The drop depends on the charge q that the diode moves, through the stage current q/T. The
one-stage transfer bench gives the drop at the end of a half period at four stage currents, each read from a meter
in series with the diode over that same clock period, and the model takes V_T as straight between those points and
beyond the outer ones. The share is then solved exactly on the segment where it lands.

The input diode charges node 1 from VDD, and the supply pays VDD·q for it. A driver that lifts a flyer's bottom
plate pays VDD·C_fly·(VDD − ΔV_top) over that half period, so the top-plate parasitic costs energy as it does in
the circuit. The drivers' own switched capacitance, the bottom plates, the rails and the clock generator are one
energy per cycle, read from the held-core run.

The clock gate follows neva_clkgen. After power-down, P1 rises at release and holds until EN arrives. Then P2
runs in every clock-high half in which the latched EN is high, and P1 runs in every clock-low half. With EN low
the ladder rests with P1 high. The comparator switches off when the output steps above the upper trip point, and
on where the decay crosses the lower one. The gate sees each change after the measured delay of its direction.
The comparator's current in each state, IBIAS included, is charged to the supply every half period. The model
uses no timing construct, and time is a real that grows by one half period a step.

## Parameters

The testbench `neva_model_tb.sv` reads every parameter as a plusarg (for example `+vt_drop0=0.96`), with typical
values where none is given.

| plusarg | meaning | unit |
|---|---|---|
| vdd | supply | V |
| t_half | half clock period | s |
| c_fly, alpha_t | flyer and its top-plate ratio | F, 1 |
| c_load, c_out | load capacitor, and all capacitance on the output | F |
| r_load | 8 MOhm in parallel with the divider string | Ohm |
| vt_current0 to 3, vt_drop0 to 3 | transfer points, stage current and V_T, rising in current | A, V |
| trip_up, trip_down | comparator trip points on the output | V |
| delay_off, delay_on | delay from the output's crossing to EN falling and rising; a small negative value is a lead of the divider's tap | s |
| t_wake | EN after PD release from a long power-down | s |
| i_comp_on, i_comp_off | comparator and bias current with EN high and low | A |
| e_cycle | drivers and clock generator, energy a clock cycle | J |
| v_target, vt_shift | start-up level, and the V_T shift of the two extra instances | V |
| ticks, cycles, strict | half periods to run, limit cycles to average, and whether an unreached target fails | 1 |

It prints `name = number` lines: `t_7v2_us` at V_T and at V_T ± vt_shift, `eff_pct`, the energy of each branch
up to 7.2 V (`e_load_nj`, `e_pump_nj`, `e_drive_nj`, `e_comp_nj`), and the limit cycle's `vout_mean_v` and
`ripple_pp_pct` over the last ten cycles.

## Checks

The testbench also runs five ideal ladders and a set of diode shares, and exits non-zero on any miss. The
closed-form ladders have no load and start with every node at VDD:

| check | reference | tolerance |
|---|---|---|
| closed_form_cycles_30 to _90 | cycles to 30 to 90 % of the swing, eqs. 2.5 and 2.6 with C_PMP = A(N)·C_fly (eq. 2.7), V_T = 0, alpha_T = 0 | 3 % plus one cycle |
| closed_form_alpha_cycles_30 to _90 | the same with alpha_T = 0.05, so V_inf uses VDD/(1 + alpha_T) and beta the node capacitance (1 + alpha_T)·C_fly | 2 % plus one cycle |
| closed_form_vt_cycles_30 to _90 | the same with a flat V_T of 1 V | 3 % plus one cycle |
| closed_form_output, closed_form_alpha_output, closed_form_vt_output | output on every cycle against eq. 2.5 | 2 % of the swing |
| open_loop_output | V_inf = N·(VDD/(1 + alpha_T) − V_T) + VDD − V_T at V_T = 1 V, alpha_T = 0.05 | 1 mV |
| ideal_efficiency | eq. 2.9 with C_fly/C_L = 1/400 | 2 % |
| diode_share_0 to _5 | the drop left after a share against V_T at the current that it moved, on every segment of a test curve, and no charge below V_T | 1 uV |

alpha_T takes about 5 % off the cycle count, so the tighter tolerance of the alpha_T ladder fails a model whose
node capacitance leaves out the top plate. The flat-V_T ladder starts with its inner nodes below their profile and
reaches 30 % one to two cycles late, which is why it keeps the wider tolerance.

Run `make model-test` to build the model and run these checks with typical values. The model bench
(`signoff sim signoff/neva_bias.toml model --corner CORNER`) builds its own copy in the run folder and feeds it
from the block runs at that corner.

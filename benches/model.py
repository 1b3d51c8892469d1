"""Pump model fed from block simulations, against the transistor start-up"""

import os
import re
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import model  # noqa: E402
from measure.post import COLUMNS, startup  # noqa: E402
from measure.spice import Corner, run  # noqa: E402
from measure.waveform import MeasureError, first_crossing, integral, read_table  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STAGES = 5
PERIOD_S = 100e-9
LOAD_F = 20e-12
LEAK_OHM = 8e6
TARGET_V = 7.2

# Transfer currents of the one-stage bench, from regulation to the first cycles of start-up
TRANSFER_CURRENTS_A = (2e-6, 8e-6, 30e-6, 60e-6)
MEASURE_AFTER_S = 4.85e-6

# Open core: output samples of cycles 10, 30 and 50 after release, and two held windows of ten cycles
CORE_RELEASE_S = 100e-9
FIT_CYCLES = (10, 30, 50)
HELD_WINDOWS = ((3.125e-6, 4.125e-6), (4.125e-6, 5.125e-6))
STATIC_BEFORE_S = 15e-9
STATIC_AFTER_S = 200e-9
REFERENCE_WINDOW_S = 50e-9

# Comparator deck: release and the windows of its ramps and holds
COMP_RELEASE_S = 52e-6
COMP_WINDOWS = {
    "hold_low": (60.0e-6, 60.6e-6),
    "slow_up": (60.6e-6, 66.6e-6),
    "hold_high": (66.0e-6, 66.6e-6),
    "slow_down": (66.6e-6, 72.6e-6),
    "fast_up": (72.6e-6, 74.2e-6),
    "fast_down": (74.2e-6, 75.8e-6),
    "fast_ramp": (72.75e-6, 73.05e-6),
}
COMP_SUPPLIES = ["i(vcomp_supply)", "i(vbias_supply)"]

# A held window whose energy moves by more than this from the one before has not settled
HELD_SETTLED = 0.05


def log(line):
    print(line, file=sys.stderr, flush=True)


def deck(name, corner, levels, **fields):
    with open(os.path.join(ROOT, "benches", "model", f"{name}.sp")) as handle:
        text = handle.read()
    fields.update(header=corner.header_at(corner.vdd, corner.temp), netlist=corner.netlist,
                  levels=corner.levels_above(levels), root=ROOT,
                  record=os.path.join(corner.folder, f"model_{name}.txt"))
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[a-z_]+@", text)
    if left:
        raise MeasureError(f"{name}.sp: no value for {', '.join(sorted(set(left)))}")
    return text


def simulate(name, corner, levels, columns, **fields):
    started = time.time()
    run(deck(name, corner, levels, **fields), f"model_{name}", corner.folder, log=log)
    table = read_table(os.path.join(corner.folder, f"model_{name}.txt"), ["time"] + columns)
    log(f"model_{name}: {time.time() - started:.0f} s")
    return table


def ladder_prefix(corner):
    """Ladder node prefix: flat in the extracted core, hierarchical in its schematic."""
    with open(corner.netlist) as handle:
        return "xlad_" if re.search(r"\bxlad_n1\b", handle.read(), re.IGNORECASE) else "xlad."


def transfer_parameters(corner):
    # Start each copy near its settled levels, which fall further below the pumped ones as the current grows
    copies, starts, saved = [], [], []
    for k, current in enumerate(TRANSFER_CURRENTS_A):
        copies.append(f"XSTAGE{k} clk pd en u vdd 0 transfer_stage iload={current:g}")
        share = (current - 2e-6) / 28e-6
        starts.append(f".ic v(xstage{k}.a)={{2*vdd-{1 + 0.2 * share:.3f}}} v(xstage{k}.b)={{3*vdd-{1.5 + share:.3f}}} "
                      f"v(xstage{k}.c)={{4*vdd-{2.5 + 2.5 * share:.3f}}}")
        saved += [f"v(xstage{k}.a)", f"v(xstage{k}.b)", f"v(xstage{k}.p1)", f"i(v.xstage{k}.vsense)"]
    table = simulate("transfer", corner, ["neva_clkdrv"], saved, stages="\n".join(copies),
                     starts="\n".join(starts), saved=" ".join(saved))

    # Pair the drop where the last transfer half period ends with the current of that same period
    # The low-current copies settle slowly through their 10 pF reservoir, so their current is read, not assumed.
    half = corner.vdd / 2
    points = []
    for k in range(len(TRANSFER_CURRENTS_A)):
        a, b, clock = f"v(xstage{k}.a)", f"v(xstage{k}.b)", f"v(xstage{k}.p1)"
        current = model.stage_current(table, f"i(v.xstage{k}.vsense)", clock, half, MEASURE_AFTER_S, PERIOD_S)
        points.append((current, model.drop_at_edge(table, a, b, clock, half, MEASURE_AFTER_S)))
    currents, drops = model.transfer_curve(points)
    figures = {}
    for k, (current, drop) in enumerate(zip(currents, drops)):
        figures[f"vt_current{k}_ua"] = 1e6 * current
        figures[f"vt_drop{k}_v"] = drop
    return figures


def core_parameters(corner):
    lad = ladder_prefix(corner)
    nodes = [f"v(xsa.{lad}n1)", f"v(xsa.{lad}n3)", f"v(xsa.{lad}n5)", f"v(xsb.{lad}n2)", f"v(xsb.{lad}n4)"]
    common = [f"v(xsc.{lad}n{k})" for k in range(1, 6)]
    columns = (["v(vout)", "v(vdd_held)", "i(vheld_supply)", "i(vref)", f"v(xheld.{lad}n1)", f"v(xheld.{lad}n5)",
                f"v(xheld.{lad}mid5)", "v(xsa.ph1)", "v(xsb.ph2)"] + nodes + common)
    table = simulate("core", corner, [], columns, lad=lad, stages=STAGES)
    t = table["time"]

    def step(name):
        return float(np.interp(STATIC_AFTER_S, t, table[name]) - np.interp(STATIC_BEFORE_S, t, table[name]))

    # alpha_T of each stage node against its own rail
    alphas = []
    for k, node in enumerate(nodes, start=1):
        rail = "v(xsa.ph1)" if k % 2 == 1 else "v(xsb.ph2)"
        alphas.append(model.alpha_from_steps(step(rail), step(node), step(f"v(xsc.{lad}n{k})")))
    nodes_by_stage = sorted(zip([1, 3, 5, 2, 4], alphas))

    # C_fly from the reference flyer's charge for a 1 V step
    c_fly = -integral(t, table["i(vref)"], t[0], REFERENCE_WINDOW_S)
    if not 0.5e-12 < c_fly < 5e-12:
        raise MeasureError(f"reference flyer reads {1e12 * c_fly:.3f} pF")

    # C_PMP from the open-loop recursion at the 4 MOhm load
    alpha_t = float(np.mean(alphas))
    samples = [float(np.interp(CORE_RELEASE_S + 40e-9 + j * PERIOD_S, t, table["v(vout)"])) for j in FIT_CYCLES]
    beta, v_inf = model.recursion_fit(*samples, FIT_CYCLES[1] - FIT_CYCLES[0])
    c_out = model.output_capacitance(beta, c_fly, alpha_t, STAGES, PERIOD_S, LEAK_OHM / 2)

    # Drivers' and clock generator's energy a cycle, less the top-plate part that the model counts itself
    energies = [model.cycle_energy(table, "i(vheld_supply)", corner.vdd, start, stop, PERIOD_S)
                for start, stop in HELD_WINDOWS]
    if abs(energies[1] - energies[0]) > HELD_SETTLED * energies[1]:
        raise MeasureError(f"held core energy a cycle moves from {1e12 * energies[0]:.3f} to "
                           f"{1e12 * energies[1]:.3f} pJ: not settled")
    top_plates = model.top_plate_energy(STAGES, c_fly, alpha_t, corner.vdd)
    overhead = energies[1] - top_plates
    if overhead <= 0:
        raise MeasureError(f"held core energy {1e12 * energies[1]:.3f} pJ a cycle is below the top-plate part "
                           f"{1e12 * top_plates:.3f} pJ")
    figures = {f"alpha_t{stage}": value for stage, value in nodes_by_stage}
    figures.update({
        "alpha_t": alpha_t,
        "c_fly_pf": 1e12 * c_fly,
        "c_pmp_pf": 1e12 * (c_out - LOAD_F),
        "a_of_n_measured": (c_out - LOAD_F) / c_fly,
        "a_of_n": model.a_of_n(STAGES),
        "v_inf_fit_v": v_inf,
        "e_held_cycle_pj": 1e12 * energies[1],
        "e_top_plate_cycle_pj": 1e12 * top_plates,
        "e_cycle_pj": 1e12 * overhead,
        "held_n5_v": float(np.interp(HELD_WINDOWS[1][1], t, table[f"v(xheld.{lad}n5)"])),
    })
    return figures


def comp_parameters(corner):
    columns = ["v(vout)", "v(en)", "v(pd)", "v(vdd)", "i(vout)"] + COMP_SUPPLIES
    table = simulate("comp", corner, [], columns)
    t = table["time"]
    half = corner.vdd / 2
    windows = COMP_WINDOWS

    # EN after a long power-down, with the output at 0 V
    released = first_crossing(t, table["v(pd)"], half, "fall")
    enabled = first_crossing(t, table["v(en)"], half, "rise", after=COMP_RELEASE_S)
    if released is None or enabled is None or enabled > windows["hold_low"][0]:
        raise MeasureError("EN does not rise after PD release with the output at 0 V")

    # Trip points and delays from slow and fast ramps
    up_slow = model.edge_level(table, "v(en)", half, "fall", *windows["slow_up"])
    up_fast = model.edge_level(table, "v(en)", half, "fall", *windows["fast_up"])
    down_slow = model.edge_level(table, "v(en)", half, "rise", *windows["slow_down"])
    down_fast = model.edge_level(table, "v(en)", half, "rise", *windows["fast_down"])
    trip_up, delay_off = model.trip_and_delay(up_slow, up_fast)
    trip_down, delay_on = model.trip_and_delay(down_slow, down_fast)
    if trip_down >= trip_up:
        raise MeasureError(f"trip points {trip_down:.4f} V down and {trip_up:.4f} V up leave no hysteresis")

    # Comparator and bias current with EN high and with EN low
    i_on = model.mean_current(table, COMP_SUPPLIES, *windows["hold_low"])
    i_off = model.mean_current(table, COMP_SUPPLIES, *windows["hold_high"])

    # Divider resistance on the held output, its capacitance on the fast ramp
    v_low = float(np.mean(table["v(vout)"][(t >= windows["hold_low"][0]) & (t <= windows["hold_low"][1])]))
    i_low = model.mean_current(table, ["i(vout)"], *windows["hold_low"])
    r_divider = v_low / i_low
    ramp = (t >= windows["fast_ramp"][0]) & (t <= windows["fast_ramp"][1])
    slope = float(np.polyfit(t[ramp], table["v(vout)"][ramp], 1)[0])
    v_ramp = float(np.mean(table["v(vout)"][ramp]))
    i_ramp = model.mean_current(table, ["i(vout)"], *windows["fast_ramp"])
    c_divider = (i_ramp - v_ramp / r_divider) / slope
    if not 0 < c_divider < 5e-12 or not 1e6 < r_divider < 100e6:
        raise MeasureError(f"divider reads {1e-6 * r_divider:.3f} MOhm and {1e12 * c_divider:.3f} pF")
    return {
        "trip_up_v": trip_up,
        "trip_down_v": trip_down,
        "delay_off_ns": 1e9 * delay_off,
        "delay_on_ns": 1e9 * delay_on,
        "t_wake_us": 1e6 * (enabled - released),
        "i_comp_on_ua": 1e6 * i_on,
        "i_comp_off_ua": 1e6 * i_off,
        "r_divider_mohm": 1e-6 * r_divider,
        "c_divider_pf": 1e12 * c_divider,
    }


def transistor_startup(corner):
    table = simulate("startup", corner, ["neva_core", "neva_bias"], COLUMNS[1:] + ["v(pd)"])
    figures = startup(table)
    if "eff_pct" not in figures:
        raise MeasureError(f"the transistor output stays below {TARGET_V} V")
    return figures


def vt_plusargs(transfer):
    arguments = {}
    for k in range(len(TRANSFER_CURRENTS_A)):
        arguments[f"vt_current{k}"] = 1e-6 * transfer[f"vt_current{k}_ua"]
        arguments[f"vt_drop{k}"] = transfer[f"vt_drop{k}_v"]
    return arguments


def model_parameters(corner, transfer, core, comp):
    r_divider = 1e6 * comp["r_divider_mohm"]
    return {
        "vdd": corner.vdd,
        "t_half": PERIOD_S / 2,
        "c_fly": 1e-12 * core["c_fly_pf"],
        "alpha_t": core["alpha_t"],
        "c_load": LOAD_F,
        "c_out": LOAD_F + 1e-12 * comp["c_divider_pf"],
        "r_load": LEAK_OHM * r_divider / (LEAK_OHM + r_divider),
        **vt_plusargs(transfer),
        "trip_up": comp["trip_up_v"],
        "trip_down": comp["trip_down_v"],
        "delay_off": 1e-9 * comp["delay_off_ns"],
        "delay_on": 1e-9 * comp["delay_on_ns"],
        "t_wake": 1e-6 * comp["t_wake_us"],
        "i_comp_on": 1e-6 * comp["i_comp_on_ua"],
        "i_comp_off": 1e-6 * comp["i_comp_off_ua"],
        "e_cycle": 1e-12 * core["e_cycle_pj"],
        "v_target": TARGET_V,
    }


def main():
    started = time.time()
    corner = Corner()
    log(f"model: {corner.name}, {corner.vdd:g} V, {corner.temp:g} C")
    binary = model.build(os.path.join(corner.folder, "model"), STAGES, log=log)

    # Block simulations at the corner
    transfer = transfer_parameters(corner)
    core = core_parameters(corner)
    comp = comp_parameters(corner)

    # Model run, then the transistors
    figures = model.run(binary, model_parameters(corner, transfer, core, comp), log=log)
    reference = transistor_startup(corner)

    print(f"startup_err_pct = {model.startup_error_pct(figures['t_7v2_us'], reference['t_7v2_us']):.6g}")
    for name in ["t_7v2_us", "t_7v2_vt_low_us", "t_7v2_vt_high_us", "vt_shift_v", "eff_pct", "vout_mean_v",
                 "ripple_pp_pct"]:
        print(f"{name} = {figures[name]:.6g}")
    print(f"t_7v2_transistor_us = {reference['t_7v2_us']:.6g}")
    print(f"eff_transistor_pct = {reference['eff_pct']:.6g}")
    print(f"e_vdd_transistor_nj = {reference['e_vdd_nj']:.6g}")
    print(f"e_ibias_transistor_nj = {reference['e_ibias_nj']:.6g}")
    for name, value in {**transfer, **core, **comp}.items():
        print(f"{name} = {value:.6g}")
    for name, value in figures.items():
        if name.startswith("e_") or name == "supply_energy_nj":
            print(f"{name} = {value:.6g}")
    log(f"model: {time.time() - started:.0f} s in all")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

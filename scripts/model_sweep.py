"""Pump model sweep over stages, flyer, supply and temperature"""

import argparse
import importlib.util
import os
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import model  # noqa: E402
from measure.spice import Corner  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

CONFIG = "signoff/neva_bias.toml"
STAGES = (4, 5, 6)
FLYERS_PF = (1.0, 1.4, 2.0, 2.8)
SUPPLIES = (3.0, 3.3, 3.6)
TEMPERATURES = (-10.0, 27.0, 70.0)
NOMINAL = (3.3, 27.0)
BLOCKS = ("neva_clkgen", "neva_divider", "neva_comp")

# The tt corner's header as the sign-off writes it, with the kit's fast include list
HEADER = """* tt sweep point
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
{includes}
.option seed=1
.temp 27
.param vdd=3.3
.param vref=1.2
"""
# Without the kit's compatibility mode ngspice reads the SKY130 models wrongly and quietly
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
KIT_FILES = [
    "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
    "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice", "corners/tt.spice", "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice",
]


def log(line):
    print(line, file=sys.stderr, flush=True)


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def prepare(folder):
    """Header and netlist of the tt process, with neva_core extracted as the sign-off has it."""
    os.makedirs(folder, exist_ok=True)
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
    missing = [name for name in KIT_FILES if not os.path.exists(os.path.join(kit, name))]
    if missing:
        raise MeasureError(f"the kit lacks {', '.join(missing)} under {kit}")
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(HEADER.format(includes="\n".join(f".include {kit}/{name}" for name in KIT_FILES)))

    # Extract the drawn core and put the leaf blocks beside it
    log("sweep: extracting neva_core")
    result = subprocess.run(["signoff", "extract", CONFIG, "neva_core"], cwd=ROOT, capture_output=True, text=True)
    extracted = os.path.join(ROOT, "build", "extracted", "neva_core.spice")
    if result.returncode != 0 or not os.path.exists(extracted):
        raise MeasureError(f"signoff extract failed: {(result.stdout + result.stderr).strip()[-500:]}")
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        for path in [extracted] + [os.path.join(ROOT, "cells", f"{name}.spice") for name in BLOCKS]:
            with open(path) as part:
                handle.write(part.read() + "\n")
    return header, netlist


def corner_at(header, netlist, folder, vdd, temp):
    name = f"tt_{vdd:g}v_{temp:g}c".replace(".", "v").replace("-", "m")
    place = os.path.join(folder, name)
    os.makedirs(place, exist_ok=True)
    with open(os.path.join(place, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    environ = {"SIGNOFF_CORNER": name, "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temp),
               "SIGNOFF_VREF": "1.2", "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": place}
    return Corner(environ)


def model_figures(binary, parameters):
    figures = model.run(binary, dict(parameters, strict=0), log=lambda line: None, required=("t_7v2_us",))
    return figures


def cell(figures, name, digits):
    if not figures.get("reached"):
        return "not in 400 us" if name == "t_7v2_us" else ""
    return f"{figures[name]:.{digits}f}" if name in figures else ""


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with local changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/model_sweep.md")
    parser.add_argument("--folder", default="build/model_sweep")
    args = parser.parse_args(argv)
    started = time.time()
    folder = os.path.join(ROOT, args.folder)
    bench = load_bench()
    header, netlist = prepare(folder)

    # Block runs at each supply and temperature
    conditions = {}
    for vdd in SUPPLIES:
        for temp in TEMPERATURES:
            corner = corner_at(header, netlist, folder, vdd, temp)
            log(f"sweep: blocks at {vdd:g} V, {temp:g} C")
            conditions[(vdd, temp)] = (corner, bench.transfer_parameters(corner), bench.core_parameters(corner))
    nominal_corner = conditions[NOMINAL][0]
    log("sweep: comparator at 3.3 V, 27 C")
    comp = bench.comp_parameters(nominal_corner)

    # Model builds for each stage count
    binaries = {stages: model.build(os.path.join(folder, "model"), stages, log=log) for stages in STAGES}

    # Stage count and flyer at 3.3 V and 27 C
    corner, transfer, core = conditions[NOMINAL]
    by_flyer = {}
    for stages in STAGES:
        for flyer in FLYERS_PF:
            parameters = bench.model_parameters(corner, transfer, core, comp)
            parameters["c_fly"] = 1e-12 * flyer
            log(f"sweep: model, N = {stages}, C_fly = {flyer:g} pF")
            by_flyer[(stages, flyer)] = model_figures(binaries[stages], parameters)

    # Supply and temperature at N = 5 with the measured flyer
    by_condition = {}
    for (vdd, temp), (corner, transfer, core) in conditions.items():
        parameters = bench.model_parameters(corner, transfer, core, comp)
        log(f"sweep: model at {vdd:g} V, {temp:g} C")
        by_condition[(vdd, temp)] = (model_figures(binaries[5], parameters), transfer, core)

    write(args.out, by_flyer, by_condition, conditions[NOMINAL][2], comp, time.time() - started)
    log(f"sweep: wrote {args.out} in {time.time() - started:.0f} s")
    return 0


def write(path, by_flyer, by_condition, nominal_core, comp, seconds):
    lines = [
        "# Pump model sweep",
        "",
        "This file is generated by `scripts/model_sweep.py` (`make model-sweep`); do not edit it by hand. "
        f"It was written at commit {commit()} by `make model-sweep`, which took {seconds / 60:.0f} minutes on one core.",
        "",
        "Every point is the real-number model of the pump, not a transistor run. The block benches of the model "
        "bench (one-stage transfer and open core, with neva_core extracted) were run at the tt process at each "
        "supply and temperature, and give V_T, alpha_T, C_fly and the drivers' energy a cycle. The divider and "
        "comparator were run once, at 3.3 V and 27 C, and serve every point. The load is 20 pF with 8 MOhm and "
        "the divider, and start-up begins after a long power-down with the output at 0 V.",
        "",
        "## Stage count and flyer",
        "",
        "These points use the blocks at 3.3 V and 27 C. A flyer other than the drawn one keeps the measured "
        f"alpha_T ({nominal_core['alpha_t']:.4f}) and the drivers' energy a cycle "
        f"({nominal_core['e_cycle_pj']:.2f} pJ), so the parasitics scale with the flyer and the drivers do not. "
        f"The drawn flyer is {nominal_core['c_fly_pf']:.3f} pF.",
        "",
        "| N | C_fly (pF) | t_7v2 (us) | efficiency (%) | mean output (V) | ripple (% of 8.0 V) |",
        "|---|---|---|---|---|---|",
    ]
    for (stages, flyer), figures in by_flyer.items():
        lines.append(f"| {stages} | {flyer:g} | {cell(figures, 't_7v2_us', 2)} | {cell(figures, 'eff_pct', 2)} | "
                     f"{cell(figures, 'vout_mean_v', 3)} | {cell(figures, 'ripple_pp_pct', 2)} |")
    lines += [
        "",
        "## Supply and temperature",
        "",
        "These points use N = 5 and the flyer measured at each point.",
        "",
        "| VDD (V) | T (C) | V_T at the lowest / highest stage current (V at uA) | alpha_T | C_fly (pF) | "
        "drivers a cycle (pJ) | t_7v2 (us) | "
        "efficiency (%) | mean output (V) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for (vdd, temp), (figures, transfer, core) in by_condition.items():
        lines.append(f"| {vdd:g} | {temp:g} | {transfer['vt_drop0_v']:.3f} at {transfer['vt_current0_ua']:.1f} / "
                     f"{transfer['vt_drop3_v']:.3f} at {transfer['vt_current3_ua']:.1f} | "
                     f"{core['alpha_t']:.4f} | {core['c_fly_pf']:.3f} | "
                     f"{core['e_cycle_pj']:.2f} | {cell(figures, 't_7v2_us', 2)} | {cell(figures, 'eff_pct', 2)} | "
                     f"{cell(figures, 'vout_mean_v', 3)} |")
    lines += [
        "",
        "The comparator figures used at every point are: trip points "
        f"{comp['trip_down_v']:.4f} and {comp['trip_up_v']:.4f} V, delays {comp['delay_on_ns']:.0f} ns on and "
        f"{comp['delay_off_ns']:.0f} ns off, {comp['i_comp_on_ua']:.2f} and {comp['i_comp_off_ua']:.2f} uA with EN "
        f"high and low, EN {1e3 * comp['t_wake_us']:.0f} ns after release, divider "
        f"{comp['r_divider_mohm']:.3f} MOhm and {comp['c_divider_pf']:.3f} pF.",
        "",
    ]
    with open(os.path.join(ROOT, path), "w") as handle:
        handle.write("\n".join(lines))


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"sweep: {error}", file=sys.stderr)
        sys.exit(1)

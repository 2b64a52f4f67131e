#!/usr/bin/env python3
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import fit_model  # noqa: E402
from guevo import measure, ngspice  # noqa: E402
from guevo.ngspice import expand  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
COSIM = ROOT / "build/cosim/guevo_cal_cosim.so"
TABLE = ROOT / "model/guevo_osc_params.svh"

STEP = "0.2n"                    # step cap of the sweeps and the sixth step

# SWEEP
# The reference code sits near the held codes of every corner (13 to 42), and
# the other codes straddle the search's decisions there and the two carries.
REFERENCE_CODE = 28
CODES = [REFERENCE_CODE, 0, 13, 15, 16, 31, 32, 42, 63]
FIRST_SLOT = 1.0e-6              # wake and the reference code
SLOT = 0.7e-6
SETTLE = 0.1e-6                  # then eight periods are skipped as well
WAKE = 0.4e-6
SUPPLY_ENDS = (1.62, 1.98)
TEMPERATURE_ENDS = (-20.0, 85.0)
MIDDLE_SUPPLY = 1.8
MIDDLE_TEMPERATURE = 27.0

# SIXTH STEP
PRESET_RELEASE = 1.1e-6          # mid ref_clk period, after en has passed the synchroniser
SIXTH_STOP = 12e-6
COUNT_BEFORE_END = 50e-9         # the count is read this long before the search flag falls
CLK32_SETTLE = 0.2e-6
TARGET_HZ = 16e6


class Failure(Exception):
    pass


# DECKS

def deck_head(title):
    kit = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    return [f"* {title}",
            ".options trtol=7",
            f'.include "{os.environ["SIGNOFF_HEADER"]}"',
            f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
            f'.include "{kit}"',
            *expand("spice/guevo_clkgen.spice"),
            *expand("bench/frame.inc")]


def deck_tail():
    return [*expand("bench/cpu.inc"), ".end"]


def pwl(levels, edges):
    """A PWL text of levels that change at the given times with 0.2 ns edges."""
    points = [f"0 {levels[0]}"]
    for level_before, level, time in zip(levels, levels[1:], edges):
        if level != level_before:
            points.append(f"{time * 1e9:.1f}n {level_before} {time * 1e9 + 0.2:.1f}n {level}")
    return "PWL(" + " ".join(points) + ")"


def slots(codes, first=FIRST_SLOT, slot=SLOT):
    starts = [0.0, first]
    while len(starts) < len(codes):
        starts.append(starts[-1] + slot)
    stops = starts[1:] + [starts[-1] + slot]
    return list(zip(codes, starts, stops))


def end_points(centre, ends, middle):
    """The two other conditions of a sweep: both ends, or the far end and the middle."""
    others = [value for value in ends if value != centre]
    return others if len(others) == 2 else others + [middle]


def sweep_deck(codes, supplies, temperatures, first=FIRST_SLOT, slot=SLOT, step=STEP):
    vdd = float(os.environ["SIGNOFF_VDD"])
    plan = slots(codes, first, slot)
    lines = deck_head("Guevo clk32 against trim code, supply and temperature")
    lines += ["", "* TRIM SEQUENCE", "* The bits follow the bench supply, as the logic's drivers would."]
    for bit in range(6):
        levels = [(code >> bit) & 1 for code in codes]
        lines += [f"Vbit{bit} bit{bit} 0 {pwl(levels, [start for _, start, _ in plan[1:]])}",
                  f"Bt{bit} t{bit}_drv 0 V = v(vbench) * v(bit{bit})",
                  f"Rt{bit} t{bit}_drv t{bit} 200"]
    lines += ["", "Ven en_unit 0 PWL(0 0 20n 0 20.2n 1)", "",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save v(clk32)",
              f"tran {step} {plan[-1][2] * 1e9:.1f}n", "wrdata sweep_codes.dat v(clk32)"]

    # Every other run is one wake at the reference code, the first slot's.
    for number, supply in enumerate(supplies):
        lines += [f"alter vdd dc = {supply}", f"alter vbench dc = {supply}",
                  f"tran {step} {first * 1e9:.1f}n", f"wrdata sweep_supply{number}.dat v(clk32)"]
    lines += [f"alter vdd dc = {vdd}", f"alter vbench dc = {vdd}"]
    for number, temperature in enumerate(temperatures):
        lines += [f"option temp={temperature}", f"tran {step} {first * 1e9:.1f}n",
                  f"wrdata sweep_temp{number}.dat v(clk32)"]
    lines += [".endc", *deck_tail()]
    return "\n".join(lines) + "\n"


def sixth_deck(bits, best, step=STEP):
    lines = deck_head("Guevo sixth search step on transistors, preset from the model search")
    lines += ["",
              "* LOGIC INPUTS",
              "* cal_start stays low: the preset starts the step.",
              "Ven en_unit 0 PWL(0 0 20n 0 20.2n 1)",
              "Vref ref_drv 0 PULSE(0 {vdd} 1n 200p 200p 124.8n 250n)",
              "Rref ref_drv ref_clk 200",
              "Vstart start_drv 0 0",
              "Rstart start_drv cal_start 200",
              "Vhold hold_drv 0 0",
              "Rhold hold_drv trim_hold 200",
              "",
              "* SIXTH-STEP PRESET",
              f"Vpreset preset_drv 0 PWL(0 {{vdd}} {PRESET_RELEASE * 1e9:.1f}n {{vdd}} "
              f"{PRESET_RELEASE * 1e9 + 0.2:.1f}n 0)"]
    seeds = [f"seed{bit}_drv" for bit in range(4, -1, -1)]
    bests = [f"best{bit}_drv" for bit in range(9, -1, -1)]
    for bit in range(4, -1, -1):
        lines.append(f"Vseed{bit} seed{bit}_drv 0 {'{vdd}' if (bits >> bit) & 1 else 0}")
    for bit in range(9, -1, -1):
        lines.append(f"Vbest{bit} best{bit}_drv 0 {'{vdd}' if (best >> bit) & 1 else 0}")
    lines += [f"Apreset [preset_drv {' '.join(seeds)} {' '.join(bests)}]",
              "+ [d_preset d_seed4 d_seed3 d_seed2 d_seed1 d_seed0 "
              + " ".join(f"d_best{bit}" for bit in range(9, -1, -1)) + "] to_logic",
              "",
              *expand("bench/cosim.inc"),
              "",
              "* SEARCH FLAG AND COUNT",
              "Aseen [d_searching " + " ".join(f"d_count{bit}" for bit in range(9, -1, -1)) + "]",
              "+ [searching " + " ".join(f"count{bit}" for bit in range(9, -1, -1)) + "] from_logic"]
    vectors = ("v(clk32) v(clk_out) v(cal_done) v(searching) " + " ".join(f"v(t{bit})" for bit in range(6))
               + " " + " ".join(f"v(count{bit})" for bit in range(10)))
    # ngspice cuts trtol to 1 in a deck with an XSPICE device; xtrtol restores 7.
    lines += ["", ".control", "set num_threads=1", "set xtrtol=7", "set wr_singlescale", "set wr_vecnames",
              f"save {vectors}",
              f"tran {step} {SIXTH_STOP * 1e9:.1f}n", f"wrdata sixth.dat {vectors}", ".endc", *deck_tail()]
    return "\n".join(lines) + "\n"


# RUNS

def folder():
    return Path(os.environ["SIGNOFF_DIR"])


def run_ngspice(name, deck):
    try:
        return ngspice.run_timed(folder(), name, deck)
    except ngspice.NgspiceError as error:
        raise Failure(str(error)) from None


def load(name):
    return measure.read_wrdata(str(folder() / name))


def sweep(vdd, temp):
    supplies = end_points(vdd, SUPPLY_ENDS, MIDDLE_SUPPLY)
    temperatures = end_points(temp, TEMPERATURE_ENDS, MIDDLE_TEMPERATURE)
    _, cpu = run_ngspice("sweep", sweep_deck(CODES, supplies, temperatures))

    points = []
    waves = load("sweep_codes.dat")
    time, clk32 = measure.vector(waves, "time"), measure.vector(waves, "clk32")
    for code, start, stop in slots(CODES):
        begin = WAKE if start == 0 else start + SETTLE
        points.append({"code": code, "vdd": vdd, "temp": temp,
                       "hz": measure.frequency(time, clk32, vdd, begin, stop)})
    runs = [(f"sweep_supply{number}.dat", supply, temp) for number, supply in enumerate(supplies)]
    runs += [(f"sweep_temp{number}.dat", vdd, temperature) for number, temperature in enumerate(temperatures)]
    for name, supply, temperature in runs:
        waves = load(name)
        hertz = measure.frequency(measure.vector(waves, "time"), measure.vector(waves, "clk32"), supply, WAKE)
        points.append({"code": REFERENCE_CODE, "vdd": supply, "temp": temperature, "hz": hertz})
    return points, cpu


def search_table(corner, params):
    """A copy of the committed table in the run folder with the corner's row replaced by the fitted one."""
    rows = fit_model.read_table(TABLE)
    rows[corner] = params
    fit_model.write_table(folder() / TABLE.name, rows,
                          f"Committed model table with the {corner} row fitted by the cal bench in this folder.")
    return " ".join(fit_model.table_row(fit_model.TABLE_NAMES[corner], params).split())


def model_search(corner, vdd, temp):
    program = folder() / "search.vvp"
    # The run folder comes first on the include path, so the model reads the
    # fitted table and not the committed one.
    build = subprocess.run(["iverilog", "-g2012", "-I", str(folder()), "-I", str(ROOT / "model"), f'-DCORNER="{corner}"',
                            "-o", str(program), str(ROOT / "bench/cal_search.sv"),
                            str(ROOT / "model/guevo_osc.sv"), str(ROOT / "rtl/guevo_cal.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise Failure(f"iverilog: {build.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(program), f"+vdd={vdd}", f"+temp={temp}"],
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder() / "search.log").write_text(log)
    if done.returncode != 0:
        raise Failure(f"vvp exit code {done.returncode} (see search.log)")
    return [line for line in log.split("\n") if line.startswith("search ")]


def check_search_row(lines, corner, vdd, temp):
    """Fails unless the search's model gave the written row's frequency at every code."""
    params = fit_model.read_table(folder() / TABLE.name)[corner]
    for code in range(64):
        printed = field(lines, rf"search model code {code} mhz (\S+)")
        expected = fit_model.model_frequency(params, code, vdd, temp)
        if not printed or abs(float(printed[1]) * 1e6 / expected - 1) > 1e-6:
            raise Failure(f"the model search did not run on the fitted row at code {code} (see search.log)")


def field(lines, pattern):
    for line in lines:
        match = re.match(pattern, line)
        if match:
            return match
    return None


def code_at(waves, index, vdd):
    return sum(int(measure.vector(waves, f"t{bit}")[index] > vdd / 2) << bit for bit in range(6))


def count_at(waves, index, vdd):
    return sum(int(measure.vector(waves, f"count{bit}")[index] > vdd / 2) << bit for bit in range(10))


def sixth_step(bits, best, vdd):
    _, cpu = run_ngspice("sixth", sixth_deck(bits, best))
    waves = load("sixth.dat")
    time = measure.vector(waves, "time")

    _, falls, _ = measure.edges(time, measure.vector(waves, "searching"), vdd)
    falls = falls[falls > PRESET_RELEASE]
    if len(falls) == 0:
        raise Failure("the sixth step never ended")
    ended = falls[0]
    before = int(np.searchsorted(time, ended - COUNT_BEFORE_END))
    result = {"trial": code_at(waves, before, vdd), "count": count_at(waves, before, vdd),
              "code": code_at(waves, len(time) - 1, vdd), "ended_us": ended * 1e6, "cpu": cpu}

    rises, _, _ = measure.edges(time, measure.vector(waves, "cal_done"), vdd)
    result["cal_done"] = bool(np.any(rises >= ended - COUNT_BEFORE_END)) and \
        measure.vector(waves, "cal_done")[-1] > vdd / 2

    # The search flag falls at the deciding edge, where cal_done rises if it does.
    clk_out = measure.vector(waves, "clk_out")
    result["clk_out_hz"] = measure.frequency(time, clk_out, vdd, ended)
    result["clk32_hz"] = measure.frequency(time, measure.vector(waves, "clk32"), vdd, ended + CLK32_SETTLE)
    result["swing_pct"] = 100 * measure.swing(time, clk_out, vdd, ended)
    return result


# MAIN

def main():
    corner = os.environ["SIGNOFF_PROCESS"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    if corner not in fit_model.CORNERS:
        raise Failure(f"the model has no table row for process {corner}")
    if not COSIM.is_file():
        raise Failure(f"no {COSIM.relative_to(ROOT)}: run make cosim first")

    # FIT TO FRESH SWEEPS
    points, sweep_cpu = sweep(vdd, temp)
    data = {"corner": corner, "vdd": vdd, "temp": temp, "c0": REFERENCE_CODE, "points": points}
    (folder() / "sweep.json").write_text(json.dumps(data, indent=1) + "\n")
    params, deviations = fit_model.fit(data)
    fit_model.report(corner, params, deviations)
    print(f"fit_f0_mhz = {params['f0'] / 1e6:.5f}")
    print(f"fit_c0 = {params['c0']:.0f}")
    print(f"fit_alpha = {params['alpha']:.4f}")
    print(f"fit_s_v_per_v = {params['s_v']:.5f}")
    print(f"fit_s_t_per_k = {params['s_t']:.6f}")
    print(f"fit_code_residual_pct = {fit_model.worst(deviations, fit_model.nominal(data)):.4f}")
    print(f"fit_residual_pct = {fit_model.worst(deviations):.4f}")
    print(f"sweep_cpu_s = {sweep_cpu:.1f}")

    # MODEL SEARCH ON THE FITTED ROW
    row = search_table(corner, params)
    print(f"search row {row}")
    lines = model_search(corner, vdd, temp)
    for line in lines:
        if not line.startswith("search model code"):
            print(line)

    check_search_row(lines, corner, vdd, temp)
    preset = field(lines, r"search preset bits (\d+) best_count (\d+)")
    finished = field(lines, r"search done_us (\S+)")
    settled = field(lines, r"search code (\d+)")
    if not preset or not settled:
        raise Failure("the model search printed no preset or no final code (see search.log)")
    bits, best = int(preset[1]), int(preset[2])
    print(f"model_bits = {bits}")
    print(f"model_code = {int(settled[1])}")
    if finished:
        print(f"done_us = {float(finished[1]):.4f}")

    # SIXTH STEP ON TRANSISTORS
    step = sixth_step(bits, best, vdd)
    print(f"sixth step: trial {step['trial']}, count {step['count']}, "
          f"{'kept' if step['code'] == step['trial'] else 'dropped'}, settled code {step['code']}, "
          f"cal_done {'high' if step['cal_done'] else 'low'}, ended at {step['ended_us']:.3f} us")
    print(f"step6_trial = {step['trial']}")
    print(f"step6_count = {step['count']}")
    print(f"step6_kept = {int(step['code'] == step['trial'])}")
    print(f"settled_code = {step['code']}")
    print(f"sixth_cpu_s = {step['cpu']:.1f}")
    print(f"cpu_s = {sweep_cpu + step['cpu']:.1f}")
    print(f"clk_out_mhz = {step['clk_out_hz'] / 1e6:.5f}")
    print(f"swing_pct = {step['swing_pct']:.3f}")

    # Without cal_done there is no calibrated frequency to judge, so the figure is left out.
    if step["cal_done"]:
        print(f"freq_err_pct = {(step['clk_out_hz'] / TARGET_HZ - 1) * 100:.4f}")

    # MODEL AGAINST TRANSISTORS
    model = field(lines, rf"search model code {step['code']} mhz (\S+)")
    if not model:
        raise Failure(f"the model search printed no frequency for code {step['code']}")
    model_hz = float(model[1]) * 1e6
    print(f"clk32_mhz = {step['clk32_hz'] / 1e6:.5f}")
    print(f"model_mhz = {model_hz / 1e6:.5f}")
    print(f"model_gap_pct = {abs(model_hz / step['clk32_hz'] - 1) * 100:.4f}")
    if not finished:
        raise Failure("the model search gave no cal_done")
    if not step["cal_done"]:
        raise Failure("cal_done stayed low after the sixth step")


if __name__ == "__main__":
    # Line by line, so that a run stopped by its time-out keeps what it printed.
    sys.stdout.reconfigure(line_buffering=True)
    try:
        main()
    except (Failure, fit_model.FitError, measure.MeasureError, KeyError, ValueError) as error:
        print(f"cal bench failed: {error}", file=sys.stderr)
        sys.exit(1)

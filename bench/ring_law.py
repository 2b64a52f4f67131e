#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from guevo import ngspice  # noqa: E402

# LAW SWEEP
LAW_SUPPLY = 1.0
LAW_SLOPE_SUPPLY = 0.9
STAGE_COUNTS = list(range(3, 22, 2))
BETAS = [1.0, 2.0, 2.3, 3.0]
BETA = 2.3
LAW_LENGTH = 0.30
LAW_LENGTHS = [0.25, 0.30, 0.35, 0.40, 0.50]
LAW_WIDTH = 2.0

# TARGETS
FREQUENCY = 32e6
RAIL_TARGET = 0.925
RAIL_LIMIT = 1.0
UNIT_CURRENT = 0.3e-6
CODE_UNITS = {0: 80, 28: 108, 63: 143}

# Seven stages. Nine or more would push L below 0.25 um, where the pfet_01v8
# threshold still moves fast with length (0.69 V at 0.15 um, 0.93 V at 0.3 um).
STAGES = 7

# BALANCE
GATE_CAPACITANCE = 8.3e-15  # F per um^2
BALANCE_PASSES = 6
SETTLE = 600e-9
WINDOW = 600e-9


class Failure(Exception):
    pass


def junctions(width):
    return f"ad={{{width}*0.29}} as={{{width}*0.29}} pd={{2*({width}+0.29)}} ps={{2*({width}+0.29)}}"


CPU_SECONDS = []                 # one entry a deck, for the bench's cpu_s


def run_ngspice(name, deck):
    # The CPU-time probe of bench/cpu.inc goes in before the deck's .end.
    body, end = deck.rstrip().rsplit("\n", 1)
    if end.strip().lower() != ".end":
        raise Failure(f"the {name} deck does not end in .end")
    try:
        log, cpu = ngspice.run_timed(os.environ["SIGNOFF_DIR"], name,
                                     "\n".join([body, *ngspice.expand("bench/cpu.inc"), ".end"]) + "\n")
    except ngspice.NgspiceError as error:
        raise Failure(str(error)) from None
    CPU_SECONDS.append(cpu)
    return log


def records(log, tag):
    rows = []
    for line in log.split("\n"):
        if line.startswith(tag + " "):
            fields = line.split()[1:]
            rows.append({key: float(value) for key, value in zip(fields[::2], fields[1::2])})
    return rows


def header_lines():
    return f'.include "{os.environ["SIGNOFF_HEADER"]}"\n'


def cell_lines():
    kit = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    return f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n.include "{kit}"\n'


# Rough unstarved-ring frequency, only to size each run's length and step.
def guess_frequency(stages, length, supply):
    return 55e6 * (7 / stages) * (0.3 / length) ** 2.6 * math.exp((supply - LAW_SUPPLY) / 0.08)


def law_runs():
    runs = [(beta, LAW_LENGTH, LAW_SUPPLY) for beta in BETAS]
    runs += [(BETA, length, LAW_SUPPLY) for length in LAW_LENGTHS if length != LAW_LENGTH]
    runs.append((BETA, LAW_LENGTH, LAW_SLOPE_SUPPLY))
    return runs


def law_deck(runs, stretch):
    lines = ["* unstarved inverter rings", header_lines(),
             f".param lch={LAW_LENGTH} beta={BETA} wn={LAW_WIDTH} supply={LAW_SUPPLY}",
             ".subckt law_inverter in out supply ground",
             f"XN out in ground ground sky130_fd_pr__nfet_01v8 W={{wn}} L={{lch}} {junctions('wn')}",
             f"XP out in supply supply sky130_fd_pr__pfet_01v8 W={{beta*wn}} L={{lch}} {junctions('beta*wn')}",
             ".ends",
             "Vsupply supply 0 {supply}",
             "Vrelease release_source 0 pwl(0 1.8 2n 1.8 2.1n 0)",
             "Rrelease release_source release 300"]
    for stages in STAGE_COUNTS:
        for index in range(stages):
            lines.append(f"X{stages}_{index} r{stages}_{(index - 1) % stages} r{stages}_{index} supply 0 law_inverter")
        lines.append(f"XH{stages} r{stages}_0 release 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58")
        # held pattern as a starting guess, so the operating point needs no gmin stepping
        lines.append(".nodeset " + " ".join(f"v(r{stages}_{index})={LAW_SUPPLY * (index % 2)}" for index in range(stages)))

    # Measure three periods from the third rise on, after the start from the held node.
    lines += [".control", "set num_threads=1"]
    for beta, length, supply in runs:
        stop = stretch * 7 / guess_frequency(STAGE_COUNTS[-1], length, supply)
        step = 1 / (60 * guess_frequency(STAGE_COUNTS[0], length, supply))
        lines += [f"alterparam beta={beta}", f"alterparam lch={length}", f"alterparam supply={supply}", "reset",
                  f"tran {step:.3e} {stop:.3e} 0 {step:.3e}"]
        for stages in STAGE_COUNTS:
            node = f"r{stages}_{stages // 2}"
            lines += [f"meas tran first{stages} when v({node})={supply / 2} rise=3",
                      f"meas tran last{stages} when v({node})={supply / 2} rise=6",
                      f"let frequency{stages} = 3/(last{stages} - first{stages})",
                      f'echo "law n {stages} beta {beta} l {length} supply {supply} f $&frequency{stages}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_law():
    runs, last = law_runs(), None

    # A sweep whose slowest ring missed its sixth rise runs again, three times longer.
    for stretch in (1, 3):
        try:
            return records(run_ngspice("law", law_deck(runs, stretch)), "law")
        except Failure as error:
            last = error
    raise last


def fit_law(points):
    full = [point for point in points if point["supply"] == LAW_SUPPLY]
    logs = [math.log(1 / (point["f"] / 1e9 * point["n"] * point["l"] ** 2)) for point in full]
    k = math.exp(sum(logs) / len(logs))
    print("law: f = 1/(k N L^2), f in GHz, L in um, k in ns/um^2, unstarved ring on a 1.0 V supply at typical")
    print(f"{'N':>4} {'beta':>5} {'L_um':>6} {'f_MHz':>9} {'law_MHz':>9} {'dev_pct':>8}")
    worst = 0.0
    for point in full:
        law = 1 / (k * point["n"] * point["l"] ** 2) * 1e3
        deviation = (point["f"] / 1e6 / law - 1) * 100
        worst = max(worst, abs(deviation))
        print(f"{point['n']:4.0f} {point['beta']:5.1f} {point['l']:6.2f} {point['f'] / 1e6:9.2f} {law:9.2f} {deviation:+8.2f}")
    return k, worst


# A fall of the supply by slope volts divides the ring's frequency by e.
def supply_slope(points):
    slopes = []
    for low in (point for point in points if point["supply"] == LAW_SLOPE_SUPPLY and point["n"] >= 5):
        high = next(point for point in points if point["supply"] == LAW_SUPPLY and point["beta"] == low["beta"]
                    and point["l"] == low["l"] and point["n"] == low["n"])
        slopes.append((LAW_SUPPLY - LAW_SLOPE_SUPPLY) / math.log(high["f"] / low["f"]))
    return float(np.median(slopes))


# The drawn cell in the netlist is extracted and flat, so the sizes come from its schematic.
def schematic_text(name):
    path = Path("spice") / f"{name}.spice"
    if not path.is_file():
        raise Failure(f"no schematic {path}")
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", path.read_text())
    if not found:
        raise Failure(f"{name} is not in {path}")
    return found[0]


# The trial ring is the cell's schematic with its stage devices' W and L turned into
# parameters, so that the cell's own loads (tap_b inverter, dummies) stay in the balance.
def trial_ring():
    text = schematic_text("guevo_ring")
    stages = [line for line in text.split("\n") if re.match(r"(?i)xstage[np]\d+\s", line)]
    if len(stages) != 2 * STAGES:
        raise Failure(f"guevo_ring has {len(stages) // 2} stages, the law picked {STAGES}")

    def parametrize(line):
        line = re.sub(r"\s+\$\s.*", "", line)
        width = "wn" if line[6].lower() == "n" else f"{BETA}*wn"
        line = re.sub(r"(?i)\bW=\S+", f"W={{{width}}}", line)
        line = re.sub(r"(?i)\bL=\S+", "L={lch}", line)
        line = re.sub(r"(?i)\b(ad|as|pd|ps)=\S+\s*", "", line)
        return f"{line} {junctions(width)}"

    lines = [parametrize(line) if line in stages else line for line in text.split("\n")]
    return "\n".join(lines).replace("guevo_ring", "trial_ring", 1)


def cell_sizes():
    found = {}
    for line in schematic_text("guevo_ring").split("\n"):
        match = re.match(r"(?i)xstage([np])0\s.*\bW=(\S+).*\bL=(\S+)", line)
        if match:
            found[match[1].lower()] = (float(match[2]), float(match[3]))
    return found


def bench_lines(ring, rail_current):
    return ["Vdd vdd 0 {vdd}",
            "Vshift shift_supply 0 {vdd}",
            "Ven en_source 0 pwl(0 0 5n 0 5.1n {vdd})",
            "Ren en_source en 300",
            "Vreset reset_source 0 pwl(0 0 3n 0 3.1n {vdd})",
            "Rreset reset_source reset_b 300",
            f".param rail_current={rail_current}",
            "* ideal rail feed, bench side only",
            "Irail 0 rail pwl(0 0 5n 0 6n {rail_current})",
            f"XR vdd 0 rail en tap tap_b {ring}",
            "XL shift_supply 0 en tap tap_b clk32 guevo_ls",
            "XF1 clk32 q1 reset_b 0 0 vdd vdd q1 sky130_fd_sc_hd__dfrtp_1",
            "XF2 clk32 q2 reset_b 0 0 vdd vdd q2 sky130_fd_sc_hd__dfrtp_1",
            "Cclk clk32 0 10f"]


def measure_lines(tag):
    half = float(os.environ["SIGNOFF_VDD"]) / 2
    return [f"tran 20p {SETTLE + WINDOW:.3e} 0 50p",
            f"meas tran first when v(clk32)={half} rise=1 from={SETTLE:.3e}",
            f"meas tran last when v(clk32)={half} rise=11 from={SETTLE:.3e}",
            "let frequency = 10/(last - first)",
            "meas tran rail avg v(rail) from=$&first to=$&last",
            "meas tran shift avg i(vshift) from=$&first to=$&last",
            "let shift_current = -shift",
            f'echo "{tag} i $&rail_current_now f $&frequency rail $&rail ls $&shift_current"']


def balance_deck(length, width, rail_slope):
    current = UNIT_CURRENT * CODE_UNITS[28]
    lines = ["* current balance of the fed ring", header_lines(), cell_lines(),
             trial_ring(), f".param lch={length:.4f} wn={width:.4f}", *bench_lines("trial_ring", current),
             ".control", "set num_threads=1", f"let l = {length:.4f}", f"let w = {width:.4f}",
             f"let rail_current_now = {current}", f"repeat {BALANCE_PASSES}", "alterparam lch = $&l", "alterparam wn = $&w",
             "reset", *measure_lines("trial"), 'echo "trial_size l $&l w $&w"',
             # Frequency goes as 1/width at a fixed current, and the rail that gives 32 MHz
             # moves by twice the supply slope for each e-fold of length.
             f"let w = w*frequency/{FREQUENCY}", f"let l = l*exp(({RAIL_TARGET} - rail)/(2*{rail_slope:.5f}))",
             "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def code_deck():
    lines = ["* cell at three codes", header_lines(), cell_lines(),
             *bench_lines("guevo_ring", UNIT_CURRENT * CODE_UNITS[28]), ".control", "set num_threads=1"]
    for code, units in CODE_UNITS.items():
        current = UNIT_CURRENT * units
        lines += [f"alterparam rail_current={current}", "reset", f"let rail_current_now = {current}",
                  *measure_lines("code")]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    points = sweep_law()
    if len(points) != len(law_runs()) * len(STAGE_COUNTS):
        raise Failure("the law sweep printed fewer points than it ran")
    k, worst = fit_law(points)
    slope = supply_slope(points)
    print(f"fit_k = {k:.5g}")
    print(f"worst_dev_pct = {worst:.3g}")
    print(f"supply_slope_v = {slope:.4g}")

    print("law: length that puts each ring at 32 MHz on a 1.0 V rail")
    for stages in STAGE_COUNTS:
        print(f"{stages:4d} {math.sqrt(1 / (k * stages * FREQUENCY / 1e9)):6.3f}")

    # Start from the law, scaled from 1.0 V down to the target rail.
    length = math.sqrt(1 / (k * STAGES * FREQUENCY / 1e9)) * math.exp((RAIL_TARGET - LAW_SUPPLY) / (2 * slope))
    capacitance = UNIT_CURRENT * CODE_UNITS[28] / (RAIL_TARGET * FREQUENCY)
    width = capacitance / (STAGES * (1 + BETA) * length * GATE_CAPACITANCE * 1.2)  # a fifth more for junctions
    print(f"ring_law_l_um = {length:.4g}")

    print("note: the rail is fed by an ideal current source on the bench side, not by guevo_dac")
    log = run_ngspice("balance", balance_deck(length, width, slope))
    trials, sizes = records(log, "trial"), records(log, "trial_size")
    if len(trials) != BALANCE_PASSES or len(sizes) != BALANCE_PASSES:
        raise Failure("the balance loop lost a pass")
    print(f"{'pass':>4} {'L_um':>6} {'Wn_um':>7} {'f_MHz':>8} {'rail_V':>7}")
    for number, (trial, size) in enumerate(zip(trials, sizes)):
        print(f"{number:4d} {size['l']:6.3f} {size['w']:7.2f} {trial['f'] / 1e6:8.3f} {trial['rail']:7.4f}")
    final, size = trials[-1], sizes[-1]
    if abs(final["f"] / FREQUENCY - 1) > 0.01 or abs(final["rail"] - RAIL_TARGET) > 0.01:
        raise Failure("the current balance did not converge")
    print(f"ring_n = {STAGES}")
    print(f"ring_l_um = {size['l']:.4g}")
    print(f"ring_wn_um = {size['w']:.4g}")
    print(f"ring_wp_um = {size['w'] * BETA:.4g}")
    print(f"ring_csw_pf = {UNIT_CURRENT * CODE_UNITS[28] / (final['rail'] * final['f']) * 1e12:.4g}")

    drawn = cell_sizes()
    print(f"cell_l_um = {drawn['n'][1]:.4g}")
    print(f"cell_wn_um = {drawn['n'][0]:.4g}")
    print(f"cell_wp_um = {drawn['p'][0]:.4g}")

    rows = records(run_ngspice("codes", code_deck()), "code")
    if len(rows) != len(CODE_UNITS):
        raise Failure("the code sweep lost a code")
    for code, row in zip(CODE_UNITS, rows):
        print(f"rail_code{code}_v = {row['rail']:.4g}")
        print(f"freq_code{code}_mhz = {row['f'] / 1e6:.5g}")
        print(f"current_code{code}_ua = {row['i'] * 1e6:.4g}")
        print(f"ls_current_code{code}_ua = {row['ls'] * 1e6:.4g}")
    print(f"cpu_s = {sum(CPU_SECONDS):.1f}")
    if rows[1]["rail"] > RAIL_LIMIT:
        raise Failure(f"the rail at code 28 is {rows[1]['rail']:.3f} V, above {RAIL_LIMIT} V")


if __name__ == "__main__":
    try:
        main()
    except (Failure, KeyError, ValueError, StopIteration, ZeroDivisionError) as error:
        print(f"ring_law failed: {error}", file=sys.stderr)
        sys.exit(1)

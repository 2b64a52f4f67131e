#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from guevo import measure, ngspice  # noqa: E402
from guevo.ngspice import expand  # noqa: E402

CODE = 30
STEP = 0.2e-9
EN_RISE = 20e-9
BOOST_FALL = 125e-9
WAKE_STOP = 2.0e-6
REFERENCE_FROM = 1.0e-6
RELEASE_STOP = 5.5e-6
RELEASE_LIMIT = 0.05             # V, cascode line above vss and vbp below vdd
REFERENCE_DRIFT = 0.2            # %, between the halves of the reference window
VECTORS = "v(clk32) i(vdac) v(vbp) v(xmirror.cascode)"


class Failure(Exception):
    pass


# DECKS

def deck(title, en_source, boost_source, extra, name, stop):
    code_bits = [f"alter et{bit} gain = {(CODE >> bit) & 1}" for bit in range(6)]
    lines = [f"* {title}",
             f'.include "{os.environ["SIGNOFF_HEADER"]}"',
             f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
             ".options trtol=7",
             "",
             *expand("bench/supplies.inc"),
             *expand("bench/trim_dc.inc"),
             "",
             "* CONTROLS",
             "* en and boost stand for the kit cells of guevo_clkgen (en_int and the",
             "* boost gate), each through 200 ohm.",
             en_source,
             "Ben en_drv 0 V = v(vbench) * v(en_unit)",
             "Ren en_drv en 200",
             boost_source,
             "Bboost boost_drv 0 V = v(vbench) * v(boost_unit)",
             "Rboost boost_drv boost 200",
             "",
             "* ANALOG CORE",
             "* As guevo_clkgen wires it, with Vdac between the DAC output and the ring's rail.",
             "Xmirror vdd vss iref en boost vbp nbias guevo_mirror",
             "Xtcomp iref nbias vss guevo_tcomp",
             "Xdac vdd vss vbp en t0 t1 t2 t3 t4 t5 rail_dac guevo_dac",
             "Vdac rail_dac rail 0",
             "Xring vdd vss rail en tap tap_b guevo_ring",
             "Xls vdd vss en tap tap_b clk32 guevo_ls",
             "",
             "* WIRE LOADS (estimated, as in guevo_clkgen)",
             "Cw_vbp vbp vss 20f",
             "Cw_rail rail vss 15f",
             "Cw_clk32 clk32 vss 12f",
             "Cw_en en vss 10f",
             "Cw_boost boost vss 3f",
             "",
             "* KIT CELL LOAD",
             "* The clock pins of the seven flip-flops on clk32 in guevo_clkgen, about",
             "* 1.79 fF each in the kit's typical Liberty.",
             "Ckit clk32 vss 13f",
             *extra,
             "",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             *code_bits,
             f"save {VECTORS} v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)",
             f"tran {STEP * 1e9:g}n {stop * 1e9:.1f}n 0 {STEP * 1e9:g}n",
             "let last = length(time) - 1",
             "let cascode_start = v(xmirror.cascode)[0]",
             "let vbp_start = v(vbp)[0]",
             'echo "cascode_start_v = $&cascode_start"',
             'echo "vbp_start_v = $&vbp_start"',
             "let cascode_end = v(xmirror.cascode)[last]",
             "let vbp_end = v(vbp)[last]",
             'echo "cascode_end_v = $&cascode_end"',
             'echo "vbp_end_v = $&vbp_end"',
             *[f'let bit = v(t{bit})[last]\necho "trim{bit}_end_v = $&bit"' for bit in range(6)],
             f"wrdata {name}.dat {VECTORS}",
             ".endc",
             *expand("bench/cpu.inc"),
             ".end"]
    return "\n".join(lines) + "\n"


def wake_deck():
    # guevo_clkgen raises boost with en and drops it at the first clk32 edge,
    # about 105 ns later at typical. The reference is taken long after either.
    rise, fall = EN_RISE * 1e9, BOOST_FALL * 1e9
    return deck("Guevo bias, DAC and ring: normal wake at a fixed code",
                f"Ven en_unit 0 PWL(0 0 {rise:g}n 0 {rise + 0.2:g}n 1)",
                f"Vboost boost_unit 0 PWL(0 0 {rise:g}n 0 {rise + 0.2:g}n 1 {fall:g}n 1 {fall + 0.2:g}n 0)",
                [], "wake", WAKE_STOP)


def release_deck(vdd):
    # Forced through the operating point and released at the transient's
    # start. Without uic, every other node is solved around the forced pair.
    # On the dead rail the level shifter's latch has no defined state, and
    # without a start value for clk32 the operating point can fall back to
    # ngspice's transient start, which voids the run.
    extra = ["", "* STARVED STATE",
             f".ic v(xmirror.cascode)=0 v(vbp)={vdd:g}",
             ".nodeset v(clk32)=0",
             "* With every DAC unit off, the dump follower's nodes carry no current, and",
             "* at ss the operating point fell back to the transient start unless they",
             "* and the dead rail have start values.",
             ".nodeset v(xdac.dump)=0 v(xdac.out)=0 v(xdac.mirror)=0 v(xdac.tail_bias)=0 v(xdac.tail)=0",
             f"+ v(xdac.fold_rail)={vdd:g} v(xdac.fold_dump)={vdd:g} v(xdac.cascode)={vdd:g} v(rail)=0"]
    return deck("Guevo bias, DAC and ring: release from the starved bias", "Ven en_unit 0 1",
                "Vboost boost_unit 0 0", extra, "release", RELEASE_STOP)


# RUNS

def folder():
    return Path(os.environ["SIGNOFF_DIR"])


def run(name, text):
    try:
        return ngspice.run_timed(folder(), name, text)
    except ngspice.NgspiceError as error:
        raise Failure(str(error)) from None


def field(log, name):
    try:
        values = measure.read_figures(log, "ngspice log")
    except measure.MeasureError as error:
        raise Failure(str(error)) from None
    if name not in values:
        raise Failure(f"no {name} in the log")
    return values[name]


def end_code(log, vdd):
    code = 0
    for bit in range(6):
        volts = field(log, f"trim{bit}_end_v")
        if 0.1 * vdd < volts < 0.9 * vdd:
            raise Failure(f"trim bit {bit} ends at {volts:.3f} V, neither low nor high")
        code |= int(volts > 0.5 * vdd) << bit
    return code


def load(name, vdd):
    waves = measure.read_wrdata(str(folder() / f"{name}.dat"))
    time = measure.vector(waves, "time")
    rises, _, _ = measure.edges(time, measure.vector(waves, "clk32"), vdd)
    return time, measure.vector(waves, "i(vdac)"), rises


def check_release(cascode, vbp, vdd):
    """The run must start from the starved state, or its settle time means nothing."""
    if cascode >= RELEASE_LIMIT:
        raise Failure(f"cascode line at {cascode:.4f} V at release, not below {RELEASE_LIMIT} V")
    if vdd - vbp >= RELEASE_LIMIT:
        raise Failure(f"vbp at {vbp:.4f} V at release, not within {RELEASE_LIMIT} V of vdd ({vdd} V)")


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])

    # REFERENCE
    log, wake_cpu = run("wake", wake_deck())
    wake_code = end_code(log, vdd)
    time, current, rises = load("wake", vdd)
    window = rises[rises >= REFERENCE_FROM]
    if len(window) <= measure.SETTLED_HOLD:
        raise Failure(f"only {len(window)} clk32 rises in the reference window of the wake")
    reference = measure.mean_over_periods(time, current, window)
    middle = len(window) // 2
    drift = (measure.mean_over_periods(time, current, window[middle:])
             / measure.mean_over_periods(time, current, window[:middle + 1]) - 1) * 100
    period = float(np.mean(np.diff(window)))
    print(f"reference_ua = {reference * 1e6:.5f}")
    print(f"reference_drift_pct = {drift:.4f}")
    print(f"reference_period_ns = {period * 1e9:.4f}")
    print(f"wake_code = {wake_code}")
    if abs(drift) > REFERENCE_DRIFT:
        raise Failure(f"the wake's DAC current still moves by {drift:.3f}% across its reference window")

    # RELEASE
    log, release_cpu = run("release", release_deck(vdd))
    cascode, vbp = field(log, "cascode_start_v"), field(log, "vbp_start_v")
    print(f"release_cascode_v = {cascode:.5f}")
    print(f"release_vbp_v = {vbp:.5f}")
    check_release(cascode, vbp, vdd)
    code = end_code(log, vdd)
    print(f"code = {code}")
    if code != CODE or wake_code != CODE:
        raise Failure(f"the trim inputs end at codes {wake_code} and {code}, not {CODE}")
    print(f"release_end_cascode_v = {field(log, 'cascode_end_v'):.5f}")
    print(f"release_end_vbp_v = {field(log, 'vbp_end_v'):.5f}")
    time, current, rises = load("release", vdd)
    settle, settled = measure.settle_time(time, current, rises, time[0], reference, max_tail=2 * period)
    if not settled:
        print(f"the DAC current never stayed within {measure.SETTLE_BAND * 100:g}% of the reference "
              f"in {settle * 1e6:.3f} us after release, so the figure is the run's length")
    print(f"settle_us = {settle * 1e6:.4f}")
    if len(rises) > measure.SETTLED_HOLD:
        final = measure.mean_over_periods(time, current, rises[-measure.SETTLED_HOLD - 1:])
        print(f"final_ua = {final * 1e6:.5f}")
    else:
        print(f"only {len(rises)} clk32 rises in the release run")
    print(f"wake_cpu_s = {wake_cpu:.1f}")
    print(f"release_cpu_s = {release_cpu:.1f}")
    print(f"cpu_s = {wake_cpu + release_cpu:.1f}")


if __name__ == "__main__":
    sys.stdout.reconfigure(line_buffering=True)
    try:
        main()
    except (Failure, measure.MeasureError, KeyError) as error:
        print(f"startup bench failed: {error}", file=sys.stderr)
        sys.exit(1)

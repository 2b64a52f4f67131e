#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from guevo import measure, ngspice  # noqa: E402
from guevo.netlist import NetlistError, subckt_lines, transistors  # noqa: E402
from guevo.ngspice import expand  # noqa: E402

CODES = (0, 1, 31, 32, 62, 63)
RAIL_OFFSETS = (-0.1, 0.0, 0.1)  # V about the ring's rail at code 32
CURRENT_MATCH = 0.01             # held operating point against the running ring, at code 32
DC_PHASE_LIMIT = 30.0            # degrees; more at the lowest frequency is not negative feedback


class Failure(Exception):
    pass


# LOOP BREAK

def open_loop(text):
    """guevo_dac with its loop broken at the gate of the pair device on dump.

    The gate moves to dump_return, which follows dump at DC through a 1 Gohm, 1 F low-pass and carries
    the AC test signal on top, so the operating point is the closed loop's and the AC run sees the
    open loop. The loop gain is -v(dump) / v(dump_return).
    """
    ports, lines = subckt_lines(text, "guevo_dac")
    pair = [device for device in transistors(lines)
            if device["kind"] == "nfet" and device["gate"] == "dump" and "tail" in (device["drain"], device["source"])]
    if len(pair) != 1:
        raise Failure(f"guevo_dac holds {len(pair)} nfets with the gate on dump and a side on tail, not one")
    name = pair[0]["name"]
    body = []
    for line in lines:
        fields = line.split()
        if fields and fields[0] == name:
            fields[2] = "dump_return"
            line = " ".join(fields)
        body.append(line)
    return "\n".join([f".subckt guevo_dac {' '.join(ports)}", *body,
                      "Rloop dump loop_held 1e9",
                      "Cloop loop_held 0 1",
                      "Eloop dump_return loop_test loop_held 0 1",
                      "Vloop loop_test 0 dc 0 ac 1",
                      ".ends guevo_dac"])


# MARGIN

def read_loop(path):
    """Frequency and complex loop gain from a wrdata file of real and imaginary parts."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise Failure(f"{path}: {error}") from None
    if data.shape[1] != 3 or len(data) < 10 or not np.all(np.isfinite(data)):
        raise Failure(f"{path}: not a table of frequency, real and imaginary part")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def loop_margin(frequency, loop):
    """DC gain in dB, the first unity-gain frequency and the least phase margin over every crossing."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(loop)
    if np.any(np.diff(frequency) <= 0) or np.any(magnitude == 0):
        raise Failure("loop gain is not a rising frequency sweep")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > DC_PHASE_LIMIT:
        raise Failure(f"loop phase at {frequency[0]:g} Hz is {phase[0]:.1f} degrees, not negative feedback")
    if magnitude[0] <= 1:
        raise Failure(f"loop gain at {frequency[0]:g} Hz is below one")
    crossings = np.nonzero(np.diff(np.sign(np.log(magnitude))))[0]
    if len(crossings) == 0:
        raise Failure("loop gain never falls through one")
    margins, unity = [], None
    for index in crossings:
        low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
        share = low / (low - high)
        crossing = math.exp(math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index]))
        unity = crossing if unity is None else unity
        margins.append(180.0 + phase[index] + share * (phase[index + 1] - phase[index]))
    return 20 * math.log10(magnitude[0]), unity, min(margins)


# DECK

def case_name(offset, code):
    return f"loop_{round(offset * 1000):+d}mv_code{code}"


def deck(netlist):
    bits = [f"Vt{bit} t{bit} 0 {{vdd*bit{bit}}}" for bit in range(6)]
    cases = []
    for offset in RAIL_OFFSETS:
        for code in CODES:
            cases += ["",
                      f"* rail {offset:+.2f} V, code {code}",
                      f"let rail = rail_avg + {offset}",
                      *[f"alterparam bit{bit} = {(code >> bit) & 1}" for bit in range(6)],
                      "alterparam rail_hold = $&rail",
                      "reset",
                      "op",
                      "let held = i(vhold) * 1e6",
                      "let vbp_v = v(vbp)",
                      f'echo "{case_name(offset, code)}: held_ua $&held vbp_v $&vbp_v"',
                      "ac dec 40 1 1e10",
                      "let loop = -v(xdac.dump) / v(xdac.dump_return)",
                      f"wrdata {case_name(offset, code)}.dat real(loop) imag(loop)",
                      "destroy all"]
    lines = ["* Guevo dump follower loop gain",
             f'.include "{os.environ["SIGNOFF_HEADER"]}"',
             ".options trtol=7",
             netlist,
             *expand("spice/guevo_mirror.spice"),
             *expand("spice/guevo_tcomp.spice"),
             *expand("spice/guevo_ring.spice"),
             *expand("spice/guevo_ls.spice"),
             *expand("bench/supplies.inc"),
             "",
             "* CONTROLS",
             "* The ring run wakes through en; the loop runs hold en high from their operating point.",
             ".param en_start=0 ring_ohm=1 hold_ohm=1e12 rail_hold=0.9",
             *[f".param bit{bit}={1 if bit == 5 else 0}" for bit in range(6)],
             "Ven en_unit 0 PWL(0 {en_start} 20n {en_start} 20.2n 1)",
             "Ben en_drv 0 V = v(vbench) * v(en_unit)",
             "Ren en_drv en 200",
             "Rboost vss boost 200",
             *bits,
             "",
             "* CORE",
             "Xmirror vdd vss iref en boost vbp nbias guevo_mirror",
             "Xtcomp iref nbias vss guevo_tcomp",
             "Xdac vdd vss vbp en t0 t1 t2 t3 t4 t5 rail guevo_dac",
             "Rring rail ring_mid {ring_ohm}",
             "Vring ring_mid ring_rail 0",
             "Xring vdd vss ring_rail en tap tap_b guevo_ring",
             "Xls vdd vss en tap tap_b clk32 guevo_ls",
             "Ccount clk32 0 5f",
             "Rhold rail hold {hold_ohm}",
             "Vhold hold 0 {rail_hold}",
             "",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "",
             "* RAIL AT CODE 32",
             "save v(rail) v(tap) v(tap_b) i(vring)",
             "tran 0.2n 1.6u",
             "let ring_begin = -1",
             "let ring_end = -1",
             "let rail_avg = -1",
             "let ring_ua = -1",
             "meas tran ring_begin when v(tap)=v(tap_b) rise=1 td=1.0u",
             "meas tran ring_end when v(tap)=v(tap_b) rise=8 td=1.0u",
             "if ring_begin < 0 or ring_end < 0",
             "  echo \"the ring made no eight periods after 1 us at code 32\"",
             "  quit 1",
             "end",
             "meas tran rail_avg avg v(rail) from=$&ring_begin to=$&ring_end",
             "meas tran ring_ua avg i(vring) from=$&ring_begin to=$&ring_end",
             "if rail_avg < 0 or ring_ua < 0",
             "  echo \"no rail average\"",
             "  quit 1",
             "end",
             "let ring_ua = ring_ua * 1e6",
             "echo \"rail_v = $&rail_avg\"",
             "echo \"ring_ua = $&ring_ua\"",
             "set rail_value = \"$&rail_avg\"",
             "set ring_value = \"$&ring_ua\"",
             "destroy all",
             "",
             "* LOOP GAIN",
             "alterparam en_start = 1",
             "alterparam ring_ohm = 1e12",
             "alterparam hold_ohm = 1",
             "let rail_avg = $rail_value",
             *cases,
             ".endc",
             *expand("bench/cpu.inc"),
             ".end"]
    return "\n".join(lines) + "\n"


# RUN

def held_current(log, name):
    """The rail current of one case's operating point, in uA, as the deck echoed it."""
    for line in log.splitlines():
        if line.startswith(f"{name}: held_ua "):
            fields = line.split()
            try:
                return float(fields[2])
            except (IndexError, ValueError):
                break
    raise Failure(f"no operating point printed for {name}")


def field(log, name):
    try:
        values = measure.read_figures(log, "ngspice log")
    except measure.MeasureError as error:
        raise Failure(str(error)) from None
    if name not in values:
        raise Failure(f"no {name} in the log")
    return values[name]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = open_loop(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    try:
        log, cpu = ngspice.run_timed(folder, "dac_loop", deck(netlist))
    except ngspice.NgspiceError as error:
        raise Failure(str(error)) from None

    # The operating point holds en high from the start, so it must land on the woken bias and not
    # on the mirror's starved state; the held DAC current at code 32 is checked against the ring's.
    ring, held = field(log, "ring_ua"), held_current(log, case_name(0.0, 32))
    print(f"rail_v = {field(log, 'rail_v'):.4f}")
    print(f"ring_ua = {ring:.3f}")
    print(f"held_ua = {held:.3f}")
    if abs(held / ring - 1) > CURRENT_MATCH:
        raise Failure(f"the held operating point carries {held:.3f} uA at code 32, the running ring {ring:.3f} uA")

    worst = None
    for offset in RAIL_OFFSETS:
        for code in CODES:
            name = case_name(offset, code)
            gain, unity, margin = loop_margin(*read_loop(folder / f"{name}.dat"))
            print(f"{name}: dc gain {gain:.1f} dB, unity gain {unity / 1e6:.3f} MHz, phase margin {margin:.1f} degrees")
            if worst is None or margin < worst[0]:
                worst = (margin, unity, gain, offset, code)
    margin, unity, gain, offset, code = worst
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"unity_gain_mhz = {unity / 1e6:.4f}")
    print(f"dc_gain_db = {gain:.2f}")
    print(f"worst_code = {code}")
    print(f"worst_rail_offset_v = {offset:.2f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    sys.stdout.reconfigure(line_buffering=True)
    try:
        main()
    except (Failure, NetlistError, KeyError) as error:
        print(f"dac_loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)

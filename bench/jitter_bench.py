#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import fit_model  # noqa: E402
from cal_bench import Failure, deck_head, deck_tail, expand, run_ngspice  # noqa: E402
from guevo import measure  # noqa: E402
from guevo.netlist import NetlistError, subckt_lines, transistors  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "model/guevo_osc_params.svh"

# HELD CODE AND RAIL
RUN = 1.6e-6

# BIAS PATH
IREF = 10e-6
NOISE_START = 1.0                # Hz
NOISE_STOP = 1e9
NOISE_POINTS = 10                # per decade
CAPACITANCE_FREQUENCY = 10e6
REF_PERIOD = 250e-9
COUNT_WINDOW = 32 * REF_PERIOD
WHITE_REPORT = 1e3               # where the bias noise densities are printed

# Flicker is integrated from one second after calibration upwards, and the
# result grows only with the logarithm of that time.
FLICKER_START = 1.0
GRID_POINTS = 2000               # per decade, enough to average the kernel's ripple to 1 GHz

NOISE_GENERATORS = ("1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb",
                    "rd", "rg", "rs", "thermal")


# RING STAGE FROM THE NETLIST

def sizes(device):
    """W, L and nf of a device, which every stage must share."""
    values = {}
    for param in device["params"]:
        key, _, value = param.partition("=")
        if key.lower() in ("w", "l", "nf"):
            values[key.lower()] = value
    return tuple(values.get(key, "1") for key in ("w", "l", "nf"))


def ring_stage(text, rail="rail", ground="vss"):
    """The inverter loop of guevo_ring: stage devices, ring nodes and the loads of one node."""
    ports, lines = subckt_lines(text, "guevo_ring")
    if rail not in ports or ground not in ports:
        raise Failure(f"guevo_ring has no {rail} or {ground} port")
    devices = transistors(lines)

    # Inverters between a gate net and an output net, nfet to ground and pfet to the rail
    pulls = {}
    for device in devices:
        supply = ground if device["kind"] == "nfet" else rail
        channel = {device["drain"], device["source"]}
        if supply in channel and device["body"] == supply and len(channel) == 2:
            output = (channel - {supply}).pop()
            pulls.setdefault((device["gate"], output), {}).setdefault(device["kind"], []).append(device)
    drives = {}
    for (gate, output), kinds in pulls.items():
        if set(kinds) == {"nfet", "pfet"}:
            drives.setdefault(gate, []).append(output)

    # Ring: the loop that every inverter chain from a driven net closes
    loops = set()
    for start in drives:
        path, net = [], start
        while net in drives and net not in path and len(drives[net]) >= 1:
            path.append(net)
            nexts = [candidate for candidate in drives[net] if candidate in drives]
            if len(nexts) != 1:
                break
            net = nexts[0]
        if net in path:
            loop = path[path.index(net):]
            turn = loop.index(min(loop))
            loops.add(tuple(loop[turn:] + loop[:turn]))
    if len(loops) != 1:
        raise Failure(f"guevo_ring holds {len(loops)} inverter loops, not one ring")
    nodes = list(loops.pop())
    if len(nodes) < 3 or len(nodes) % 2 == 0:
        raise Failure(f"the inverter loop of guevo_ring has {len(nodes)} stages, not an odd number of at least 3")

    stages = []
    for index, gate in enumerate(nodes):
        output = nodes[(index + 1) % len(nodes)]
        kinds = pulls[(gate, output)]
        if len(kinds["nfet"]) != 1 or len(kinds["pfet"]) != 1:
            raise Failure(f"stage {gate} to {output} is not one nfet and one pfet (merge the fingers first)")
        stages.append({"input": gate, "output": output, "nfet": kinds["nfet"][0], "pfet": kinds["pfet"][0]})
    for kind in ("nfet", "pfet"):
        if len({sizes(stage[kind]) for stage in stages}) != 1:
            raise Failure(f"the ring's stage {kind}s differ in W, L or nf, and the estimate takes one stage")

    # Node under noise: an internal node, so its loads are all in the ring's netlist
    inner = sorted(node for node in nodes if node not in ports)
    if not inner:
        raise Failure("every ring node is a port of guevo_ring")
    node = inner[0]
    driver = next(stage for stage in stages if stage["output"] == node)
    follower = next(stage for stage in stages if stage["input"] == node)
    stage_devices = {id(stage[kind]) for stage in stages for kind in ("nfet", "pfet")}
    loads = [device for device in devices if device["gate"] == node and id(device) not in stage_devices]
    driven = {net for device in loads for net in (device["drain"], device["source"])} - {node, rail, ground}
    loads += [device for device in devices if device["gate"] in driven and id(device) not in stage_devices
              and device not in loads]
    return {"nodes": nodes, "node": node, "driver": driver, "follower": follower, "loads": loads,
            "rail": rail, "ground": ground}


def device_line(name, device, nets):
    pins = [nets.get(device[pin], device[pin]) for pin in ("drain", "gate", "source", "body")]
    return " ".join([name, *pins, device["model"], *device["params"]])


def stage_lines(ring):
    """The noise stage and the node-capacitance copy, written from the ring's own devices."""
    supplies = {ring["rail"]: "stage_rail", ring["ground"]: "0"}
    driver, follower = ring["driver"], ring["follower"]
    lines = ["", "* STAGE UNDER NOISE",
             f"* Stage {driver['input']} to {driver['output']} of guevo_ring as in the netlist under sign-off.",
             ".param stage_rail=0.9 mid=0.45",
             "Vstage_rail stage_rail 0 {stage_rail}",
             "Vstage_in stage_in 0 0 ac 1",
             device_line("XSN", driver["nfet"], {**supplies, driver["output"]: "stage_out", driver["input"]: "stage_in"}),
             device_line("XSP", driver["pfet"], {**supplies, driver["output"]: "stage_out", driver["input"]: "stage_in"}),
             "Vsense stage_out stage_hold 0",
             "Vhold stage_hold 0 {mid}",
             "Hsense noise_out 0 Vsense 1",
             "",
             "* NODE CAPACITANCE",
             f"* Node {ring['node']} at mid-rail with its driver, the next stage and its loads, without the"
             " extracted wiring.",
             "Vprobe node 0 {mid} ac 0",
             device_line("XDRN", driver["nfet"], {**supplies, ring["node"]: "node", driver["input"]: "drive_in"}),
             device_line("XDRP", driver["pfet"], {**supplies, ring["node"]: "node", driver["input"]: "drive_in"}),
             "Vdrive_in drive_in 0 0",
             device_line("XNXN", follower["nfet"], {**supplies, ring["node"]: "node", follower["output"]: "next"}),
             device_line("XNXP", follower["pfet"], {**supplies, ring["node"]: "node", follower["output"]: "next"}),
             "Vnext next 0 {mid}"]
    for number, device in enumerate(ring["loads"]):
        nets = {**supplies, ring["node"]: "node"}
        for pin in ("drain", "gate", "source", "body"):
            nets.setdefault(device[pin], f"load_{device[pin]}")
        lines.append(device_line(f"XLOAD{number}", device, nets))
    return lines


# RING DECK

def ring_deck(ring):
    lines = deck_head("Guevo ring share of the period jitter at the held code")
    lines += ["", "Ven en_unit 0 PWL(0 0 20n 0 20.2n 1)", *expand("bench/trim_dc.inc"), *stage_lines(ring), "",
              *expand("bench/search.inc")]
    lines += [".control",
              "set num_threads=1",
              "",
              "* RING AT THE HELD CODE",
              "save v(vdd) v(clk32) v(xdut.tap) v(xdut.rail)",
              f"tran 0.1n {RUN * 1e9:.0f}n",
              "let half = v(vdd)[0] / 2",
              "meas tran span trig v(clk32) val=$&half rise=15 targ v(clk32) val=$&half rise=45",
              "meas tran start when v(clk32)=$&half rise=15",
              "meas tran stop when v(clk32)=$&half rise=45",
              "meas tran rail avg v(xdut.rail) from=$&start to=$&stop",
              "let low = 0.4 * rail",
              "let high = 0.6 * rail",
              "meas tran rise_span trig v(xdut.tap) val=$&low rise=40 targ v(xdut.tap) val=$&high rise=40",
              "meas tran fall_span trig v(xdut.tap) val=$&high fall=40 targ v(xdut.tap) val=$&low fall=40",
              "let clk32_mhz = 30e-6 / span",
              "let slew_rise = 0.2 * rail / rise_span",
              "let slew_fall = 0.2 * rail / fall_span",
              "let slew_rise_v_per_ns = slew_rise * 1e-9",
              "let slew_fall_v_per_ns = slew_fall * 1e-9",
              'echo "clk32_mhz = $&clk32_mhz"',
              'echo "rail_v = $&rail"',
              'echo "slew_rise_v_per_ns = $&slew_rise_v_per_ns"',
              'echo "slew_fall_v_per_ns = $&slew_fall_v_per_ns"',
              'set rail_value = "$&rail"',
              'set rise_value = "$&slew_rise"',
              'set fall_value = "$&slew_fall"',
              "let mid = rail / 2",
              'set mid_value = "$&mid"',
              "",
              "* STAGE AT THAT RAIL",
              "save all",
              "alter vstage_rail dc = $rail_value",
              "alter vhold dc = $mid_value",
              "alter vprobe dc = $mid_value",
              "alter vnext dc = $mid_value",
              "",
              "* NODE CAPACITANCE",
              "alter vprobe acmag = 1",
              "alter vstage_in acmag = 0",
              "ac lin 1 32meg 32meg",
              "let node_cap = abs(imag(i(vprobe))) / (2 * pi * 32e6)",
              "let node_cap_ff = node_cap * 1e15",
              'echo "node_cap_ff = $&node_cap_ff"',
              'set cap_value = "$&node_cap"',
              "",
              "* NOISE CURRENTS",
              "* Read at 320 MHz, far above the flicker corner. The ring's own flicker moves the delay slowly",
              "* and belongs to long-term jitter, not to one period.",
              "alter vprobe acmag = 0",
              "alter vstage_in acmag = 1",
              "noise v(noise_out) vstage_in lin 1 320meg 320meg",
              "let noise_rise = onoise_spectrum",
              'set noise_rise_value = "$&noise_rise"',
              "alter vstage_in dc = $rail_value",
              "noise v(noise_out) vstage_in lin 1 320meg 320meg",
              "let noise_fall = onoise_spectrum",
              'set noise_fall_value = "$&noise_fall"',
              "let noise_rise_pa_rthz = $noise_rise_value * 1e12",
              "let noise_fall_pa_rthz = $noise_fall_value * 1e12",
              'echo "noise_rise_pa_rthz = $&noise_rise_pa_rthz"',
              'echo "noise_fall_pa_rthz = $&noise_fall_pa_rthz"',
              "",
              "* JITTER",
              "* The node integrates the noise current over its transit, taken as the rail over the mid-rail",
              "* slew, and the crossing moves by that charge over C times the slew. Each clk32 period holds",
              f"* {len(ring['nodes'])} rising and {len(ring['nodes'])} falling crossings, and a clk_out period"
              " twice as many, all taken as independent.",
              f"let stages = {len(ring['nodes'])}",
              "let transit_rise = $rail_value / $rise_value",
              "let transit_fall = $rail_value / $fall_value",
              "let charge_rise = sqrt($noise_rise_value^2 / 2 * transit_rise)",
              "let charge_fall = sqrt($noise_fall_value^2 / 2 * transit_fall)",
              "let node_noise_rise_uv = charge_rise / $cap_value * 1e6",
              "let node_noise_fall_uv = charge_fall / $cap_value * 1e6",
              "let crossing_rise_ps = charge_rise / ($cap_value * $rise_value) * 1e12",
              "let crossing_fall_ps = charge_fall / ($cap_value * $fall_value) * 1e12",
              "let clk32_jitter_ps = sqrt(stages * (crossing_rise_ps^2 + crossing_fall_ps^2))",
              "let ring_jitter_ps = sqrt(2) * clk32_jitter_ps",
              'echo "node_noise_rise_uv = $&node_noise_rise_uv"',
              'echo "node_noise_fall_uv = $&node_noise_fall_uv"',
              'echo "crossing_rise_ps = $&crossing_rise_ps"',
              'echo "crossing_fall_ps = $&crossing_fall_ps"',
              'echo "clk32_jitter_ps = $&clk32_jitter_ps"',
              'echo "ring_jitter_ps = $&ring_jitter_ps"',
              ".endc",
              *deck_tail()]
    return "\n".join(lines) + "\n"


# BIAS DECK

def rail_wiring():
    """The macro's estimated wire loads on the rail, moved onto the bias copy's rail."""
    lines = []
    for line in expand("spice/guevo_clkgen.spice"):
        fields = line.split()
        if len(fields) >= 4 and fields[0][0].lower() == "c" and "rail" in fields[1:3]:
            nets = ["bias_rail" if net == "rail" else "0" if net == "vss" else net for net in fields[1:3]]
            if "0" not in nets or "bias_rail" not in nets:
                raise Failure(f"rail wire load {fields[0]} does not go to vss")
            lines.append(" ".join([f"{fields[0]}_copy", *nets, *fields[3:]]))
    if not lines:
        raise Failure("guevo_clkgen carries no wire load on the rail")
    return lines


def bits_lines(code, vdd):
    return [f"Vbias_t{bit} bias_t{bit} 0 {vdd if (code >> bit) & 1 else 0}" for bit in range(6)]


def bias_deck(code, rail, vdd):
    lines = deck_head("Guevo bias path noise into the ring rail at the held code")
    lines += ["",
              "* MACRO",
              "* Held in power-down: the copies below carry the analyses.",
              "Ven en_unit 0 0",
              *expand("bench/trim_dc.inc"),
              "",
              "* BIAS PATH",
              "* Mirror, temperature share and DAC at the held code, en high and boost low. The reference",
              "* current is ideal and silent, because its noise belongs to the reference.",
              f"Ibias_ref vdd bias_iref {IREF}",
              "Xbias_mirror vdd 0 bias_iref vdd 0 bias_vbp bias_nbias guevo_mirror",
              "Xbias_tcomp bias_iref bias_nbias 0 guevo_tcomp",
              "Xbias_dac vdd 0 bias_vbp vdd bias_t0 bias_t1 bias_t2 bias_t3 bias_t4 bias_t5 bias_rail guevo_dac",
              *bits_lines(code, vdd),
              *rail_wiring(),
              "Vbias_sense bias_rail bias_hold 0",
              f"Vbias_hold bias_hold 0 {rail} ac 1",
              "Hbias_sense bias_noise 0 Vbias_sense 1",
              "",
              "* RING ON THE HELD RAIL",
              "* A second ring, enabled, for the rail's capacitance at its operating point.",
              "Xload_ring vdd 0 load_rail vdd load_tap load_tap_b guevo_ring",
              "Vload_sense load_rail load_hold 0",
              f"Vload_hold load_hold 0 {rail} ac 1",
              "",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "",
              "* DAC CURRENT",
              "op",
              "let dac_ua = i(vbias_sense) * 1e6",
              'echo "dac_ua = $&dac_ua"',
              "",
              "* RAIL CAPACITANCE",
              f"ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}",
              f"let dac_cap_ff = abs(imag(i(vbias_sense))) / (2 * pi * {CAPACITANCE_FREQUENCY:g}) * 1e15",
              f"let ring_cap_ff = abs(imag(i(vload_sense))) / (2 * pi * {CAPACITANCE_FREQUENCY:g}) * 1e15",
              'echo "dac_cap_ff = $&dac_cap_ff"',
              'echo "ring_cap_ff = $&ring_cap_ff"',
              "",
              "* NOISE CURRENT INTO THE RAIL",
              "* Every generator's density is written, so flicker and the share's devices can be told apart.",
              "alter vload_hold acmag = 0",
              f"noise v(bias_noise) vbias_hold dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g} 1",
              "setplot previous",
              "wrdata bias_noise.dat all",
              ".endc",
              *deck_tail()]
    return "\n".join(lines) + "\n"


# MEASURES

def figures(log):
    """The name = number lines of an ngspice log, later lines winning."""
    try:
        return measure.read_figures(log, "ngspice log")
    except measure.MeasureError as error:
        raise Failure(str(error)) from None


def need(values, name, where):
    if name not in values:
        raise Failure(f"{where}: no {name}")
    value = values[name]
    if not math.isfinite(value):
        raise Failure(f"{where}: {name} is not finite")
    return value


def read_spectrum(path):
    """The noise densities written by wrdata from the noise1 plot, frequency first."""
    try:
        return measure.read_wrdata(str(path), scale="frequency")
    except measure.MeasureError as error:
        raise Failure(str(error)) from None


def split_noise(spectra, block):
    """White and flicker densities (A^2/Hz) of the output noise, in all and for one block's devices."""
    frequency = spectra.get("frequency")
    total = spectra.get("onoise_spectrum")
    if frequency is None or total is None:
        raise Failure("the noise file has no frequency or no onoise_spectrum")
    if not np.all(np.isfinite(total)) or np.any(total <= 0):
        raise Failure("the bias path's noise is zero or not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise Failure("the noise frequencies do not rise from above zero")
    # Transistors' generators end in .id or .1overf, resistors' in _thermal or _1overf
    contributions = {name: values ** 2 for name, values in spectra.items()
                     if re.match(r"onoise[._]", name) and name not in ("onoise_spectrum", "onoise_total")}
    generators = {}
    for name in contributions:
        match = re.match(r"(.+)[._]([^._]+)$", name)
        if match and match[2] in NOISE_GENERATORS and match[1] in contributions:
            generators[name] = match[1]
    devices = {name: values for name, values in contributions.items() if name not in generators}
    if not devices:
        raise Failure("the noise file has no contribution of any device")
    if not np.allclose(sum(devices.values()), total ** 2, rtol=1e-3, atol=0):
        raise Failure("the devices' noise does not add up to the total")

    def parts(names):
        power = sum((devices[name] for name in names), np.zeros_like(total))
        flicker = sum((contributions[generator] for generator, device in generators.items()
                       if device in names and generator.endswith("1overf")), np.zeros_like(total))
        return power - flicker, flicker

    white, flicker = parts(devices)
    block_white, block_flicker = parts({name for name in devices if f".{block}." in name})
    if np.any(white <= 0) or np.any(flicker <= 0):
        raise Failure("the bias path shows no white or no flicker noise at some frequency")
    if np.any(block_white <= 0):
        raise Failure(f"{block} makes no white noise")
    return {"frequency": frequency, "white": white, "flicker": flicker,
            "block_white": block_white, "block_flicker": block_flicker}


def average_variance(frequency, density, window, pole=None, start=None):
    """Variance of the mean over a window of a noise of one-sided density, optionally through a pole."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise Failure("a noise density needs matching frequency and density lists")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise Failure("noise frequencies must rise from above zero")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise Failure("a noise density is not positive and finite")
    if window <= 0 or (pole is not None and pole <= 0):
        raise Failure("the window and the pole must be positive")

    # Log-log interpolation onto a fine grid, because the kernel ripples above 1/window
    low = math.log10(max(frequency[0], start or frequency[0]))
    high = math.log10(frequency[-1])
    grid = np.logspace(low, high, max(int((high - low) * GRID_POINTS), 2))
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))
    kernel = np.sinc(grid * window) ** 2
    if pole is not None:
        kernel = kernel / (1 + (grid / pole) ** 2)
    integrand = values * kernel * grid
    return float(np.sum((integrand[1:] + integrand[:-1]) / 2 * np.diff(np.log(grid))))


def rail_pole(current, rail, alpha, capacitance):
    """The rail's pole from the ring's small-signal conductance and the rail's capacitance.

    The ring draws about its switched capacitance times the rail voltage in each cycle, so the current is
    proportional to the rail voltage times f. With f following the current to the power alpha, the rail
    voltage follows it to the power 1 - alpha, which gives the conductance.
    """
    if not 0 < alpha < 1 or current <= 0 or rail <= 0 or capacitance <= 0:
        raise Failure("the rail pole needs alpha between 0 and 1 and a positive current, rail and capacitance")
    conductance = current / ((1 - alpha) * rail)
    return conductance, conductance / (2 * math.pi * capacitance)


# MAIN

def main():
    corner = os.environ["SIGNOFF_PROCESS"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = fit_model.read_table(TABLE)
    if corner not in table:
        raise Failure(f"the model has no table row for process {corner}")
    alpha = table[corner]["alpha"]

    # RING SHARE
    ring = ring_stage(Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace"))
    driver = ring["driver"]
    print(f"stage {driver['input']} to {driver['output']}: {driver['nfet']['name']} and {driver['pfet']['name']} "
          f"of guevo_ring, {len(ring['nodes'])} stages, node {ring['node']} with {len(ring['loads'])} loads")
    log, ring_cpu = run_ngspice("ring", ring_deck(ring))
    values = figures(log)
    code = int(need(values, "held_code", "ring.log"))
    rail = need(values, "rail_v", "ring.log")
    clk32 = need(values, "clk32_mhz", "ring.log") * 1e6
    ring_jitter = need(values, "ring_jitter_ps", "ring.log")
    print(f"held_code = {code}")
    for name in ("clk32_mhz", "rail_v", "slew_rise_v_per_ns", "slew_fall_v_per_ns", "node_cap_ff",
                 "noise_rise_pa_rthz", "noise_fall_pa_rthz", "crossing_rise_ps", "crossing_fall_ps",
                 "clk32_jitter_ps", "ring_jitter_ps"):
        print(f"{name} = {need(values, name, 'ring.log'):.6g}")

    # BIAS PATH SHARE
    log, bias_cpu = run_ngspice("bias", bias_deck(code, rail, vdd))
    values = figures(log)
    current = need(values, "dac_ua", "bias.log") * 1e-6
    dac_cap = need(values, "dac_cap_ff", "bias.log") * 1e-15
    ring_cap = need(values, "ring_cap_ff", "bias.log") * 1e-15
    noise = split_noise(read_spectrum(Path(os.environ["SIGNOFF_DIR"]) / "bias_noise.dat"), "xbias_tcomp")
    frequency, white, flicker, share = noise["frequency"], noise["white"], noise["flicker"], noise["block_white"]
    conductance, pole = rail_pole(current, rail, alpha, dac_cap + ring_cap)

    # FREQUENCY NOISE
    scale = (alpha / current) ** 2
    period = 2 / clk32
    white_var = average_variance(frequency, scale * white, period, pole)
    unfiltered_var = average_variance(frequency, scale * white, period)
    share_var = average_variance(frequency, scale * share, period, pole)
    flicker_ref = average_variance(frequency, scale * flicker, REF_PERIOD, pole, FLICKER_START)
    flicker_window = average_variance(frequency, scale * flicker, COUNT_WINDOW, pole, FLICKER_START)
    bias_jitter = period * math.sqrt(white_var) * 1e12
    report = np.argmin(abs(np.log(frequency / WHITE_REPORT)))

    print(f"alpha = {alpha:.4f}")
    print(f"dac_ua = {current * 1e6:.4f}")
    print(f"bias_white_pa_rthz = {math.sqrt(white[report]) * 1e12:.4f}")
    print(f"bias_flicker_pa_rthz = {math.sqrt(flicker[report]) * 1e12:.4f}")
    print(f"tcomp_white_pa_rthz = {math.sqrt(share[report]) * 1e12:.4f}")
    print(f"rail_cap_ff = {(dac_cap + ring_cap) * 1e15:.2f}")
    print(f"rail_cap_dac_ff = {dac_cap * 1e15:.2f}")
    print(f"rail_cap_ring_ff = {ring_cap * 1e15:.2f}")
    print(f"ring_conductance_us = {conductance * 1e6:.3f}")
    print(f"rail_pole_mhz = {pole / 1e6:.4f}")
    print(f"clk_out_period_ns = {period * 1e9:.4f}")
    print(f"bias_jitter_unfiltered_ps = {period * math.sqrt(unfiltered_var) * 1e12:.4f}")
    print(f"tcomp_jitter_ps = {period * math.sqrt(share_var) * 1e12:.4f}")
    print(f"bias_jitter_ps = {bias_jitter:.4f}")
    print(f"bias_flicker_ref_pct = {math.sqrt(flicker_ref) * 100:.5f}")
    print(f"bias_flicker_window_pct = {math.sqrt(flicker_window) * 100:.5f}")
    print(f"ring_cpu_s = {ring_cpu:.1f}")
    print(f"bias_cpu_s = {bias_cpu:.1f}")
    print(f"cpu_s = {ring_cpu + bias_cpu:.1f}")
    print(f"period_jitter_ps = {math.hypot(ring_jitter, bias_jitter):.4f}")


if __name__ == "__main__":
    # Line by line, so that a run stopped by its time-out keeps what it printed.
    sys.stdout.reconfigure(line_buffering=True)
    try:
        main()
    except (Failure, NetlistError, fit_model.FitError, KeyError, ValueError, OSError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from guevo import measure, ngspice  # noqa: E402
from guevo.netlist import NetlistError, subckt_lines  # noqa: E402
from guevo.ngspice import expand  # noqa: E402

TEMPLATE = "bench/dac_netlist.sp"
CODES = (0, 32, 63)
DRAWN = "guevo_dac_drawn"


class Failure(Exception):
    pass


def drawn_subckt(text):
    """Magic's guevo_dac under the name guevo_dac_drawn, so that it can sit beside the simulated one."""
    ports, lines = subckt_lines(text, "guevo_dac")
    return "\n".join([f".subckt {DRAWN} {' '.join(ports)}", *lines, f".ends {DRAWN}"])


def deck(header, netlist_path, drawn_text):
    lines = expand(TEMPLATE)
    end = [number for number, line in enumerate(lines) if line.strip().lower() == ".end"]
    if len(end) != 1:
        raise Failure(f"{TEMPLATE} must end in one .end line")
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist_path}"', *lines[1:end[0]],
                      drawn_subckt(drawn_text), ".end"]) + "\n"


def netlist_gap(figures):
    """Worst magnitude, in %, of the simulated DAC current against the drawn one over CODES."""
    worst = 0.0
    for code in CODES:
        try:
            simulated = figures[f"simulated_code{code}_ua"]
            drawn = figures[f"drawn_code{code}_ua"]
        except KeyError as missing:
            raise Failure(f"no figure {missing} in the log") from None
        if drawn <= 0 or simulated <= 0:
            raise Failure(f"code {code}: DAC currents {simulated} and {drawn} uA are not both positive")
        worst = max(worst, 100.0 * abs(simulated / drawn - 1.0))
    return worst


def main(drawn_path):
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(drawn_path).read_text())
    try:
        log, cpu = ngspice.run_timed(folder, "dac_netlist", text)
    except ngspice.NgspiceError as error:
        raise Failure(str(error)) from None
    figures = measure.read_figures(log, "dac_netlist.log")
    for code in CODES:
        for side in ("simulated", "drawn"):
            name = f"{side}_code{code}_ua"
            if name in figures:
                print(f"{name} = {figures[name]:.6g}")
    print(f"gap_pct = {netlist_gap(figures):.4g}")
    print(f"cpu_s = {cpu:.4g}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: dac_netlist.py MAGIC_NETLIST", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1])
    except (Failure, NetlistError, measure.MeasureError, KeyError, OSError) as error:
        print(f"DAC netlist comparison failed: {error}", file=sys.stderr)
        sys.exit(1)

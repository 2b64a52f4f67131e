#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cal_bench import Failure, expand, run_ngspice  # noqa: E402
from guevo.netlist import NetlistError, transistor  # noqa: E402

TEMPLATE = "bench/tcomp_dc.sp"
REPLICA = "XSHARECOPY"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.I)


def replica_line(template_line, netlist):
    """The template's XSHARECOPY line completed with the model and parameters of XMSHARE in guevo_tcomp."""
    fields = template_line.split()
    if len(fields) != 5:
        raise Failure(f"{REPLICA} in {TEMPLATE} must give its name and four nets, nothing else")
    share = transistor(netlist, "guevo_tcomp", "XMSHARE")
    if share["kind"] != "nfet":
        raise Failure(f"XMSHARE is a {share['kind']}, and the replica's nets are an nfet's")
    # The replica's body is the bench's vss, so the share's body must be the block's ground.
    if share["body"].lower() != fields[4].lower():
        raise Failure(f"XMSHARE's body is {share['body']}, not {fields[4]}")
    return " ".join([*fields, share["model"], *share["params"]])


def deck(netlist, header, netlist_path):
    lines = expand(TEMPLATE)
    replicas = [number for number, line in enumerate(lines) if line.split()[:1] == [REPLICA]]
    if len(replicas) != 1:
        raise Failure(f"{TEMPLATE} holds {len(replicas)} {REPLICA} lines, not one")
    lines[replicas[0]] = replica_line(lines[replicas[0]], netlist)
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist_path}"', *lines[1:]]) + "\n"


def figure_lines(log):
    found = [line.strip() for line in log.splitlines() if FIGURE.match(line)]
    if not found:
        raise Failure("the study printed no figures")
    return found


def main():
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    text = deck(Path(netlist_path).read_text(errors="replace"), os.environ["SIGNOFF_HEADER"], netlist_path)
    print("replica: " + next(line for line in text.splitlines() if line.startswith(REPLICA)))
    log, _ = run_ngspice("tcomp_dc", text)
    for line in figure_lines(log):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (Failure, NetlistError, KeyError, OSError) as error:
        print(f"tcomp study failed: {error}", file=sys.stderr)
        sys.exit(1)

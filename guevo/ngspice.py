import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CPU_LINE = re.compile(r"^cpu_s = (\S+)", re.M)

# Lines that void a run: an error, a measure that failed or fell outside its
# interval, a step failure, the transient operating-point fallback, and a
# d_cosim object that does not load or does not fit its instance.
BAD_LINE = re.compile(r"^\s*(Error|ERROR|Fatal)|error:|meas.*failed|out of interval|Timestep too small|"
                      r"Transient op|mismatched XSPICE|failed to load")


class NgspiceError(Exception):
    pass


def run(folder, name, deck):
    """Write name.sp into folder, run it in batch mode there and return its log (also kept as name.log)."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    # Line-buffered, as the sign-off runner runs it, so that a line printed by a shell command (the CPU
    # time) cannot land inside a block of ngspice's own output.
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                          text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.split("\n") if BAD_LINE.search(line)]
    if done.returncode != 0 or bad:
        raise NgspiceError(f"{name}: ngspice {'; '.join(bad[:3]) or f'exit code {done.returncode}'} "
                           f"(see {path.with_suffix('.log').name})")
    return log


def run_timed(folder, name, deck):
    """run(), also returning the CPU time that the deck's bench/cpu.inc probe printed."""
    log = run(folder, name, deck)
    found = CPU_LINE.findall(log)
    if not found:
        raise NgspiceError(f"{name}: no CPU time in the log")
    return log, float(found[-1])


def expand(path):
    """A project file with its relative includes written out and $ROOT set, as signoff does for plain decks."""
    lines = []
    for line in (ROOT / path).read_text().splitlines():
        match = re.match(r"(?i)\s*\.include\s+(\S+)\s*$", line)
        if match and not os.path.isabs(match[1]):
            lines += expand(match[1])
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines

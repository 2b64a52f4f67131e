"""Print the CPU time of every simulation run of a sign-off run, from the cpu_s line of its log (run.log of a deck, command.log of a command bench)."""

import pathlib
import re
import sys

PATTERN = re.compile(r"^cpu_s = ([0-9.]+)", re.M)


def main(folder):
    root = pathlib.Path(folder) / "spec"
    logs = sorted(root.glob("**/run.log")) + sorted(root.glob("**/command.log"))
    if not logs:
        print(f"no run logs under {root}", file=sys.stderr)
        return 1
    totals = {}
    missing = []
    for log in logs:
        found = PATTERN.findall(log.read_text(errors="replace"))
        bench = log.relative_to(root).parts[0]
        if not found:
            missing.append(str(log.relative_to(root)))
            continue
        totals.setdefault(bench, []).append(float(found[-1]))
    print(f"{'bench':<14} {'runs':>5} {'cpu_s':>9} {'longest_s':>10}")
    for bench, times in sorted(totals.items()):
        print(f"{bench:<14} {len(times):>5} {sum(times):>9.1f} {max(times):>10.1f}")
    print(f"{'all':<14} {sum(len(t) for t in totals.values()):>5} "
          f"{sum(sum(t) for t in totals.values()):>9.1f}")
    for name in missing:
        print(f"no CPU time in {name} (a command bench, or a run that stopped early)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))

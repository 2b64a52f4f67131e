#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from guevo import measure  # noqa: E402

DECKS = ROOT / "build/step-study/decks"
RUNS = ROOT / "build/step-study/runs"

# BENCHES
# Each deck's present trtol: ngspice cuts trtol to 1 in a deck with an XSPICE
# device, and only set xtrtol overrides that, so the variants set both.
BASES = {"range.sp": "bench/range.sp", "search_step_30.sp": "bench/search_step.sp",
         "search_step_31.sp": "bench/search_step.sp", "fullcal_start.sp": "bench/fullcal_start.sp"}
COSIM = ("step_start", "step_sixth")
SETTING = re.compile(r"^([ceg])(\d{3})_t(\d+)$")
TRAN = re.compile(r"^(\s*tran\s+)(\S+)(\s+)(\S+)\s*$")


class StudyError(Exception):
    pass


# SETTINGS

def setting(name):
    """Step, cap, trtol and method of a setting named like c050_t7 (fixed cap), e500_t1 or g200_t7."""
    match = SETTING.match(name)
    if not match:
        raise StudyError(f"unknown setting {name!r}")
    kind, cap, trtol = match[1], int(match[2]) / 1000, int(match[3])
    if cap <= 0 or trtol <= 0:
        raise StudyError(f"setting {name!r} has no cap or no trtol")
    # Under error control the output step stays 0.1 ns and only the cap grows.
    step = 0.1 if kind == "e" else cap
    return {"step": f"{step:g}n", "cap": f"{cap:g}n", "trtol": trtol, "method": "gear" if kind == "g" else "trap"}


def variant(text, name):
    """A deck's text with every tran line and the solver options set to the setting."""
    values = setting(name)
    lines = text.split("\n")
    out, trans, control = [], 0, False
    for number, line in enumerate(lines):
        # The deck's own trtol settings give way to the setting's.
        if re.match(r"^\s*(\.options\s+trtol\s*=\s*\S+|set\s+xtrtol\s*=\s*\S+)\s*$", line, re.I):
            continue
        match = TRAN.match(line)
        if match:
            tail = "" if values["cap"] == values["step"] else f" 0 {values['cap']}"
            line = f"{match[1]}{values['step']}{match[3]}{match[4]}{tail}"
            trans += 1
        elif re.match(r"^\s*tran\b", line, re.I):
            raise StudyError(f"tran line not understood: {line.strip()}")
        out.append(line)
        if number == 0:
            out.append(f".options trtol={values['trtol']} method={values['method']}")
        if line.strip().lower() == ".control" and not control:
            out.append(f"set xtrtol={values['trtol']}")
            control = True
    if not trans or not control:
        raise StudyError("deck has no tran line or no control section")
    return "\n".join(out)


def write_decks(settings):
    for name in settings:
        folder = DECKS / name
        folder.mkdir(parents=True, exist_ok=True)
        for target, base in BASES.items():
            text = (ROOT / base).read_text()
            held = re.search(r"search_step_(\d+)", target)
            if held:
                text, count = re.subn(r"(?m)^let held = \d+$", f"let held = {held[1]}", text)
                if count != 1:
                    raise StudyError(f"{base}: no single held-code line")
            (folder / target).write_text(variant(text, name))


# READINGS

def read_fraction(count):
    """Share of window phases that read ceil(count), the rest reading floor(count)."""
    if not math.isfinite(count) or count <= 0:
        raise StudyError(f"count {count} is not a clock count")
    return count - math.floor(count)


def run_figures(runs, stem):
    """Figures that one run printed (name = number lines of its logs), or None if it failed or runs."""
    bench, corner, _ = stem.split(".")
    done = Path(runs).parent / "logs" / f"{stem}.log"
    folder = Path(runs) / stem / "spec" / bench / corner
    logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).is_file()]
    if not done.is_file() or "FAILED" in done.read_text(errors="replace") or not logs:
        return None
    values = {}
    for log in logs:
        try:
            values.update(measure.read_figures(log.read_text(errors="replace"), log))
        except measure.MeasureError as error:
            raise StudyError(str(error)) from None
    return values


def kept_share(count):
    """Share of window phases in which a step at this count is kept (a reading of at most 256)."""
    if count <= 256:
        return 1.0
    if count >= 257:
        return 0.0
    return 1 - read_fraction(count)


def readings(count):
    low, share = math.floor(count), read_fraction(count)
    return f"{low} ({100 * (1 - share):.0f}%), {low + 1} ({100 * share:.0f}%)"


def csv_table(title, header, rows):
    def line(row):
        return ", ".join(f'"{cell}"' if "," in cell else cell for cell in row)
    lines = [f".. csv-table:: {title}", f"   :header: {line(header)}", ""]
    lines += [f"   {line(row)}" for row in rows]
    return "\n".join(lines) + "\n"


def change(value, reference, percent):
    if reference is None:
        return f"{value:.6g}"
    if percent:
        return f"{value:.6g} ({100 * (value / reference - 1):+.3f}%)"
    return f"{value:.6g} ({value - reference:+.3f})"


def speed(cpu, base):
    return "n/a" if base is None else f"{base / cpu:.2f}"


# Figure, column title, and how it is set against the 0.05 ns run: as a
# percentage, as a difference, or not at all.
TABLES = {
    "step_range": ("Range bench, clk32 at codes 0 and 63",
                   [("code0_mhz", "Code 0 (MHz)", True), ("code63_mhz", "Code 63 (MHz)", True)]),
    "step_search": ("One search step at the held code and the next code up",
                    [("held_count", "Held code count", False), ("next_count", "Next code count", False)]),
    "step_start": ("First 10 us of the whole search at tt",
                   [("first_rise_ns", "First clk_out rise (ns)", False), ("code32_mhz", "clk_out at code 32 (MHz)", True),
                    ("code", "Code at 10 us", None)]),
    "step_sixth": ("Sixth search step of the cal bench",
                   [("step6_trial", "Trial", None), ("step6_count", "Count", None), ("step6_kept", "Kept", None),
                    ("settled_code", "Settled code", None), ("clk_out_mhz", "clk_out (MHz)", True),
                    ("clk32_mhz", "clk32 (MHz)", True)]),
}


def print_tables(runs):
    stems = sorted(path.name for path in Path(runs).iterdir() if path.name.count(".") == 2)
    failed = []
    for bench, (title, columns) in TABLES.items():
        found = [stem for stem in stems if stem.startswith(bench + ".")]
        if not found:
            continue
        header = ["Corner", "Setting"]
        for _, label, _ in columns:
            header.append(label)
            if bench == "step_search":
                header.append("Readings")
        header += ["CPU (s)", "Speed-up on 0.1 ns"]
        rows = []
        for corner in ("ss", "tt", "ff"):
            names = [stem.split(".")[2] for stem in found if stem.split(".")[1] == corner]
            names.sort(key=lambda name: (name[0] != "c", int(name[1:4]), name))
            results = {name: run_figures(runs, f"{bench}.{corner}.{name}") for name in names}
            references = [name for name in names if name.startswith("c050") and results[name]]
            own = "c100_t1" if bench in COSIM else "c100_t7"
            reference = results[references[0]] if references else None
            base_cpu = results[own].get("cpu_s") if results.get(own) else None
            for name in names:
                values = results[name]
                if values is None:
                    failed.append(f"{bench}.{corner}.{name}")
                    rows.append([corner, name] + ["failed"] * (len(header) - 2))
                    continue
                row = [corner, name]
                for key, _, percent in columns:
                    if key not in values:
                        raise StudyError(f"{bench}.{corner}.{name}: no {key}")
                    value = values[key]
                    row.append(f"{value:.6g}" if percent is None else change(value, reference and reference.get(key),
                                                                             percent))
                    if bench == "step_search":
                        row.append(readings(value))
                if "cpu_s" not in values:
                    raise StudyError(f"{bench}.{corner}.{name}: no cpu_s")
                row += [f"{values['cpu_s']:.0f}", speed(values["cpu_s"], base_cpu)]
                rows.append(row)
        print(csv_table(title, header, rows))
    if failed:
        print(f"step study: failed runs: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0

# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/step_study.py")
    sub = parser.add_subparsers(dest="command", required=True)
    decks = sub.add_parser("decks")
    decks.add_argument("settings", nargs="+")
    table = sub.add_parser("table")
    table.add_argument("runs", type=Path)
    args = parser.parse_args(argv)
    try:
        if args.command == "decks":
            write_decks(args.settings)
        else:
            return print_tables(args.runs)
    except StudyError as error:
        print(f"step study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.ticker  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from guevo import measure  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit_model  # noqa: E402

CORNER_COLORS = {"ss": "tab:blue", "tt": "tab:green", "ff": "tab:red"}
FIGURE_SIZE = (6.4, 3.6)
DPI = 100

# Duty is taken over the last en window of the wake bench, well after its start.
DUTY_START = 5.2e-6
WAKE_SHOWN = 0.9e-6
WAKE_EN = 20e-9
WAKE_CHECK = 0.3e-6


class DataError(Exception):
    pass


# RUN DATA

def need(path):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"missing {path}")
    return path


def figures(path):
    """The name = number lines of a bench log."""
    try:
        return measure.read_figures(need(path).read_text(errors="replace"), path)
    except measure.MeasureError as error:
        raise DataError(str(error)) from None


def figure(values, name, path):
    if name not in values:
        raise DataError(f"{path}: no figure {name}")
    return values[name]


def waveform(path, node):
    try:
        waves = measure.read_wrdata(str(need(path)))
        return measure.vector(waves, "time"), measure.vector(waves, node)
    except measure.MeasureError as error:
        raise DataError(str(error)) from None


# FIGURE HELPERS

def finish(fig, path, caption):
    fig.text(0.01, 0.01, caption, fontsize=7, color="0.3", ha="left", va="bottom", wrap=True)
    lines = 1 + len(caption) // 120
    fig.tight_layout(rect=(0, 0.02 + 0.035 * lines * 3.6 / fig.get_figheight(), 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def color(corner):
    return CORNER_COLORS.get(corner, "0.4")


# PLOTS

def plot_wake(spec, corners, out, caption):
    fig, axes = plt.subplots(len(corners), 1, figsize=(6.4, 1.3 + 1.1 * len(corners)), sharex=True)
    for axis, corner in zip(np.atleast_1d(axes), corners):
        time, volts = waveform(spec / "wake" / corner["name"] / "wake.dat", "clk_out")
        shown = time <= WAKE_SHOWN
        axis.plot(time[shown] * 1e9, volts[shown], color=color(corner["name"]), lw=0.8)
        axis.axvline(WAKE_EN * 1e9, color="0.5", ls=":", lw=0.8)
        axis.axvline((WAKE_EN + WAKE_CHECK) * 1e9, color="0.5", ls="--", lw=0.8)
        axis.set_ylabel(f"{corner['name']} (V)")
        axis.set_ylim(-0.1, corner["vdd"] * 1.1)
    np.atleast_1d(axes)[0].set_title("clk_out from en at the held code (dotted: en, dashed: 0.3 us after en)",
                                     fontsize=9)
    np.atleast_1d(axes)[-1].set_xlabel("time (ns)")
    finish(fig, out, caption)


def plot_trim(spec, corners, svh, out, caption):
    try:
        rows = fit_model.read_table(need(svh))
    except fit_model.FitError as error:
        raise DataError(str(error)) from None
    fig, axis = plt.subplots(figsize=FIGURE_SIZE)
    codes = np.arange(64)
    for corner in corners:
        name = corner["name"]
        path = spec / "trim" / name / "post.log"
        values = figures(path)
        points = sorted((int(key[9:-4]), value) for key, value in values.items()
                        if re.fullmatch(r"freq_code\d+_mhz", key))
        if not points:
            raise DataError(f"{path}: no freq_codeN_mhz figures")
        range_log = spec / "range" / name / "post.log"
        if range_log.is_file():
            span = figures(range_log)
            points += [(0, figure(span, "code0_mhz", range_log)), (63, figure(span, "code63_mhz", range_log))]
        points = sorted(set(points))
        axis.plot([p[0] for p in points], [p[1] for p in points], "o", ms=3.5, color=color(name),
                  label=f"{name} transistors")
        model = [fit_model.model_frequency(rows[name], code, corner["vdd"], corner["temp"]) / 1e6 for code in codes]
        axis.plot(codes, model, "-", lw=0.9, color=color(name), alpha=0.7, label=f"{name} model")
    axis.axhline(32.0, color="0.5", ls=":", lw=0.8)
    axis.set_xlabel("trim code")
    axis.set_ylabel("clk32 (MHz)")
    axis.set_title("Trim transfer curve", fontsize=9)
    axis.legend(fontsize=7, ncol=3)
    finish(fig, out, caption)


def supply_points(config_benches, spec, corner):
    """(supply, MHz) for the nominal run and each FILE:VOLTS run of the supply bench."""
    post = config_benches.get("supply", {}).get("post", "")
    path = spec / "supply" / corner["name"] / "post.log"
    values = figures(path)
    points = [(corner["vdd"], figure(values, "nominal_mhz", path))]
    for data, volts in re.findall(r"(\S+)\.dat:([0-9.]+)", post):
        points.append((float(volts), figure(values, f"{Path(data).name}_mhz", path)))
    if len(points) < 3:
        raise DataError("the supply bench's post command names fewer than two other supplies")
    return sorted(set(points))


def plot_supply(spec, corners, benches, out, caption):
    fig, axis = plt.subplots(figsize=FIGURE_SIZE)
    for corner in corners:
        points = supply_points(benches, spec, corner)
        nominal = dict(points)[corner["vdd"]]
        axis.plot([p[0] for p in points], [(p[1] / nominal - 1) * 100 for p in points], "o-",
                  color=color(corner["name"]), label=f"{corner['name']} ({nominal:.2f} MHz at {corner['vdd']} V)")
    axis.axhline(0, color="0.5", lw=0.6)
    axis.set_xlabel("vdd (V)")
    axis.set_ylabel("clk32 change (%)")
    axis.set_title("Supply sensitivity at the held code", fontsize=9)
    axis.legend(fontsize=7)
    finish(fig, out, caption)


# clk32 in MHz at the held code at -20, 27 and 85 C before the temperature
# share, from the tempco bench of the clean-clone CI run on commit 8650c44.
DRIFT_BEFORE = {"ss": (31.92, 34.36, 37.70), "tt": (29.67, 32.04, 35.31), "ff": (26.40, 28.66, 31.92)}
DRIFT_TEMPERATURES = (-20.0, 27.0, 85.0)


def drift_points(spec, corner):
    """clk32 in MHz at -20, 27 and 85 C from the tempco bench's post log."""
    path = spec / "tempco" / corner["name"] / "post.log"
    values = figures(path)
    return tuple(figure(values, name, path) for name in ("tempco_cold_mhz", "nominal_mhz", "tempco_hot_mhz"))


def plot_drift(spec, corners, out, caption):
    fig, axis = plt.subplots(figsize=FIGURE_SIZE)
    for corner in corners:
        name = corner["name"]
        after = drift_points(spec, corner)
        axis.plot(DRIFT_TEMPERATURES, [(value / after[1] - 1) * 100 for value in after], "o-",
                  color=color(name), label=f"{name}, with the share")
        if name in DRIFT_BEFORE:
            before = DRIFT_BEFORE[name]
            axis.plot(DRIFT_TEMPERATURES, [(value / before[1] - 1) * 100 for value in before], "o--",
                      color=color(name), alpha=0.5, label=f"{name}, without")
    axis.axhspan(-5, 5, color="0.9", zorder=0)
    axis.axhline(0, color="0.5", lw=0.6)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("clk32 change from 27 C (%)")
    axis.set_title("Held-code frequency over temperature (shaded: the 5% stretch limit)", fontsize=9)
    axis.legend(fontsize=7, ncol=2)
    finish(fig, out, caption)


def duty_figures(spec, corners):
    duties = {}
    for corner in corners:
        time, volts = waveform(spec / "wake" / corner["name"] / "wake.dat", "clk_out")
        try:
            duties[corner["name"]] = 100.0 * measure.duty(time, volts, corner["vdd"], DUTY_START)
        except measure.MeasureError as error:
            raise DataError(f"wake {corner['name']}: {error}") from None
    return duties


def plot_duty(duties, out, caption):
    fig, axis = plt.subplots(figsize=(4.8, 3.2))
    names = list(duties)
    bars = axis.bar(names, [duties[name] for name in names], color=[color(name) for name in names], width=0.5)
    for bar, name in zip(bars, names):
        axis.text(bar.get_x() + bar.get_width() / 2, duties[name] + 0.05, f"{duties[name]:.2f}%",
                  ha="center", va="bottom", fontsize=8)
    axis.axhline(50, color="0.5", ls=":", lw=0.8)
    axis.set_ylim(min(48.0, min(duties.values()) - 1), max(52.0, max(duties.values()) + 1))
    axis.set_ylabel("clk_out duty (%)")
    axis.set_title("clk_out duty cycle at the held code", fontsize=9)
    finish(fig, out, caption)


def plot_currents(currents, out, caption):
    fig, axes = plt.subplots(1, len(currents), figsize=(6.4, 3.0))
    for axis, (label, value, limit, corner) in zip(np.atleast_1d(axes), currents):
        axis.bar([corner], [value], color=color(corner), width=0.4)
        axis.axhline(limit, color="tab:red", ls="--", lw=0.9)
        axis.text(0, value, f"{value:.3g} uA", ha="center", va="bottom", fontsize=8)
        axis.set_ylim(0, limit * 1.2)
        axis.set_title(f"{label} (limit {limit:g} uA)", fontsize=9)
        axis.set_ylabel("uA")
    finish(fig, out, caption)


def law_points(path):
    points = []
    for line in need(path).read_text(errors="replace").splitlines():
        if line.startswith("law "):
            fields = line.split()[1:]
            points.append({key: float(value) for key, value in zip(fields[::2], fields[1::2])})
    if not points:
        raise DataError(f"{path}: no law points")
    return points


def fit_laws(points, supply):
    """The plain law f = 1/(k N L^2) and the same law times exp(a/L), a threshold that falls as 1/L."""
    full = [p for p in points if p["supply"] == supply]
    if not full:
        raise DataError(f"no law points at {supply} V")
    n = np.array([p["n"] for p in full])
    length = np.array([p["l"] for p in full])
    measured = np.array([p["f"] for p in full]) / 1e9
    target = np.log(measured * n * length ** 2)
    plain_k = math.exp(-float(np.mean(target)))
    design = np.column_stack((np.ones_like(length), 1.0 / length))
    (intercept, slope), *_ = np.linalg.lstsq(design, target, rcond=None)
    plain = 1.0 / (plain_k * n * length ** 2)
    threshold = np.exp(intercept + slope / length) / (n * length ** 2)
    return {"n": n, "l": length, "beta": np.array([p["beta"] for p in full]), "f": measured,
            "plain": plain, "plain_k": plain_k, "threshold": threshold,
            "threshold_k": math.exp(-intercept), "threshold_a": slope}


def plot_law(law, out, caption):
    plain_dev = (law["f"] / law["plain"] - 1) * 100
    threshold_dev = (law["f"] / law["threshold"] - 1) * 100
    fig, (left, right) = plt.subplots(1, 2, figsize=(7.6, 3.8))
    x = law["n"] * law["l"] ** 2
    order = np.argsort(x)
    left.loglog(x, law["f"] * 1e3, "o", ms=3, color="0.2", label="unstarved ring, 1.0 V, tt")
    left.loglog(x[order], law["plain"][order] * 1e3, "-", lw=0.9, color="tab:blue",
                label=f"1/(k N L²), k = {law['plain_k']:.3g} ns/um²")
    left.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    left.set_xlabel("N L² (um²)")
    left.set_ylabel("f (MHz)")
    left.set_title("Ring law fit", fontsize=9)
    left.legend(fontsize=7)

    # Points come in runs of N = 3 to 21, one run per beta and length.
    index = np.arange(len(x))
    right.plot(index, plain_dev, "o", ms=3, color="tab:blue", label="plain law")
    right.plot(index, threshold_dev, "s", ms=3, color="tab:orange",
               label=f"times exp(a/L), a = {law['threshold_a']:.3g} um")
    starts = [i for i in index if i == 0 or (law["beta"][i], law["l"][i]) != (law["beta"][i - 1], law["l"][i - 1])]
    top = max(plain_dev.max(), threshold_dev.max()) + 4
    for start in starts:
        right.axvline(start - 0.5, color="0.85", lw=0.6)
        right.text(start + 0.5, top, f"β {law['beta'][start]:g}\nL {law['l'][start]:g}", fontsize=6, va="top")
    right.axhline(10, color="0.5", ls=":", lw=0.8)
    right.axhline(-10, color="0.5", ls=":", lw=0.8)
    right.set_ylim(min(plain_dev.min(), threshold_dev.min()) - 3, top + 2)
    right.set_xticks([])
    right.set_xlabel("point, N = 3 to 21 in each run")
    right.set_ylabel("deviation (%)")
    right.set_title("Deviation of each point", fontsize=9)
    right.legend(fontsize=7, loc="lower left")
    finish(fig, out, caption)


def ramp_records(path):
    """Rows of the logic bench's tracking record, grouped by ramp and corner."""
    lines = need(path).read_text().splitlines()
    header = "ramp,corner,time_us,temp_c,vdd_v,count,code,error_pct"
    if not lines or lines[0] != header:
        raise DataError(f"{path}: header is not {header}")
    records = {}
    for number, line in enumerate(lines[1:], start=2):
        cells = line.split(",")
        try:
            ramp, corner = cells[0], cells[1]
            time_us, temp, supply, count, code, error = (float(cell) for cell in cells[2:])
        except ValueError:
            raise DataError(f"{path}:{number}: unreadable row {line!r}") from None
        if not all(math.isfinite(value) for value in (time_us, temp, supply, error)):
            raise DataError(f"{path}:{number}: value not finite")
        records.setdefault((ramp, corner), []).append((time_us, temp, supply, count, code, error))
    if not records:
        raise DataError(f"{path}: no rows")
    return {key: np.array(rows) for key, rows in records.items()}


def plot_tracking(records, out, caption):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    for (ramp, corner), rows in sorted(records.items()):
        if ramp != "temperature":
            continue
        time_ms = rows[:, 0] / 1000
        top.step(time_ms, rows[:, 4], where="post", color=color(corner), lw=0.9, label=corner)
        bottom.plot(time_ms, rows[:, 5], color=color(corner), lw=0.6, label=corner)
    for limit in (-1.5, 1.5):
        bottom.axhline(limit, color="0.5", ls="--", lw=0.8)
    top.set_ylabel("held code")
    top.set_title("Tracking a temperature ramp, -20 to 85 C in 10 ms and back (model)", fontsize=9)
    top.legend(fontsize=7, loc="best")
    bottom.set_ylabel("clk32 error after\neach window (%)")
    bottom.set_xlabel("time from the first window (ms)")
    finish(fig, out, caption)


def plot_moves(spec, corners, out, caption):
    fig, axes = plt.subplots(len(corners), 1, figsize=(6.4, 1.3 + 1.2 * len(corners)), sharex=True)
    for axis, corner in zip(np.atleast_1d(axes), corners):
        path = need(spec / "code_move" / corner["name"] / "code_move.dat")
        try:
            waves = measure.read_wrdata(str(path))
            time = measure.vector(waves, "time")
            bits = [measure.vector(waves, f"t{k}") for k in range(6)]
            rises, _, _ = measure.edges(time, measure.vector(waves, "clk_out"), corner["vdd"])
            moves = measure.code_moves(time, bits, corner["vdd"])
        except measure.MeasureError as error:
            raise DataError(f"{path}: {error}") from None
        rises = np.asarray(rises)
        axis.plot(rises[1:] * 1e6, np.diff(rises) * 1e9, ".-", color=color(corner["name"]), lw=0.6, ms=2)
        for moment, a, b in moves:
            judged = abs(b - a) == 1
            axis.axvline(moment * 1e6, color="0.5", ls="--" if judged else ":", lw=0.7)
            if judged:
                axis.annotate(f"{a}>{b}", (moment * 1e6, 1), xycoords=("data", "axes fraction"),
                              fontsize=6, ha="left", va="top", color="0.3")
        axis.set_ylabel(f"{corner['name']} (ns)")
    np.atleast_1d(axes)[0].set_title("clk_out periods while the code moves (dashed: judged moves)", fontsize=9)
    np.atleast_1d(axes)[-1].set_xlabel("time (us)")
    finish(fig, out, caption)


# ALL PLOTS

def make_all(run, corners, benches, currents, svh, doc, run_label, sources):
    """Write every plot into doc; returns the duty figures and the law fit for the datasheet."""
    spec = Path(run) / "spec"
    doc = Path(doc)
    tail = f"From the {run_label}."
    plot_wake(spec, corners, doc / "wake.png", f"{tail} Wake bench, {sources['wake']}.")
    plot_trim(spec, corners, svh, doc / "trim.png",
              f"{tail} Points from the trim and range benches ({sources['trim']}), lines from the model "
              f"parameters in model/guevo_osc_params.svh at each corner's supply and temperature.")
    plot_supply(spec, corners, benches, doc / "supply.png", f"{tail} Supply bench, {sources['supply']}.")
    plot_drift(spec, corners, doc / "drift.png",
               f"{tail} Tempco bench, {sources['tempco']}. Dashed: the same bench before the temperature "
               f"share, clean-clone CI run on commit 8650c44.")
    duties = duty_figures(spec, corners)
    plot_duty(duties, doc / "duty.png",
              f"{tail} Wake bench, {sources['wake']}; duty measured with guevo.measure from its last en window.")
    plot_currents(currents, doc / "currents.png",
                  f"{tail} Current and power-down benches, {sources['current']}.")
    law = fit_laws(law_points(spec / "ring_law" / "tt" / "law.log"), 1.0)
    plot_law(law, doc / "ring_law.png",
             f"{tail} Ring-law bench (bench/ring_law.py), unstarved rings of kit devices at tt.")
    plot_tracking(ramp_records(spec / "logic" / "tt" / "track_ramp.csv"), doc / "tracking.png",
                  f"{tail} Logic bench (RTL in Icarus on the real-number model), temperature ramps at each "
                  f"corner's model parameters.")
    plot_moves(spec, corners, doc / "moves.png", f"{tail} Code-move bench, extracted core.")
    return duties, law

"""Frequency, period, duty and runt measurement of clock waveforms written by ngspice."""

import argparse
import math
import os
import re
import sys

import numpy as np

LOW_SHARE = 0.1
HIGH_SHARE = 0.9
SKIP_PERIODS = 8
FIRST_PERIOD_WITHIN = 1e-6
TRIM_EDGES = 6                  # five whole periods in a trim window
RUNT_SHARE = 0.97


class MeasureError(Exception):
    pass


# WAVEFORM FILES

def read_wrdata(path, scale="time"):
    """Read a file from ngspice's wrdata with wr_vecnames and wr_singlescale set."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0].lower() != scale:
            raise MeasureError(f"{path}: first line is not a vector-name header starting with {scale}")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a sample is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: {scale} runs backwards")
    return {name.lower(): data[:, column] for column, name in enumerate(header)}


def vector(waves, name):
    """A node's waveform, by its name or as v(name)."""
    for key in (name.lower(), f"v({name.lower()})"):
        if key in waves:
            return waves[key]
    raise MeasureError(f"no vector {name} among {sorted(waves)}")


# EDGES

def _crossing(time, volts, index, level):
    """Time where the segment ending at sample index crosses level."""
    v0, v1 = volts[index - 1], volts[index]
    t0, t1 = time[index - 1], time[index]
    if v1 == v0:
        return t1
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edges(time, volts, vdd):
    """Full-swing edges and partial excursions of a logic waveform.

    Returns (rises, falls, partials). An edge is timed at its last crossing of
    half supply between leaving one rail band (10% or 90% of vdd) and reaching
    the other. A partial is the time of an excursion that leaves a rail band
    and returns to it without reaching the other one.
    """
    if vdd <= 0:
        raise MeasureError("supply must be positive")
    low, mid, high = LOW_SHARE * vdd, 0.5 * vdd, HIGH_SHARE * vdd
    rises, falls, partials = [], [], []
    state = None
    last_mid = None
    left_band = None
    for index in range(len(volts)):
        value = volts[index]
        if index > 0 and (volts[index - 1] - mid) * (value - mid) <= 0 and volts[index - 1] != value:
            last_mid = _crossing(time, volts, index, mid)
        if value <= low:
            if state == "high":
                falls.append(last_mid)
            elif state == "low" and left_band is not None:
                partials.append(left_band)
            state = "low"
            left_band = None
        elif value >= high:
            if state == "low":
                rises.append(last_mid)
            elif state == "high" and left_band is not None:
                partials.append(left_band)
            state = "high"
            left_band = None
        elif state is not None and left_band is None:
            left_band = time[index]
    return np.array(rises), np.array(falls), np.array(partials)


# FIGURES

def periods_after(rises, start, skip=SKIP_PERIODS, within=FIRST_PERIOD_WITHIN):
    """Periods between rising edges after start, skipping the first skip periods."""
    after = rises[rises >= start]
    if len(after) < 2 or after[1] - start > within:
        raise MeasureError(f"no full-swing period within {within * 1e6:g} us of {start * 1e6:g} us")
    if len(after) < skip + 3:
        raise MeasureError(f"only {len(after) - 1} full-swing periods after {start * 1e6:g} us, "
                           f"need more than {skip + 1}")
    return np.diff(after[skip:])


def frequency(time, volts, vdd, start, stop=None):
    """Mean frequency over whole periods after the first eight from start."""
    rises, _, _ = edges(time, volts, vdd)
    if stop is not None:
        rises = rises[rises <= stop]
    periods = periods_after(rises, start)
    return len(periods) / float(np.sum(periods))


def duty(time, volts, vdd, start):
    """High time over period, from whole periods after the first eight from start."""
    rises, falls, _ = edges(time, volts, vdd)
    return duty_of_edges(rises, falls, start)


def duty_of_edges(rises, falls, start):
    """High time over period between the first and last counted rising edges."""
    periods_after(rises, start)
    counted = rises[rises >= start][SKIP_PERIODS:]
    high = 0.0
    for rise, following in zip(counted[:-1], counted[1:]):
        later = falls[(falls > rise) & (falls < following)]
        if len(later) != 1:
            raise MeasureError(f"{len(later)} falling edges between the rises at {rise * 1e9:.3f} ns "
                               f"and {following * 1e9:.3f} ns")
        high += later[0] - rise
    return high / (counted[-1] - counted[0])


def settled_period(rises, count=SKIP_PERIODS):
    """Mean of the last count periods of a run."""
    if len(rises) < count + 1:
        raise MeasureError(f"fewer than {count} periods to settle on")
    return float(np.mean(np.diff(rises[-(count + 1):])))


def swing(time, volts, vdd, start, stop=None):
    """Least swing over the whole periods from start, as a share of vdd.

    Each period runs from one full-swing rising edge to the next. Its high
    level is the lowest value over the middle half of the high phase and its
    low level the highest over the middle half of the low phase, so droop
    counts against the swing and edge overshoot does not add to it.
    """
    if vdd <= 0:
        raise MeasureError("supply must be positive")
    rises, falls, _ = edges(time, volts, vdd)
    end = time[-1] if stop is None else stop
    marks = rises[(rises >= start) & (rises <= end)]
    if len(marks) < 2:
        raise MeasureError(f"no whole period between {start * 1e6:g} us and {end * 1e6:g} us")

    def level(begin, finish, pick):
        inside = volts[(time > begin) & (time < finish)]
        ends = np.interp([begin, finish], time, volts)
        return pick(np.concatenate((inside, ends)))

    least = None
    for rise, following in zip(marks[:-1], marks[1:]):
        fall = falls[(falls > rise) & (falls < following)]
        if len(fall) != 1:
            raise MeasureError(f"{len(fall)} falling edges between the rises at {rise * 1e9:.3f} ns "
                               f"and {following * 1e9:.3f} ns")
        high_quarter, low_quarter = (fall[0] - rise) / 4, (following - fall[0]) / 4
        high = level(rise + high_quarter, fall[0] - high_quarter, np.min)
        low = level(fall[0] + low_quarter, following - low_quarter, np.max)
        least = high - low if least is None else min(least, high - low)
    return float(least) / vdd


def runts(time, volts, vdd, start, half_period, stop=None):
    """Pulses from start that miss full swing or last less than 97% of half_period.

    Every phase between two full-swing edges counts, high and low, and so does
    every partial excursion. The phase still open at the end of the record is
    not judged.
    """
    return len(runt_times(time, volts, vdd, start, half_period, stop))


def runt_times(time, volts, vdd, start, half_period, stop=None):
    """Start times of the runts that runts counts, in order."""
    rises, falls, partials = edges(time, volts, vdd)
    end = time[-1] if stop is None else stop
    marks = sorted([t for t in rises if start <= t <= end] + [t for t in falls if start <= t <= end])
    found = [float(t) for t in partials if start <= t <= end]
    for t0, t1 in zip(marks, marks[1:]):
        if t1 - t0 < RUNT_SHARE * half_period:
            found.append(float(t0))
    return sorted(found)


def wake_period_error(rises, en_time, check_from, period, stop=None):
    """Worst period error in percent from check_from after en, against period.

    The period that spans check_from is judged too. When no rising edge has
    come by check_from, that period is taken from en itself, so a late start
    shows as a large error.
    """
    if period <= 0:
        raise MeasureError("settled period must be positive")
    moment = en_time + check_from
    if stop is not None:
        rises = rises[rises <= stop]
    before = rises[rises <= moment]
    first = before[-1] if len(before) else en_time
    marks = np.concatenate(([first], rises[rises > moment]))
    if len(marks) < 2:
        raise MeasureError("no rising edge after the wake check time")
    errors = (np.diff(marks) / period - 1.0) * 100.0
    return float(errors[np.argmax(np.abs(errors))])


def steps_percent(frequencies, pairs):
    """Frequency steps in percent, (f[b] - f[a]) / f[a], for each code pair."""
    steps = []
    for low_code, high_code in pairs:
        if low_code not in frequencies or high_code not in frequencies:
            raise MeasureError(f"no frequency for code {low_code} or {high_code}")
        base = frequencies[low_code]
        steps.append((frequencies[high_code] - base) / base * 100.0)
    return steps


def spread_percent(frequencies):
    """(highest - lowest) / lowest in percent."""
    if len(frequencies) < 2:
        raise MeasureError("a spread needs at least two frequencies")
    values = np.asarray(frequencies, dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("a frequency for the spread is not positive and finite")
    return float((values.max() - values.min()) / values.min() * 100.0)


def worst_magnitude(values):
    """The value of largest magnitude, keeping its sign."""
    if len(values) == 0:
        raise MeasureError("nothing to pick a worst from")
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


# PERIOD AVERAGES

SETTLE_BAND = 0.01
SETTLED_HOLD = 16               # periods inside the band that must close a record


def _integral_to(time, values, total, moment):
    """Trapezoid integral of values from the record's start to moment, interpolating inside a step."""
    index = int(np.searchsorted(time, moment, side="right"))
    if index >= len(time):
        return total[-1]
    t0, t1 = time[index - 1], time[index]
    v0, v1 = values[index - 1], values[index]
    share = (moment - t0) / (t1 - t0)
    return total[index - 1] + (moment - t0) * (v0 + 0.5 * share * (v1 - v0))


def period_averages(time, values, rises):
    """Mean of values over each period between consecutive rising edges, as (starts, stops, means)."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    rises = np.asarray(rises, dtype=float)
    if len(time) != len(values) or len(time) < 2:
        raise MeasureError("time and values must be records of equal length, two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values)) and np.all(np.isfinite(rises))):
        raise MeasureError("a sample or an edge is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise at every sample")
    if len(rises) < 2:
        raise MeasureError("fewer than two rising edges, so no whole period")
    if np.any(np.diff(rises) <= 0):
        raise MeasureError("rising edges are not in order")
    if rises[0] < time[0] or rises[-1] > time[-1]:
        raise MeasureError("a rising edge lies outside the record")
    total = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    integrals = np.array([_integral_to(time, values, total, rise) for rise in rises])
    return rises[:-1], rises[1:], np.diff(integrals) / np.diff(rises)


def mean_over_periods(time, values, rises):
    """Mean of values over the whole periods from the first to the last rising edge."""
    starts, stops, means = period_averages(time, values, rises)
    return float(np.sum(means * (stops - starts)) / (stops[-1] - starts[0]))


def settle_time(time, values, rises, release, reference, max_tail, band=SETTLE_BAND, hold=SETTLED_HOLD):
    """Time from release after which every period mean of values stays within band of reference.

    Returns (seconds, settled). The time before the first rising edge after
    release counts as unsettled, because it holds no period. A record that
    never settles, whose last hold periods are not all inside the band, or
    that runs on more than max_tail past its last rising edge (a stopped
    clock) gives its own length after release and settled False.
    """
    if not math.isfinite(reference) or reference <= 0:
        raise MeasureError(f"reference {reference} must be a positive number")
    if not math.isfinite(release) or not time[0] <= release < time[-1]:
        raise MeasureError(f"release at {release} s lies outside the record")
    if max_tail <= 0 or hold < 1 or not 0 < band < 1:
        raise MeasureError("max_tail, hold and band must be positive, band below 1")
    length = float(time[-1] - release)
    rises = np.asarray(rises, dtype=float)
    after = rises[rises >= release]
    if len(after) < 2 or time[-1] - after[-1] > max_tail:
        return length, False
    starts, _, means = period_averages(time, values, after)
    outside = np.nonzero(np.abs(means / reference - 1.0) > band)[0]
    first = outside[-1] + 1 if len(outside) else 0
    if len(means) - first < hold:
        return length, False
    return float(starts[first] - release), True


# CODE MOVES

MOVE_MARGIN = 0.005             # beyond the settled step, as a share of the settled period
MOVE_GAP = 2e-9                 # bit crossings this close make one move


def trim_code(bits, vdd, index):
    """Trim code at one sample, bit k weighing 2**k and set above half supply."""
    return sum(1 << k for k, volts in enumerate(bits) if volts[index] > 0.5 * vdd)


def code_moves(time, bits, vdd, gap=MOVE_GAP):
    """Changes of the trim code as (time, code before, code after), in order.

    bits lists the waveforms of t0 upwards. Crossings of half supply that lie
    within gap of the first crossing of a group make one move, timed at their
    mean, so bits that switch on one edge give one move and no passing code.
    """
    if vdd <= 0:
        raise MeasureError("supply must be positive")
    if not bits:
        raise MeasureError("no trim bits")
    mid = 0.5 * vdd
    crossings = []
    for volts in bits:
        if len(volts) != len(time):
            raise MeasureError("a trim bit and time differ in length")
        above = volts > mid
        for index in np.nonzero(above[1:] != above[:-1])[0] + 1:
            crossings.append(_crossing(time, volts, index, mid))
    crossings.sort()
    moves = []
    group = []
    for moment in crossings + [math.inf]:
        if group and moment - group[0] > gap:
            before = trim_code(bits, vdd, int(np.searchsorted(time, group[0])) - 1)
            after = trim_code(bits, vdd, int(np.searchsorted(time, group[-1], side="right")))
            if before == after:
                raise MeasureError(f"trim bits cross at {group[0] * 1e9:.2f} ns but the code stays {before}")
            moves.append((float(np.mean(group)), before, after))
            group = []
        group.append(moment)
    return moves


def judge_move(rises, moment, begin, end, settle, count, margin=MOVE_MARGIN):
    """Judge the clk_out periods around one code move at moment.

    The settled period before the move is the mean of the last count whole
    periods between begin and the move, and the one after it the mean of the
    first count whole periods that start settle after the move and end by
    end. Every period from the last settled one before to the first settled
    one after is judged against the band from the smaller settled period less
    margin of it to the larger plus margin of it. Returns a dict of the
    settled periods, the step and the worst period change against the period
    before (percent, signed), the worst excess beyond the band (percent of
    the band's nearer settled period, 0 inside), the move's phase in clk_out
    periods after the last rising edge, and the span of the settled periods.
    """
    rises = np.asarray(rises, dtype=float)
    starts, stops = rises[:-1], rises[1:]
    before = np.nonzero((starts >= begin) & (stops <= moment))[0]
    after = np.nonzero((starts >= moment + settle) & (stops <= end))[0]
    where = f"move at {moment * 1e9:.1f} ns"
    if len(before) < count:
        raise MeasureError(f"{where}: {len(before)} settled periods before it, need {count}")
    if len(after) < count:
        raise MeasureError(f"{where}: {len(after)} settled periods after it, need {count}")
    before, after = before[-count:], after[:count]
    periods = stops - starts
    settled_before = float(np.mean(periods[before]))
    settled_after = float(np.mean(periods[after]))
    judged = periods[before[-1]:after[0] + 1]
    shortest, longest = min(settled_before, settled_after), max(settled_before, settled_after)
    over = judged / longest - 1.0 - margin
    under = 1.0 - margin - judged / shortest
    changes = (judged / settled_before - 1.0) * 100.0
    last = rises[rises <= moment]
    if len(last) == 0:
        raise MeasureError(f"{where}: no rising edge before it")
    return {
        "before": settled_before,
        "after": settled_after,
        "step_pct": (settled_after / settled_before - 1.0) * 100.0,
        "change_pct": worst_magnitude(changes),
        "excess_pct": max(0.0, float(np.max(over)) * 100.0, float(np.max(under)) * 100.0),
        "phase": float((moment - last[-1]) / settled_before),
        "span": (float(starts[before[0]]), float(stops[after[-1]])),
    }


def required_moves(held):
    """Moves by one that a run at held code h must judge: h up and down and back, 31 to 32 and back, 15 to 16."""
    if not 1 <= held <= 62:
        raise MeasureError(f"held code {held} cannot move both ways")
    return {(held, held + 1), (held + 1, held), (held, held - 1), (held - 1, held), (31, 32), (32, 31), (15, 16)}


# BENCH FIGURES

def _supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    return float(value)


def check_log(folder):
    """A run that needed ngspice's transient operating point fails."""
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise MeasureError(f"no simulator log {path}")
    with open(path, errors="replace") as handle:
        text = handle.read()
    if "Transient op started" in text:
        raise MeasureError("the operating point needed the transient fallback")


def emit(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"figure {name} is not a number")
    print(f"{name} = {value:.6g}")


def read_figures(text, where):
    """The name = number lines that emit and the benches' echo lines print, later lines winning."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                value = float(match[2])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise MeasureError(f"{where}: {line.strip()} is not a number")
            found[match[1]] = value
    return found


def load(folder, name, node):
    waves = read_wrdata(os.path.join(folder, name))
    return vector(waves, "time"), vector(waves, node)


def bench_check(args, vdd, folder):
    pass


def bench_freq(args, vdd, folder):
    for label, data in args.run:
        time, volts = load(folder, data, args.node)
        start = args.start_ns * 1e-9
        emit(f"{label}_mhz", frequency(time, volts, vdd, start) / 1e6)
        emit(f"{label}_duty_pct", 100.0 * duty(time, volts, vdd, start))


def bench_change(args, vdd, folder):
    start = args.start_ns * 1e-9
    time, volts = load(folder, args.nominal, args.node)
    nominal = frequency(time, volts, vdd, start)
    emit("nominal_mhz", nominal / 1e6)
    changes = []
    frequencies = [nominal]
    for text in args.other:
        data, supply = run_supply(text, vdd)
        time, volts = load(folder, data, args.node)
        hertz = frequency(time, volts, supply, start)
        label = os.path.splitext(os.path.basename(data))[0]
        emit(f"{label}_mhz", hertz / 1e6)
        changes.append((hertz - nominal) / nominal * 100.0)
        frequencies.append(hertz)
    emit(args.name, abs(worst_magnitude(changes)))
    if args.spread:
        emit(args.spread, spread_percent(frequencies))


def run_supply(text, vdd):
    """Split FILE:VOLTS into the file and the supply of its run; a bare FILE ran at vdd."""
    data, colon, volts = text.rpartition(":")
    if not colon:
        return text, vdd
    try:
        supply = float(volts)
    except ValueError:
        raise MeasureError(f"{text}: supply {volts} is not a number") from None
    if not data or supply <= 0:
        raise MeasureError(f"{text} is not FILE:VOLTS")
    return data, supply


def _windows(texts):
    windows = []
    for text in texts:
        try:
            begin, end = (float(part) * 1e-9 for part in text.split(":"))
        except ValueError:
            raise MeasureError(f"window {text} is not RISE_NS:STOP_NS") from None
        windows.append((begin, end))
    return windows


def bench_wake(args, vdd, folder):
    time, volts = load(folder, args.settled, args.node)
    rises, _, _ = edges(time, volts, vdd)
    period = settled_period(rises)
    emit("settled_period_ns", period * 1e9)
    total_runts = 0
    errors = []
    for data, *texts in args.run:
        windows = _windows(texts)
        if not windows:
            raise MeasureError(f"{data}: no en windows")
        time, volts = load(folder, data, args.node)
        rises, _, _ = edges(time, volts, vdd)
        total_runts += runts(time, volts, vdd, windows[0][0], period / 2)
        for begin, end in windows:
            errors.append(wake_period_error(rises, begin, args.check_ns * 1e-9, period, stop=end))
    emit("runts", total_runts)
    emit("period_err_pct", abs(worst_magnitude(errors)))


def bench_sleep(args, vdd, folder):
    time, volts = load(folder, args.data, args.node)
    rises, falls, partials = edges(time, volts, vdd)
    period = float(np.median(np.diff(rises)[np.diff(rises) < args.max_period_ns * 1e-9]))
    start = args.start_ns * 1e-9
    emit("runts", runts(time, volts, vdd, start, period / 2))
    marks = np.sort(np.concatenate((rises[rises >= start], falls[falls >= start])))
    shortest = float(np.min(np.diff(marks)))
    emit("min_pulse_pct", shortest / (period / 2) * 100.0)


def bench_trim(args, vdd, folder):
    time, volts = load(folder, args.data, args.node)
    rises, _, _ = edges(time, volts, vdd)
    frequencies = {}
    for slot, code in enumerate(args.codes):
        begin = (args.first_ns + slot * args.slot_ns + args.settle_ns) * 1e-9
        end = (args.first_ns + (slot + 1) * args.slot_ns) * 1e-9
        inside = rises[(rises >= begin) & (rises <= end)]
        if len(inside) < TRIM_EDGES:
            raise MeasureError(f"code {code}: only {len(inside)} edges in its window")
        frequencies[code] = (len(inside) - 1) / (inside[-1] - inside[0])
        emit(f"freq_code{code}_mhz", frequencies[code] / 1e6)
    pairs = [(a, b) for a, b in zip(args.codes, args.codes[1:]) if b & (b - 1) == 0]
    steps = steps_percent(frequencies, pairs)
    for (a, b), step in zip(pairs, steps):
        emit(f"step_{a}_{b}_pct", step)
    emit("step_min_pct", min(steps))
    emit("step_max_pct", max(steps))


def bench_fullcal(args, vdd, folder):
    waves = read_wrdata(os.path.join(folder, args.data))
    time = vector(waves, "time")
    start_rises, _, _ = edges(time, vector(waves, args.start_node), vdd)
    done_rises, _, _ = edges(time, vector(waves, args.done_node), vdd)
    if len(start_rises) == 0:
        raise MeasureError("cal_start never rises")
    started = start_rises[0]
    done = done_rises[done_rises > started]
    if len(done) == 0:
        raise MeasureError("cal_done never rises after cal_start")
    emit("done_us", (done[0] - started) * 1e6)
    hertz = frequency(time, vector(waves, args.node), vdd, done[0])
    emit("freq_mhz", hertz / 1e6)
    emit("freq_err_pct", (hertz / args.target_mhz / 1e6 - 1.0) * 100.0)


def bench_moves(args, vdd, folder):
    with open(os.path.join(folder, "run.log"), errors="replace") as handle:
        held = read_figures(handle.read(), "run.log").get("held_code")
    if held is None or held != int(held):
        raise MeasureError("run.log gives no whole held_code")
    waves = read_wrdata(os.path.join(folder, args.data))
    time, clock = vector(waves, "time"), vector(waves, args.node)
    bits = [vector(waves, f"t{k}") for k in range(6)]
    rises, _, _ = edges(time, clock, vdd)
    moves = code_moves(time, bits, vdd)
    missing = required_moves(int(held)) - {(a, b) for _, a, b in moves}
    if missing:
        raise MeasureError(f"no move {', '.join(f'{a} to {b}' for a, b in sorted(missing))} in {args.data}")
    if args.periods < 1:
        raise MeasureError("a settled mean needs at least one period")
    settle = args.settle_ns * 1e-9
    begins = [args.start_ns * 1e-9] + [moment + settle for moment, _, _ in moves[:-1]]
    ends = [moment for moment, _, _ in moves[1:]] + [time[-1]]
    found = set()
    excess = []
    number = 0
    for (moment, a, b), begin, end in zip(moves, begins, ends):
        if abs(b - a) != 1:
            continue
        number += 1
        result = judge_move(rises, moment, begin, end, settle, args.periods)
        first, last = result["span"]
        times = runt_times(time, clock, vdd, first, min(result["before"], result["after"]) / 2, stop=last)
        found.update(times)
        label = f"move{number}_{a}_{b}"
        emit(f"{label}_phase", result["phase"])
        emit(f"{label}_step_pct", result["step_pct"])
        emit(f"{label}_change_pct", result["change_pct"])
        emit(f"{label}_excess_pct", result["excess_pct"])
        emit(f"{label}_runts", len(times))
        excess.append(result["excess_pct"])
    emit("runts", len(found))
    emit("period_excess_pct", max(excess))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m guevo.measure")
    sub = parser.add_subparsers(dest="bench", required=True)

    sub.add_parser("check")

    freq = sub.add_parser("freq")
    freq.add_argument("--run", nargs=2, action="append", required=True, metavar=("LABEL", "FILE"))
    freq.add_argument("--node", default="clk32")
    freq.add_argument("--start-ns", type=float, required=True)

    change = sub.add_parser("change")
    change.add_argument("--name", required=True)
    change.add_argument("--nominal", required=True)
    change.add_argument("--other", nargs="+", required=True, metavar="FILE[:VOLTS]")
    change.add_argument("--node", default="clk32")
    change.add_argument("--start-ns", type=float, required=True)
    change.add_argument("--spread", metavar="NAME", help="also print (highest - lowest) / lowest over every run")

    wake = sub.add_parser("wake")
    wake.add_argument("--settled", required=True)
    wake.add_argument("--run", nargs="+", action="append", required=True, metavar="FILE RISE_NS:STOP_NS")
    wake.add_argument("--node", default="clk_out")
    wake.add_argument("--check-ns", type=float, default=300.0)

    sleep = sub.add_parser("sleep")
    sleep.add_argument("--data", required=True)
    sleep.add_argument("--node", default="clk_out")
    sleep.add_argument("--start-ns", type=float, required=True)
    sleep.add_argument("--max-period-ns", type=float, default=100.0)

    trim = sub.add_parser("trim")
    trim.add_argument("--data", required=True)
    trim.add_argument("--node", default="clk32")
    trim.add_argument("--codes", required=True, type=lambda text: [int(c) for c in text.split(",")])
    trim.add_argument("--first-ns", type=float, required=True)
    trim.add_argument("--slot-ns", type=float, required=True)
    trim.add_argument("--settle-ns", type=float, required=True)

    moves = sub.add_parser("moves")
    moves.add_argument("--data", required=True)
    moves.add_argument("--node", default="clk_out")
    moves.add_argument("--start-ns", type=float, required=True, help="first settled period after the wake")
    moves.add_argument("--settle-ns", type=float, required=True, help="from a move to its first settled period")
    moves.add_argument("--periods", type=int, required=True, help="periods in each settled mean")

    fullcal = sub.add_parser("fullcal")
    fullcal.add_argument("--data", required=True)
    fullcal.add_argument("--node", default="clk_out")
    fullcal.add_argument("--start-node", default="cal_start")
    fullcal.add_argument("--done-node", default="cal_done")
    fullcal.add_argument("--target-mhz", type=float, default=16.0)

    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    benches = {"check": bench_check, "freq": bench_freq, "change": bench_change, "wake": bench_wake,
               "sleep": bench_sleep, "trim": bench_trim, "moves": bench_moves,
               "fullcal": bench_fullcal}
    try:
        vdd = _supply()
        check_log(folder)
        benches[args.bench](args, vdd, folder)
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

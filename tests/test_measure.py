import os
import subprocess
import sys

import numpy as np
import pytest

from guevo import measure
from guevo.measure import MeasureError

VDD = 1.8
CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def square(period, high, start=0.0, stop=3e-6, edge=0.1e-9, step=0.02e-9, late=0.0):
    """A trapezoid clock that is low until start + late, then rises every period."""
    time = np.arange(0.0, stop, step)
    volts = np.zeros_like(time)
    first = start + late
    phase = np.where(time >= first, (time - first) % period, -1.0)
    rising = (phase >= 0) & (phase < edge)
    volts[rising] = VDD * phase[rising] / edge
    on = (phase >= edge) & (phase < high)
    volts[on] = VDD
    falling = (phase >= high) & (phase < high + edge)
    volts[falling] = VDD * (1 - (phase[falling] - high) / edge)
    return time, volts


def write(tmp_path, name, columns):
    path = tmp_path / name
    header = " ".join(columns)
    data = np.column_stack([columns[key] for key in columns])
    np.savetxt(path, data, header=header, comments="")
    return path


# FREQUENCY AND DUTY

def test_frequency_of_a_known_clock():
    time, volts = square(62.5e-9, 31.25e-9)
    assert measure.frequency(time, volts, VDD, 0.0) == pytest.approx(16e6, rel=1e-4)


def test_frequency_sees_a_factor_of_two():
    time, volts = square(31.25e-9, 15.6e-9)
    assert measure.frequency(time, volts, VDD, 0.0) == pytest.approx(32e6, rel=1e-4)


def test_duty_tells_high_from_low():
    time, volts = square(62.5e-9, 20e-9)
    assert measure.duty(time, volts, VDD, 0.0) == pytest.approx(0.32, abs=0.005)
    time, volts = square(62.5e-9, 42.5e-9)
    assert measure.duty(time, volts, VDD, 0.0) == pytest.approx(0.68, abs=0.005)


def test_duty_ignores_the_last_rise_of_a_record():
    # These edge times make the sum of the counted periods land one rounding
    # step past the last rise, which once sent that rise looking for a fall.
    period = 27.1903e-9
    rises = 111.5e-9 + period * np.arange(52)
    falls = rises[:-1] + 0.6 * period
    assert measure.duty_of_edges(rises, falls, 0.0) == pytest.approx(0.6, abs=1e-9)


def test_edges_are_not_swapped():
    time, volts = square(100e-9, 30e-9, start=10e-9)
    rises, falls, partials = measure.edges(time, volts, VDD)
    assert rises[0] == pytest.approx(10.05e-9, abs=0.03e-9)
    assert falls[0] == pytest.approx(40.05e-9, abs=0.03e-9)
    assert len(partials) == 0


def test_counting_starts_after_eight_periods():
    time, volts = square(50e-9, 25e-9)
    slow = time < 200e-9
    volts_mixed = volts.copy()
    # first four periods at half speed do not reach the figure
    slow_time, slow_volts = square(100e-9, 50e-9, stop=200e-9)
    volts_mixed[slow] = slow_volts[: int(np.sum(slow))]
    hertz = measure.frequency(time, volts_mixed, VDD, 0.0)
    assert hertz == pytest.approx(20e6, rel=1e-3)


def test_no_clock_within_one_microsecond_fails():
    time, volts = square(50e-9, 25e-9, stop=3e-6, late=1.2e-6)
    with pytest.raises(MeasureError):
        measure.frequency(time, volts, VDD, 0.0)


def test_flat_line_fails():
    time = np.linspace(0, 2e-6, 1000)
    with pytest.raises(MeasureError):
        measure.frequency(time, np.zeros_like(time), VDD, 0.0)


# RUNTS

def test_clean_clock_has_no_runts():
    time, volts = square(62.5e-9, 31.25e-9)
    assert measure.runts(time, volts, VDD, 0.0, 31.25e-9) == 0


def test_short_pulse_is_a_runt():
    time, volts = square(62.5e-9, 31.25e-9)
    cut = (time > 500e-9 + 20e-9) & (time < 500e-9 + 31.35e-9)
    volts[cut] = 0.0
    assert measure.runts(time, volts, VDD, 0.0, 31.25e-9) == 1


def test_partial_swing_is_a_runt():
    time, volts = square(62.5e-9, 31.25e-9)
    bump = (time > 530e-9) & (time < 560e-9)
    volts[bump] = 0.6 * VDD
    assert measure.runts(time, volts, VDD, 0.0, 31.25e-9) == 1


# SWING

def test_swing_of_a_known_clock():
    time, volts = square(62.5e-9, 31.25e-9)
    volts = 0.1 + volts * (1.6 / VDD)
    assert measure.swing(time, volts, VDD, 0.0) == pytest.approx(1.6 / VDD, abs=1e-6)


@pytest.mark.parametrize("weak_at", [300e-9, 1500e-9])
def test_swing_picks_the_weakest_period_in_both_orders(weak_at):
    time, volts = square(62.5e-9, 31.25e-9)
    top = (time > weak_at) & (time < weak_at + 62.5e-9)
    volts[top] = np.minimum(volts[top], 1.65)
    assert measure.swing(time, volts, VDD, 0.0) == pytest.approx(1.65 / VDD, abs=1e-6)


def test_swing_ignores_edge_overshoot():
    time, volts = square(62.5e-9, 31.25e-9)
    after_rise = np.diff(np.concatenate(([0.0], volts))) > 0
    volts[np.flatnonzero(after_rise) + 1] = 1.9
    assert measure.swing(time, volts, VDD, 0.0) == pytest.approx(1.0, abs=1e-6)


def test_swing_without_a_whole_period_fails():
    time = np.arange(0.0, 1e-6, 1e-9)
    with pytest.raises(MeasureError):
        measure.swing(time, np.full_like(time, 0.5 * VDD), VDD, 0.0)


# WAKE

def test_wake_error_of_a_steady_clock_is_small():
    time, volts = square(62.5e-9, 31.25e-9, start=100e-9)
    rises, _, _ = measure.edges(time, volts, VDD)
    error = measure.wake_period_error(rises, 100e-9, 300e-9, 62.5e-9)
    assert abs(error) < 0.1


def test_late_clock_fails_the_wake_check():
    time, volts = square(62.5e-9, 31.25e-9, start=100e-9, late=800e-9)
    rises, _, _ = measure.edges(time, volts, VDD)
    error = measure.wake_period_error(rises, 100e-9, 300e-9, 62.5e-9)
    assert error > 100


def test_wake_error_keeps_its_sign():
    time, volts = square(62.5e-9, 31.25e-9, start=0.0)
    rises, _, _ = measure.edges(time, volts, VDD)
    assert measure.wake_period_error(rises, 0.0, 300e-9, 66e-9) < 0
    assert measure.wake_period_error(rises, 0.0, 300e-9, 60e-9) > 0


# WORST AND STEPS

@pytest.mark.parametrize("values, worst", [([1.0, -2.0], -2.0), ([-2.0, 1.0], -2.0),
                                           ([2.0, -1.0], 2.0), ([-1.0, 2.0], 2.0)])
def test_worst_magnitude_in_both_orders(values, worst):
    assert measure.worst_magnitude(values) == worst


def test_steps_keep_their_sign():
    steps = measure.steps_percent({0: 100.0, 1: 101.0, 2: 100.5}, [(0, 1), (1, 2)])
    assert steps[0] == pytest.approx(1.0)
    assert steps[1] == pytest.approx(-0.495, abs=1e-3)


def test_steps_missing_code_fails():
    with pytest.raises(MeasureError):
        measure.steps_percent({0: 100.0}, [(0, 1)])


# FILES

def test_reads_a_written_file(tmp_path):
    time, volts = square(62.5e-9, 31.25e-9)
    path = write(tmp_path, "clk.dat", {"time": time, "v(clk_out)": volts})
    waves = measure.read_wrdata(str(path))
    assert measure.frequency(waves["time"], measure.vector(waves, "v(clk_out)"), VDD, 0.0) \
        == pytest.approx(16e6, rel=1e-4)


@pytest.mark.parametrize("name", ["garbled.dat", "short_row.dat", "no_header.dat", "missing.dat"])
def test_bad_files_fail(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(os.path.join(CASES, name))


def test_missing_vector_fails(tmp_path):
    time, volts = square(62.5e-9, 31.25e-9)
    path = write(tmp_path, "clk.dat", {"time": time, "clk32": volts})
    with pytest.raises(MeasureError):
        measure.vector(measure.read_wrdata(str(path)), "clk_out")


# COMMAND LINE

def run_cli(tmp_path, args, log="done\n", vdd="1.8"):
    (tmp_path / "run.log").write_text(log)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=vdd, PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", "guevo.measure"] + args, env=env,
                          capture_output=True, text=True)


def test_cli_prints_wake_figures(tmp_path):
    time, volts = square(62.5e-9, 31.25e-9, start=100e-9)
    write(tmp_path, "wake.dat", {"time": time, "clk_out": volts})
    result = run_cli(tmp_path, ["wake", "--settled", "wake.dat", "--run", "wake.dat", "100:3000"])
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["runts"]) == 0
    assert float(figures["period_err_pct"]) < 0.1


def test_cli_fails_on_transient_operating_point(tmp_path):
    time, volts = square(62.5e-9, 31.25e-9)
    write(tmp_path, "wake.dat", {"time": time, "clk_out": volts})
    result = run_cli(tmp_path, ["wake", "--settled", "wake.dat", "--run", "wake.dat", "0:3000"],
                     log="Transient op started\n")
    assert result.returncode != 0


def test_cli_fails_without_log(tmp_path):
    time, volts = square(62.5e-9, 31.25e-9)
    write(tmp_path, "wake.dat", {"time": time, "clk_out": volts})
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8", PYTHONPATH=ROOT)
    result = subprocess.run([sys.executable, "-m", "guevo.measure", "wake", "--settled", "wake.dat",
                             "--run", "wake.dat", "0:3000"], env=env, capture_output=True, text=True)
    assert result.returncode != 0


def run_trim(tmp_path, periods):
    """A clock in 1.2 us slots, one period a slot, through the trim command."""
    pieces_t, pieces_v = [], []
    for slot, period in enumerate(periods):
        t, v = square(period, period / 2, stop=1.2e-6)
        pieces_t.append(t + slot * 1.2e-6)
        pieces_v.append(v)
    write(tmp_path, "trim.dat", {"time": np.concatenate(pieces_t), "clk32": np.concatenate(pieces_v)})
    codes = ",".join(str(code) for code in range(len(periods)))
    return run_cli(tmp_path, ["trim", "--data", "trim.dat", "--codes", codes,
                              "--first-ns", "0", "--slot-ns", "1200", "--settle-ns", "300"])


def test_cli_trim_steps(tmp_path):
    result = run_trim(tmp_path, [1 / (32e6 * (1 + 0.0125 * code)) for code in range(5)])
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["step_0_1_pct"]) == pytest.approx(1.25, abs=0.05)
    assert float(figures["step_3_4_pct"]) == pytest.approx(1.25 / 1.0375, abs=0.05)
    assert float(figures["step_min_pct"]) < float(figures["step_max_pct"])


def test_cli_trim_slot_without_enough_edges_fails(tmp_path):
    result = run_trim(tmp_path, [31.25e-9, 200e-9])
    assert result.returncode != 0
    assert "code 1" in result.stderr


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


@pytest.mark.parametrize("low, high", [(15.0, 16.5), (16.5, 15.0)])
def test_cli_change_picks_the_larger_move_in_both_orders(tmp_path, low, high):
    for name, mhz in (("nom.dat", 16.0), ("a.dat", low), ("b.dat", high)):
        time, volts = square(1e-6 / mhz, 0.5e-6 / mhz)
        write(tmp_path, name, {"time": time, "v(clk32)": volts})
    figures = figures_of(run_cli(tmp_path, ["change", "--name", "change_pct", "--nominal", "nom.dat",
                                            "--other", "a.dat", "b.dat", "--start-ns", "0"]))
    assert figures["change_pct"] == pytest.approx(6.25, abs=0.02)


@pytest.mark.parametrize("mhz", [(16.5, 15.0, 16.0), (15.0, 16.5, 16.0), (16.0, 16.5, 15.0)])
def test_cli_change_spread_over_every_run(tmp_path, mhz):
    for name, value in zip(("nom.dat", "a.dat", "b.dat"), mhz):
        time, volts = square(1e-6 / value, 0.5e-6 / value)
        write(tmp_path, name, {"time": time, "v(clk32)": volts})
    base = ["change", "--name", "drift_pct", "--nominal", "nom.dat", "--other", "a.dat", "b.dat", "--start-ns", "0"]
    figures = figures_of(run_cli(tmp_path, base + ["--spread", "spread_pct"]))
    assert figures["spread_pct"] == pytest.approx(10.0, abs=0.02)
    assert "spread_pct" not in figures_of(run_cli(tmp_path, base))


def test_spread_needs_two_good_frequencies():
    assert measure.spread_percent([20e6, 16e6]) == pytest.approx(25.0)
    with pytest.raises(MeasureError):
        measure.spread_percent([16e6])
    with pytest.raises(MeasureError):
        measure.spread_percent([16e6, float("nan")])
    with pytest.raises(MeasureError):
        measure.spread_percent([16e6, 0.0])


def test_cli_change_spread_with_a_missing_run_fails(tmp_path):
    time, volts = square(1e-6 / 16.0, 0.5e-6 / 16.0)
    write(tmp_path, "nom.dat", {"time": time, "v(clk32)": volts})
    result = run_cli(tmp_path, ["change", "--name", "drift_pct", "--nominal", "nom.dat", "--other", "cold.dat",
                                "--start-ns", "0", "--spread", "spread_pct"])
    assert result.returncode != 0
    assert "spread_pct" not in result.stdout


def test_cli_change_judges_each_run_at_its_own_supply(tmp_path):
    for name, mhz, swing in (("nom.dat", 16.0, 1.98), ("low.dat", 15.5, 1.62), ("high.dat", 16.2, 1.98)):
        time, volts = square(1e-6 / mhz, 0.5e-6 / mhz)
        write(tmp_path, name, {"time": time, "v(clk32)": volts * swing / VDD})
    base = ["change", "--name", "change_pct", "--nominal", "nom.dat", "--start-ns", "0", "--other"]
    figures = figures_of(run_cli(tmp_path, base + ["low.dat:1.62", "high.dat:1.98"], vdd="1.98"))
    assert figures["change_pct"] == pytest.approx(3.125, abs=0.02)
    assert run_cli(tmp_path, base + ["low.dat", "high.dat"], vdd="1.98").returncode != 0
    assert run_cli(tmp_path, base + ["low.dat:low", "high.dat"], vdd="1.98").returncode != 0


def test_cli_wake_catches_a_late_clock(tmp_path):
    time, volts = square(62.5e-9, 31.25e-9, start=20e-9, late=880e-9)
    write(tmp_path, "wake.dat", {"time": time, "v(clk_out)": volts})
    figures = figures_of(run_cli(tmp_path, ["wake", "--settled", "wake.dat", "--run", "wake.dat", "20:3000"]))
    assert figures["runts"] == 0
    assert figures["period_err_pct"] > 100


def test_cli_wake_garbled_window_fails(tmp_path):
    time, volts = square(62.5e-9, 31.25e-9)
    write(tmp_path, "wake.dat", {"time": time, "v(clk_out)": volts})
    result = run_cli(tmp_path, ["wake", "--settled", "wake.dat", "--run", "wake.dat", "20-3000"])
    assert result.returncode != 0


def test_cli_sleep_counts_a_cut_pulse(tmp_path):
    time, volts = square(62.5e-9, 31.25e-9)
    cut = (time > 1000e-9 + 10e-9) & (time < 1000e-9 + 31.35e-9)
    volts[cut] = 0.0
    write(tmp_path, "sleep.dat", {"time": time, "v(clk_out)": volts})
    figures = figures_of(run_cli(tmp_path, ["sleep", "--data", "sleep.dat", "--start-ns", "0"]))
    assert figures["runts"] == 1
    assert figures["min_pulse_pct"] < 40


def test_cli_fullcal_times_done_from_start(tmp_path):
    time, clock = square(1 / 16.32e6, 0.5 / 16.32e6, stop=4e-6)
    start = np.where(time > 0.5e-6, VDD, 0.0)
    done = np.where(time > 2.5e-6, VDD, 0.0)
    write(tmp_path, "fullcal.dat", {"time": time, "v(clk_out)": clock, "v(cal_start)": start,
                                    "v(cal_done)": done})
    figures = figures_of(run_cli(tmp_path, ["fullcal", "--data", "fullcal.dat"]))
    assert figures["done_us"] == pytest.approx(2.0, abs=0.01)
    assert figures["freq_err_pct"] == pytest.approx(2.0, abs=0.05)


def test_cli_fullcal_without_done_fails(tmp_path):
    time, clock = square(1 / 16e6, 0.5 / 16e6, stop=4e-6)
    start = np.where(time > 0.5e-6, VDD, 0.0)
    write(tmp_path, "fullcal.dat", {"time": time, "v(clk_out)": clock, "v(cal_start)": start,
                                    "v(cal_done)": np.zeros_like(time)})
    assert run_cli(tmp_path, ["fullcal", "--data", "fullcal.dat"]).returncode != 0


# PERIOD AVERAGES AND SETTLING

PERIOD = 31.25e-9
REFERENCE = 32e-6
SAMPLE = 0.05e-9


def ring_current(stop=6e-6, first_rise=0.4e-6, last_rise=None, level=REFERENCE, ripple=0.05):
    """A DAC current with ripple locked to the ring, and the ring's rising edges."""
    time = np.arange(0.0, stop, SAMPLE)
    values = level * (1 + ripple * np.sin(2 * np.pi * (time - first_rise) / PERIOD)) * np.ones_like(time)
    end = stop - SAMPLE if last_rise is None else last_rise
    rises = np.arange(first_rise, end, PERIOD)
    return time, values, rises


def settle(time, values, rises, **keywords):
    return measure.settle_time(time, values, rises, 0.0, REFERENCE, max_tail=2 * PERIOD, **keywords)


def test_period_average_removes_ring_ripple():
    time, values, rises = ring_current()
    _, _, means = measure.period_averages(time, values, rises)
    assert np.max(np.abs(means / REFERENCE - 1)) < 1e-4
    assert np.max(np.abs(values / REFERENCE - 1)) > 0.04


def test_period_average_of_a_ramp_between_samples():
    time = np.arange(0.0, 1e-6, 0.1e-9)
    rises = np.array([0.01234e-6, 0.04567e-6, 0.31e-6])
    starts, stops, means = measure.period_averages(time, 3.0 * time, rises)
    assert means == pytest.approx(3.0 * (starts + stops) / 2, rel=1e-9)
    assert measure.mean_over_periods(time, 3.0 * time, rises) == pytest.approx(1.5 * (rises[0] + rises[-1]))


def test_settle_time_of_a_step_is_the_next_rise():
    time, values, rises = ring_current()
    step = rises[40] + PERIOD / 2
    values[time < step] *= 0.9
    assert settle(time, values, rises) == (pytest.approx(rises[41], abs=1e-12), True)


def test_time_before_the_ring_runs_is_not_settled():
    time, values, rises = ring_current(first_rise=0.4e-6)
    seconds, settled = settle(time, values, rises)
    assert settled and seconds == pytest.approx(0.4e-6, abs=1e-12)


def test_settle_band_is_one_percent():
    time, values, rises = ring_current(level=REFERENCE * 0.995)
    assert settle(time, values, rises)[1]
    time, values, rises = ring_current(level=REFERENCE * 1.015)
    assert settle(time, values, rises) == (pytest.approx(time[-1]), False)
    time, values, rises = ring_current(level=REFERENCE * 0.985)
    assert settle(time, values, rises) == (pytest.approx(time[-1]), False)


@pytest.mark.parametrize("early, late", [(0.8e-6, 3.0e-6), (3.0e-6, 0.8e-6)])
def test_settle_time_takes_the_last_period_outside(early, late):
    time, values, rises = ring_current()
    for moment in (early, late):
        index = int(np.searchsorted(rises, moment))
        values[(time > rises[index]) & (time < rises[index + 1])] *= 1.2 if moment == early else 0.7
    last = int(np.searchsorted(rises, max(early, late)))
    assert settle(time, values, rises) == (pytest.approx(rises[last + 1], abs=1e-12), True)


def test_current_that_never_settles_gives_the_run_length():
    time, values, rises = ring_current(level=REFERENCE * 0.5)
    assert settle(time, values, rises) == (pytest.approx(time[-1]), False)
    time, values, rises = ring_current(level=-REFERENCE)
    assert settle(time, values, rises) == (pytest.approx(time[-1]), False)


def test_settling_in_the_last_periods_is_not_enough():
    time, values, rises = ring_current()
    values[time < rises[-measure.SETTLED_HOLD + 2]] *= 0.5
    assert settle(time, values, rises) == (pytest.approx(time[-1]), False)


def test_stopped_ring_is_not_settled():
    time, values, rises = ring_current(last_rise=2e-6)
    assert settle(time, values, rises) == (pytest.approx(time[-1]), False)
    assert settle(time, values, rises[:1]) == (pytest.approx(time[-1]), False)


def test_bad_settle_inputs_fail():
    time, values, rises = ring_current()
    with pytest.raises(MeasureError):
        measure.settle_time(time, values, rises, 0.0, -REFERENCE, max_tail=2 * PERIOD)
    with pytest.raises(MeasureError):
        measure.settle_time(time, values, rises, 0.0, float("nan"), max_tail=2 * PERIOD)
    with pytest.raises(MeasureError):
        measure.settle_time(time, values, rises, 7e-6, REFERENCE, max_tail=2 * PERIOD)
    values[100] = float("nan")
    with pytest.raises(MeasureError):
        settle(time, values, rises)


@pytest.mark.parametrize("rises", [[0.1e-6], [0.2e-6, 0.1e-6], [0.1e-6, 2e-6], [-1e-9, 0.1e-6]])
def test_bad_edges_fail(rises):
    time = np.arange(0.0, 1e-6, 0.1e-9)
    with pytest.raises(MeasureError):
        measure.period_averages(time, np.ones_like(time), rises)


def test_unequal_records_fail():
    time = np.arange(0.0, 1e-6, 0.1e-9)
    with pytest.raises(MeasureError):
        measure.period_averages(time, np.ones(len(time) - 1), [0.1e-6, 0.2e-6])
    with pytest.raises(MeasureError):
        measure.period_averages(time[::-1], np.ones_like(time), [0.1e-6, 0.2e-6])


# FIGURE LINES

def test_figure_lines_are_read_and_later_lines_win():
    text = "held_code = 30\nsearch step at code 31: count 257\n  tclk  =  2.4e-07 targ= 4.9e-07\nheld_code = 31\ncpu_s = 12.5\n"
    assert measure.read_figures(text, "log") == {"held_code": 31.0, "cpu_s": 12.5}


@pytest.mark.parametrize("line", ["held_count = nan-ish", "drift_pct = nan", "cpu_s = inf"])
def test_garbled_figure_line_fails(line):
    with pytest.raises(measure.MeasureError):
        measure.read_figures(f"code = 30\n{line}\n", "log")


# CODE MOVES

MOVE_STEP = 0.05e-9
FIRST_MOVE = 0.95e-6
SLOT = 0.6e-6
SEQUENCE = [30, 31, 30, 29, 30, 31, 32, 31, 32, 31, 15, 16]


def code_period(code):
    """A clk_out period that falls as the DAC current rises, 62.5 ns at code 30."""
    return 62.5e-9 * ((80 + 30) / (80 + code)) ** 0.9


def moving_clock(moments, codes, stop, disturb=None, first=50e-9):
    """A 50% clock at each segment's period; disturb maps a move's index to a factor on the period holding it."""
    disturb = disturb or {}
    rises = [first]
    while rises[-1] < stop:
        segment = int(np.searchsorted(moments, rises[-1], side="right"))
        period = code_period(codes[segment])
        for index, moment in enumerate(moments):
            if rises[-1] <= moment < rises[-1] + period and index in disturb:
                period *= disturb[index]
        rises.append(rises[-1] + period)
    rises = np.array(rises)
    time = np.arange(0.0, stop, MOVE_STEP)
    marks, levels = [0.0], [0.0]
    for rise, following in zip(rises[:-1], rises[1:]):
        fall = (rise + following) / 2
        marks += [rise - 0.05e-9, rise + 0.05e-9, fall - 0.05e-9, fall + 0.05e-9]
        levels += [0.0, VDD, VDD, 0.0]
    return time, np.interp(time, marks, levels), rises[rises < stop]


def trim_bits(time, moments, codes, skew=None):
    """Trim bit waveforms t0 to t5 stepping through codes at moments, each edge 0.2 ns; skew delays one bit."""
    bits = []
    for bit in range(6):
        delay = skew[1] if skew and skew[0] == bit else 0.0
        marks, levels = [0.0], [VDD * ((codes[0] >> bit) & 1)]
        for moment, code in zip(moments, codes[1:]):
            marks += [moment + delay, moment + delay + 0.2e-9]
            levels += [levels[-1], VDD * ((code >> bit) & 1)]
        bits.append(np.interp(time, marks, levels))
    return bits


def sequence_moments(codes=SEQUENCE):
    return FIRST_MOVE + SLOT * np.arange(len(codes) - 1)


def test_code_moves_group_bits_on_one_edge():
    moments = [1e-6, 2e-6]
    time = np.arange(0.0, 3e-6, MOVE_STEP)
    bits = trim_bits(time, moments, [30, 31, 32], skew=(3, 0.4e-9))
    moves = measure.code_moves(time, bits, VDD)
    assert [(a, b) for _, a, b in moves] == [(30, 31), (31, 32)]
    assert moves[1][0] == pytest.approx(2e-6 + 0.1e-9 + 0.4e-9 / 6, abs=0.02e-9)


def test_code_moves_keep_their_direction():
    time = np.arange(0.0, 3e-6, MOVE_STEP)
    moves = measure.code_moves(time, trim_bits(time, [1e-6, 2e-6], [32, 31, 15]), VDD)
    assert [(a, b) for _, a, b in moves] == [(32, 31), (31, 15)]


def test_code_moves_fail_on_a_bit_glitch():
    time = np.arange(0.0, 3e-6, MOVE_STEP)
    bits = trim_bits(time, [1e-6], [30, 31])
    bits[4][(time > 2e-6) & (time < 2.0005e-6)] = 0.0
    with pytest.raises(MeasureError):
        measure.code_moves(time, bits, VDD)


def judge(disturb=None, codes=(30, 31)):
    moment = 1.5e-6
    _, _, rises = moving_clock([moment], list(codes), 3e-6, {0: disturb} if disturb else None)
    return measure.judge_move(rises, moment, 0.6e-6, 3e-6, 200e-9, 4)


def test_clean_move_is_inside_the_band():
    result = judge()
    step = (code_period(31) / code_period(30) - 1) * 100
    assert result["step_pct"] == pytest.approx(step, abs=1e-6)
    assert result["change_pct"] == pytest.approx(step, abs=1e-6)
    assert result["excess_pct"] == 0


@pytest.mark.parametrize("codes", [(30, 31), (31, 30)])
def test_long_period_is_judged_against_the_longer_settled_one(codes):
    result = judge(1.02, codes)
    longest = max(code_period(code) for code in codes)
    held = code_period(codes[0]) * 1.02
    assert result["excess_pct"] == pytest.approx((held / longest - 1.005) * 100, abs=1e-6)


@pytest.mark.parametrize("codes", [(30, 31), (31, 30)])
def test_short_period_is_judged_against_the_shorter_settled_one(codes):
    result = judge(0.84, codes)
    shortest = min(code_period(code) for code in codes)
    held = code_period(codes[0]) * 0.84
    assert result["excess_pct"] == pytest.approx((0.995 - held / shortest) * 100, abs=1e-6)
    assert result["change_pct"] == pytest.approx(-16.0, abs=1e-6)


def test_period_just_inside_the_band_passes():
    assert judge(0.996 * code_period(31) / code_period(30))["excess_pct"] == 0
    assert judge(0.994 * code_period(31) / code_period(30))["excess_pct"] == pytest.approx(0.1, abs=1e-6)


def test_first_settled_period_after_the_move_is_judged():
    periods = [62.5e-9] * 10 + [62.0e-9] * 10
    periods[13] *= 1.03
    rises = 0.1e-6 + np.concatenate(([0.0], np.cumsum(periods)))
    moment = rises[10] + 1e-9
    result = measure.judge_move(rises, moment, 0.0, rises[-1], rises[13] - moment - 1e-12, 4)
    assert result["after"] == pytest.approx(62.0e-9 * 1.0075)
    assert result["excess_pct"] == pytest.approx((62.0 * 1.03 / 62.5 - 1.005) * 100, abs=1e-6)


def test_move_without_settled_periods_fails():
    _, _, rises = moving_clock([1.5e-6], [30, 31], 1.8e-6)
    with pytest.raises(MeasureError):
        measure.judge_move(rises, 1.5e-6, 0.6e-6, 1.8e-6, 200e-9, 4)
    with pytest.raises(MeasureError):
        measure.judge_move(rises, 1.5e-6, 1.3e-6, 1.8e-6, 0.0, 4)


def write_moves(tmp_path, codes=SEQUENCE, disturb=None, moments=None):
    moments = sequence_moments(codes) if moments is None else moments
    stop = moments[-1] + SLOT
    time, clock, _ = moving_clock(moments, codes, stop, disturb)
    columns = {"time": time, "v(clk_out)": clock}
    for bit, volts in enumerate(trim_bits(time, moments, codes)):
        columns[f"v(t{bit})"] = volts
    write(tmp_path, "code_move.dat", columns)


def run_moves(tmp_path, held=30):
    return run_cli(tmp_path, ["moves", "--data", "code_move.dat", "--start-ns", "600", "--settle-ns", "200",
                              "--periods", "4"], log=f"held_code = {held}\ncpu_s = 200\n")


def test_cli_clean_moves_pass(tmp_path):
    write_moves(tmp_path)
    figures = figures_of(run_moves(tmp_path))
    assert figures["runts"] == 0
    assert figures["period_excess_pct"] == 0
    assert "move9_32_31_change_pct" in figures
    assert "move10_15_16_change_pct" in figures
    assert not any("_31_15_" in name for name in figures)


@pytest.mark.parametrize("short, long", [(6, 2), (2, 6)])
def test_cli_picks_the_worst_move_in_both_orders(tmp_path, short, long):
    write_moves(tmp_path, disturb={short: 0.9, long: 1.05})
    figures = figures_of(run_moves(tmp_path))
    assert figures["period_excess_pct"] == pytest.approx(
        (0.995 - 0.9 * code_period(SEQUENCE[short]) / min(code_period(SEQUENCE[short]),
                                                          code_period(SEQUENCE[short + 1]))) * 100, abs=1e-3)
    assert figures["runts"] >= 1


def test_cli_counts_a_runt_at_a_move(tmp_path):
    write_moves(tmp_path, disturb={10: 0.95})
    figures = figures_of(run_moves(tmp_path))
    assert figures["move10_15_16_runts"] == 2
    assert figures["runts"] == 2
    assert figures["move10_15_16_excess_pct"] > 0


def test_cli_unjudged_jump_is_not_judged(tmp_path):
    write_moves(tmp_path, disturb={9: 0.5})
    figures = figures_of(run_moves(tmp_path))
    assert figures["runts"] == 0
    assert figures["period_excess_pct"] == 0


def test_cli_held_code_at_31_merges_two_segments(tmp_path):
    write_moves(tmp_path, codes=[31, 32, 31, 30, 31, 31, 32, 31, 32, 31, 15, 16])
    figures = figures_of(run_moves(tmp_path, held=31))
    assert [name for name in figures if name.endswith("_excess_pct") and name.startswith("move")] == [
        "move1_31_32_excess_pct", "move2_32_31_excess_pct", "move3_31_30_excess_pct", "move4_30_31_excess_pct",
        "move5_31_32_excess_pct", "move6_32_31_excess_pct", "move7_31_32_excess_pct", "move8_32_31_excess_pct",
        "move9_15_16_excess_pct"]


@pytest.mark.parametrize("log", ["cpu_s = 200\n", "held_code = 30.5\n", "held_code = 20\n", "held_code = 63\n"])
def test_cli_moves_without_the_held_code_moves_fail(tmp_path, log):
    write_moves(tmp_path)
    result = run_cli(tmp_path, ["moves", "--data", "code_move.dat", "--start-ns", "600", "--settle-ns", "200",
                                "--periods", "4"], log=log)
    assert result.returncode != 0
    assert "period_excess_pct" not in result.stdout


def test_cli_moves_with_short_slots_fail(tmp_path):
    write_moves(tmp_path, moments=FIRST_MOVE + 0.4e-6 * np.arange(len(SEQUENCE) - 1))
    result = run_moves(tmp_path)
    assert result.returncode != 0
    assert "settled periods" in result.stderr


def test_cli_moves_without_trim_bits_fail(tmp_path):
    time, clock, _ = moving_clock([1e-6], [30, 31], 2e-6)
    write(tmp_path, "code_move.dat", {"time": time, "v(clk_out)": clock})
    assert run_moves(tmp_path).returncode != 0

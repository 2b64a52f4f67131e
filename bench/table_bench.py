#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import cal_bench  # noqa: E402
import fit_model  # noqa: E402
from guevo import measure  # noqa: E402

# SWEEP
# These five codes give the cal bench's f0 within 0.01% and its alpha within
# 0.0002 at every corner. Each code is within 0.02% of the cal bench's figure
# 0.2 us after its step, so the slots are shorter than the cal bench's.
CODES = [cal_bench.REFERENCE_CODE, 0, 15, 42, 63]
FIRST_SLOT = 1.0e-6              # wake and the reference code
SLOT = 0.5e-6
WAKE = 0.6e-6
SETTLE = 0.2e-6


def gaps(table, fitted):
    """The table row's f0 gap in percent and alpha gap, both as magnitudes, against a fresh fit."""
    if table["c0"] != fitted["c0"]:
        raise fit_model.FitError(f"the table's c0 is {table['c0']:g}, the fit's {fitted['c0']:g}")
    return abs(table["f0"] / fitted["f0"] - 1) * 100, abs(table["alpha"] - fitted["alpha"])


def code_points(waves, vdd, plan):
    """The mean frequency of whole clk32 periods in each slot from its settle time on."""
    rises, _, _ = measure.edges(measure.vector(waves, "time"), measure.vector(waves, "clk32"), vdd)
    points = []
    for code, start, stop in plan:
        periods = measure.periods_after(rises[rises <= stop], WAKE if start == 0 else start + SETTLE, skip=0)
        points.append({"code": code, "hz": len(periods) / float(sum(periods))})
    return points


def main():
    corner = os.environ["SIGNOFF_PROCESS"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    table = fit_model.read_table(cal_bench.TABLE)
    if corner not in table:
        raise cal_bench.Failure(f"the model has no table row for process {corner}")
    row = table[corner]
    if row["v0"] != vdd or row["t0"] != temp:
        raise cal_bench.Failure(f"the {corner} row is taken at {row['v0']} V and {row['t0']} C, "
                                f"the corner runs at {vdd} V and {temp} C")

    # CODE SWEEP
    _, cpu = cal_bench.run_ngspice("sweep", cal_bench.sweep_deck(CODES, [], [], FIRST_SLOT, SLOT))
    points = code_points(cal_bench.load("sweep_codes.dat"), vdd,
                         cal_bench.slots(CODES, FIRST_SLOT, SLOT))
    f0, alpha = fit_model.code_law(points, cal_bench.REFERENCE_CODE)
    fitted = {"f0": f0, "c0": float(cal_bench.REFERENCE_CODE), "alpha": alpha}
    for point in points:
        ratio = (fit_model.BASE_UNITS + point["code"]) / (fit_model.BASE_UNITS + fitted["c0"])
        deviation = (f0 * ratio ** alpha / point["hz"] - 1) * 100
        print(f"code {point['code']:2d}: {point['hz'] / 1e6:.4f} MHz, fit {deviation:+.3f}%")

    # TABLE AGAINST THE FIT
    f0_gap, alpha_gap = gaps(row, fitted)
    print("table row " + " ".join(fit_model.table_row(fit_model.TABLE_NAMES[corner], row).split()))
    print(f"fit_f0_mhz = {f0 / 1e6:.5f}")
    print(f"fit_alpha = {alpha:.4f}")
    print(f"table_f0_mhz = {row['f0'] / 1e6:.5f}")
    print(f"table_alpha = {row['alpha']:.4f}")
    print(f"table_f0_gap_pct = {f0_gap:.4f}")
    print(f"table_alpha_gap = {alpha_gap:.5f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    # Line by line, so that a run stopped by its time-out keeps what it printed.
    sys.stdout.reconfigure(line_buffering=True)
    try:
        main()
    except (cal_bench.Failure, fit_model.FitError, measure.MeasureError, KeyError, ValueError) as error:
        print(f"table bench failed: {error}", file=sys.stderr)
        sys.exit(1)

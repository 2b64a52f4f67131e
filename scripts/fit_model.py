#!/usr/bin/env python3
import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

BASE_UNITS = 80
CORNERS = ("tt", "ss", "ff")
TABLE_NAMES = {"tt": "default", "ss": "SS", "ff": "FF"}


class FitError(Exception):
    pass


# MODEL

def model_frequency(params, code, vdd, temp):
    ratio = (BASE_UNITS + code) / (BASE_UNITS + params["c0"])
    return (params["f0"] * ratio ** params["alpha"]
            * (1 + params["s_v"] * (vdd - params["v0"])) * (1 + params["s_t"] * (temp - params["t0"])))


# FIT

def fit(sweep):
    """Model parameters from one corner's sweep, with every point's deviation."""
    v0, t0, c0 = sweep["vdd"], sweep["temp"], sweep["c0"]
    points = sweep["points"]
    nominal = [point for point in points if point["vdd"] == v0 and point["temp"] == t0]
    codes = sorted({point["code"] for point in nominal})
    if len(codes) < 3 or c0 not in codes:
        raise FitError(f"the sweep at {v0} V, {t0} C has codes {codes}, need three or more and c0 = {c0}")

    f0, alpha = code_law(nominal, c0)
    params = {"f0": f0, "c0": float(c0), "alpha": alpha, "v0": v0, "t0": t0}

    # Supply and temperature slopes at c0, each a line through the corner's own point.
    reference = [point["hz"] for point in nominal if point["code"] == c0]
    reference = sum(reference) / len(reference)
    params["s_v"] = slope(points, reference, "vdd", v0, lambda point: point["temp"] == t0 and point["code"] == c0)
    params["s_t"] = slope(points, reference, "temp", t0, lambda point: point["vdd"] == v0 and point["code"] == c0)

    deviations = []
    for point in points:
        model = model_frequency(params, point["code"], point["vdd"], point["temp"])
        deviations.append(dict(point, model_hz=model, dev_pct=(model / point["hz"] - 1) * 100))
    return params, deviations


def code_law(points, c0):
    """f0 at c0 and alpha, a least-squares line in log-log over the code points of one supply and temperature."""
    codes = sorted({point["code"] for point in points})
    if len(codes) < 3 or c0 not in codes:
        raise FitError(f"the code law has codes {codes}, need three or more and c0 = {c0}")
    if any(not point["hz"] > 0 or not math.isfinite(point["hz"]) for point in points):
        raise FitError("a code point has no positive frequency")
    x = np.array([math.log((BASE_UNITS + point["code"]) / (BASE_UNITS + c0)) for point in points])
    y = np.array([math.log(point["hz"]) for point in points])
    alpha, log_f0 = np.polyfit(x, y, 1)
    return math.exp(log_f0), float(alpha)


def slope(points, reference, key, centre, chosen):
    others = [point for point in points if chosen(point) and point[key] != centre]
    if len(others) < 2:
        raise FitError(f"fewer than two {key} points away from {centre} at c0")
    moves = np.array([point[key] - centre for point in others])
    ratios = np.array([point["hz"] / reference - 1 for point in others])
    return float(np.sum(moves * ratios) / np.sum(moves * moves))


def report(corner, params, deviations):
    print(f"fit at {corner}: f = f0 ((80 + code)/(80 + c0))^alpha (1 + s_v (vdd - v0)) (1 + s_t (temp - t0))")
    print(f"{'code':>5} {'vdd':>6} {'temp':>6} {'f_MHz':>10} {'model_MHz':>10} {'dev_pct':>8}")
    for point in deviations:
        print(f"{point['code']:5d} {point['vdd']:6.3f} {point['temp']:6.1f} {point['hz'] / 1e6:10.4f} "
              f"{point['model_hz'] / 1e6:10.4f} {point['dev_pct']:+8.3f}")


def nominal(sweep):
    """Picks the points at the corner's own supply and temperature."""
    return lambda point: point["vdd"] == sweep["vdd"] and point["temp"] == sweep["temp"]


def worst(deviations, chosen=lambda point: True):
    picked = [abs(point["dev_pct"]) for point in deviations if chosen(point)]
    if not picked:
        raise FitError("no point to judge the fit on")
    return max(picked)


# TABLE

def table_row(name, params):
    label = f"{name}:".ljust(9)
    return (f"    {label}row({params['f0'] / 1e6:.4f}e6, {params['c0']:4.1f}, {params['alpha']:.4f}, "
            f"{params['s_v']:8.5f}, {params['v0']:.2f}, {params['s_t']:9.6f}, {params['t0']:6.1f});")


def write_table(path, fits, header):
    lines = [f"// {header}",
             "",
             "localparam int TT = 0, SS = 1, FF = 2;",
             "",
             "real f0;      // Hz at c0, v0 and t0",
             "real c0;",
             "real alpha;",
             "real s_v;     // 1/V",
             "real v0;      // V",
             "real s_t;     // 1/K",
             "real t0;      // C",
             "",
             "function automatic void row(input real f0_row, c0_row, alpha_row, s_v_row, v0_row, s_t_row, t0_row);",
             "  f0 = f0_row;",
             "  c0 = c0_row;",
             "  alpha = alpha_row;",
             "  s_v = s_v_row;",
             "  v0 = v0_row;",
             "  s_t = s_t_row;",
             "  t0 = t0_row;",
             "endfunction",
             "",
             "function automatic void load_params(input int corner);",
             "  case (corner)",
             "    //            f0         c0    alpha   s_v       v0    s_t        t0"]
    for corner in ("ss", "ff", "tt"):
        lines.append(table_row(TABLE_NAMES[corner], fits[corner]))
    lines += ["  endcase", "endfunction", ""]
    Path(path).write_text("\n".join(lines))


def read_table(path):
    """Model parameters by corner from the row() calls of a table that write_table made."""
    rows = {}
    pattern = re.compile(r"^\s*(SS|FF|TT|default)\s*:\s*row\(([^)]*)\)")
    for line in Path(path).read_text().splitlines():
        match = pattern.match(line)
        if match:
            fields = [float(field) for field in match[2].split(",")]
            if len(fields) != 7:
                raise FitError(f"{path}: a row has {len(fields)} fields, not 7")
            corner = "tt" if match[1] in ("TT", "default") else match[1].lower()
            rows[corner] = dict(zip(("f0", "c0", "alpha", "s_v", "v0", "s_t", "t0"), fields))
    missing = [corner for corner in CORNERS if corner not in rows]
    if missing:
        raise FitError(f"{path}: no parameter row for {', '.join(missing)}")
    return rows


def load_sweep(folder):
    path = Path(folder) / "sweep.json"
    if not path.is_file():
        raise FitError(f"no sweep file {path}")
    try:
        sweep = json.loads(path.read_text())
        for key in ("corner", "vdd", "temp", "c0", "points"):
            sweep[key]
    except (ValueError, KeyError) as error:
        raise FitError(f"{path}: {error}") from None
    return sweep


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the ring model to the cal bench's sweeps and write its table.")
    parser.add_argument("folders", nargs="+", help="cal bench run folders, one for each of tt, ss and ff")
    parser.add_argument("--table", help="write the model's parameter table here")
    args = parser.parse_args(argv)
    try:
        fits = {}
        for folder in args.folders:
            sweep = load_sweep(folder)
            params, deviations = fit(sweep)
            report(sweep["corner"], params, deviations)
            print(f"worst deviation at {sweep['corner']}: {worst(deviations, nominal(sweep)):.3f}% over the codes, "
                  f"{worst(deviations):.3f}% over every point")
            fits[sweep["corner"]] = params
        if args.table:
            missing = [corner for corner in CORNERS if corner not in fits]
            if missing:
                raise FitError(f"no sweep for {', '.join(missing)}")
            write_table(args.table, fits, "Generated by scripts/fit_model.py from the cal bench's extracted-core "
                        f"sweeps in {', '.join(args.folders)}.")
            print(f"wrote {args.table}")
    except FitError as error:
        print(f"fit_model failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

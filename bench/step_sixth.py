#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))

import cal_bench  # noqa: E402
import step_study  # noqa: E402
from guevo import measure  # noqa: E402


def main(name):
    values = step_study.setting(name)
    corner = os.environ["SIGNOFF_PROCESS"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    if not cal_bench.COSIM.is_file():
        raise cal_bench.Failure("no build/cosim/guevo_cal_cosim.so: run make cosim first")

    # PRESET FROM THE COMMITTED TABLE
    # With no table in the run folder, the model search reads model/.
    lines = cal_bench.model_search(corner, vdd, temp)
    preset = cal_bench.field(lines, r"search preset bits (\d+) best_count (\d+)")
    settled = cal_bench.field(lines, r"search code (\d+)")
    if not preset or not settled:
        raise cal_bench.Failure("the model search printed no preset or no final code (see search.log)")
    bits, best = int(preset[1]), int(preset[2])
    print(f"model_bits = {bits}")
    print(f"model_code = {int(settled[1])}")

    # SIXTH STEP ON THE VARIANT DECK
    # The cal bench's own run and measurement are used, on the setting's deck.
    product_deck = cal_bench.sixth_deck
    cal_bench.sixth_deck = lambda bits, best: step_study.variant(product_deck(bits, best, values["step"]), name)
    step = cal_bench.sixth_step(bits, best, vdd)
    print(f"step6_trial = {step['trial']}")
    print(f"step6_count = {step['count']}")
    print(f"step6_kept = {int(step['code'] == step['trial'])}")
    print(f"settled_code = {step['code']}")
    print(f"cal_done = {int(step['cal_done'])}")
    print(f"ended_us = {step['ended_us']:.4f}")
    print(f"clk_out_mhz = {step['clk_out_hz'] / 1e6:.6f}")
    print(f"clk32_mhz = {step['clk32_hz'] / 1e6:.6f}")
    print(f"cpu_s = {step['cpu']:.1f}")


if __name__ == "__main__":
    sys.stdout.reconfigure(line_buffering=True)
    try:
        main(sys.argv[1])
    except (cal_bench.Failure, step_study.StudyError, measure.MeasureError, KeyError, ValueError,
            IndexError) as error:
        print(f"sixth-step study failed: {error}", file=sys.stderr)
        sys.exit(1)

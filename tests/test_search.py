import os
import re
import subprocess

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def run_search(deck, tmp_path):
    return subprocess.run(["ngspice", "-b", os.path.join(CASES, deck)], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60)


def test_search_keeps_the_codes_that_count_at_most_256(tmp_path):
    # The stand-in counts 166 + 2 x code: 45 reads exactly 256 and is kept, 46 reads 258.
    done = run_search("search_counts.sp", tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    steps = re.findall(r"search step at code (\d+): clk32 \S+ Hz, count (\d+)", done.stdout)
    assert steps == [("32", "230"), ("48", "262"), ("40", "246"), ("44", "254"), ("46", "258"), ("45", "256")]
    assert re.findall(r"^held_code = (\S+)", done.stdout, re.M) == ["45"]


def test_search_step_that_cannot_count_ends_the_run(tmp_path):
    # Code 32 counts 260 and is dropped; at code 16 the stand-in runs at 12.5 MHz and has no 17th rise in 1 us.
    done = run_search("search_slow.sp", tmp_path)
    assert done.returncode != 0
    assert "search step at code 16: no 17th clk32 rise" in done.stdout
    assert not re.search(r"^\s*held_code\s*=", done.stdout, re.M)

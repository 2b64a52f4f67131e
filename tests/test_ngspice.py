import re

import pytest

from guevo import ngspice


def test_clean_deck_returns_its_log(tmp_path):
    log = ngspice.run(tmp_path, "divider", "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.op\n.end\n")
    assert (tmp_path / "divider.log").read_text() == log


def test_deck_with_an_error_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run(tmp_path, "broken", "* broken\n.include missing.spice\nV1 a 0 1\n.op\n.end\n")


def test_shell_line_starts_its_own_line(tmp_path):
    echoes = "\n".join(f"echo filler line {number} of the log" for number in range(300))
    deck = f"* filler\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n{echoes}\nshell echo marker\n.endc\n.end\n"
    log = ngspice.run(tmp_path, "filler", deck)
    assert re.search(r"^marker$", log, re.M)


def test_timed_run_reads_the_cpu_probe(tmp_path):
    deck = "\n".join(["* probed", "V1 a 0 1", "R1 a 0 1k", ".control", "op", ".endc",
                      *ngspice.expand("bench/cpu.inc"), ".end"]) + "\n"
    log, cpu = ngspice.run_timed(tmp_path, "probed", deck)
    assert cpu >= 0 and "cpu_s = " in log


def test_timed_run_without_the_probe_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run_timed(tmp_path, "unprobed", "* unprobed\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n")


def test_expand_writes_out_includes_and_root():
    lines = ngspice.expand("bench/frame.inc")
    assert not any(line.lower().startswith(".include") for line in lines)
    assert any(line.startswith("Vdd vdd 0") for line in lines)
    assert all("$ROOT" not in line for line in ngspice.expand("bench/cpu.inc"))

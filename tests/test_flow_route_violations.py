"""Tests of flow/route_violations.sh: the detailed router's last count, read from its log.

Known answer: the last of several unequal counts, in both orders. A log with no count, a garbled
count or no log at all must fail.
"""

import subprocess
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "flow" / "route_violations.sh"


def count(tmp_path, text):
    log = tmp_path / "5_2_route.log"
    log.write_text(text)
    return subprocess.run(["bash", str(SCRIPT), str(log)], capture_output=True, text=True)


def line(n):
    return f"[INFO DRT-0199]   Number of violations = {n}.\n"


def test_last_count_falling(tmp_path):
    done = count(tmp_path, "[INFO DRT-0195] Start 0th optimization iteration.\n" + line(12) + line(3) + line(0))
    assert done.returncode == 0 and done.stdout == "0\n"


def test_last_count_rising(tmp_path):
    done = count(tmp_path, line(0) + line(7) + "[INFO DRT-0267] cpu time = 00:00:01\n")
    assert done.returncode == 0 and done.stdout == "7\n"


def test_no_count_fails(tmp_path):
    done = count(tmp_path, "[INFO DRT-0180] Post processing.\n")
    assert done.returncode != 0 and done.stdout == ""


def test_garbled_count_fails(tmp_path):
    done = count(tmp_path, "[INFO DRT-0199]   Number of violations = many.\n")
    assert done.returncode != 0 and done.stdout == ""


def test_missing_log_fails(tmp_path):
    done = subprocess.run(["bash", str(SCRIPT), str(tmp_path / "none.log")], capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == ""

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "seq4"

# Stand-ins for Icarus: the image holds the top's name, and vvp prints the log chosen for that top
IVERILOG = """#!/bin/sh
while [ $# -gt 0 ]; do
  case $1 in -s) top=$2; shift ;; -o) image=$2; shift ;; esac
  shift
done
echo "$top" > "$image"
exit "${IVERILOG_EXIT:-0}"
"""
VVP = """#!/bin/sh
top=$(cat "$2")
eval "log=\\$LOG_$top"
cat "$log"
exit "${VVP_EXIT:-0}"
"""


def run(tmp_path, bench="bench.log", reset="reset.log", **environment):
    tools = tmp_path / "bin"
    tools.mkdir(exist_ok=True)
    for name, text in (("iverilog", IVERILOG), ("vvp", VVP)):
        (tools / name).write_text(text)
        (tools / name).chmod(0o755)
    env = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_DIR=str(tmp_path / "out"),
               LOG_seq4_tb=str(CASES / bench), LOG_seq4_reset_tb=str(CASES / reset), **environment)
    return subprocess.run(["bash", str(ROOT / "benches/seq4.sh")], env=env, capture_output=True, text=True)


def test_known_counts_in_their_own_lines(tmp_path):
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "failures = 2\nunknown_outputs = 2\n"
    assert done.stderr.count("FAIL") == 2


@pytest.mark.parametrize("bench", ["unfinished.log", "twice.log", "garbled.log", "single.log"])
def test_unfinished_garbled_or_foreign_bench_fails(tmp_path, bench):
    done = run(tmp_path, bench=bench)
    assert done.returncode != 0
    assert done.stdout == ""


@pytest.mark.parametrize("reset", ["reset_missing.log", "reset_unfinished.log"])
def test_reset_test_without_its_count_or_closing_line_fails(tmp_path, reset):
    done = run(tmp_path, reset=reset)
    assert done.returncode != 0
    assert done.stdout == ""


def test_crashed_run_fails_even_with_a_whole_log(tmp_path):
    assert run(tmp_path, VVP_EXIT="1").returncode != 0


def test_compile_error_fails(tmp_path):
    assert run(tmp_path, IVERILOG_EXIT="2").returncode != 0

import os
import stat
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "sequencer.sh"
CASES = Path(__file__).resolve().parent / "cases" / "sequencer"

# Stand-ins for Icarus: iverilog writes an empty image, and vvp prints the
# case's log for that image and exits with the case's status.
IVERILOG = """#!/bin/bash
while (($#)); do [[ $1 == -o ]] && : > "$2"; shift; done
exit "${FAKE_IVERILOG_STATUS:-0}"
"""
VVP = """#!/bin/bash
name=$(basename "${@: -1}" .vvp)
case $name in
  sequencer_tb) cat "$FAKE_TB_LOG"; exit "${FAKE_TB_STATUS:-0}" ;;
  sequencer_reset_tb) cat "$FAKE_RESET_LOG"; exit "${FAKE_RESET_STATUS:-0}" ;;
esac
exit 1
"""


@pytest.fixture
def bench(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    for name, text in (("iverilog", IVERILOG), ("vvp", VVP)):
        tool = tools / name
        tool.write_text(text)
        tool.chmod(tool.stat().st_mode | stat.S_IEXEC)

    def run(tb="clean_tb.log", reset="clean_reset.log", **status):
        env = dict(os.environ)
        env.update(
            PATH=f"{tools}:{env['PATH']}",
            SIGNOFF_DIR=str(tmp_path / "work"),
            FAKE_TB_LOG=str(CASES / tb),
            FAKE_RESET_LOG=str(CASES / reset),
            **{key.upper(): str(value) for key, value in status.items()},
        )
        return subprocess.run(["bash", str(SCRIPT)], capture_output=True, text=True, env=env, cwd=ROOT)

    return run


def test_clean_runs_print_both_zeros(bench):
    result = bench()
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]


@pytest.mark.parametrize("tb, reset, expected", [
    ("failing_tb.log", "clean_reset.log", ["failures = 7", "unknown_outputs = 0"]),
    ("clean_tb.log", "unknown_reset.log", ["failures = 0", "unknown_outputs = 3"]),
    ("failing_tb.log", "unknown_reset.log", ["failures = 7", "unknown_outputs = 3"]),
])
def test_counts_pass_through_unswapped(bench, tb, reset, expected):
    result = bench(tb=tb, reset=reset)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == expected


@pytest.mark.parametrize("case", [
    dict(tb="missing_tb.log"),
    dict(tb="garbled_tb.log"),
    dict(tb="twice_tb.log"),
    dict(reset="garbled_reset.log"),
    dict(tb="fatal_tb.log", fake_tb_status=1),
    dict(fake_reset_status=1),
    dict(fake_iverilog_status=1),
])
def test_broken_runs_fail_without_a_figure(bench, case):
    result = bench(**case)
    assert result.returncode != 0
    assert "= 0" not in result.stdout

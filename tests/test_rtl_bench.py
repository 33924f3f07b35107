"""Self-checking logic bench and reset test: summary parsing, the RTL itself and planted faults."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tsense import rtl_bench
from tsense.rtl_bench import BenchError

ROOT = Path(__file__).resolve().parents[1]

CHECK_OUTPUT = """PASS reset_outputs: busy=0 done=0 timeout=0 code=0 during reset
FAIL typical_x1p05_window_2: window=2 code=7 model=3..4
PASS typical_x1p05_window_3: window=3 code=4 model=3..4
FAIL random_4: window=15 code=16 model=15..15
2 passed, 2 failed
failures = 2
"""

RESET_OUTPUT = """FAIL power_up_reset: busy=0 done=x timeout=0 code=00000000000000000, 1 unknown bits
PASS reset_while_counting: busy=0 done=0 timeout=0 code=00000000000000000, 0 unknown bits
unknown_outputs = 1
"""


def figures(text):
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            found[name] = int(value)
    return found


def project_copy(folder, patch=None):
    for part in ("rtl", "benches/rtl"):
        shutil.copytree(ROOT / part, folder / part)
    if patch:
        assert shutil.which("patch"), "patch is not on PATH"
        with open(ROOT / patch) as handle:
            result = subprocess.run(["patch", "-p1"], cwd=folder, stdin=handle, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    return folder


def run_command(cwd, folder, path=None):
    env = {**os.environ, "PYTHONPATH": str(ROOT), "SIGNOFF_DIR": str(folder)}
    if path is not None:
        env["PATH"] = path
    return subprocess.run([sys.executable, "-m", "tsense.rtl_bench"], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=1800)


def test_check_summary_known_answer():
    assert rtl_bench.check_failures(CHECK_OUTPUT) == 2
    assert rtl_bench.check_failures(CHECK_OUTPUT.replace("FAIL", "PASS").replace("failures = 2", "failures = 0")) == 0


@pytest.mark.parametrize("text", [
    CHECK_OUTPUT.replace("failures = 2\n", ""),
    CHECK_OUTPUT.replace("failures = 2", "failures = two"),
    CHECK_OUTPUT.replace("failures = 2", "failures = 2 checks"),
    CHECK_OUTPUT.replace("failures = 2", "failures=2"),
    CHECK_OUTPUT + "failures = 2\n",
    CHECK_OUTPUT + "watchdog: the bench did not end within 2000000 clk cycles\n",
    CHECK_OUTPUT.replace("failures = 2", "failures = 1"),
    "failures = 0\n",
    "",
])
def test_check_summary_garbled_or_missing_fails(text):
    with pytest.raises(BenchError):
        rtl_bench.check_failures(text)


def test_reset_summary_known_answer():
    assert rtl_bench.unknown_outputs(RESET_OUTPUT) == 1
    assert rtl_bench.unknown_outputs(RESET_OUTPUT.replace("FAIL", "PASS").replace("= 1", "= 0")) == 0


@pytest.mark.parametrize("text", [
    RESET_OUTPUT.replace("unknown_outputs = 1\n", ""),
    RESET_OUTPUT.replace("= 1", "= x"),
    RESET_OUTPUT + "unknown_outputs = 1\n",
    RESET_OUTPUT.replace("= 1", "= 21"),
    RESET_OUTPUT.replace("= 1", "= 0"),
])
def test_reset_summary_garbled_or_missing_fails(text):
    with pytest.raises(BenchError):
        rtl_bench.unknown_outputs(text)


def test_rtl_passes_both_benches(tmp_path):
    result = run_command(ROOT, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"failures": 0, "unknown_outputs": 0}
    log = (tmp_path / "tsense_ctrl_check.log").read_text()
    assert sum(line.startswith("PASS ") for line in log.splitlines()) >= 200


def test_window_fault_is_caught(tmp_path):
    copy = project_copy(tmp_path / "project", "tests/cases/fault_logic_window_off_by_one.patch")
    result = run_command(copy, tmp_path / "run")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["failures"] > 0
    assert found["unknown_outputs"] == 0


def test_done_reset_fault_is_caught(tmp_path):
    copy = project_copy(tmp_path / "project", "tests/cases/fault_logic_done_reset.patch")
    assert rtl_bench.run_benches(copy, tmp_path / "run", names=["unknown_outputs"]) == {"unknown_outputs": 1}


def test_missing_tool_prints_no_figure(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = run_command(ROOT, tmp_path / "run", path=str(empty))
    assert result.returncode != 0
    assert figures(result.stdout) == {}
    assert "iverilog is not on PATH" in result.stderr


def test_broken_rtl_prints_no_figure(tmp_path):
    copy = project_copy(tmp_path / "project")
    rtl = copy / "rtl" / "tsense_ctrl.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", "", 1))
    result = run_command(copy, tmp_path / "run")
    assert result.returncode != 0
    assert figures(result.stdout) == {}


def test_missing_rtl_prints_no_figure(tmp_path):
    result = run_command(tmp_path, tmp_path / "run")
    assert result.returncode != 0
    assert figures(result.stdout) == {}


def test_bench_without_its_end_fails(tmp_path):
    copy = project_copy(tmp_path / "project")
    bench = copy / "benches" / "rtl" / "tsense_ctrl_reset.sv"
    bench.write_text(bench.read_text().replace('$display("unknown_outputs = %0d", total);', ""))
    with pytest.raises(BenchError, match="did not reach its end"):
        rtl_bench.run_benches(copy, tmp_path / "run", names=["unknown_outputs"])


def test_watchdog_stop_fails(tmp_path):
    copy = project_copy(tmp_path / "project")
    bench = copy / "benches" / "rtl" / "tsense_ctrl_reset.sv"
    bench.write_text(bench.read_text().replace("#(2000 * CLK_PERIOD);", "#(2 * CLK_PERIOD);"))
    with pytest.raises(BenchError, match="vvp exited with 1"):
        rtl_bench.run_benches(copy, tmp_path / "run", names=["unknown_outputs"])


def test_time_out_fails(tmp_path):
    with pytest.raises(BenchError, match="timed out"):
        rtl_bench.run_benches(ROOT, tmp_path, names=["failures"], run_seconds=1)

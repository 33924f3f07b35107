"""Self-checking bench and reset test of the conversion logic in Icarus.

Run by signoff from the project root: python3 -m tsense.rtl_bench
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

RTL = Path("rtl/tsense_ctrl.sv")
OUTPUT_BITS = 20
COMPILE_SECONDS = 120
RUN_SECONDS = 1200

# figure, top module and source of each bench, in the order they run
BENCHES = {
    "unknown_outputs": ("tsense_ctrl_reset", Path("benches/rtl/tsense_ctrl_reset.sv")),
    "failures": ("tsense_ctrl_check", Path("benches/rtl/tsense_ctrl_check.sv")),
}


class BenchError(Exception):
    pass


def closing_figure(text, name):
    """The N of the line "NAME = N" that must close the bench output, once and as its last line."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    mentions = [line for line in lines if re.match(rf"{name}\b", line)]
    if not mentions:
        raise BenchError(f"the bench output has no {name} line, so the bench did not reach its end")
    if len(mentions) > 1:
        raise BenchError(f"the bench output has {len(mentions)} {name} lines")
    match = re.fullmatch(rf"{name} = (\d+)", mentions[0])
    if not match:
        raise BenchError(f"unparsed summary line: {mentions[0]!r}")
    if lines[-1] != mentions[0]:
        raise BenchError(f"the {name} line is not the last line of the bench output")
    return int(match.group(1))


def check_failures(text):
    """Failed checks of the self-checking bench, which must agree with its PASS and FAIL lines."""
    failures = closing_figure(text, "failures")
    lines = text.splitlines()
    failed = sum(line.startswith("FAIL ") for line in lines)
    passed = sum(line.startswith("PASS ") for line in lines)
    if failed != failures:
        raise BenchError(f"failures = {failures}, but the bench printed {failed} FAIL lines")
    if passed + failed == 0:
        raise BenchError("the bench printed no check")
    return failures


def unknown_outputs(text):
    """Output bits of the reset test that were x or z after reset."""
    unknown = closing_figure(text, "unknown_outputs")
    if unknown > OUTPUT_BITS:
        raise BenchError(f"unknown_outputs = {unknown}, but tsense_ctrl has {OUTPUT_BITS} output bits")
    failed = sum(line.startswith("FAIL ") for line in text.splitlines())
    if (unknown > 0) != (failed > 0):
        raise BenchError(f"unknown_outputs = {unknown} disagrees with {failed} failed samples")
    return unknown


PARSERS = {"failures": check_failures, "unknown_outputs": unknown_outputs}


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not on PATH")
    return path


def run(command, log, seconds):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{Path(command[0]).name} timed out after {seconds} s") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode} (log {log}):\n{tail}")
    return result.stdout


def run_benches(root, folder, names=tuple(BENCHES), run_seconds=RUN_SECONDS):
    """Compiles the RTL under root with each bench, runs them in folder and returns their figures."""
    iverilog, vvp = tool("iverilog"), tool("vvp")
    root, folder = Path(root), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rtl = root / RTL
    if not rtl.is_file():
        raise BenchError(f"{rtl} is missing")

    figures = {}
    for name in names:
        top, source = BENCHES[name]
        bench = root / source
        if not bench.is_file():
            raise BenchError(f"{bench} is missing")
        image = folder / f"{top}.vvp"
        run([iverilog, "-g2012", "-Wall", "-s", top, "-o", str(image), str(rtl), str(bench)],
            folder / f"{top}.compile.log", COMPILE_SECONDS)
        output = run([vvp, "-n", str(image)], folder / f"{top}.log", run_seconds)
        figures[name] = PARSERS[name](output)
        for line in output.splitlines():
            if line.startswith("FAIL "):
                print(f"{top}: {line}", file=sys.stderr)
    return figures


def main(argv):
    if argv:
        print("usage: python3 -m tsense.rtl_bench", file=sys.stderr)
        return 2
    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR") or root / "build" / "rtl" / "bench")
    try:
        figures = run_benches(root, folder)
    except BenchError as error:
        print(f"rtl_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

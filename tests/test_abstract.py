"""OpenROAD reads the macro's abstract view, built by make layout, and links an instance of it."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEF = ROOT / "build" / "layout" / "tsense.lef"
PINS = {"vdd": ("POWER", "INOUT"), "vss": ("GROUND", "INOUT"),
        "clk_ptat": ("SIGNAL", "OUTPUT"), "clk_flat": ("SIGNAL", "OUTPUT")}


def test_openroad_reads_the_abstract_view():
    assert LEF.is_file(), f"{LEF} is missing; make layout builds it"
    run = subprocess.run(["openroad", "-exit", "layout/read_abstract.tcl"], cwd=ROOT, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    master = re.search(r"^master tsense ([\d.]+) ([\d.]+)$", run.stdout, re.M)
    assert master, run.stdout
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", LEF.read_text())
    assert (float(master[1]), float(master[2])) == (float(size[1]), float(size[2]))
    pins = {name: (kind, direction) for name, kind, direction, net, shapes
            in re.findall(r"^pin (\S+) (\S+) (\S+) net (\S+) shapes (\d+)$", run.stdout, re.M)
            if net == name and int(shapes) > 0}
    assert pins == PINS, run.stdout

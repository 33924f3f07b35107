"""Running block decks in ngspice, at a corner given by signoff's header or by our own."""

import os
import re
import subprocess
from pathlib import Path

from .waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
CELLS = ("dvbe_core", "vbe_converter", "startup", "bias_mirror", "starved_ring", "ring_buffer")

# the kit's sections for each corner of the specification
CORNERS = {
    "typical": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "hbt": "hbt_typ", "vdd": 1.2, "temp": 25},
    "slow": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "hbt": "hbt_wcs", "vdd": 1.08, "temp": -20},
    "fast": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "hbt": "hbt_bcs", "vdd": 1.32, "temp": 100},
}

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


class Simulator:
    """Writes a deck into its own run folder, runs ngspice on one thread and reads 'name = number' lines."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.count = 0

    @classmethod
    def from_signoff(cls, folder):
        """Inside a signoff command bench: its header and cells."""
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise MeasurementError(f"{' and '.join(missing)} not set")
        header = f".include {os.environ['SIGNOFF_HEADER']}\n"
        netlist = f".include {os.environ['SIGNOFF_NETLIST']}\n.include {ROOT / 'circuits' / 'tsense.spice'}\n"
        return cls(folder, header, netlist)

    @classmethod
    def at_corner(cls, folder, corner, cells=None):
        """Our own header, for generating the typical trim outside signoff.

        cells: a netlist of all six blocks to use in place of their schematics, for example the
        cells.spice that signoff writes with the drawn blocks extracted.
        """
        if corner not in CORNERS:
            raise MeasurementError(f"no corner {corner!r}")
        kit = os.path.expandvars(MODELS)
        if "$" in kit or not Path(kit).is_dir():
            raise MeasurementError(f"the kit's ngspice models are not at {kit}")
        setting = CORNERS[corner]
        header = "".join(f".lib {kit}/corner{library}.lib {setting[key]}\n"
                         for library, key in (("MOSlv", "mos"), ("RES", "res"), ("CAP", "cap"), ("HBT", "hbt")))
        header += ".option reltol=1e-4 method=gear\n"
        if cells is None:
            netlist = "".join(f".include {ROOT / 'circuits' / cell}.spice\n" for cell in CELLS)
        else:
            cells = Path(cells).resolve()
            if not cells.is_file():
                raise MeasurementError(f"no cell netlist {cells}")
            netlist = f".include {cells}\n"
        return cls(folder, header, netlist + f".include {ROOT / 'circuits' / 'tsense.spice'}\n")

    def run(self, title, body):
        """Runs one deck and returns its printed figures; any error or missing figure raises."""
        self.folder.mkdir(parents=True, exist_ok=True)
        self.count += 1
        deck = self.folder / f"run{self.count:03d}.sp"
        deck.write_text(f"* {title}\n{self.header}{self.netlist}{body}\n.end\n")
        init = self.folder / ".spiceinit"
        if not init.exists():
            osdi = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
            init.write_text("set num_threads=1\n" + "".join(f"osdi '{osdi}/{name}.osdi'\n" for name in ("psp103", "r3_cmc")))
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / f"run{self.count:03d}.log").write_text(log)
        if result.returncode != 0 or re.search(r"^Error|simulation interrupted|failed!", log, re.M | re.I):
            raise MeasurementError(f"ngspice failed on {deck}: see its .log")
        figures = {}
        for line in log.splitlines():
            match = FIGURE.match(line.strip())
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError as error:
                    raise MeasurementError(f"{deck}: unparsed figure {line!r}") from error
        return figures

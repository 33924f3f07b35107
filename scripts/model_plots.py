"""Model curves for the datasheet: python3 scripts/model_plots.py [SPEC_FOLDER] (needs matplotlib).

SPEC_FOLDER is the spec folder of a signoff run or of `signoff sim ... model`, default
build/signoff/tsense/spec. Writes doc/plots/model_ratio.png and doc/plots/model_error.png.
"""

import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "plots"
CORNERS = ("typical", "slow", "fast")
COLOURS = {"typical": "black", "slow": "tab:blue", "fast": "tab:red"}
RUN = re.compile(r"^(typical|slow|fast)(?:_sample_(\d+))?$")


def records(spec):
    """Each model run's record, keyed by corner and sample (0 for the unseeded run)."""
    found = {}
    for folder in sorted((Path(spec) / "model").glob("*")):
        match = RUN.match(folder.name)
        if not match:
            continue
        path = folder / "model" / "model.json"
        if not path.is_file():
            sys.exit(f"model_plots: {path} is missing")
        found[(match.group(1), int(match.group(2) or 0))] = json.loads(path.read_text())
    missing = [corner for corner in CORNERS if (corner, 0) not in found]
    if missing:
        sys.exit(f"model_plots: no unseeded model run at {', '.join(missing)} under {spec}")
    return found


def ratio_plot(found, source):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        record = found[(corner, 0)]
        left.plot(record["span"], record["ratio"], color=COLOURS[corner], label=corner)
        temps = [float(temp) for temp in record["transistor"]]
        left.plot(temps, list(record["transistor"].values()), "o", color=COLOURS[corner], markerfacecolor="none")
        right.plot(record["span"], [value / 1e6 for value in record["f_ptat"]], color=COLOURS[corner], label=f"{corner} f_ptat")
        right.plot(record["span"], [value / 1e6 for value in record["f_flat"]], "--", color=COLOURS[corner], label=f"{corner} f_flat")
    left.set_xlabel("temperature (C)")
    left.set_ylabel("X = f_ptat / f_flat")
    left.legend(title="model; circles: whole circuit", fontsize=7, title_fontsize=7)
    left.grid(alpha=0.3)
    right.set_xlabel("temperature (C)")
    right.set_ylabel("ring frequency (MHz)")
    right.legend(fontsize=6, ncol=2)
    right.grid(alpha=0.3)
    figure.suptitle(f"Model at each corner's supply, from block benches; {source}", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "model_ratio.png", dpi=90)


def error_plot(found, source):
    figure, axes = plt.subplots(1, 3, figsize=(8, 3.2), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        samples = sorted(sample for (name, sample) in found if name == corner)
        for sample in samples:
            record = found[(corner, sample)]
            style = {"color": COLOURS[corner], "linewidth": 1.5} if sample == 0 else {"color": "grey", "linewidth": 0.8}
            axis.plot(record["span"], record["error_trimmed"], **style)
        axis.axhline(2.0, color="tab:orange", linewidth=0.8)
        axis.axhline(-2.0, color="tab:orange", linewidth=0.8)
        axis.set_title(f"{corner}: {len(samples) - 1} samples", fontsize=8)
        axis.set_xlabel("temperature (C)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("error after trim at 0 C and 80 C (C)")
    figure.suptitle(f"Model, two-point trim with the typical shape; grey: mismatch samples; {source}", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "model_error.png", dpi=90)


def main(argv):
    spec = Path(argv[0]) if argv else ROOT / "build" / "signoff" / "tsense" / "spec"
    source = argv[1] if len(argv) > 1 else "signoff run signoff/tsense.toml"
    found = records(spec)
    OUT.mkdir(parents=True, exist_ok=True)
    ratio_plot(found, source)
    error_plot(found, source)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""The datasheet's curves as small PNGs, from the gain bench's runs of a signoff run.

Usage: python3 -m barley.curves SPEC_FOLDER RUN_NAME OUT_FOLDER
SPEC_FOLDER is a run's spec/ folder (build/signoff/barley/spec after `make signoff`).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .spectrum import RecordError  # noqa: E402

CORNERS = ["ss_cold", "tt", "ff_hot"]


def gain_curve(path):
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
        curve = {int(code): float(gain) for code, gain in rows}
    except (OSError, ValueError) as error:
        raise RecordError(f"cannot read the gain curve {path}: {error}") from None
    if sorted(curve) != list(range(64)):
        raise RecordError(f"{path} does not hold all 64 codes")
    return curve


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    spec, run, out = Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3])
    out.mkdir(parents=True, exist_ok=True)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        curve = gain_curve(spec / "gain" / corner / "gain_curve.txt")
        axes.plot(list(curve), list(curve.values()), marker=".", markersize=3, linewidth=1, label=corner)
    axes.axhspan(8 * 0.99, 8 * 1.01, color="0.85", label="8 +- 1%")
    axes.set_xlabel("current-DAC code")
    axes.set_ylabel("interstage gain G")
    axes.set_title(f"Gain against code, extracted amplifier and DAC ({run})", fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "gain_vs_code.png")


if __name__ == "__main__":
    main()
